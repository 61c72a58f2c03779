#!/usr/bin/env bash
# ============================================================================
# run.sh    Stock OpenROAD flow of guava_seq and its figures
# ============================================================================

set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
work="$(mkdir -p "$work" && cd "$work" && pwd)"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi
for tool in yosys openroad klayout; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "flow: $tool is not installed" >&2
        exit 1
    fi
done

# Two cores at most, since other runs share the machine
cores="$(nproc)"
if [ "$cores" -gt 2 ]; then
    cores=2
fi

flow=(make -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores"
      GUAVA_ROOT="$root"
      SEQ_WAKE_CYCLES="${SEQ_WAKE_CYCLES:-10}"
      SEQ_SETTLE_CYCLES="${SEQ_SETTLE_CYCLES:-6}")

# ---------------------------------------------------------------- flow
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# KLayout DRC of the final GDS, on one thread
if ! "${flow[@]}" drc > "$work/drc.log" 2>&1; then
    tail -n 30 "$work/drc.log" >&2
    echo "flow: the KLayout DRC failed, see $work/drc.log" >&2
    exit 1
fi

# ---------------------------------------------------------------- figures
run="ihp-sg13g2/guava_seq/base"
python3 "$root/flow/figures.py" \
    --reports "$work/reports/$run" \
    --logs "$work/logs/$run" \
    --results "$work/results/$run"
