#!/bin/sh
# Usage: icarus.sh TOP SOURCE...
# Compiles the testbench TOP with Icarus and runs it. Exits non-zero when either step fails.
set -eu

top=$1
shift
work=${SIGNOFF_DIR:-build/icarus}
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" "$@"
vvp -n "$work/$top.vvp"
