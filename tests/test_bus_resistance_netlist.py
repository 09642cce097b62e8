# Bus resistance inserted into the extracted pair

import json
import math
import os
from pathlib import Path

from pair_sp_runs import figures, run, write_header

REPOSITORY = Path(__file__).resolve().parents[1]
WORK = REPOSITORY / "build" / "tests" / "bus_resistance_netlist"
PYTHON = os.environ.get("PYTHON_EXE", "python3")

# Emitter impedance of a side at tt, 27 C: RE/2, VT / 3.2 mA and rex of 24 stripes
EMITTER_OHM = 10.0 + 0.025865 / 3.2e-3 + 1.19


def progress(message):
    print(f"test_bus_resistance_netlist: {message}", flush=True)


def lumped_resistances(report):
    # Name each lumped figure by the net of the extracted netlist
    # A net without a port is named by the base net of its CE devices:
    # the collectors of the devices on INP are midp, those on INN midn.
    base_of = {}
    for terminal in report["terminals"]:
        if terminal["kind"] == "base":
            base_of[tuple(terminal["device"])] = terminal["net"]
    inner = {}
    for terminal in report["terminals"]:
        if terminal["reference"] != "port" and terminal["kind"] == "collector":
            base = base_of.get(tuple(terminal["device"]))
            inner[terminal["net"]] = {"INP": "midp", "INN": "midn"}[base]
    result = {}
    for entry in report["lumped"]:
        net = inner.get(entry["net"], entry["net"])
        result[(net, entry["kind"])] = entry["ohm"]
    return result


def insert_resistances(netlist, resistances):
    # Put each port's lumped resistance between the port and the cell's net,
    # and each midpoint's between the CE collectors and the CB emitters
    lines = netlist.read_text().splitlines()
    header = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt cascode_pair"))
    ports = lines[header].split()[2:]
    added = []
    for (net, kind), ohm in sorted(resistances.items()):
        if net in ("midp", "midn"):
            base = "INP" if net == "midp" else "INN"
            for index, line in enumerate(lines):
                words = line.split()
                if words and words[0].upper().startswith("X") and len(words) > 3 and words[2] == base and words[1] == net:
                    words[1] = f"{net}_ce"
                    lines[index] = " ".join(words)
            added.append(f"Rbus_{net} {net}_ce {net} {ohm:.6g}")
        else:
            assert net in ports, f"no port {net} in {netlist}"
            ports[ports.index(net)] = f"{net}_port"
            added.append(f"Rbus_{net} {net}_port {net} {ohm:.6g}")
    lines[header] = " ".join(lines[header].split()[:2] + ports)
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def test_bus_resistance_changes_gain_and_sdd11():
    WORK.mkdir(parents=True, exist_ok=True)
    progress("drawing the layout and extracting the pair with signoff")
    run(["make", "layout"])
    run(["signoff", "extract", "signoff/driver_2g4.toml", "cascode_pair"])
    extracted = REPOSITORY / "build" / "extracted" / "cascode_pair.spice"
    assert extracted.is_file()

    progress("measuring the buses")
    report_path = WORK / "bus_resistance.json"
    run([PYTHON, "checks/bus_resistance.py", "build/gds/cascode_pair.gds", "--cell", "cascode_pair",
         "--json", str(report_path)])
    resistances = lumped_resistances(json.loads(report_path.read_text()))
    for (net, kind), ohm in sorted(resistances.items()):
        progress(f"lumped {kind} resistance of {net}: {ohm:.3f} ohm")
    assert {"INP", "INN", "EP", "EN", "VCB", "OUTP", "OUTN", "midp", "midn"} <= {net for net, _ in resistances}

    progress("running pair_sp on the extracted netlist and on a copy with the resistances")
    copy = WORK / "cascode_pair_with_buses.spice"
    copy.write_text(insert_resistances(extracted, resistances))
    header = write_header(WORK / "header.spice", "test_bus_resistance_netlist.py")
    plain = figures(header, extracted, WORK / "extracted")
    with_buses = figures(header, copy, WORK / "with_buses")
    gain_change = with_buses["pair_gain_db"] - plain["pair_gain_db"]
    sdd11_change = with_buses["sdd11_2.4e9"] - plain["sdd11_2.4e9"]
    progress(f"gain at 2.4 GHz: {plain['pair_gain_db']:.3f} dB without, {with_buses['pair_gain_db']:.3f} dB "
             f"with the buses, a change of {gain_change:+.3f} dB")
    progress(f"Sdd11 at 2.4 GHz: {plain['sdd11_2.4e9']:.3f} dB without, {with_buses['sdd11_2.4e9']:.3f} dB "
             f"with the buses, a change of {sdd11_change:+.3f} dB")

    # Hold the gain change against the emitter resistance added to a side
    # The base, collector and midpoint resistances sit in series with a
    # high impedance or a current source, so the emitter sets the change.
    # The lumped emitter figure ties a side's four emitters together, so it
    # keeps only the nearest device's path and understates the bus.
    emitter = (resistances[("EP", "emitter")] + resistances[("EN", "emitter")]) / 2.0
    expected = 20.0 * math.log10(EMITTER_OHM / (EMITTER_OHM + emitter))
    progress(f"hand calculation from {emitter:.3f} ohm of lumped emitter bus: {expected:+.3f} dB")
    assert gain_change < 0.0
    assert abs(gain_change - expected) <= 0.3 * abs(expected)
    assert math.isfinite(sdd11_change)
