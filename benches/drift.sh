#!/usr/bin/env bash
# Drift of the calibration with temperature, one mismatch seed at tt's process and 1.2 V: the cal bench
# calibrates at -20 C and at 100 C, then holds each code (with H = 1) at the other end and measures
# the residual there. Every run uses the same netlist, so the seed draws the same mismatch, and a
# dac step of 0.16 mV, so that the residual window is +-10.1 mV.
# Usage: benches/drift.sh SEED [NAME=VALUE ...] (from the repository root); the results go to
# build/runs/drift_SEED.txt too
set -uo pipefail
seed=$1
shift
cold=(process=tt vdd=1.2 temp=-20 seed="$seed" lsb=0.16m "$@")
hot=(process=tt vdd=1.2 temp=100 seed="$seed" lsb=0.16m "$@")

rm -rf build/runs/drift_"${seed}"_*
benches/recorded.sh "drift_${seed}_cold" cal "${cold[@]}" >/dev/null
benches/recorded.sh "drift_${seed}_hot" cal "${hot[@]}" >/dev/null
code_cold=$(sed -n 's/^  code = \([0-9]*\)$/\1/p' "build/runs/drift_${seed}_cold/result.txt")
code_hot=$(sed -n 's/^  code = \([0-9]*\)$/\1/p' "build/runs/drift_${seed}_hot/result.txt")
if [ -n "$code_cold" ]; then
  benches/recorded.sh "drift_${seed}_cold_at_hot" cal "${hot[@]}" hold=1 held="$code_cold" >/dev/null
fi
if [ -n "$code_hot" ]; then
  benches/recorded.sh "drift_${seed}_hot_at_cold" cal "${cold[@]}" hold=1 held="$code_hot" >/dev/null
fi
for label in cold hot cold_at_hot hot_at_cold; do
  result=build/runs/drift_${seed}_$label/result.txt
  if [ -f "$result" ]; then cat "$result"; else echo "drift_${seed}_$label: not run, the calibration run gave no code"; fi
done | tee "build/runs/drift_$seed.txt"
