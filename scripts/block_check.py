# ----------------------------------------------------------------------------
# block_check.py   Vusa instance counts and LEF warnings of a block
# ----------------------------------------------------------------------------

import re
import sys

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\(")
COUNT    = re.compile(r"^(vusa_\w+)\s+(>=)?\s*(\d+)$")
WARNING  = re.compile(r"LEFPARS|\[(WARNING|ERROR) ODB-\d+\]")


# ----------------------------------------------------------------------------
# Instance counts
# ----------------------------------------------------------------------------

# Each line reads "CELL N" for exactly N instances or "CELL >= N"
def read_expected(path):
    expected = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#")[0].strip()
            if not text:
                continue
            match = COUNT.match(text)
            if match is None:
                raise ValueError(f"{path}:{number}: unreadable count: {line.strip()}")
            cell, at_least, count = match.groups()
            if cell in expected:
                raise ValueError(f"{path}:{number}: {cell} given twice")
            expected[cell] = (int(count), bool(at_least))
    if not expected:
        raise ValueError(f"{path}: no counts")
    return expected


def count_instances(path):
    counts = {}
    modules = 0
    with open(path) as handle:
        for line in handle:
            if line.startswith("module "):
                modules += 1
            match = INSTANCE.match(line)
            if match and match.group(1).startswith("vusa_"):
                counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    if modules != 1:
        raise ValueError(f"{path}: {modules} modules, expected one flat netlist")
    return counts


def check_cells(expected_path, netlist_path):
    expected = read_expected(expected_path)
    counts = count_instances(netlist_path)
    failures = 0
    for cell in sorted(set(expected) | set(counts)):
        found = counts.get(cell, 0)
        want, at_least = expected.get(cell, (0, False))
        good = found >= want if at_least else found == want
        rule = f">= {want}" if at_least else f"{want}"
        print(f"block_check: {cell}: {found} instances, expected {rule}"
              + ("" if good else ", FAIL"))
        failures += not good
    return failures


# ----------------------------------------------------------------------------
# LEF warnings
# ----------------------------------------------------------------------------

def check_logs(paths):
    failures = 0
    for path in paths:
        with open(path, errors="replace") as handle:
            for line in handle:
                if WARNING.search(line):
                    print(f"block_check: {path}: {line.rstrip()}")
                    failures += 1
    print(f"block_check: {len(paths)} logs, {failures} LEF or database warnings")
    return failures


def main(argv):
    if len(argv) == 3 and argv[0] == "cells":
        return 1 if check_cells(argv[1], argv[2]) else 0
    if len(argv) >= 2 and argv[0] == "logs":
        return 1 if check_logs(argv[1:]) else 0
    print("usage: block_check.py cells EXPECTED NETLIST.v\n"
          "       block_check.py logs LOG [LOG ...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"block_check: {error}", file=sys.stderr)
        sys.exit(1)
