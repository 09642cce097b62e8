# Listed misses of the Python suites

from pathlib import Path

import pytest

LIST = Path(__file__).resolve().parent / "python_misses"


def read(path=LIST):
    # Read each line as a file, a test with its case, and a reason
    misses = {}
    if not path.is_file():
        return misses
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split(None, 2)
        if len(words) != 3:
            raise ValueError(f"{path.name} line {number} is not a file, a test and a reason: '{line}'")
        misses[(words[0], words[1])] = words[2]
    return misses


def cases(file, test, names):
    # Mark each listed case of a test as a strict xfail with its reason
    listed = {key[1]: reason for key, reason in read().items() if key[0] == file}
    prefix = f"{test}["
    unknown = [name for name in listed if name.startswith(prefix) and name[len(prefix):-1] not in names]
    if unknown:
        raise ValueError(f"{LIST.name} lists {', '.join(unknown)}, which {file} does not hold")
    params = []
    for name in names:
        reason = listed.get(f"{test}[{name}]")
        marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}")] if reason else []
        params.append(pytest.param(name, marks=marks, id=name))
    return params
