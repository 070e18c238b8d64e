#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh  Fault timer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
# Only the figures go to stdout, because the bench reads every
# 'name = number' line there. Tool output goes to logs in the work folder.
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
WORK="${1:-${SIGNOFF_DIR:-$ROOT/build/flow}}"
mkdir -p "$WORK"
WORK="$(cd "$WORK" && pwd)"

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"
export TMPDIR=/tmp
OPENROAD="${OPENROAD_EXE:-openroad}"
PYTHON="${PYTHON:-python3}"
OR_SEED=42
NUM_CORES=2

# Corners
# The flow repairs against ss_100C_1v60 and ff_n40C_1v95 (flow/config.mk).
# The routed design is also timed at the other temperature of each, the
# Liberty files nearest the sink's own logic corners (1.62 V at -40 C and
# 1.98 V at 85 C), and each figure is the worst of its pair. Slow cells take
# the maximum RC rules and fast cells the minimum.
LIBRARY_DIR="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
RULES_DIR="$PDK_ROOT/sky130A/libs.tech/openlane"
declare -A LIBRARY=([slow_hot]="$LIBRARY_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib"
                    [slow_cold]="$LIBRARY_DIR/sky130_fd_sc_hd__ss_n40C_1v60.lib"
                    [fast_cold]="$LIBRARY_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib"
                    [fast_hot]="$LIBRARY_DIR/sky130_fd_sc_hd__ff_100C_1v95.lib")
declare -A RULES=([slow_hot]="$RULES_DIR/rules.openrcx.sky130A.max.calibre"
                  [slow_cold]="$RULES_DIR/rules.openrcx.sky130A.max.calibre"
                  [fast_cold]="$RULES_DIR/rules.openrcx.sky130A.min.calibre"
                  [fast_hot]="$RULES_DIR/rules.openrcx.sky130A.min.calibre")
TIMED_CORNERS=(slow_hot slow_cold fast_cold fast_hot)

say() { echo "run_flow: $*" >&2; }

fail() {
  say "$1"
  if [[ -n "${2:-}" && -f "$2" ]]; then
    tail -n 40 "$2" >&2
  fi
  exit 1
}

for file in "${LIBRARY[@]}" "${RULES[@]}"; do
  [[ -f "$file" ]] || fail "missing $file"
done

# Stock flow
# The flow's make does not see a changed configuration, so every run starts
# from scratch.
rm -rf "$WORK/logs" "$WORK/objects" "$WORK/reports" "$WORK/results" "$WORK/timing"
mkdir -p "$WORK/timing"

start=$(date +%s)
say "stock flow in $WORK (flow.log)"
if ! (cd "$WORK" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" \
        NUM_CORES="$NUM_CORES" \
        OR_SEED="$OR_SEED" \
        TMPDIR=/tmp \
        > "$WORK/flow.log" 2>&1); then
  fail "the stock flow failed" "$WORK/flow.log"
fi

LOGS="$WORK/logs/sky130hd/cindr_timer/base"
REPORTS="$WORK/reports/sky130hd/cindr_timer/base"
RESULTS="$WORK/results/sky130hd/cindr_timer/base"
for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.gds" "$LOGS/5_2_route.log"; do
  [[ -s "$file" ]] || fail "the flow left no $file" "$WORK/flow.log"
done
flow_done=$(date +%s)

# Timing, one corner at a time
for corner in "${TIMED_CORNERS[@]}"; do
  say "timing at $corner (timing/$corner.log)"
  if ! CINDR_ODB="$RESULTS/6_final.odb" \
       CINDR_LIB="${LIBRARY[$corner]}" \
       CINDR_RCX="${RULES[$corner]}" \
       CINDR_SDC="$ROOT/flow/cindr_timer.sdc" \
       CINDR_OUT="$WORK/timing/$corner" \
       "$OPENROAD" -exit -no_init -threads "$NUM_CORES" "$ROOT/flow/time_corner.tcl" \
       > "$WORK/timing/$corner.log" 2>&1; then
    fail "timing at $corner failed" "$WORK/timing/$corner.log"
  fi
  # OpenROAD can report an error and still exit with 0.
  if grep -q '^\[ERROR' "$WORK/timing/$corner.log"; then
    fail "timing at $corner reported an error" "$WORK/timing/$corner.log"
  fi
done

# Figures
# They are written to a file first, so that stdout holds either all five or
# none.
drc_report=()
if [[ -f "$REPORTS/5_route_drc.rpt" ]]; then
  drc_report=(--drc-report "$REPORTS/5_route_drc.rpt")
fi
"$PYTHON" "$ROOT/flow/flow_figures.py" \
  --route-log "$LOGS/5_2_route.log" "${drc_report[@]}" \
  --slow "$WORK/timing/slow_hot.rpt" "$WORK/timing/slow_cold.rpt" \
  --fast "$WORK/timing/fast_cold.rpt" "$WORK/timing/fast_hot.rpt" \
  > "$WORK/figures.txt" || fail "the figures could not be read"

end=$(date +%s)
say "flow $((flow_done - start)) s, timing $((end - flow_done)) s, total $((end - start)) s"
cat "$WORK/figures.txt"
