import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db


def kit_layer_file():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(2)


def layer_map(path):
    numbers = {}
    for entry in ElementTree.parse(path).iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and source:
            numbers[name] = (int(source.group(1)), int(source.group(2)))
    return numbers


def load(description, names):
    """Reads the layout named on the command line and returns its dbu and one merged,
    flattened region for each layer name; stops with exit code 2 when either the layout
    or a layer name in the kit's map is missing."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--layers", default=str(kit_layer_file()), help="layer properties (.lyp) naming the layers")
    args = parser.parse_args()

    try:
        numbers = layer_map(args.layers)
    except (OSError, ElementTree.ParseError) as error:
        fail(f"cannot read the layer map {args.layers}: {error}")
    absent = [name for name in names if name not in numbers]
    if absent:
        fail(f"{', '.join(absent)} not in the layer map {args.layers}")

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        fail(f"cannot read {args.gds}: {error}")
    tops = list(layout.top_cells())
    if not tops:
        fail(f"{args.gds} holds no cell")

    regions = {}
    for name in names:
        shapes = db.Region()
        index = layout.find_layer(*numbers[name])
        if index is not None:
            for top in tops:
                shapes.insert(db.Region(top.begin_shapes_rec(index)))
        regions[name] = shapes.merged()
    return layout.dbu, regions
