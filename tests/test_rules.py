import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules"

ACTIV, PSD, NWELL, CONT, METAL1 = (1, 0), (14, 0), (31, 0), (6, 0), (8, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}
WIDE = {"Metal1": (0.30, 0.22), "Metal2": (0.39, 0.24), "Metal3": (0.39, 0.24),
        "Metal4": (0.39, 0.24), "Metal5": (0.39, 0.24)}
STEP = 0.01


def draw(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (number, datatype), left, bottom, right, top_edge in boxes:
        index = layout.layer(number, datatype)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def run(script, gds, *options):
    return subprocess.run([sys.executable, str(RULES / script), str(gds), *options],
                          capture_output=True, text=True)


def figures(script, gds):
    result = run(script, gds)
    assert result.returncode == 0, result.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines() if "=" in line)}


# LU.b

def tie(x, y, contact=True, metal=True):
    boxes = [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    if contact:
        boxes.append((CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    if metal:
        boxes.append((METAL1, x + 0.3, y + 0.3, x + 0.7, y + 0.7))
    return boxes


def violations(tmp_path, boxes):
    return figures("latchup.py", draw(tmp_path / "lu.gds", boxes))["lu_b_violations"]


@pytest.mark.parametrize("far, count", [(20.0 - STEP, 0), (20.0, 0), (20.0 + STEP, 1)])
def test_lu_b_reach_along_an_axis(tmp_path, far, count):
    nplus = (ACTIV, 1.5, 0.0, 1.0 + far, 1.0)
    assert violations(tmp_path, tie(0, 0) + [nplus]) == count


@pytest.mark.parametrize("corner, count", [(14.1, 0), (14.2, 1)])
def test_lu_b_reach_is_a_circle_not_a_square(tmp_path, corner, count):
    # the corner of the N+ square is corner * sqrt(2) from the tie's corner: 19.94 and 20.08 um
    nplus = (ACTIV, 1.0 + corner - 0.5, 1.0 + corner - 0.5, 1.0 + corner, 1.0 + corner)
    assert violations(tmp_path, tie(0, 0) + [nplus]) == count


def test_lu_b_counts_each_area_out_of_reach(tmp_path):
    near = (ACTIV, 5, 0, 6, 1)
    far_right = (ACTIV, 30, 0, 31, 1)
    far_left = (ACTIV, -31, 0, -30, 1)
    assert violations(tmp_path, tie(0, 0) + [near, far_right, far_left]) == 2
    assert violations(tmp_path, tie(0, 0) + [far_left, near]) == 1


@pytest.mark.parametrize("contact, metal", [(False, True), (True, False)])
def test_lu_b_tie_needs_a_contact_under_metal(tmp_path, contact, metal):
    nplus = (ACTIV, 5, 0, 6, 1)
    assert violations(tmp_path, tie(0, 0, contact, metal) + [nplus]) == 1


def test_lu_b_tie_inside_nwell_does_not_count(tmp_path):
    nplus = (ACTIV, 5, 0, 6, 1)
    assert violations(tmp_path, tie(0, 0) + [nplus, (NWELL, -1, -1, 2, 2)]) == 1


def test_lu_b_nplus_inside_nwell_is_exempt(tmp_path):
    ntap = (ACTIV, 40, 0, 41, 1)
    assert violations(tmp_path, tie(0, 0) + [ntap, (NWELL, 39, -1, 42, 2)]) == 0


def test_lu_b_no_tie_at_all(tmp_path):
    assert violations(tmp_path, [(ACTIV, 0, 0, 1, 1)]) == 1


# wide-metal spacing

def pair(layer, width, run, space):
    """a line of the given width and a narrow neighbour beside it over the given run"""
    narrow = 2.0 if layer == "TopMetal2" else 0.2
    return [(METAL[layer], 0, 0, run, width), (METAL[layer], 0, width + space, run, width + space + narrow)]


def wide_count(tmp_path, boxes):
    return figures("wide_metal.py", draw(tmp_path / "metal.gds", boxes))["wide_metal_violations"]


@pytest.mark.parametrize("layer", list(WIDE))
def test_wide_metal_clean(tmp_path, layer):
    width, space = WIDE[layer]
    assert wide_count(tmp_path, pair(layer, width + STEP, 5.0, space)) == 0


@pytest.mark.parametrize("layer", list(WIDE))
def test_wide_metal_space_too_small(tmp_path, layer):
    width, space = WIDE[layer]
    assert wide_count(tmp_path, pair(layer, width + STEP, 5.0, space - STEP)) == 1


@pytest.mark.parametrize("layer", list(WIDE))
def test_wide_metal_line_not_wide_enough(tmp_path, layer):
    width, space = WIDE[layer]
    assert wide_count(tmp_path, pair(layer, width, 5.0, space - STEP)) == 0


@pytest.mark.parametrize("layer", list(WIDE))
@pytest.mark.parametrize("run, count", [(1.0, 0), (1.0 + STEP, 1)])
def test_wide_metal_parallel_run(tmp_path, layer, run, count):
    width, space = WIDE[layer]
    assert wide_count(tmp_path, pair(layer, width + STEP, run, space - STEP)) == count


@pytest.mark.parametrize("layer", list(WIDE))
@pytest.mark.parametrize("width, run, space, count", [
    (10.0 + STEP, 10.0 + STEP, 0.6, 0),
    (10.0 + STEP, 10.0 + STEP, 0.6 - STEP, 1),
    (10.0, 10.0 + STEP, 0.6 - STEP, 0),
    (10.0 + STEP, 10.0, 0.6 - STEP, 0),
    (10.0 + STEP, 10.0 + STEP, 0.2, 1),
])
def test_wide_metal_ten_micron_lines(tmp_path, layer, width, run, space, count):
    assert wide_count(tmp_path, pair(layer, width, run, space)) == count


@pytest.mark.parametrize("width, run, space, count", [
    (5.0 + STEP, 50.0 + STEP, 5.0, 0),
    (5.0 + STEP, 50.0 + STEP, 5.0 - STEP, 1),
    (5.0, 50.0 + STEP, 5.0 - STEP, 0),
    (5.0 + STEP, 50.0, 5.0 - STEP, 0),
])
def test_wide_metal_top_metal_2(tmp_path, width, run, space, count):
    assert wide_count(tmp_path, pair("TopMetal2", width, run, space)) == count


@pytest.mark.parametrize("stub, count", [(1.0, 0), (1.0 + STEP, 1)])
def test_wide_metal_run_is_the_wide_part_alone(tmp_path, stub, count):
    # a 0.2 um Metal2 line widens to 1 um over the stub's length; its neighbour runs along all of it
    boxes = [(METAL["Metal2"], 0, 0, 10, 0.2), (METAL["Metal2"], 4, -0.8, 4 + stub, 0.2),
             (METAL["Metal2"], 0, 0.43, 10, 0.63)]
    assert wide_count(tmp_path, boxes) == count


def test_wide_metal_one_gap_between_two_wide_lines_counts_once(tmp_path):
    boxes = [(METAL["Metal2"], 0, 0, 5, 1), (METAL["Metal2"], 0, 1.2, 5, 2.2)]
    assert wide_count(tmp_path, boxes) == 1


def test_wide_metal_notch_in_one_line(tmp_path):
    # a U of Metal3: the slot between its 1 um arms is 0.2 um wide and 4 um deep
    boxes = [(METAL["Metal3"], 0, 0, 5, 1), (METAL["Metal3"], 0, 1.2, 5, 2.2), (METAL["Metal3"], 4, 0, 5, 2.2)]
    assert wide_count(tmp_path, boxes) == 1


def test_wide_metal_layers_kept_apart(tmp_path):
    boxes = [(METAL["Metal1"], 0, 0, 5, 1), (METAL["Metal2"], 0, 1.1, 5, 2.1)]
    assert wide_count(tmp_path, boxes) == 0


# inputs that cannot be judged

@pytest.mark.parametrize("script", ["latchup.py", "wide_metal.py"])
@pytest.mark.parametrize("content", [None, b"", b"not a layout\n" * 20, "truncated"])
def test_unreadable_layout_fails(tmp_path, script, content):
    gds = tmp_path / "broken.gds"
    if content == "truncated":
        whole = draw(tmp_path / "whole.gds", tie(0, 0)).read_bytes()
        gds.write_bytes(whole[: len(whole) // 2])
    elif content is not None:
        gds.write_bytes(content)
    result = run(script, gds)
    assert result.returncode != 0
    assert "violations" not in result.stdout


@pytest.mark.parametrize("script, dropped", [("latchup.py", "pSD.drawing"), ("wide_metal.py", "Metal4.drawing")])
def test_layer_missing_from_the_map_fails(tmp_path, script, dropped):
    layers = tmp_path / "layers.lyp"
    entries = [f"<properties><name>{name}</name><source>{number}/{datatype}</source></properties>"
               for name, (number, datatype) in [
                   ("Activ.drawing", ACTIV), ("pSD.drawing", PSD), ("nSD.block", (7, 21)),
                   ("NWell.drawing", NWELL), ("Cont.drawing", CONT),
                   *[(f"{metal}.drawing", number) for metal, number in METAL.items()]]
               if name != dropped]
    layers.write_text("<layer-properties>" + "".join(entries) + "</layer-properties>")
    gds = draw(tmp_path / "clean.gds", tie(0, 0))
    result = run(script, gds, "--layers", str(layers))
    assert result.returncode != 0
    assert dropped in result.stderr


def test_layer_map_with_every_layer_passes(tmp_path):
    gds = draw(tmp_path / "clean.gds", tie(0, 0) + [(ACTIV, 5, 0, 6, 1)])
    assert figures("latchup.py", gds)["lu_b_violations"] == 0
    assert figures("wide_metal.py", gds)["wide_metal_violations"] == 0
