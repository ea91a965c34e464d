#!/usr/bin/env bash
# One run of a recorded make target: runs a bench deck through benches/run_deck.sh in build/runs/LABEL,
# measures it with meas/BENCH.py where there is one (else takes the deck's own "name = value" lines),
# and writes the command with its figures, or with the failure, to build/runs/LABEL/result.txt.
# Usage: benches/recorded.sh LABEL BENCH [NAME=VALUE ...] (from the repository root)
set -uo pipefail
label=$1
bench=$2
shift 2
folder=build/runs/$label
rm -rf "$folder"
mkdir -p "$folder"
command="benches/run_deck.sh benches/$bench.sp $folder $*"
start=$(date +%s)
{
  echo "$label: $command"
  if ! output=$(benches/run_deck.sh "benches/$bench.sp" "$folder" "$@" 2>&1); then
    echo "  failed: the simulation stopped ($(echo "$output" | head -n 3 | tr '\n' ' '))"
  elif [ -f "meas/$bench.py" ]; then
    if figures=$(python3 "meas/$bench.py" "$folder/record.txt" 2>&1); then
      echo "$figures" | sed 's/^/  /'
    else
      echo "  failed: $(echo "$figures" | tail -n 1)"
    fi
  else
    grep -E '^[a-z_]+ += ' "$folder/run.log" | sed 's/^/  /' || echo "  failed: the deck printed no figure"
  fi
  echo "  ($(($(date +%s) - start)) s)"
} >"$folder/result.txt"
cat "$folder/result.txt"
