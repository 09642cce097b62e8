# Netlist rule tests

import os
import shutil
import subprocess
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
OUTPUT = REPOSITORY / "build" / "tests" / "make_netlist"
NETLIST = Path("build") / "netlist" / "cascode_pair.spice"


def progress(message):
    print(f"test_make_netlist: {message}", flush=True)


def fresh_copy(name):
    # Copy what make netlist reads into a folder of its own
    copy = OUTPUT / name
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    shutil.copy(REPOSITORY / "Makefile", copy)
    shutil.copytree(REPOSITORY / "design", copy / "design")
    return copy


def empty_kit():
    folder = OUTPUT / "empty_kit"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def kit_without_symbols():
    # Give an ihp-sg13g2 folder whose xschemrc loads no symbol library
    folder = OUTPUT / "kit_without_symbols"
    rcfile = folder / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    rcfile.parent.mkdir(parents=True, exist_ok=True)
    rcfile.write_text("")
    return folder


def make_netlist(copy, pdk_root, path_prefix=None):
    # Run make netlist with a given PDK_ROOT, or with none
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES", "PDK_ROOT"):
        environment.pop(name, None)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    if path_prefix is not None:
        environment["PATH"] = f"{path_prefix}{os.pathsep}{environment['PATH']}"
    result = subprocess.run(["make", "netlist"], cwd=copy, capture_output=True, text=True, timeout=300,
                            env=environment)
    lines = result.stdout.splitlines()
    progress(f"PDK_ROOT={pdk_root}: exit {result.returncode}, {' | '.join(lines[-2:])}")
    return result.returncode, lines, result.stdout + result.stderr


def test_empty_kit_stops_before_xschem():
    progress("PDK_ROOT at an empty folder")
    copy = fresh_copy("empty_kit_run")
    status, lines, output = make_netlist(copy, empty_kit())
    assert status != 0, output
    assert lines == [f"kit: PDK_ROOT={empty_kit()} holds no ihp-sg13g2"], output
    assert not (copy / NETLIST).exists(), output


def test_unset_kit_stops_before_xschem():
    progress("PDK_ROOT unset")
    copy = fresh_copy("unset_kit_run")
    status, lines, output = make_netlist(copy, None)
    assert status != 0, output
    assert lines == ["kit: PDK_ROOT is unset, so the ihp-sg13g2 kit can't be found"], output
    assert not (copy / NETLIST).exists(), output


def test_failed_netlist_leaves_nothing_behind():
    progress("empty kit, then a kit without symbols, then the real kit, with no make clean")
    real_kit = os.environ.get("PDK_ROOT")
    assert real_kit, "PDK_ROOT is unset, so the real kit can't be used"
    copy = fresh_copy("stale_sequence")

    # Refuse the empty kit
    status, lines, output = make_netlist(copy, empty_kit())
    assert status != 0, output
    assert not (copy / NETLIST).exists(), output

    # Refuse a netlist that xschem wrote with missing symbols
    status, lines, output = make_netlist(copy, kit_without_symbols())
    assert status != 0, output
    assert "netlist: xschem failed on design/driver_2g4/cascode_pair.sch, see build/netlist/cascode_pair.spice.log" \
        in lines, output
    assert not (copy / NETLIST).exists(), output

    # Build with the real kit
    status, lines, output = make_netlist(copy, real_kit)
    assert status == 0, output
    text = (copy / NETLIST).read_text()
    assert "\n.subckt cascode_pair " in text and "IS MISSING" not in text, text


def test_missing_symbol_refused_when_xschem_exits_zero():
    progress("an xschem that writes a missing symbol and exits 0")
    real_kit = os.environ.get("PDK_ROOT")
    assert real_kit, "PDK_ROOT is unset, so the real kit can't be used"
    copy = fresh_copy("missing_symbol_run")
    status, lines, output = make_netlist(copy, real_kit, path_prefix=CASES / "xschem_stub")
    assert status != 0, output
    assert "netlist: xschem reports a missing symbol in build/netlist/cascode_pair.spice" in lines, output
    assert "*  l1 -  lab_pin  IS MISSING !!!!" in lines, output
    assert not (copy / NETLIST).exists(), output
