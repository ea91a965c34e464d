#!/usr/bin/env bash
# Runs one deck without signoff, assembled the way signoff assembles it: the kit's model sections for
# the corner (their mismatch sections when a seed is given), .option seed with the options of
# signoff/slicer.toml, the temperature, .param vdd and the deck's own parameters, the kit's standard
# cells and the project's leaf netlists, then the deck with $ROOT filled in. It also runs corners that
# signoff/slicer.limits.toml lacks, such as the crossings of the supply and temperature ranges.
# Usage, from the repository root after make netlists rtl:
#   benches/run_deck.sh DECK FOLDER [process=tt vdd=1.2 temp=27 res=typ cap=typ hbt=typ seed=N
#                                    options="..." init="..." core=FILE netlists=DIR NAME=VALUE ...]
# init adds a line to the run's .spiceinit; core names the core's netlist (default the schematic,
# spice/core.spice; the recorded runs give build/extracted/core.spice, the drawn core extracted);
# netlists names the folder of leaf netlists (default build/netlist; the core map gives its own);
# every other NAME=VALUE is a parameter of the deck.
set -euo pipefail
deck=$1
folder=$2
shift 2
root=$(pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
here=$(cd "$(dirname "$deck")" && pwd)

process=tt vdd=1.2 temp=27 res=typ cap=typ hbt=typ seed= core=spice/core.spice netlists=build/netlist
options=$(sed -n 's/^options *= *"\(.*\)"/\1/p' signoff/slicer.toml)
init=$(sed -n 's/^init *= *\["\(.*\)"\]/\1/p' signoff/slicer.toml)
params=()
for pair in "$@"; do
  name=${pair%%=*}
  value=${pair#*=}
  case $name in
    process|vdd|temp|res|cap|hbt|seed|options|init|core|netlists) printf -v "$name" '%s' "$value" ;;
    *) params+=(".param $name=$value") ;;
  esac
done
end=${seed:+_mismatch}
case $process in ss|ff) diode=dio_$process ;; *) diode=dio_tt ;; esac

mkdir -p "$folder"
{
  head -n 1 "$deck"
  echo ".lib $models/cornerMOSlv.lib mos_$process$end"
  echo ".lib $models/cornerMOShv.lib mos_$process$end"
  echo ".lib $models/cornerRES.lib res_$res$end"
  echo ".lib $models/cornerCAP.lib cap_$cap$end"
  echo ".lib $models/cornerHBT.lib hbt_$hbt$end"
  echo ".lib $models/cornerDIO.lib $diode"
  echo ".include $models/sg13g2_bondpad.lib"
  echo ".option seed=${seed:-1} $options"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  printf '%s\n' "${params[@]}"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  [ -f "$core" ] || { echo "run_deck.sh: no core netlist $core" >&2; exit 1; }
  for cell in "$core" "$netlists"/*.spice; do
    case $cell in /*) echo ".include $cell" ;; *) echo ".include $root/$cell" ;; esac
  done
  tail -n +2 "$deck" | sed -e "s|\$ROOT|$root|g" -e "s|^\.include \([^/ ]\)|.include $here/\1|" -e '/^\.end$/d'
  echo ".param vdd=$vdd"
  printf '%s\n' "${params[@]}"
  echo ".end"
} >"$folder/run.sp"
{
  cat "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
  echo "set num_threads=1"
  echo "set norefvalue"
  [ -z "$init" ] || echo "$init"
} >"$folder/.spiceinit"

# a co-simulation that did not start, or ports that do not match, leave the run without its logic
failed='^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|Unable to open input file|mismatched XSPICE/co-simulator'
cd "$folder"
if ! PDK=ihp-sg13g2 ngspice -b run.sp >run.log 2>&1; then
  grep -E "$failed" run.log | head -n 5 || tail -n 20 run.log
  exit 1
fi
if grep -Eq "$failed" run.log; then
  grep -E "$failed" run.log | head -n 5
  exit 1
fi
