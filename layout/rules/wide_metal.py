import klayout.db as db

from layers import load

# layer, line wider than (um), parallel run above (um), least space (um)
RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.60),
    *[(f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)],
    ("TopMetal2", 5.0, 50.0, 5.0),
]
METALS = list(dict.fromkeys(rule[0] for rule in RULES))

dbu, layer = load(
    "wide-metal spacing on Metal1 to Metal5 and TopMetal2",
    [f"{metal}.drawing" for metal in METALS],
)


def units(um):
    return round(um / dbu)


total = 0
for metal in METALS:
    shapes = layer[f"{metal}.drawing"]
    markers = db.Region()
    for name, width, run, space in RULES:
        if name != metal:
            continue
        # opening by half the width keeps the parts of lines strictly wider than it
        half = units(width) // 2
        wide = shapes.sized(-half).sized(half)

        # each gap below the space with a parallel run above the limit, between lines or in a notch
        gaps = shapes.space_check(units(space), False, db.Region.Projection, None, units(run) + 1, None)
        for gap in gaps.each():
            box = gap.bbox()
            along_x = gap.first.dy() == 0
            beside = db.Region(box.enlarged(0, 1) if along_x else box.enlarged(1, 0)) & wide
            # the run that counts is the wide part's own length beside the gap
            runs = [piece.bbox().width() if along_x else piece.bbox().height() for piece in beside.each()]
            if runs and max(runs) > units(run):
                markers.insert(box)
    count = markers.merged().count()
    print(f"{metal.lower()}_wide_space_violations = {count}")
    total += count

print(f"wide_metal_violations = {total}")
