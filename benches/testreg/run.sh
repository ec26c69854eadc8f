#!/usr/bin/env bash
# Test register bench and reset test in Icarus
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/testreg}
mkdir -p "$work"

# Compile and run the self-checking bench
echo "compiling the test register bench"
iverilog -g2012 -o "$work/bench.vvp" "$root/benches/testreg/test_register_tb.sv" "$root/rtl/test_register.sv"
vvp -n "$work/bench.vvp" | tee "$work/bench.log"

# Compile and run the reset test
echo "compiling the reset test"
iverilog -g2012 -o "$work/reset.vvp" "$root/benches/testreg/test_register_reset.sv" "$root/rtl/test_register.sv"
vvp -n "$work/reset.vvp" | tee "$work/reset.log"

# Fail when a figure is missing
grep -q '^failures = [0-9]' "$work/bench.log" || { echo "bench printed no failure count"; exit 1; }
grep -q '^unknown_outputs = [0-9]' "$work/reset.log" || { echo "reset test printed no count"; exit 1; }
