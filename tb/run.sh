#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

case "${1:-}" in
  logic) sources=(model/outskew_model.sv tb/outskew_encoder_tb.sv); figure=failures ;;
  reset) sources=(tb/outskew_encoder_reset_tb.sv); figure=unknown_outputs ;;
  *) echo "usage: tb/run.sh logic|reset" >&2; exit 2 ;;
esac

work="${SIGNOFF_DIR:-build/tb}"
mkdir -p "$work"
image="$work/$1.vvp"
log="$work/$1.out"

iverilog -g2012 -Wall -Wno-timescale -o "$image" rtl/outskew_encoder.sv "${sources[@]}"
vvp -n "$image" | tee "$log"

# a bench that stopped early leaves no figure on its last line
if ! tail -n 1 "$log" | grep -Eq "^$figure = [0-9]+$"; then
  echo "tb: $1 bench ended without '$figure = N'" >&2
  exit 1
fi
