#!/bin/sh
# Compile and run the logic testbenches under Icarus
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl"
mkdir -p "$out"

status=0
for bench in mdll_ctrl_reset_tb mdll_ctrl_loop_tb duty_loop_tb mdll_cosim_tb; do
    echo "== $bench"
    if ! iverilog -g2012 -Wall -o "$out/$bench.vvp" -s "$bench" \
            "$root"/rtl/*.sv "$root/tests/rtl/$bench.sv"; then
        echo "FAIL $bench: compile error"
        status=1
        continue
    fi

    # The pipe hides the vvp status, so the summary line decides
    log="$out/$bench.log"
    vvp -n "$out/$bench.vvp" | tee "$log" || status=1
    if ! grep -Eq '^[0-9]+ passed, 0 failed$' "$log"; then
        echo "FAIL $bench"
        status=1
    fi
done

exit $status
