#!/usr/bin/env bash
# Runs one deck at the typical corner without signoff, the way signoff assembles it: the kit's models,
# the kit's standard cells and the project's leaf netlists ahead of the deck, and $ROOT filled in.
# Usage: benches/run_tt.sh DECK FOLDER (from the repository root, after make netlists rtl)
set -euo pipefail
deck=$1
folder=$2
root=$(pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
here=$(cd "$(dirname "$deck")" && pwd)

mkdir -p "$folder"
{
  head -n 1 "$deck"
  echo ".lib $models/cornerMOSlv.lib mos_tt"
  echo ".lib $models/cornerRES.lib res_typ"
  echo ".lib $models/cornerCAP.lib cap_typ"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".options method=gear reltol=1e-4"
  echo ".temp 27"
  for cell in spice/core.spice build/netlist/*.spice; do echo ".include $root/$cell"; done
  tail -n +2 "$deck" | sed -e "s|\$ROOT|$root|g" -e "s|^\.include \([^/ ]\)|.include $here/\1|"
} >"$folder/run.sp"
{ cat "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"; echo "set num_threads=1"; } >"$folder/.spiceinit"
cd "$folder"
PDK=ihp-sg13g2 ngspice -b run.sp >run.log 2>&1 || { tail -n 20 run.log; exit 1; }
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted' run.log; then
  grep -E '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted' run.log | head -n 5
  exit 1
fi
