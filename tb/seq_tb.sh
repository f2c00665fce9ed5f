#!/usr/bin/env bash
# Sequencer logic bench in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/seq_tb}
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"

# Compile with the kit's functional model of the REF_SEEN latch
# The testbench comes first so that its timescale also covers the RTL.
echo "seq_tb: compiling"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s seq_tb -o "$out/seq_tb.vvp" \
  tb/seq_analog_model.sv tb/seq_tb.sv rtl/elltag_seq.sv \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"

# Run the bench
echo "seq_tb: running"
vvp -n "$out/seq_tb.vvp" | tee "$out/seq_tb.log"

# Fail unless both figures were printed
for figure in failures unknown_outputs; do
  if ! grep -Eq "^$figure = [0-9]+$" "$out/seq_tb.log"; then
    echo "seq_tb: the bench printed no $figure"
    exit 1
  fi
done
