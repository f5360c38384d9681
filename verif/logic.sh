#!/usr/bin/env bash
# column_fsm in Icarus: the self-checking bench and the reset test
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/logic
else
    work=$(mktemp -d /tmp/column_fsm_logic.XXXXXX)
fi
mkdir -p "$work"

for tool in iverilog vvp; do
    if ! command -v $tool > /dev/null; then
        echo "FAIL: $tool not found"
        exit 1
    fi
done

# run BENCH FIGURE: compile and simulate one bench, print its figure line
run() {
    local bench=$1 figure=$2 value
    if ! iverilog -g2012 -Wall -s "$bench" -o "$work/$bench" \
            "$root/verif/$bench.sv" "$root/rtl/column_fsm.sv" > "$work/$bench.compile.log" 2>&1; then
        echo "FAIL: $bench does not compile, see $work/$bench.compile.log"
        return 1
    fi
    if ! vvp -n "$work/$bench" > "$work/$bench.log" 2>&1; then
        echo "FAIL: $bench stopped, see $work/$bench.log"
        return 1
    fi
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$work/$bench.log")
    if [ "$(printf '%s\n' "$value" | grep -c .)" -ne 1 ]; then
        echo "FAIL: $bench printed no single '$figure' line, see $work/$bench.log"
        return 1
    fi
    echo "$figure = $value"
}

run column_fsm_tb failures || exit 1
run column_fsm_reset_tb unknown_outputs || exit 1
echo "note: logs in $work"
