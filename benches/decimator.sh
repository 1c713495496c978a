#!/bin/bash
set -euo pipefail

root=$(pwd)
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

rtl=("$root/rtl/sampler.sv" "$root/rtl/decimator.sv" "$root/rtl/adsm_digital.sv")
cases=$root/tests/cases

iverilog -g2012 -Wall -Wno-timescale -s decimator_tb -o decimator_tb.vvp "${rtl[@]}" "$root/benches/decimator_tb.sv"
iverilog -g2012 -Wall -Wno-timescale -s decimator_reset_tb -o decimator_reset_tb.vvp "${rtl[@]}" "$root/benches/decimator_reset_tb.sv"

vvp -n decimator_tb.vvp +bits="$cases/decimator_bits.hex" +words="$cases/decimator_words.hex" | tee decimator_tb.log
vvp -n decimator_reset_tb.vvp | tee decimator_reset_tb.log

# a run that ends without its figures fails
for figure in mismatches words; do
    grep -Eq "^$figure = [0-9]+$" decimator_tb.log || { echo "decimator_tb printed no $figure" >&2; exit 1; }
done
grep -Eq "^reset_unknowns = [0-9]+$" decimator_reset_tb.log || { echo "decimator_reset_tb printed no reset_unknowns" >&2; exit 1; }
