# Area estimate of the slicer for the datasheet, printed as a table. Run by KLayout with the kit's
# technology folder (make datasheet-plots), since it draws each device with the kit's PCells.
# The drawn core's area is sign-off's. The blocks not yet drawn are estimated from their devices,
# each device as its PCell's bounding box: the sum of the boxes is a floor, and the same sum scaled
# by the drawn core's area over its own devices' boxes is the estimate if they were drawn like the
# core. The MIM capacitors are taken as drawn by their PCell. The logic is Yosys's cell area of the
# current RTL over an assumed placement utilisation.
import os
import re
import subprocess
import pya

CORE_DRAWN_UM2 = 1397.8  # core.area_um2 of signoff run signoff/core.toml
UTILISATION = 0.7
LIBERTY = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}

# KLayout ends a script that calls sys.exit with status 0, so a failure raises
class AreaError(Exception):
    pass


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def metres(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def devices(netlist):
    found = []
    for line in open(netlist):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        model = next((word for word in words if word in PCELLS), None)
        if model is None:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if params.get("m", "1") != "1":
            raise AreaError(f"{netlist}: m= on {words[0]}, which this estimate does not count")
        found.append((model, params))
    if not found:
        raise AreaError(f"{netlist}: no device read")
    return found


def area(model, params):
    values = {key: f"{metres(params[key]) * 1e6:g}u" for key in ("w", "l")}
    if model.startswith("sg13_lv"):
        values["ng"] = params.get("ng", "1")
    if model == "rppd":
        values["b"] = params.get("b", "0")
    box = layout.create_cell(PCELLS[model], "SG13_dev", values).dbbox()
    return box.width() * box.height()


def block(name, kinds=None):
    return sum(area(model, params) for model, params in devices(f"build/netlist/{name}.spice")
               if kinds is None or model in kinds)


def logic():
    script = (f"read_verilog -sv rtl/slicer_ctrl.sv; synth -top slicer_ctrl -flatten; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; opt_clean; stat -liberty {LIBERTY}")
    output = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    cells = re.search(r"Chip area for module '\\slicer_ctrl': ([0-9.]+)", output.stdout)
    if output.returncode or not cells:
        raise AreaError(f"yosys gave no cell area: {output.stderr.strip()[-300:]}")
    # the three flip-flops that end DB at the logic's edge (spice/slicer.spice)
    flop = re.search(r"cell\s*\(\s*\"?sg13g2_dfrbp_1\"?\s*\)\s*\{\s*area\s*:\s*([0-9.]+)", open(LIBERTY).read())
    if not flop:
        raise AreaError("no area for sg13g2_dfrbp_1 in the Liberty file")
    return float(cells.group(1)), 3 * float(flop.group(1))


core_devices = (block("strongarm") + 2 * block("trimcap") + block("srlatch")
                + sum(area(model, params) for model, params in devices("spice/core.spice")))
scale = CORE_DRAWN_UM2 / core_devices
cells, flops = logic()
logic_um2 = (cells + flops) / UTILISATION

# name, count, each at its devices' boxes, each at the core's ratio
rows = [("core (drawn, sign-off)", 3, CORE_DRAWN_UM2, CORE_DRAWN_UM2)]
for name in ("caltg", "trimdrv", "clkbuf"):
    rows.append((name, 3, block(name), block(name) * scale))
rows.append(("ladder rppd", 1, block("ladder", {"rppd"}), block("ladder", {"rppd"}) * scale))
rows.append(("ladder cmim, 3 x 5 pF", 1, block("ladder", {"cap_cmim"}), block("ladder", {"cap_cmim"})))
rows.append(("slicer_ctrl and the DB ends", 1, logic_um2, logic_um2))

print(f"core: devices' PCell boxes {core_devices:.1f} um2, drawn {CORE_DRAWN_UM2} um2, ratio {scale:.2f}")
print(f"slicer_ctrl: Yosys cell area {cells:.1f} um2, three DB-end flip-flops {flops:.1f} um2, "
      f"at {UTILISATION:.0%} utilisation {logic_um2:.1f} um2")
print(f"{'block':30} {'count':>5} {'boxes um2':>10} {'at ratio um2':>13}")
for name, count, boxes, scaled in rows:
    print(f"{name:30} {count:5d} {count * boxes:10.1f} {count * scaled:13.1f}")
print(f"{'slicer, estimate':30} {'':5} {sum(r[1] * r[2] for r in rows):10.1f} {sum(r[1] * r[3] for r in rows):13.1f}")
