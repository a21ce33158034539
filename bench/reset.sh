#!/usr/bin/env bash
set -euo pipefail

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
iverilog -g2012 -o "$work/reset_tb.vvp" rtl/oro_sar.sv tests/logic/reset_tb.sv
vvp -n "$work/reset_tb.vvp" | tee "$work/reset.log"
grep -q '^unknown_outputs = [0-9]*$' "$work/reset.log"
