#!/bin/sh
# Icarus reset test of the phase logic, built and run in the bench's own folder
set -eu
root=$(pwd)
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
iverilog -g2012 -o reset_tb.vvp -s phasegen_reset_tb "$root/tb/phasegen_reset_tb.sv" "$root/rtl/phasegen.sv"
vvp -n reset_tb.vvp
