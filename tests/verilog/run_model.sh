#!/usr/bin/env bash
# Verilog model test under Icarus

# tests/verilog/run_model.sh TESTBENCH MODEL...
# Compiles tests/verilog/TESTBENCH.v with the given model files (paths
# from the project root) under -g2005 and -g2012, with and without
# USE_POWER_PINS, runs each build, and checks its PASS, FAIL and DONE
# lines. Each 'EXPECT input NAME fell at TIME UNIT' line of the testbench
# needs one matching warning from the model, and no other warning may be
# printed. The last line is ALL PASSED or the failure count.

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
testbench=$1
shift
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

sources=()
for model in "$@"; do
    sources+=("$root/$model")
done
sources+=("$root/tests/verilog/$testbench.v")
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
        grep -E '^(PASS|FAIL|MISMATCH|DONE) ' "$work/run.log"
        grep -q '^FAIL ' "$work/run.log" && fail "model checks"
        grep -q '^DONE .* 0 failures$' "$work/run.log" || fail "testbench did not finish cleanly"

        # Warnings for falling inputs
        expected=$(grep -c '^EXPECT ' "$work/run.log")
        printed=$(grep -c '^WARNING: ' "$work/run.log")
        while read -r _ input name fell at time unit; do
            line="WARNING: $testbench.dut: input $name fell at $time $unit while CLK is high"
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
