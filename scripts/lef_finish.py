# ----------------------------------------------------------------------------
# lef_finish.py   Via1 cuts and LEF 5.7 clean-up of a slice LEF
# ----------------------------------------------------------------------------

import re
import sys

import klayout.db as db

VIA1   = (19, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
DBU    = 0.001

RECT = re.compile(r"^\s*RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*;\s*$")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_cuts(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{gds}: no top cell")
    layer = layout.find_layer(*VIA1)
    # Copied shape by shape, since a region built on the iterator goes
    # empty once the layout is freed
    scale = db.ICplxTrans(layout.dbu / DBU)
    cuts = db.Region()
    if layer is not None:
        shapes = top.begin_shapes_rec(layer)
        while not shapes.at_end():
            cuts.insert(shapes.shape().polygon.transformed(scale * shapes.trans()))
            shapes.next()
    return cuts


def box(match):
    left, bottom, right, top = (round(float(v) / DBU) for v in match.groups())
    if right <= left or top <= bottom:
        raise ValueError(f"empty RECT {match.group(0).strip()}")
    return db.Box(left, bottom, right, top)


# Shapes of one LEF by owner ("PIN name" or "OBS") and layer
def read_lef(lines):
    shapes = {}
    owner = None
    layer = None
    macros = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] == "#":
            continue
        if words[0] == "MACRO":
            macros += 1
        elif words[0] == "PIN" and len(words) == 2:
            owner, layer = f"PIN {words[1]}", None
        elif words[0] == "OBS":
            owner, layer = "OBS", None
        elif words[0] == "LAYER" and owner is not None:
            layer = words[1]
        elif words[0] == "RECT":
            match = RECT.match(line)
            if match is None or owner is None or layer is None:
                raise ValueError(f"line {number}: unreadable RECT: {line.strip()}")
            shapes.setdefault((owner, layer), db.Region()).insert(box(match))
        elif words[0] == "END" and len(words) == 2 and owner is not None:
            if owner == f"PIN {words[1]}":
                owner, layer = None, None
        elif words[0] == "END" and len(words) == 1 and owner == "OBS":
            owner, layer = None, None
    if macros != 1:
        raise ValueError(f"{macros} MACRO entries, expected one")
    return shapes


# ----------------------------------------------------------------------------
# Cut owners
# ----------------------------------------------------------------------------

# A cut goes to the pin whose Metal1 and Metal2 both hold it; any other
# cut becomes an obstruction, so the router keeps its own Via1 clear
def assign(cuts, shapes):
    pins = sorted({owner for owner, _ in shapes if owner.startswith("PIN ")})
    owners = {}
    for polygon in cuts.each():
        cut = db.Region(polygon)
        holders = [pin for pin in pins
                   if all((cut - shapes.get((pin, layer), db.Region())).is_empty()
                          for layer in ("Metal1", "Metal2"))]
        if len(holders) > 1:
            raise ValueError(f"cut {polygon} lies in pins {', '.join(holders)}")
        owner = holders[0] if holders else "OBS"
        owners.setdefault(owner, []).append(polygon.bbox())
    return owners


def rect_lines(boxes):
    lines = ["      LAYER Via1 ;\n"]
    for item in sorted(boxes, key=lambda b: (b.bottom, b.left)):
        lines.append("        RECT %.3f %.3f %.3f %.3f ;\n" %
                     (item.left * DBU, item.bottom * DBU, item.right * DBU, item.top * DBU))
    return lines


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def finish(raw, gds, target, header):
    with open(raw) as handle:
        lines = handle.readlines()
    shapes = read_lef(lines)
    owners = assign(read_cuts(gds), shapes)

    # LEF 5.6 dropped NOWIREEXTENSIONATPIN, and OpenROAD warns on it
    lines = [line for line in lines if line.split()[:1] != ["NOWIREEXTENSIONATPIN"]]

    output = [header.rstrip("\n") + "\n"]
    pin = None
    in_port = False
    obs_written = False
    for line in lines:
        words = line.split()
        if words[:1] == ["PIN"] and len(words) == 2:
            pin = f"PIN {words[1]}"
        elif words == ["PORT"]:
            in_port = True
        elif words == ["END"] and in_port:
            output += rect_lines(owners.pop(pin, [])) if pin in owners else []
            in_port = False
        elif words == ["END"] and pin is None and "OBS" in owners:
            output += rect_lines(owners.pop("OBS"))
            obs_written = True
        elif words[:1] == ["END"] and len(words) == 2 and pin == f"PIN {words[1]}":
            pin = None
        elif words[:1] == ["END"] and len(words) == 2 and words[1] != "LIBRARY" \
                and "OBS" in owners and not obs_written:
            output += ["  OBS\n"] + rect_lines(owners.pop("OBS")) + ["  END\n"]
            obs_written = True
        output.append(line)
    if owners:
        raise ValueError(f"no place for the cuts of {', '.join(sorted(owners))}")
    with open(target, "w") as handle:
        handle.writelines(output)


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

# Every Via1 of the layout lies under a Via1 rectangle of the LEF
def uncovered(gds, lef):
    with open(lef) as handle:
        shapes = read_lef(handle.readlines())
    covered = db.Region()
    for (owner, layer), region in shapes.items():
        if layer == "Via1":
            covered += region
    cuts = read_cuts(gds)
    return cuts.count(), list((cuts - covered).each())


def main(argv):
    if len(argv) == 5 and argv[0] == "finish":
        finish(argv[1], argv[2], argv[3], argv[4])
        return 0
    if len(argv) >= 3 and argv[0] == "check" and len(argv) % 2 == 1:
        failed = 0
        for gds, lef in zip(argv[1::2], argv[2::2]):
            count, missing = uncovered(gds, lef)
            for polygon in missing:
                print(f"lef_finish: {lef}: Via1 at {polygon.bbox()} nm not in the LEF")
            print(f"lef_finish: {lef}: {count - len(missing)} of {count} Via1 cuts covered")
            failed += bool(missing)
        return 1 if failed else 0
    print("usage: lef_finish.py finish RAW.lef CELL.gds OUT.lef HEADER\n"
          "       lef_finish.py check CELL.gds CELL.lef [CELL.gds CELL.lef ...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"lef_finish: {error}", file=sys.stderr)
        sys.exit(1)
