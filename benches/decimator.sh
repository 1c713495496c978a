#!/bin/bash
set -euo pipefail

root=$(pwd)
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

rtl=("$root/rtl/sampler.sv" "$root/rtl/dwell.sv" "$root/rtl/decimator.sv" "$root/rtl/adsm_digital.sv")
cases=$root/tests/cases
schedule=$cases/decimator_schedule.hex
words=$cases/decimator_words.hex

iverilog -g2012 -Wall -Wno-timescale -s decimator_tb -o decimator_tb.vvp "${rtl[@]}" "$root/benches/decimator_tb.sv"
iverilog -g2012 -Wall -Wno-timescale -s decimator_reset_tb -o decimator_reset_tb.vvp "${rtl[@]}" "$root/benches/decimator_reset_tb.sv"

# cases 0 to 7 hold one mode each (edges x 4 + rate), 8 changes modes, 9 holds y past the dwell
# bound and 10 is the slowest corner's model at |u| = 0.8
for case in {0..10}; do
    case $case in
        9) y=$cases/decimator_dwell_y.hex ;;
        10) y=$cases/decimator_limit_y.hex ;;
        *) y=$cases/decimator_y.hex ;;
    esac
    log=decimator_case$case.log
    if ! vvp -n decimator_tb.vvp +case=$case +y="$y" +schedule="$schedule" +words="$words" > "$log" \
            || ! grep -E "^case $case: " "$log"; then
        tail -n 20 "$log"
        echo "case $case printed no result" >&2
        exit 1
    fi
done

log=decimator_reset_tb.log
vvp -n decimator_reset_tb.vvp +y="$cases/decimator_y.hex" +words="$words" > "$log" || { tail -n 20 "$log"; exit 1; }

# sums over the cases: "case N: mismatches A words B refill_valids C flagged D"
sum() {
    local field=$1
    shift
    for case in "$@"; do
        grep -E "^case $case: " "decimator_case$case.log"
    done | awk -v field="$field" -v cases=$# '
        { found = 0; for (i = 3; i < NF; i += 2) if ($i == field && $(i + 1) ~ /^[0-9]+$/) { total += $(i + 1); found = 1 }
          if (!found) exit 1; lines++ }
        END { if (lines != cases) exit 1; print total + 0 }'
}

# a case line without the figure, or a missing case, fails the bench
report() {
    local name=$1 field=$2 value
    shift 2
    value=$(sum "$field" "$@") || { echo "a case of $* printed no $field" >&2; exit 1; }
    echo "$name = $value"
}

report mismatches mismatches {0..7}
report words words {0..7}
report restart_mismatches mismatches 8
report refill_valids refill_valids {0..10}
report over_mismatches mismatches 9 10
report over_words flagged 9
report over_at_limit flagged 10

# a run that ends without its figures fails
for figure in reset_unknowns reset_mismatches; do
    grep -E "^$figure = [0-9]+$" "$log" || { echo "decimator_reset_tb printed no $figure" >&2; exit 1; }
done
