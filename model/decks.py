"""Runs the model's block decks through the sign-off's header and cells, and reads their figures."""

import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_INIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
FAILED = re.compile(r"^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|Unable to open input file"
                    r"|^\s*meas\S* .* failed|no such vector", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S.*?)\s*$", re.MULTILINE)


class DeckError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: Path(os.environ[name]) for name in names}


def assemble(deck, header, netlist, params):
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"^\.include\s+(\S+)", line)
        if match and not match.group(1).startswith("/"):
            line = f".include {(ROOT / 'benches' / match.group(1)).resolve()}"
        body.append(line.replace("$ROOT", str(ROOT)))
    text = [lines[0], f".include {header}", f".include {pdk}/{STDCELLS}", f".include {netlist}"]
    text += body
    # the corner's supply and the bench's parameters after the deck's own, which they override
    text.append(f".param vdd={os.environ.get('SIGNOFF_VDD', '1.2')}")
    text += [f".param {name}={value}" for name, value in params.items()]
    text.append(".end")
    return "\n".join(text) + "\n"


def spiceinit():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    config = tomllib.loads((ROOT / "signoff" / "slicer.toml").read_text())
    lines = [(Path(pdk) / KIT_INIT).read_text(), "set num_threads=1", "set norefvalue"]
    lines += config.get("spice", {}).get("init", [])
    return "\n".join(lines) + "\n"


def run(deck, folder, params=None, timeout=600):
    """Runs one deck in its own folder and returns its printed figures; any failure raises."""
    paths = environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(assemble(deck, paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], params or {}))
    (folder / ".spiceinit").write_text(spiceinit())
    env = dict(os.environ, PDK="ihp-sg13g2")
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=env, timeout=timeout)
    text = (folder / "run.log").read_text()
    problem = FAILED.search(text)
    if result.returncode != 0 or problem:
        detail = problem.group(0) if problem else f"exit status {result.returncode}"
        raise DeckError(f"{deck}: {detail} (see {folder / 'run.log'})")
    print(f"{deck}: {time.monotonic() - started:.1f} s")
    return figures(text)


def figures(text):
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise DeckError(f"unreadable figure: {name} = {value}") from None
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise DeckError(f"{deck} printed no " + ", ".join(missing))
    return [values[name] for name in names]
