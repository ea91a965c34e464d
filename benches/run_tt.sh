#!/usr/bin/env bash
# Runs one deck at the typical corner without signoff (benches/run_deck.sh at its defaults), with the
# drawn core as signoff extracts it.
# Usage: benches/run_tt.sh DECK FOLDER (from the repository root, after make netlists rtl
# build/extracted/core.spice)
exec "$(dirname "$0")/run_deck.sh" "$1" "$2" core=build/extracted/core.spice
