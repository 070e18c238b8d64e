#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_logic.sh  Icarus runs of the timer and reset benches
# ---------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
cd "$root"

for tool in iverilog vvp timeout; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

sources=(rtl/cindr_timer.sv model/cindr_model.sv)

# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------
run_bench() {
    local name="$1"
    rm -f "$work/$name.vvp" "$work/$name.log"
    if ! iverilog -g2012 -o "$work/$name.vvp" "${sources[@]}" "benches/logic/$name.sv" \
            > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log" >&2
        echo "$name: compile failed" >&2
        exit 1
    fi
    if ! timeout 300 vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
        cat "$work/$name.log" >&2
        echo "$name: run failed or timed out" >&2
        exit 1
    fi
}

# Prints the value of the one line "name = N", and fails unless exactly one
# such line is found.
figure() {
    local log="$1" name="$2" lines
    lines="$(grep -E "^$name = " "$log" || true)"
    if [[ -z "$lines" ]]; then
        echo "$log: no $name line" >&2
        exit 1
    fi
    if [[ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]] || ! [[ "$lines" =~ ^$name\ =\ [0-9]+$ ]]; then
        echo "$log: garbled $name line" >&2
        exit 1
    fi
    echo "${lines##* = }"
}

run_bench cindr_timer_tb
run_bench cindr_reset_tb

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
grep -E '^(FAIL|UNKNOWN) ' "$work/cindr_timer_tb.log" "$work/cindr_reset_tb.log" >&2 || true

checks="$(figure "$work/cindr_timer_tb.log" checks)"
failures="$(figure "$work/cindr_timer_tb.log" failures)"
reset_checks="$(figure "$work/cindr_reset_tb.log" reset_checks)"
reset_unknowns="$(figure "$work/cindr_reset_tb.log" reset_unknowns)"

if (( checks == 0 || reset_checks == 0 )); then
    echo "no checks ran" >&2
    exit 1
fi

echo "checks = $checks"
echo "failures = $failures"
echo "reset_checks = $reset_checks"
echo "reset_unknowns = $reset_unknowns"
