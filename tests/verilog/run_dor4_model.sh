#!/usr/bin/env bash
# DOR4 and clock inverter model test

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

sources=(
    "$root/cells/icdot_dor4_1/icdot_dor4_1.v"
    "$root/cells/icdot_clkinv_2/icdot_clkinv_2.v"
    "$root/tests/verilog/dor4_model_tb.v"
)
failures=0

fail() {
    echo "FAIL  $*"
    failures=$((failures + 1))
}

for generation in 2005 2012; do
    for power in without with; do
        defines=()
        if [ "$power" = with ]; then
            defines=(-DUSE_POWER_PINS)
        fi
        echo "== iverilog -g$generation, $power power pins"

        # Compile
        if ! iverilog -g"$generation" -Wall "${defines[@]}" -o "$work/tb.vvp" "${sources[@]}" \
                >"$work/compile.log" 2>&1; then
            cat "$work/compile.log"
            fail "compile"
            continue
        fi
        if [ -s "$work/compile.log" ]; then
            cat "$work/compile.log"
            fail "compile printed warnings"
        else
            echo "PASS  compile"
        fi

        # Simulate
        vvp -n "$work/tb.vvp" >"$work/run.log" 2>&1
        grep -E '^(PASS|FAIL|DONE) ' "$work/run.log"
        grep -q '^FAIL ' "$work/run.log" && fail "model checks"
        grep -q '^DONE .* 0 failures$' "$work/run.log" || fail "testbench did not finish cleanly"

        # Warnings for falling inputs
        # Every expected fall must warn once with the instance name and time,
        # and nothing else may warn, in particular no fall during precharge.
        expected=$(grep -c '^EXPECT ' "$work/run.log")
        printed=$(grep -c '^WARNING: ' "$work/run.log")
        while read -r _ input name fell at time unit; do
            line="WARNING: dor4_model_tb.dut: input $name fell at $time $unit while CLK is high"
            if grep -qxF "$line" "$work/run.log"; then
                echo "PASS  warning for $name falling at $time $unit during evaluation"
            else
                fail "no warning for $name falling at $time $unit during evaluation"
            fi
        done < <(grep '^EXPECT ' "$work/run.log")
        if [ "$printed" -eq "$expected" ]; then
            echo "PASS  $printed warnings printed, $expected expected"
        else
            grep '^WARNING: ' "$work/run.log"
            fail "$printed warnings printed, $expected expected"
        fi
    done
done

if [ "$failures" -eq 0 ]; then
    echo "ALL PASSED"
    exit 0
fi
echo "$failures FAILED"
exit 1
