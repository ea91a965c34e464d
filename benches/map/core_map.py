"""Map of the comparator core's sizing against the figures that bind together: clock to D at ss_cold and
ss_hot (benches/tcq.sp), the trim's reach at ss_cold and step at ff_hot (benches/trim.sp), the
untrimmed offset's sigma and mean over ten seeds at ss_cold (the trim bench's search at code 32 alone)
and one slice's power at tt with every decision opposite to the one before (benches/map/power.sp);
with --kick, the kickback at the slicer's input at tt (benches/kick.sp); with --windows the input span that
leaves D undecided a period after the edge at ss_cold and ss_hot (benches/map/window.sp), which a weak or
gated keeper widens.

Each point is the schematic core written out flat by this script from the sizes below, with the drawn
core's wiring added net by net: every capacitor of the extracted core (build/extracted/core.spice, from
`signoff extract`) between two nets that the point has, scaled by the point's wiring factors. The
devices whose mismatch matters (both pairs, the latch pairs) are written one instance a finger, as the
extraction gives them, since the kit draws a length error for every instance. The clock buffer of a
point replaces build/netlist/clkbuf.spice in the point's own copy of the leaf netlists, and so do
its trim drivers when written (drv=unit).

Usage: python3 benches/map/core_map.py [--jobs N] [--out FILE] POINTS_FILE... (from the repository root,
after make netlists rtl build/extracted/core.spice). A points file holds one point a line, a name then
NAME=VALUE overrides of BASE, or netlist=FILE, a core netlist to run as it is (the extracted core, to
compare the map with), or seeds=N, the point's own number of mismatch seeds; lines starting with # are
comments. Every point's figures, or its
failure, go to FILE (default doc/runs/core_map.txt), one block a point."""

import argparse
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "meas"))
from record import MeasureError, at, decisions, read, search, sweep  # noqa: E402

CORNERS = {
    "tt": "process=tt",
    "ss_cold": "process=ss vdd=1.08 temp=-20 res=wcs cap=wcs hbt=wcs",
    "ss_hot": "process=ss vdd=1.08 temp=100 res=wcs cap=wcs hbt=wcs",
    "ff_hot": "process=ff vdd=1.32 temp=100 res=bcs cap=bcs hbt=bcs",
}
SEEDS = range(1, 11)

# the map's reference sizes, the core as drawn when the map began; a point gives the sizes that differ.
# w is a device's whole width
BASE = {
    # strongarm
    "in_w": 15, "in_l": 0.3, "in_ng": 6,
    "ref_w": 15, "ref_l": 0.3, "ref_ng": 6,
    "tail_w": 20, "tail_l": 0.13, "tail_ng": 10,
    "ln_w": 10, "ln_l": 0.2, "ln_ng": 4,
    "lp_w": 4, "lp_l": 0.13, "lp_ng": 4,
    "prepq_w": 6, "prepq_ng": 3,
    "prexy_w": 6, "prexy_ng": 2,
    # trim: unit width and length, device (ngate: nmos, gate on P or Q; nchan: nmos, channel on P or
    # Q; pgate, pchan: the same with pmos in a well on VDD; pacc: pmos, gate on P or Q, its well,
    # source and drain on the bit's line, in accumulation while the line is low)
    "unit_w": 0.15, "unit_l": 0.16, "trim": "ngate",
    # diffusion of a unit, um2: as drawn, each unit its own device (0.32 um2 and 3 um of edge,
    # build/extracted/core.spice); about 0.05 if the units of a bit share their diffusions
    "unit_diff": 0.32,
    # a load on P and Q alike that grows at the fast corners: a pmos, gate on P (Q), source, drain and
    # well on VDD, inverted once P has fallen by the pmos threshold (width 0: none)
    "load_w": 0.0, "load_l": 0.5,
    # a resistor in series with each bit, kohm for one unit (0: none)
    "trim_r": 0.0,
    # trim drivers: as drawn (build/netlist/trimdrv.spice, TQ from TP) or written (unit): nmos and pmos
    # widths a unit of the output stages and their nmos's length, the series element of each bit
    "drv": "drawn", "drv_n": 0.15, "drv_p": 0.3, "drv_l": 0.13,
    # gate capacitors
    "gate_w": 3, "gate_l": 2,
    # set-reset latch: inverters of X and Y, output drivers, compensation capacitors, keeper. Drivers
    # direct (D up from X, down from RI) or stacked (D's pull-up also through a pmos on RI, of width
    # stack_w, so that it is cut once Y falls); keeper cross (cross-coupled inverters), gated (each half
    # through an enable of width en_p or en_n that cuts it when its output must move: the pull-down of
    # D through an nmos on X, its pull-up through a pmos on RI), clocked (the pull-downs as gated, the
    # pull-ups through a pmos on CK, so on in precharge alone), ncut (the pull-downs as gated, the
    # pull-ups plain) or none; comp_w 0 leaves out the compensation capacitors
    "latch": "direct", "keeper": "cross",
    "inv_p": 1.5, "inv_n": 0.3, "up_w": 2.0, "up_ng": 2, "down_w": 1.0, "comp_w": 1.0,
    "keep_p": 1.0, "keep_n": 0.5, "keep_l": 0.13, "buf_p": 1.0, "buf_n": 0.5, "en_p": 1.0, "en_n": 0.5, "stack_w": 4.0,
    # clock buffer: first and second stage widths, pmos and nmos (two); or none, CK wired to CLK; or
    # tail, the tail alone behind the buffer; or split, the output pmos and nmos on first stages of
    # their own (ck1 for the pmos, ckb for the nmos)
    "clkbuf": "two", "ck1_p": 6, "ck1_n": 15, "ck2_p": 21, "ck2_n": 4.5, "ckb_p": 1, "ckb_n": 1.5,
    # the drawn wiring, scaled: P and Q, X and Y, the latch's inner nets (SI, RI, D and DB inside the
    # core), every other net
    "wire_pq": 1.0, "wire_xy": 1.0, "wire_latch": 1.0, "wire_other": 1.0,
    # how the netlist is written: pairs one instance a finger (1) or one device (0); trim bits as
    # fingers of a unit (1) or one device (0)
    "split": 1, "trim_fingers": 1,
}

# the extracted core's net names, as the flat core names them
NETS = {"p": "P", "q": "Q", "x": "X", "y": "Y", "xcomparator_tail": "TAIL", "xlatch_si": "SI", "xlatch_ri": "RI"}
WIRE_GROUP = {"P": "wire_pq", "Q": "wire_pq", "X": "wire_xy", "Y": "wire_xy", "SI": "wire_latch",
              "RI": "wire_latch", "D": "wire_latch", "DB": "wire_latch"}
PORTS = ("VDD VSS CK INP INN RFP RFN TP5 TP4 TP3 TP2 TP1 TP0 TPH TQ5 TQ4 TQ3 TQ2 TQ1 TQ0 D DB").split()


def number(text):
    value = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text)
    if not value:
        raise ValueError(f"not a capacitance: {text}")
    return float(value.group(1)) * {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1}[value.group(2)]


def wiring(path):
    """{(net, net): farad} of the extracted core's capacitors, summed over each pair of nets."""
    caps = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("C"):
            continue
        _, a, b, value = line.split()[:4]
        a, b = (NETS.get(net, net) for net in (a, b))
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        caps[key] = caps.get(key, 0.0) + number(value)
    if not caps:
        raise ValueError(f"{path} holds no capacitors")
    return caps


def fingers(name, kind, d, g, s, b, w, l, ng, split=1):
    """One instance a finger, diffusions shared with the neighbours as drawn."""
    if not split:
        return [device(name, kind, d, g, s, b, w, l, ng)]
    finger = w / ng
    # the kit's junction areas for the whole device, shared out among its fingers
    source, drain = (2 * 0.34 + max(0, ng - 2) / 2 * 0.38, 0.38 / 2 * ng) if ng % 2 == 0 else \
        ((0.34 + (ng - 1) / 2 * 0.38),) * 2
    return [f"X{name}_{k} {d} {g} {s} {b} sg13_lv_{kind} w={finger:.4g}u l={l:.4g}u ng=1 m=1 "
            f"as={finger * source / ng:.4g}p ad={finger * drain / ng:.4g}p "
            f"ps={2 * (finger + source) / ng:.4g}u pd={2 * (finger + drain) / ng:.4g}u pre_layout=0"
            for k in range(ng)]


def device(name, kind, d, g, s, b, w, l, ng=1, drawn=True):
    """A kit device; in the core pre_layout=0, as in the extracted core, since the drawn wiring is
    added; the clock buffer is a schematic and keeps the kit's estimate of its wiring."""
    return f"X{name} {d} {g} {s} {b} sg13_lv_{kind} w={w:.4g}u l={l:.4g}u ng={ng} m=1" + (" pre_layout=0" if drawn else "")


def trim_array(side, node, bits, half, p):
    """The binary capacitors on one node: bit k is 2^k units, one device of 2^k fingers."""
    kind, on_gate = {"ngate": ("nmos", True), "nchan": ("nmos", False), "pgate": ("pmos", True),
                     "pchan": ("pmos", False), "pacc": ("pmos", True)}[p["trim"]]
    lines = []
    for k, bit in enumerate([*bits, half]):
        units = 1 if k == len(bits) else 2 ** (len(bits) - 1 - k)
        line = bit
        if p["trim_r"] and bit not in ("VDD", "VSS"):
            # a series resistor from the bit's line, the unit's value over the bit's units (ideal here)
            line = f"R{side}{k}"
            lines.append(f"Rs{side}{k} {bit} {line} {p['trim_r'] * 1e3 / units:.4g}")
        gate, diffusion = (node, line) if on_gate else (line, node)
        # pacc: each bit a pmos in its own well, tied with source and drain to the bit's line
        well = line if p["trim"] == "pacc" else "VSS" if kind == "nmos" else "VDD"
        # the units' diffusion, which a series element sees on its line (its edge in proportion)
        a, e = p["unit_diff"] / 2 * units, p["unit_diff"] / 0.32 * 1.5 * units
        lines.append(device(f"C{side}{k}", kind, diffusion, gate, diffusion, well, units * p["unit_w"], p["unit_l"],
                            units if p["trim_fingers"] else 1) + f" as={a:.4g}p ad={a:.4g}p ps={e:.4g}u pd={e:.4g}u")
    return lines


def srlatch(p):
    """The set-reset latch after X and Y; the inner nets of stacks and gated keepers (UD, UDB, KN, KNB,
    KP, KPB) get no drawn wiring, since the drawn core lacks them."""
    if p["latch"] == "buffered":
        return buffered_latch(p)
    if p["latch"] not in ("direct", "stacked") or p["keeper"] not in ("cross", "gated", "clocked", "ncut", "none"):
        raise ValueError(f"no latch {p['latch']} with keeper {p['keeper']}")
    lines = [
        "* inverters of X and Y, skewed for the falling input",
        device("L1", "pmos", "SI", "X", "VDD", "VDD", p["inv_p"], 0.13),
        device("L2", "nmos", "SI", "X", "VSS", "VSS", p["inv_n"], 0.13),
        device("L3", "pmos", "RI", "Y", "VDD", "VDD", p["inv_p"], 0.13),
        device("L4", "nmos", "RI", "Y", "VSS", "VSS", p["inv_n"], 0.13),
    ]
    if p["latch"] == "direct":
        lines += ["* output drivers: D up from X, down from RI; DB the other way round",
                  device("L5", "pmos", "D", "X", "VDD", "VDD", p["up_w"], 0.13, p["up_ng"]),
                  device("L6", "nmos", "D", "RI", "VSS", "VSS", p["down_w"], 0.13),
                  device("L7", "pmos", "DB", "Y", "VDD", "VDD", p["up_w"], 0.13, p["up_ng"]),
                  device("L8", "nmos", "DB", "SI", "VSS", "VSS", p["down_w"], 0.13)]
    else:
        lines += ["* output drivers: D up from X through a pmos on RI, which cuts the pull-up once Y falls, so",
                  "* that D's pull-up and pull-down never conduct together; the device on X at the output, so",
                  "* that X sees the same source (VDD through the enable) whatever D holds; DB the other way round",
                  device("L5", "pmos", "D", "X", "UD", "VDD", p["up_w"], 0.13, p["up_ng"]),
                  device("L15", "pmos", "UD", "RI", "VDD", "VDD", p["stack_w"], 0.13, p["up_ng"]),
                  device("L7", "pmos", "DB", "Y", "UDB", "VDD", p["up_w"], 0.13, p["up_ng"]),
                  device("L16", "pmos", "UDB", "SI", "VDD", "VDD", p["stack_w"], 0.13, p["up_ng"]),
                  device("L6", "nmos", "D", "RI", "VSS", "VSS", p["down_w"], 0.13),
                  device("L8", "nmos", "DB", "SI", "VSS", "VSS", p["down_w"], 0.13)]
    if p["comp_w"] > 0:
        lines += ["* compensation: X and Y see the same gate load whatever D holds",
                  device("L13", "pmos", "DB", "X", "DB", "VDD", p["comp_w"], 0.13),
                  device("L14", "pmos", "D", "Y", "D", "VDD", p["comp_w"], 0.13)]
    if p["keeper"] == "cross":
        lines += ["* keeper",
                  device("L9", "pmos", "DB", "D", "VDD", "VDD", p["keep_p"], p["keep_l"]),
                  device("L10", "nmos", "DB", "D", "VSS", "VSS", p["keep_n"], p["keep_l"]),
                  device("L11", "pmos", "D", "DB", "VDD", "VDD", p["keep_p"], p["keep_l"]),
                  device("L12", "nmos", "D", "DB", "VSS", "VSS", p["keep_n"], p["keep_l"])]
    elif p["keeper"] == "gated":
        lines += ["* keeper, whole while X and Y are high (precharge); the half that would fight an output's",
                  "* move is cut as the decision starts it: D's pull-down by X falling, D's pull-up by RI",
                  "* rising. The enables sit on the supplies, so X and Y see the same source and drain",
                  "* (the supply) whatever D holds",
                  device("L9", "pmos", "DB", "D", "KPB", "VDD", p["keep_p"], p["keep_l"]),
                  device("L17", "pmos", "KPB", "SI", "VDD", "VDD", p["en_p"], 0.13),
                  device("L10", "nmos", "DB", "D", "KNB", "VSS", p["keep_n"], p["keep_l"]),
                  device("L18", "nmos", "KNB", "Y", "VSS", "VSS", p["en_n"], 0.13),
                  device("L11", "pmos", "D", "DB", "KP", "VDD", p["keep_p"], p["keep_l"]),
                  device("L19", "pmos", "KP", "RI", "VDD", "VDD", p["en_p"], 0.13),
                  device("L12", "nmos", "D", "DB", "KN", "VSS", p["keep_n"], p["keep_l"]),
                  device("L20", "nmos", "KN", "X", "VSS", "VSS", p["en_n"], 0.13)]
    elif p["keeper"] == "clocked":
        lines += ["* keeper: the pull-ups on in precharge alone (CK low), where they resolve outputs that a",
                  "* late decision left both low; the pull-downs cut by X or Y falling, as in the gated keeper",
                  device("L9", "pmos", "DB", "D", "KPB", "VDD", p["keep_p"], p["keep_l"]),
                  device("L17", "pmos", "KPB", "CK", "VDD", "VDD", p["en_p"], 0.13),
                  device("L10", "nmos", "DB", "D", "KNB", "VSS", p["keep_n"], p["keep_l"]),
                  device("L18", "nmos", "KNB", "Y", "VSS", "VSS", p["en_n"], 0.13),
                  device("L11", "pmos", "D", "DB", "KP", "VDD", p["keep_p"], p["keep_l"]),
                  device("L19", "pmos", "KP", "CK", "VDD", "VDD", p["en_p"], 0.13),
                  device("L12", "nmos", "D", "DB", "KN", "VSS", p["keep_n"], p["keep_l"]),
                  device("L20", "nmos", "KN", "X", "VSS", "VSS", p["en_n"], 0.13)]
    elif p["keeper"] == "ncut":
        lines += ["* keeper: the pull-downs cut by X or Y falling, as in the gated keeper, so that none fights",
                  "* the rise of an output; the pull-ups plain, which resolve outputs left both low",
                  device("L9", "pmos", "DB", "D", "VDD", "VDD", p["keep_p"], p["keep_l"]),
                  device("L10", "nmos", "DB", "D", "KNB", "VSS", p["keep_n"], p["keep_l"]),
                  device("L18", "nmos", "KNB", "Y", "VSS", "VSS", p["en_n"], 0.13),
                  device("L11", "pmos", "D", "DB", "VDD", "VDD", p["keep_p"], p["keep_l"]),
                  device("L12", "nmos", "D", "DB", "KN", "VSS", p["keep_n"], p["keep_l"]),
                  device("L20", "nmos", "KN", "X", "VSS", "VSS", p["en_n"], 0.13)]
    return lines


def buffered_latch(p):
    """X and Y each drive one inverter whose trip point lies below the winner's dip, so only the loser
    sets SI or RI; D and DB are driven from those logic levels alone (up through one more inverter),
    so the winner's slow return never holds a driver on, and X and Y see the same load in either
    state."""
    return [
        "* inverters of X and Y, tripping low",
        device("L1", "pmos", "SI", "X", "VDD", "VDD", p["inv_p"], 0.13),
        device("L2", "nmos", "SI", "X", "VSS", "VSS", p["inv_n"], 0.13),
        device("L3", "pmos", "RI", "Y", "VDD", "VDD", p["inv_p"], 0.13),
        device("L4", "nmos", "RI", "Y", "VSS", "VSS", p["inv_n"], 0.13),
        "* the set and reset levels inverted again, for the pull-ups",
        device("L15", "pmos", "SB2", "SI", "VDD", "VDD", p["buf_p"], 0.13),
        device("L16", "nmos", "SB2", "SI", "VSS", "VSS", p["buf_n"], 0.13),
        device("L17", "pmos", "RB2", "RI", "VDD", "VDD", p["buf_p"], 0.13),
        device("L18", "nmos", "RB2", "RI", "VSS", "VSS", p["buf_n"], 0.13),
        "* output drivers: D up when X has lost, down when Y has lost",
        device("L5", "pmos", "D", "SB2", "VDD", "VDD", p["up_w"], 0.13, p["up_ng"]),
        device("L6", "nmos", "D", "RI", "VSS", "VSS", p["down_w"], 0.13),
        device("L7", "pmos", "DB", "RB2", "VDD", "VDD", p["up_w"], 0.13, p["up_ng"]),
        device("L8", "nmos", "DB", "SI", "VSS", "VSS", p["down_w"], 0.13),
        "* keeper",
        device("L9", "pmos", "DB", "D", "VDD", "VDD", p["keep_p"], 0.13),
        device("L10", "nmos", "DB", "D", "VSS", "VSS", p["keep_n"], 0.13),
        device("L11", "pmos", "D", "DB", "VDD", "VDD", p["keep_p"], 0.13),
        device("L12", "nmos", "D", "DB", "VSS", "VSS", p["keep_n"], 0.13),
    ]


def core_netlist(p, caps):
    reversed_sense = p["trim"] in ("nchan", "pgate")
    tp, tq = "TP5 TP4 TP3 TP2 TP1 TP0".split(), "TQ5 TQ4 TQ3 TQ2 TQ1 TQ0".split()
    if reversed_sense:
        tp, tq = tq, tp
    lines = [f"* core map point, written by benches/map/core_map.py", f".subckt core {' '.join(PORTS)}",
             "* signal and reference pairs, tail"]
    lines += fingers("M1", "nmos", "P", "INP", "TAIL", "VSS", p["in_w"], p["in_l"], p["in_ng"], p["split"])
    lines += fingers("M2", "nmos", "Q", "INN", "TAIL", "VSS", p["in_w"], p["in_l"], p["in_ng"], p["split"])
    lines += fingers("M8", "nmos", "P", "RFN", "TAIL", "VSS", p["ref_w"], p["ref_l"], p["ref_ng"], p["split"])
    lines += fingers("M9", "nmos", "Q", "RFP", "TAIL", "VSS", p["ref_w"], p["ref_l"], p["ref_ng"], p["split"])
    if p["clkbuf"] == "tail":
        lines.append("* the tail's own clock buffer; the precharge devices take CLK's phase at CK")
        lines += clock_stages(p, "CK", "CKTB", "CKT", "K")
    lines.append(device("M7", "nmos", "TAIL", "CKT" if p["clkbuf"] == "tail" else "CK", "VSS", "VSS",
                        p["tail_w"], p["tail_l"], p["tail_ng"]))
    lines.append("* latch pairs")
    lines += fingers("M3", "nmos", "X", "Y", "P", "VSS", p["ln_w"], p["ln_l"], p["ln_ng"], p["split"])
    lines += fingers("M4", "nmos", "Y", "X", "Q", "VSS", p["ln_w"], p["ln_l"], p["ln_ng"], p["split"])
    lines += fingers("M5", "pmos", "X", "Y", "VDD", "VDD", p["lp_w"], p["lp_l"], p["lp_ng"], p["split"])
    lines += fingers("M6", "pmos", "Y", "X", "VDD", "VDD", p["lp_w"], p["lp_l"], p["lp_ng"], p["split"])
    lines.append("* precharge")
    for name, node, key in (("M10", "P", "prepq"), ("M11", "Q", "prepq"), ("M12", "X", "prexy"), ("M13", "Y", "prexy")):
        lines.append(device(name, "pmos", node, "CK", "VDD", "VDD", p[f"{key}_w"], 0.13, p[f"{key}_ng"]))
    lines.append("* trim arrays; the half-step unit on Q stays on VDD")
    lines += trim_array("P", "P", tp, "TPH" if not reversed_sense else "VDD", p)
    lines += trim_array("Q", "Q", tq, "VDD" if not reversed_sense else "TPH", p)
    if p["load_w"]:
        lines.append("* loads of P and Q, inverted earlier at the fast corners")
        lines += [device(f"CL{node}", "pmos", "VDD", node, "VDD", "VDD", p["load_w"], p["load_l"]) for node in ("P", "Q")]
    lines.append("* gate capacitors")
    for k, node in enumerate(("INP", "INN", "RFP", "RFN"), 1):
        lines.append(device(f"G{k}", "nmos", "VSS", node, "VSS", "VSS", p["gate_w"], p["gate_l"]))
    lines += srlatch(p)
    nets = set(PORTS) | {word for line in lines if line.startswith("X") for word in line.split()[1:5]}
    lines.append("* the drawn core's wiring")
    dropped = 0.0
    for k, ((a, b), value) in enumerate(sorted(caps.items())):
        if a not in nets or b not in nets:
            dropped += value
            continue
        scale = min(p[WIRE_GROUP.get(net, "wire_other")] for net in (a, b) if net not in ("VDD", "VSS")) \
            if {a, b} - {"VDD", "VSS"} else p["wire_other"]
        if value * scale > 0:
            lines.append(f"Cw{k} {a} {b} {value * scale:.4g}")
    if dropped:
        lines.append(f"* {dropped * 1e15:.2f} fF of the drawn wiring joins nets that this point lacks")
    lines.append(".ends core")
    return "\n".join(lines) + "\n"


def clock_stages(p, into, middle, out, name="M"):
    """Two inverters, skewed for the rising edge at out."""
    return [device(f"{name}1", "pmos", middle, into, "VDD", "VDD", p["ck1_p"], 0.13, max(1, round(p["ck1_p"] / 2)), False),
            device(f"{name}2", "nmos", middle, into, "VSS", "VSS", p["ck1_n"], 0.13, max(1, round(p["ck1_n"] / 2.5)), False),
            device(f"{name}3", "pmos", out, middle, "VDD", "VDD", p["ck2_p"], 0.13, max(1, round(p["ck2_p"] / 3.5)), False),
            device(f"{name}4", "nmos", out, middle, "VSS", "VSS", p["ck2_n"], 0.13, max(1, round(p["ck2_n"] / 1.5)), False)]


def clkbuf_netlist(p):
    """two: CLK through two inverters to CK; none: CK wired to CLK, which bounds what the buffer costs;
    tail: CK wired to CLK for the precharge devices, and the tail behind two inverters of its own in
    the core (a single stage would turn the slice's polarity round); split: as two, but the output's
    pmos and nmos each on a first stage of its own."""
    lines = ["* clock buffer of a core map point, written by benches/map/core_map.py", ".subckt clkbuf VDD VSS CLK CK"]
    if p["clkbuf"] == "two":
        lines += clock_stages(p, "CLK", "clock_inverted", "CK")
    elif p["clkbuf"] == "split":
        # no current through the output stage: its nmos turns off on a small inverter of its own
        # before the pmos turns on, and on at leisure after the pmos is off, which sets CK's fall
        lines += [device("M1", "pmos", "pmos_gate", "CLK", "VDD", "VDD", p["ck1_p"], 0.13, max(1, round(p["ck1_p"] / 2)), False),
                  device("M2", "nmos", "pmos_gate", "CLK", "VSS", "VSS", p["ck1_n"], 0.13, max(1, round(p["ck1_n"] / 2.5)), False),
                  device("M5", "pmos", "nmos_gate", "CLK", "VDD", "VDD", p["ckb_p"], 0.13, 1, False),
                  device("M6", "nmos", "nmos_gate", "CLK", "VSS", "VSS", p["ckb_n"], 0.13, 1, False),
                  device("M3", "pmos", "CK", "pmos_gate", "VDD", "VDD", p["ck2_p"], 0.13, max(1, round(p["ck2_p"] / 3.5)), False),
                  device("M4", "nmos", "CK", "nmos_gate", "VSS", "VSS", p["ck2_n"], 0.13, max(1, round(p["ck2_n"] / 1.5)), False)]
    elif p["clkbuf"] in ("none", "tail"):
        lines.append("R1 CLK CK 1")
    else:
        raise ValueError(f"no clock buffer {p['clkbuf']}")
    lines.append(".ends clkbuf")
    return "\n".join(lines) + "\n"


def trimdrv_netlist(p):
    """The bits' drivers: TP = not C, TQ = not (not C). Every bit's weight is set with its line low, so
    the output stages' nmos (a unit's width times the bit's units, length drv_l) is the bit's series
    element; their pmos stay short. TQ's first inverter (an eighth of the output stage, at least
    minimum size) keeps the output stage's gates off TP, whose low line they would load, and lets
    the code settle within a cycle. Its twelve devices more than the drawn driver shift every mismatch
    seed's draws for the core, so these points' sigma is another sample (compare at 30 seeds)."""
    lines = ["* trim drivers of a core map point, written by benches/map/core_map.py",
             ".subckt trimdrv VDD VSS C5 C4 C3 C2 C1 C0 H TP5 TP4 TP3 TP2 TP1 TP0 TPH TQ5 TQ4 TQ3 TQ2 TQ1 TQ0"]
    for bit, units in (("5", 32), ("4", 16), ("3", 8), ("2", 4), ("1", 2), ("0", 1), ("H", 1)):
        wn, wp, pre = units * p["drv_n"], max(0.15, units * p["drv_p"]), max(1, units // 8)
        a = "H" if bit == "H" else f"C{bit}"
        if bit != "H":
            lines += [device(f"P{a}B", "pmos", f"{a}B", a, "VDD", "VDD", 0.3 * pre, 0.13, 1, False),
                      device(f"N{a}B", "nmos", f"{a}B", a, "VSS", "VSS", 0.15 * pre, 0.13, 1, False)]
        for y, x in ((f"TP{bit}", a),) + ((f"TQ{bit}", f"{a}B"),) * (bit != "H"):
            lines += [device(f"P{y}", "pmos", y, x, "VDD", "VDD", wp, 0.13, max(1, round(wp / 2.4)), False),
                      device(f"N{y}", "nmos", y, x, "VSS", "VSS", wn, p["drv_l"], max(1, round(wn / 2.4)), False)]
    lines.append(".ends trimdrv")
    return "\n".join(lines) + "\n"


def run(folder, deck, corner, *settings):
    """One deck through benches/run_deck.sh; the run's log on failure."""
    command = ["benches/run_deck.sh", deck, str(folder), *CORNERS[corner].split(), *settings]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"{folder.name}: the simulation stopped ({(done.stdout + done.stderr).strip()[:200]})")
    return folder


def measured(script, folder):
    done = subprocess.run([sys.executable, str(ROOT / "meas" / script), str(folder / "record.txt")],
                          capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"{folder.name}: {done.stderr.strip()}")
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}


def untrimmed(folder):
    """The threshold at code 32 from a trim run cut after its first search (phase 2)."""
    record = read(folder / "record.txt", ["clk", "vin", "source", "d", "phase", "vdd"])
    vdd, edges, period, inputs, phase = sweep(record)
    decided = decisions(record, "d", edges, period, vdd)
    value, edge = search(inputs, decided, phase == 2, 0, 11, at(record["time"], record["source"], edges))
    if edge:
        raise MeasureError(f"{folder.name}: the offset lies at the search window's edge")
    return value * 1e3


def undecided(folder):
    """The trials of a window run: (input at the dac in mV, decision), each checked to follow a 0."""
    record = read(folder / "record.txt", ["clk", "vin", "source", "d", "phase", "vdd"])
    vdd, edges, period, inputs, phase = sweep(record)
    decided = decisions(record, "d", edges, period, vdd)
    trial = np.nonzero(phase > 0.5)[0]
    if not len(trial) or np.any(decided[trial - 1] != 0):
        raise MeasureError(f"{folder.name}: a trial did not follow a 0")
    return at(record["time"], record["source"], edges[trial]) * 1e3, decided[trial]


def window(folder, corner, settings):
    """The span of inputs at code 32 that leaves D short of a logic level a period after the edge (in
    uV, one fine step added; 0 where no trial of the fine sweep was undecided): a sweep of +-4 mV by
    0.2 mV finds the crossing, a second of +-0.3 mV about it by 0.01 mV reads the span."""
    inputs, decided = undecided(run(folder / f"window_{corner}_coarse", "benches/map/window.sp", corner, *settings))
    zeros, ones = inputs[decided == 0], inputs[decided == 1]
    if not len(zeros) or not len(ones):
        raise MeasureError(f"{folder.name}: no crossing within +-4 mV at code 32")
    centre = (zeros[zeros < ones.min()].max(initial=zeros.min()) + ones.min()) / 2
    inputs, decided = undecided(run(folder / f"window_{corner}", "benches/map/window.sp", corner, *settings,
                                    f"centre={centre:.4f}m", "span=0.3m", "trials=60"))
    if np.any(decided[[0, -1]] < 0):
        raise MeasureError(f"{folder.name}: the undecided span reaches the fine sweep's edge")
    span = inputs[decided < 0]
    return (np.ptp(span) + 0.01) * 1e3 if len(span) else 0.0


def prepare(name, overrides, caps):
    """The point's sizes, its folder with the core and its own leaf netlists, the runs' settings and
    its seeds."""
    p = dict(BASE)
    overrides = dict(overrides)
    drawn = overrides.pop("netlist", None)
    seeds = range(1, int(overrides.pop("seeds", len(SEEDS))) + 1)
    for key, value in overrides.items():
        if key not in BASE:
            raise ValueError(f"{name}: no size {key}")
        # a width may be given as a fraction where BASE holds a whole number
        p[key] = value if isinstance(BASE[key], str) else int(value) if re.fullmatch(r"-?\d+", value) else float(value)
    folder = ROOT / "build" / "map" / name
    shutil.rmtree(folder, ignore_errors=True)
    netlists = folder / "netlists"
    netlists.mkdir(parents=True)
    for leaf in (ROOT / "build" / "netlist").glob("*.spice"):
        shutil.copy(leaf, netlists / leaf.name)
    (netlists / "clkbuf.spice").write_text(clkbuf_netlist(p))
    if p["drv"] == "unit":
        (netlists / "trimdrv.spice").write_text(trimdrv_netlist(p))
    elif p["drv"] != "drawn":
        raise ValueError(f"no trim driver {p['drv']}")
    core = folder / "core.spice"
    if drawn:
        shutil.copy(ROOT / drawn, core)
    else:
        core.write_text(core_netlist(p, caps))
    return p, folder, [f"core={core}", f"netlists={netlists}"], seeds

def point(name, overrides, caps, pool, kick=False, windows=False):
    p, folder, settings, seeds = prepare(name, overrides, caps)
    jobs = {} if kick == "only" else {
        "tcq_ss_cold": pool.submit(lambda: measured("tcq.py", run(folder / "tcq_ss_cold", "benches/tcq.sp", "ss_cold", *settings))),
        "tcq_ss_hot": pool.submit(lambda: measured("tcq.py", run(folder / "tcq_ss_hot", "benches/tcq.sp", "ss_hot", *settings))),
        "trim_ss_cold": pool.submit(lambda: measured("trim.py", run(folder / "trim_ss_cold", "benches/trim.sp", "ss_cold", *settings))),
        "trim_ff_hot": pool.submit(lambda: measured("trim.py", run(folder / "trim_ff_hot", "benches/trim.sp", "ff_hot", *settings))),
        "power_tt": pool.submit(lambda: run(folder / "power_tt", "benches/map/power.sp", "tt", *settings)),
    }
    if kick:
        jobs["kick_tt"] = pool.submit(lambda: run(folder / "kick_tt", "benches/kick.sp", "tt", *settings))
    if windows:
        for corner in ("ss_cold", "ss_hot"):
            jobs[f"window_{corner}"] = pool.submit(lambda corner=corner: window(folder, corner, settings))
    for seed in seeds if kick != "only" else ():
        jobs[f"seed{seed}"] = pool.submit(lambda seed=seed: untrimmed(
            run(folder / f"offset_{seed}", "benches/trim.sp", "ss_cold", *settings, f"seed={seed}", "blocks=1")))
    return p, folder, jobs


def gather(p, folder, jobs, keep):
    results, failures = {}, []
    for key, job in jobs.items():
        try:
            results[key] = job.result()
        except (MeasureError, ValueError) as error:
            failures.append(f"{key}: {error}")
    figures = {}
    for corner in ("ss_cold", "ss_hot"):
        if f"tcq_{corner}" in results:
            tcq = results[f"tcq_{corner}"]
            figures[f"tcq_{corner}_ps"] = tcq["delay_ps"]
            figures[f"hysteresis_{corner}_mv"] = tcq["threshold_after0_mv"] - tcq["threshold_after1_mv"]
    for corner in ("ss_cold", "ss_hot"):
        if f"window_{corner}" in results:
            figures[f"undecided_{corner}_uv"] = results[f"window_{corner}"]
    if "trim_ss_cold" in results:
        figures["reach_ss_cold_mv"] = results["trim_ss_cold"]["half_range_mv"]
    if "trim_ff_hot" in results:
        figures["reach_ff_hot_mv"] = results["trim_ff_hot"]["half_range_mv"]
        figures["step_ff_hot_mv"] = results["trim_ff_hot"]["step_mv"]
    offsets = [value for key, value in results.items() if key.startswith("seed")]
    if offsets and len(offsets) == sum(key.startswith("seed") for key in jobs):
        figures["seeds"] = len(offsets)
        figures["sigma_ss_cold_mv"] = float(np.std(offsets, ddof=1))
        figures["mean_ss_cold_mv"] = float(np.mean(offsets))
        if "reach_ss_cold_mv" in figures:
            figures["cover_ss_cold_mv"] = (figures["reach_ss_cold_mv"] - 4 * figures["sigma_ss_cold_mv"]
                                           - abs(figures["mean_ss_cold_mv"]))
    if "power_tt" in results:
        log = (results["power_tt"] / "run.log").read_text()
        found = re.search(r"^slice_uw\s*=\s*([-+0-9.eE]+)", log, re.M)
        if found:
            figures["slice_power_tt_uw"] = float(found.group(1))
            figures["slicer_power_tt_mw"] = 3 * float(found.group(1)) / 1e3
        else:
            failures.append("power_tt: the deck printed no slice_uw")
        pin = re.search(r"^clk_pin_uw\s*=\s*([-+0-9.eE]+)", log, re.M)
        if pin:
            figures["clk_pin_power_tt_uw"] = float(pin.group(1))
    if "kick_tt" in results:
        found = re.search(r"^peak_mv\s*=\s*([-+0-9.eE]+)", (results["kick_tt"] / "run.log").read_text(), re.M)
        if found:
            figures["kick_tt_mv"] = float(found.group(1))
        else:
            failures.append("kick_tt: the deck printed no peak_mv")
    if not keep:
        for run_folder in folder.iterdir():
            if run_folder.is_dir() and run_folder.name != "netlists":
                for heavy in run_folder.glob("record.txt"):
                    heavy.unlink()
    return p, figures, failures


def points(paths):
    for path in paths:
        for line in Path(path).read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                name, *pairs = line.split()
                yield name, dict(pair.split("=", 1) for pair in pairs)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("files", nargs="+")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time, one thread each")
    parser.add_argument("--out", default=str(ROOT / "doc" / "runs" / "core_map.txt"))
    parser.add_argument("--keep", action="store_true", help="keep the runs' records in build/map")
    parser.add_argument("--seeds", type=int, default=10, help="mismatch seeds for the untrimmed offset, unless a point gives seeds=N")
    parser.add_argument("--only", nargs="+", metavar="NAME", help="run only these points of the files")
    parser.add_argument("--kick", action="store_true", help="add the kickback at tt (benches/kick.sp, three slices)")
    parser.add_argument("--kick-only", action="store_true", help="the kickback alone, for points already mapped")
    parser.add_argument("--append", action="store_true", help="keep FILE's blocks and add these points' after them")
    parser.add_argument("--windows", action="store_true",
                        help="the input span left undecided at ss_cold and ss_hot (benches/map/window.sp)")
    arguments = parser.parse_args()
    global SEEDS
    SEEDS = range(1, arguments.seeds + 1)
    caps = wiring(ROOT / "build" / "extracted" / "core.spice")
    out = Path(arguments.out)
    blocks = [f"core map ({' '.join(Path(f).name for f in arguments.files)}), {time.strftime('%Y-%m-%d %H:%M', time.gmtime())} UTC, "
              f"the schematic core with the drawn core's wiring (build/extracted/core.spice)"]
    if arguments.append and out.exists():
        blocks.insert(0, out.read_text().rstrip("\n"))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        started = []
        for name, overrides in points(arguments.files):
            if arguments.only and name not in arguments.only:
                continue
            try:
                started.append((name, overrides, point(name, overrides, caps, pool, "only" if arguments.kick_only else arguments.kick,
                                                       arguments.windows), time.time()))
            except ValueError as error:
                started.append((name, overrides, error, time.time()))
        for name, overrides, begun, start in started:
            if isinstance(begun, ValueError):
                figures, failures = {}, [str(begun)]
            else:
                p, figures, failures = gather(*begun, arguments.keep)
            text = [f"{name}{' (kickback alone)' if arguments.kick_only else ''}: "
                    f"{' '.join(f'{k}={v}' for k, v in overrides.items()) or 'the sizes as drawn'}"]
            text += [f"  {key} = {value:.4g}" for key, value in figures.items()]
            text += [f"  failed: {failure}" for failure in failures]
            text.append(f"  (done {time.time() - start:.0f} s after it was queued)")
            print("\n".join(text), flush=True)
            blocks.append("\n".join(text))
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text("\n".join(blocks) + "\n")


if __name__ == "__main__":
    main()
