# driver_2g4 supply current against the sum of its branches

import functools
import os
import re
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
NETLIST = REPOSITORY / "build" / "netlist" / "driver_2g4.spice"
WORK = REPOSITORY / "build" / "tests" / "driver_idd"

CORNERS = {
    "tt": [("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
           ("cornerHBT.lib", "hbt_typ")],
    "fast": [("cornerMOShv.lib", "mos_ff"), ("cornerRES.lib", "res_bcs"), ("cornerCAP.lib", "cap_bcs"),
             ("cornerHBT.lib", "hbt_bcs")],
}

# Branch classes by instance name in driver_2g4, the pull-downs with the followers
TAILS = re.compile(r"^XM(TP|TN|SWP|SWN)")
FOLLOWERS = re.compile(r"^XM(F|PD)[PN]$")


def progress(message):
    print(f"test_driver_idd: {message}", flush=True)


def run(command, folder=REPOSITORY):
    # Run a command and fail with its output
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, f"{' '.join(map(str, command))} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def held_code():
    # Read the trim code of the size table through the benches' own reader
    script = ("lappend auto_path compass; package require drive_compass; "
              "puts [::drive_compass::trim::sized design/driver_2g4/sizes.tcl]")
    result = subprocess.run(["tclsh"], input=script, cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"the size table gives no trim code:\n{result.stderr}"
    return int(result.stdout.strip())


def bench_idd(corner, temp, code):
    # Run the sp bench through signoff at the code of the .op and read its idd_ma
    # Without the code the bench would take its calibration's, which is 9
    # at fast, and the sum would lag it by a code's current.
    output = run(["signoff", "sim", "signoff/driver_2g4.toml", "sp", "--corner", corner, "--schematic",
                  "--samples", "0", "--at", f"temp={temp}", "--at", f"code={code}"])
    values = re.findall(r"^sp \S+ code=\S+ temp=\S+: .*\bidd_ma=(\S+?),", output, re.MULTILINE)
    assert len(values) == 1, output
    return float(values[0])


def metered_netlist(text):
    # Give every element of driver_2g4 its own 0 V source into VSS
    lines = []
    sources = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "driver_2g4"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            lines.extend(sources)
            inside = False
        elif inside and words and words[0][0] in "Xx" and "VSS" in words[1:]:
            name = words[0]
            node = f"vss_{name.lower()}"
            words = [node if word == "VSS" else word for word in words]
            sources.append(f"Vmeter_{name.lower()} {node} VSS 0")
            line = " ".join(words)
        lines.append(line)
    assert sources, "no element of driver_2g4 reaches VSS"
    return "\n".join(lines) + "\n", [source.split()[0].lower() for source in sources]


@functools.cache
def branch_currents(corner, temp, code):
    # Run an .op of the metered block and read each branch into VSS
    # The result is kept, so the tests that compare corners reuse the runs.
    folder = WORK / f"{corner}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    metered, meters = metered_netlist(NETLIST.read_text())
    (folder / "driver_metered.spice").write_text(metered)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = ["driver_2g4 branch currents"]
    lines += [f".lib {models / library} {section}" for library, section in CORNERS[corner]]
    lines += [f".temp {temp}", ".include driver_metered.spice", "Vcc vcc 0 3.3"]
    for bit in range(4):
        lines.append(f"Vtrim{bit} trim{bit} 0 {3.3 if code >> bit & 1 else 0}")
    lines += ["X1 vcc 0 inp inn outp outn trim0 trim1 trim2 trim3 driver_2g4",
              ".control", "set num_threads=1", "op", "let supply = -i(vcc)", "print supply"]
    # Sources inside a subcircuit are read by their branch vector
    lines += [f"print v.x1.{meter}#branch" for meter in meters]
    lines += [".endc", ".end"]
    (folder / "branches.sp").write_text("\n".join(lines) + "\n")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    output = run(["ngspice", "-b", "branches.sp"], folder)
    currents = {}
    for match in re.finditer(r"^v\.x1\.vmeter_(\w+)#branch\s*=\s*(\S+)", output, re.MULTILINE):
        currents[match.group(1)] = float(match.group(2))
    missing = [meter for meter in meters if meter.removeprefix("vmeter_") not in currents]
    assert not missing, f"no current printed for {missing}:\n{output}"
    supply = re.search(r"^supply\s*=\s*(\S+)", output, re.MULTILINE)
    assert supply, output
    return currents, float(supply.group(1))


def split(currents):
    # Sum the branches into tails, followers and bias
    sums = {"tails": 0.0, "followers": 0.0, "bias": 0.0}
    for name, current in currents.items():
        instance = "X" + name.removeprefix("x").upper()
        if TAILS.match(instance):
            sums["tails"] += current
        elif FOLLOWERS.match(instance):
            sums["followers"] += current
        else:
            sums["bias"] += current
    return sums


def test_metered_netlist_refuses_a_block_without_vss():
    # A netlist whose block never reaches VSS gives nothing to sum
    text = ".subckt driver_2g4 VCC VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3\nXR1 VCC INP rppd\n.ends\n"
    with pytest.raises(AssertionError):
        metered_netlist(text)


@pytest.mark.parametrize("corner,temp", [("tt", 27), ("fast", 85)])
def test_idd_against_branch_sum(corner, temp):
    # Hold the bench's idd_ma against the sum of the branches into VSS
    assert NETLIST.is_file(), "run make netlist first"
    code = held_code()
    progress(f"running the sp bench at {corner}, {temp} C, code {code} through signoff sim")
    idd = bench_idd(corner, temp, code)
    progress(f"running an .op of the metered block at {corner}, {temp} C, code {code}")
    currents, supply = branch_currents(corner, temp, code)
    sums = split(currents)
    total = sum(sums.values()) * 1e3
    progress(f"{corner}, {temp} C: tails {sums['tails'] * 1e3:.3f} mA, followers {sums['followers'] * 1e3:.3f} mA, "
             f"bias {sums['bias'] * 1e3:.3f} mA, sum {total:.3f} mA, bench {idd:.3f} mA")
    assert idd > 0.0
    assert abs(idd / total - 1.0) < 0.02
    assert abs(supply * 1e3 / total - 1.0) < 0.02


def test_followers_flat_where_tails_rise():
    # Compare the branch split of fast, 85 C with tt, 27 C
    assert NETLIST.is_file(), "run make netlist first"
    code = held_code()
    typical = split(branch_currents("tt", 27, code)[0])
    hot = split(branch_currents("fast", 85, code)[0])
    ratios = {name: hot[name] / typical[name] for name in typical}
    progress("fast, 85 C over tt, 27 C: " + ", ".join(f"{name} {ratio:.3f}" for name, ratio in ratios.items()))
    assert ratios["tails"] > 1.2
    assert ratios["followers"] < 1.15
