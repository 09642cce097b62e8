# sp.test input cases

from pathlib import Path

HERE = Path(__file__).resolve().parent
MARK = "written by tests/cases/sp/make_cases.py for sp.test"


# Write one file of lines
def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"make_cases: {name}")


# Give one line of a wrdata sweep of four ports
def sweep_line(frequency):
    words = [f"{frequency:.9e}"]
    for row in range(4):
        for column in range(4):
            words += [f"{0.1 * (row + 1) + 0.01 * (column + 1):.6e}", f"{-0.1 * (column + 1):.6e}"]
    return " ".join(words)


def main():
    # Sweeps as wrdata writes them, with this note in place of the header line
    note = f"note: {MARK}"
    write("two_points.data", [note, sweep_line(1e8), sweep_line(2e8)])
    garbled = sweep_line(2e8).split()
    garbled[7] = "0.3q"
    write("garbled.data", [note, sweep_line(1e8), " ".join(garbled)])
    not_finite = sweep_line(2e8).split()
    not_finite[12] = "nan"
    write("not_finite.data", [note, sweep_line(1e8), " ".join(not_finite)])
    write("short_row.data", [note, sweep_line(1e8), " ".join(sweep_line(2e8).split()[:32])])
    write("falling.data", [note, sweep_line(2e8), sweep_line(1e8)])
    write("empty.data", [note])


if __name__ == "__main__":
    main()
