import math

import klayout.db as db

from layers import load

REACH_UM = 20.0
DISC_VERTICES = 256

dbu, layer = load(
    "LU.b: every part of an N+ area outside NWell lies within 20 um of a substrate tie",
    ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "Cont.drawing", "Metal1.drawing"],
)
activ = layer["Activ.drawing"]
nwell = layer["NWell.drawing"]

nplus = activ - layer["pSD.drawing"] - layer["nSD.block"] - nwell

# a tie is P+ in the substrate with a contact under Metal1
contacted = layer["Cont.drawing"] & layer["Metal1.drawing"]
ties = ((activ & layer["pSD.drawing"]) - nwell).interacting(contacted)

# every point of the disc's outline is at most the reach from its centre
radius = REACH_UM / dbu
disc = db.Polygon([
    db.Point(round(radius * math.cos(2 * math.pi * k / DISC_VERTICES)),
             round(radius * math.sin(2 * math.pi * k / DISC_VERTICES)))
    for k in range(DISC_VERTICES)
])
reached = ties.minkowski_sum(disc) if not ties.is_empty() else db.Region()
beyond = nplus - reached

print(f"lu_b_nplus_areas = {nplus.count()}")
print(f"lu_b_ties = {ties.count()}")
print(f"lu_b_beyond_um2 = {beyond.area() * dbu * dbu:.3f}")
print(f"lu_b_violations = {nplus.overlapping(beyond).count()}")
