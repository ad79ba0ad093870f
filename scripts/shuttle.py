# ----------------------------------------------------------------------------
# shuttle.py   Kit fill, density and antenna counts of a block
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

PDK_ROOT        = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK             = "ihp-sg13g2"
KIT             = os.path.join(PDK_ROOT, PDK, "libs.tech", "klayout", "tech")
FILLER          = os.path.join(KIT, "scripts", "filler.py")
MACROS          = os.path.join(KIT, "macros")
DECKS           = {
    "density":  os.path.join(KIT, "drc", "rule_decks", "density.drc"),
    "antenna":  os.path.join(KIT, "drc", "rule_decks", "antenna.drc"),
}

EDGESEAL        = (39, 0)
PRBOUNDARY      = (189, 0)
FRAME_WIDTH     = 2.0
FILL_LAYERS     = {
    "Activ":      (1, 22),
    "GatPoly":    (5, 22),
    "Metal1":     (8, 22),
    "Metal2":     (10, 22),
    "Metal3":     (30, 22),
    "Metal4":     (50, 22),
    "Metal5":     (67, 22),
    "TopMetal1":  (126, 22),
    "TopMetal2":  (134, 22),
}

EXIT_FAILED     = 1
EXIT_VIOLATIONS = 3

RULE_LINE       = re.compile(r"Executing rule (\S+)\s*$")
QUOTED_NAME     = re.compile(r"'((?:[^'\\]|\\.)*)'")
BARE_NAME       = re.compile(r"[A-Za-z_$][A-Za-z0-9_$]*")


class ShuttleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# An item names its category as a path of bare or quoted names. A path of
# more than one name points into a sub-category and is refused.
def category_name(reference):
    quoted = QUOTED_NAME.fullmatch(reference)
    if quoted:
        return re.sub(r"\\(.)", r"\1", quoted.group(1))
    if BARE_NAME.fullmatch(reference):
        return reference
    return None


# Marker count by category
def read_report(path):
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise ShuttleError(f"{path}: report not readable ({error.strerror})")
    except ElementTree.ParseError as error:
        raise ShuttleError(f"{path}: garbled report ({error})")

    if root.tag != "report-database":
        raise ShuttleError(f"{path}: not a report database (root <{root.tag}>)")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise ShuttleError(f"{path}: report has no categories or no items section")

    # Categories
    counts = {}
    for category in categories:
        name = (category.findtext("name") or "").strip()
        if category.tag != "category" or not name:
            raise ShuttleError(f"{path}: unnamed entry <{category.tag}> among the categories")
        if name in counts:
            raise ShuttleError(f"{path}: category {name} given twice")
        nested = category.find("categories")
        if nested is not None and len(nested):
            raise ShuttleError(f"{path}: category {name} has sub-categories")
        counts[name] = 0

    # Markers
    for item in items:
        reference = (item.findtext("category") or "").strip()
        name = category_name(reference)
        if item.tag != "item" or name is None:
            raise ShuttleError(f"{path}: item with category '{reference}' not parsed")
        if name not in counts:
            raise ShuttleError(f"{path}: item of undeclared category {name}")
        counts[name] += 1
    return counts


# Rules named in a deck log
def read_log(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as log:
            lines = log.read().splitlines()
    except OSError as error:
        raise ShuttleError(f"{path}: deck log not readable ({error.strerror})")

    rules = []
    for line in lines:
        match = RULE_LINE.search(line)
        if match and match.group(1) not in rules:
            rules.append(match.group(1))
    if not rules:
        raise ShuttleError(f"{path}: the log names no executed rule")
    return rules


# The density deck writes a category only for a rule it finds broken, so
# a rule its log names and its report lacks has no marker.
def rule_counts(report_path, log_path):
    counts = dict.fromkeys(read_log(log_path), 0)
    counts.update(read_report(report_path))
    return counts


# Allowed rules and reasons
def read_allowed(path):
    try:
        with open(path, encoding="utf-8") as listing:
            lines = listing.read().splitlines()
    except OSError as error:
        raise ShuttleError(f"{path}: allowed list not readable ({error.strerror})")

    allowed = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split(None, 1)
        if len(fields) < 2:
            raise ShuttleError(f"{path}:{number}: {fields[0]} is listed without a reason")
        allowed[fields[0]] = fields[1]
    return allowed


# Violations outside the list
def unlisted(counts, allowed):
    unknown = [rule for rule in allowed if rule not in counts]
    if unknown:
        raise ShuttleError(f"allowed list names rules no deck ran: {' '.join(unknown)}")
    return [rule for rule, count in counts.items() if count and rule not in allowed]


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# KLayout reads macros from its home folder and writes settings there, so
# every run gets a home of its own in the output folder.
def run(command, output):
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK,
                       KLAYOUT_HOME=os.path.join(os.path.dirname(output), "klayout"))
    start = child_seconds()
    try:
        with open(output, "w") as stream:
            status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    env=environment).returncode
    except OSError as error:
        raise ShuttleError(f"{command[0]} did not start ({error.strerror})")
    if status != 0:
        with open(output, errors="replace") as stream:
            tail = "".join(stream.readlines()[-15:])
        raise ShuttleError(f"{' '.join(command)} exited with {status}\n{tail}")
    return child_seconds() - start


def require(path, what):
    if not os.path.isfile(path):
        raise ShuttleError(f"{what} missing: {path}")


def remove(*paths):
    for path in paths:
        if os.path.exists(path):
            os.remove(path)


def shape_count(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return 0
    count = 0
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        count += 1
        shapes.next()
    return count


# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------

def read_block(path, top):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ShuttleError(f"{path}: not read ({error})")
    names = [cell.name for cell in layout.top_cells()]
    if names != [top]:
        raise ShuttleError(f"{path}: top cells are {' '.join(names) or 'none'}, not {top} alone")
    return layout, layout.cell(top)


# Every kit fill macro fills only the holes of EdgeSeal, which a block has
# none of. A copy of the block therefore gets a frame of EdgeSeal whose hole
# is the block's outline (its prBoundary, else its extent), and the frame is
# taken out again before the decks run.
def frame(block, top, framed):
    layout, cell = read_block(block, top)
    before = {name: shape_count(cell, layer) for name, layer in FILL_LAYERS.items()}
    drawn = not shape_count(cell, EDGESEAL)
    if drawn:
        index = layout.find_layer(*PRBOUNDARY)
        outline = cell.bbox() if index is None else cell.bbox_per_layer(index)
        if outline.empty():
            outline = cell.bbox()
        border = db.Region(outline.enlarged(round(FRAME_WIDTH / layout.dbu)))
        cell.shapes(layout.layer(*EDGESEAL)).insert(border - db.Region(outline))
    layout.write(framed)
    return drawn, before


def unframe(filled_raw, top, filled, framed):
    layout, cell = read_block(filled_raw, top)
    if framed:
        cell.shapes(layout.find_layer(*EDGESEAL)).clear()
    layout.write(filled)
    return {name: shape_count(cell, layer) for name, layer in FILL_LAYERS.items()}


def fill(block, top, folder, activ):
    framed_path = os.path.join(folder, f"{top}_framed.gds")
    raw_path    = os.path.join(folder, f"{top}_filled_framed.gds")
    filled_path = os.path.join(folder, f"{top}_filled.gds")
    remove(framed_path, raw_path, filled_path)

    framed, before = frame(block, top, framed_path)

    # filler.py takes its options as bare -rd names
    command = ["klayout", "-n", "sg13g2", "-zz", "-r", FILLER,
               "-rd", f"output_file={raw_path}"]
    if not activ:
        command += ["-rd", "no_activ"]
    seconds = run(command + [framed_path], os.path.join(folder, "fill.out"))
    require(raw_path, "filler output")

    # Fill shapes added
    after = unframe(raw_path, top, filled_path, framed)
    added = {name: after[name] - before[name] for name in FILL_LAYERS}
    if not any(added.values()):
        raise ShuttleError(f"the kit's filler placed no fill shape in {block}")
    return filled_path, added, framed, seconds


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def check(deck, filled, top, folder):
    report = os.path.join(folder, f"{deck}.lyrdb")
    log    = os.path.join(folder, f"{deck}.log")
    remove(report, log)
    command = ["klayout", "-b", "-r", DECKS[deck],
               "-rd", f"input={filled}",
               "-rd", f"topcell={top}",
               "-rd", f"report={report}",
               "-rd", f"log={log}",
               "-rd", "threads=1",
               "-rd", "run_mode=deep"]
    seconds = run(command, os.path.join(folder, f"{deck}.out"))
    return rule_counts(report, log), seconds


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def shuttle(arguments):
    # Kit files and inputs
    require(arguments.block, "block GDS")
    require(FILLER, "kit filler")
    areas = ["Metal", "TopMetal"] + (["ActGatP"] if arguments.activ else [])
    for area in areas:
        require(os.path.join(MACROS, f"sg13g2_filler_{area}.lym"), "kit fill macro")
    for path in DECKS.values():
        require(path, "kit deck")
    allowed = read_allowed(arguments.allowed) if arguments.allowed else {}
    os.makedirs(arguments.folder, exist_ok=True)
    folder = os.path.abspath(arguments.folder)

    # Fill, then both decks
    filled, added, framed, seconds = fill(os.path.abspath(arguments.block),
                                          arguments.top, folder, arguments.activ)
    results = {deck: check(deck, filled, arguments.top, folder) for deck in DECKS}

    counts = {}
    for deck, (rules, seconds) in results.items():
        for rule, count in rules.items():
            if rule in counts:
                raise ShuttleError(f"rule {rule} reported by two decks")
            counts[rule] = count

    # Table
    print(f"fill     {'EdgeSeal frame drawn and removed' if framed else 'EdgeSeal of the block'}")
    for name, count in added.items():
        print(f"fill     {name:<16}{count:>8} shapes")
    print(f"cpu      {'filler':<16}{seconds:>8.1f} s")
    for deck, (rules, seconds) in results.items():
        print(f"cpu      {deck:<16}{seconds:>8.1f} s")
    for deck, (rules, seconds) in results.items():
        for rule, count in rules.items():
            print(f"{deck:<9}{rule:<16}{count:>8}")
    print(f"{'total':<25}{sum(counts.values()):>8}")

    missing = unlisted(counts, allowed)
    if missing:
        print(f"shuttle: violations of rules not allowed: {' '.join(missing)}", file=sys.stderr)
        return EXIT_VIOLATIONS
    return 0


def main():
    parser = argparse.ArgumentParser(description="Kit fill, then density and antenna decks")
    parser.add_argument("block", help="routed block GDS")
    parser.add_argument("top", help="top cell name")
    parser.add_argument("folder", help="output folder")
    parser.add_argument("--activ", action="store_true", help="fill Activ and GatPoly too")
    parser.add_argument("--allowed", help="rules that may carry violations, each with its reason")
    arguments = parser.parse_args()
    try:
        return shuttle(arguments)
    except ShuttleError as error:
        print(f"shuttle: {error}", file=sys.stderr)
        return EXIT_FAILED


if __name__ == "__main__":
    sys.exit(main())
