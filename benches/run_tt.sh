#!/usr/bin/env bash
# Runs one deck at the typical corner without signoff (benches/run_deck.sh at its defaults).
# Usage: benches/run_tt.sh DECK FOLDER (from the repository root, after make netlists rtl)
exec "$(dirname "$0")/run_deck.sh" "$1" "$2"
