# pair_sp.test input cases

from pathlib import Path

HERE = Path(__file__).resolve().parent
MARK = "written by tests/cases/pair_sp/make_cases.py for pair_sp.test"


# Write one file of lines
def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"make_cases: {name}")


# Give the four lines of one frequency of a 4-port file
def frequency_block(frequency):
    lines = []
    for row in range(4):
        entries = [f"{0.01 * (4 * row + column):.3f} {-0.02 * (column + 1):.3f}" for column in range(4)]
        line = " ".join(entries)
        if row == 0:
            line = f"{frequency:.3e} " + line
        lines.append(line)
    return lines


# Give one line of a wrdata sweep, S_4_2 set to 0.31-0.32j
def sweep_line(frequency):
    words = [f"{frequency:.9e}"]
    for row in range(4):
        for column in range(4):
            real, imaginary = 0.1 * (row + 1) + 0.01 * (column + 1), -0.1 * (column + 1) - 0.01 * (row + 1)
            if (row, column) == (3, 1):
                real, imaginary = 0.31, -0.32
            words += [f"{real:.6e}", f"{imaginary:.6e}"]
    return " ".join(words)


def main():
    # Touchstone files of four ports, each broken one way
    head = [f"! four-port case, {MARK}", "# Hz S RI R 50"]
    first = frequency_block(1e9)
    second = frequency_block(2e9)
    garbled = list(first)
    garbled[1] = garbled[1].replace("0.050", "0.1x", 1)
    write("garbled.s4p", head + garbled)
    not_finite = list(first)
    not_finite[2] = not_finite[2].replace("0.090", "nan", 1)
    write("not_finite.s4p", head + not_finite)
    short = list(first)
    short[1] = " ".join(short[1].split()[:6])
    write("short_line.s4p", head + short)
    write("cut_off.s4p", head + first + second[:2])
    write("falling.s4p", head + second + first)
    write("other_format.s4p", [f"! other format, {MARK}", "# GHz S MA R 50"] + first)
    write("no_option.s4p", [f"! no option line, {MARK}"] + first)
    write("two_port.s2p", [f"! two-port name, {MARK}", "# Hz S RI R 50", "1e9 0 0 0 0 0 0 0 0"])

    # Sweeps as wrdata writes them, with this note in place of the header line
    note = f"note: {MARK}"
    write("two_points.data", [note, sweep_line(5e8), sweep_line(6e8)])
    broken = sweep_line(6e8).split()
    broken[5] = "0.5y"
    write("garbled.data", [note, sweep_line(5e8), " ".join(broken)])
    write("short_row.data", [note, sweep_line(5e8), sweep_line(6e8), " ".join(sweep_line(7e8).split()[:31])])
    write("empty.data", [note])

    # Stand-in cell with 183 fF across each input
    write("capacitor_pair.spice", [
        f"* Stand-in for cascode_pair: 183 fF across each input, {MARK}",
        "* Each input drives its own output through 40 mS, so the two sides are equal.",
        ".subckt cascode_pair INP INN EP EN VCB OUTP OUTN VSS",
        "Cinp INP VSS 183f",
        "Cinn INN VSS 183f",
        "Gplus OUTP VSS INP VSS 40m",
        "Gminus OUTN VSS INN VSS 40m",
        "Rep EP VSS 1k",
        "Ren EN VSS 1k",
        "Rvcb VCB VSS 1k",
        ".ends",
    ])


if __name__ == "__main__":
    main()
