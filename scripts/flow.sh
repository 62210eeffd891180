#!/usr/bin/env bash
# ============================================================================
# flow.sh  stock ORFS flow of boglpf_ctrl
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
command -v openroad >/dev/null || { echo "flow.sh: openroad not found" >&2; exit 1; }
command -v yosys    >/dev/null || { echo "flow.sh: yosys not found" >&2; exit 1; }

# Each run starts clean, so no stale report can stand in for a missing one.
rm -rf "$work"
mkdir -p "$work"

# abc hangs when its temporary directory sits under a long TMPDIR
export TMPDIR=/tmp

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/boglpf_ctrl/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" \
    finish 2>&1 | tee "$work/flow.log"
