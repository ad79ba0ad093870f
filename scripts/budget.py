# ----------------------------------------------------------------------------
# budget.py   Stage budgets against their shares
# ----------------------------------------------------------------------------

import glob
import os
import re
import sys

HEADER    = ["key", "stage", "cost", "items", "share", "run"]
KEY       = re.compile(r"\w+", re.ASCII)
NUMBER    = re.compile(r"-?\d+(\.\d+)?")
COUNT     = re.compile(r"-?\d+")
PLUS      = re.compile(r"\s+\+\s+")
PREFIX    = "plan:budget:"
TOTAL     = "total"
TOLERANCE = 1e-9


class BudgetError(Exception):
    pass


def read_lines(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise BudgetError(f"{path}: {what} not readable ({error.strerror})")


def shown(value):
    return f"{value:.10g}"


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# NUMBER is used in place of float() because float() also takes nan, inf
# and exponents, and a nan share would let any figure through.
def read_number(text, where, field):
    if not NUMBER.fullmatch(text):
        raise BudgetError(f"{where}: {field} '{text}' is not a number")
    if text.startswith("-"):
        raise BudgetError(f"{where}: {field} {text} is negative")
    return float(text)


def read_items(text, where):
    terms = PLUS.split(text)
    for term in terms:
        if COUNT.fullmatch(term):
            if term.startswith("-"):
                raise BudgetError(f"{where}: item count {term} is negative")
        elif term.startswith("glob:") and term[5:].strip():
            if os.path.isabs(term[5:].strip()):
                raise BudgetError(f"{where}: glob '{term[5:].strip()}' must be relative to the root")
        else:
            raise BudgetError(f"{where}: items term '{term}' not understood")
    return terms


def read_table(path):
    stages = []
    keys = set()
    header = False
    for number, line in enumerate(read_lines(path, "budget table"), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path}:{number}"
        fields = [field.strip() for field in text.split(",")]

        # Header
        if not header:
            if fields != HEADER:
                raise BudgetError(f"{where}: header must read {','.join(HEADER)}")
            header = True
            continue

        # Stage row
        if len(fields) != len(HEADER):
            raise BudgetError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
        key, stage, cost, items, share, run = fields
        if not KEY.fullmatch(key):
            raise BudgetError(f"{where}: key '{key}' is not letters, digits and underscores")
        if key == TOTAL:
            raise BudgetError(f"{where}: key {TOTAL} is kept for the sum of all stages")
        if key in keys:
            raise BudgetError(f"{where}: key {key} given twice")
        if not run:
            raise BudgetError(f"{where}: {key} names no run for its cost")
        keys.add(key)
        stages.append({
            "key":   key,
            "cost":  read_number(cost, where, "cost"),
            "items": read_items(items, where),
            "share": read_number(share, where, "share"),
            "run":   run,
        })

    if not header:
        raise BudgetError(f"{path}: no header line")
    if not stages:
        raise BudgetError(f"{path}: no stages")
    return stages


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

def read_pending(path):
    rows = {}
    for number, line in enumerate(read_lines(path, "pending file"), 1):
        text = line.strip()
        if not text or text.startswith("#") or not text.startswith(PREFIX):
            continue
        fields = text.split(None, 1)
        if len(fields) < 2:
            raise BudgetError(f"{path}:{number}: {fields[0]} is listed without a reason")
        if fields[0] in rows:
            raise BudgetError(f"{path}:{number}: {fields[0]} given twice")
        rows[fields[0]] = fields[1]
    return rows


# The figure must stand on its own, so 33.2 is not found in 133.2 or 33.25,
# while a full stop after it still counts.
def gives_figure(reason, figure):
    return re.search(r"(?<![\w.])" + re.escape(figure) + r"(?!\w|\.\d)", reason) is not None


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def count(terms, root):
    total = 0
    for term in terms:
        if term.startswith("glob:"):
            total += len(glob.glob(term[5:].strip(), root_dir=root, recursive=True))
        else:
            total += int(term)
    return total


def judge(key, value, share, rows):
    figure = f"{value:.1f}"
    row = PREFIX + key
    if value > share + TOLERANCE:
        if row not in rows:
            return figure, False, (f"over, FAIL, {key} takes {figure} core-minutes against "
                                   f"its share of {shown(share)} and pending holds no {row}")
        if not gives_figure(rows[row], figure):
            return figure, False, f"over, FAIL, {row} does not give the figure {figure}"
        return figure, True, "over, pending row"
    if row in rows:
        return figure, False, f"within, FAIL, {row} is a row under which nothing fails and must be removed"
    return figure, True, "within"


def check(table_path, pending_path, root):
    if not os.path.isdir(root):
        raise BudgetError(f"{root}: root folder not found")
    stages = read_table(table_path)
    rows = read_pending(pending_path)
    failures = 0

    # Stages
    figure_sum = 0.0
    share_sum = 0.0
    for stage in stages:
        items = count(stage["items"], root)
        value = stage["cost"] * items
        figure, good, verdict = judge(stage["key"], value, stage["share"], rows)
        print(f"budget: {stage['key']}: {items} items x {shown(stage['cost'])} = {figure} "
              f"core-minutes against {shown(stage['share'])} ({stage['run']}): {verdict}")
        failures += not good
        figure_sum += value
        share_sum += stage["share"]

    # Total
    figure, good, verdict = judge(TOTAL, figure_sum, share_sum, rows)
    print(f"budget: {TOTAL}: {len(stages)} stages = {figure} core-minutes "
          f"against {shown(share_sum)}: {verdict}")
    failures += not good

    # Rows of no stage
    known = {PREFIX + stage["key"] for stage in stages} | {PREFIX + TOTAL}
    for row in sorted(set(rows) - known):
        print(f"budget: {row}: FAIL, the table has no stage {row[len(PREFIX):]}")
        failures += 1

    print("budget: " + ("FAIL" if failures else "pass"))
    return failures


def main(argv):
    if len(argv) != 3:
        print("usage: budget.py TABLE PENDING ROOT", file=sys.stderr)
        return 2
    return 1 if check(*argv) else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
