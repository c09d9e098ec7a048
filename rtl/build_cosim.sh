#!/bin/sh
# Build the self-test logic for d_cosim

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
out=$root/build/rtl

mkdir -p "$out"

# Compile the probe wrapper, the logic and the kit's gate models
# The kit files are read as libraries, so only the cells that the logic
# instantiates are elaborated and the probe stays the only top module.
echo "build_cosim: compiling $out/towlo_selftest.vvp"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= \
    -s towlo_selftest_probe \
    -o "$out/towlo_selftest.vvp" \
    "$root/rtl/towlo_selftest_probe.sv" \
    "$root/rtl/towlo_selftest.sv" \
    -l "$cells/primitives.v" \
    -l "$cells/sky130_fd_sc_hd.v"

echo "build_cosim: done"
