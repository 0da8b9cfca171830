#!/usr/bin/env bash
# ============================================================================
# run.sh   elbrx_logic through the stock ORFS flow on asap7
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=${1:?usage: flow/run.sh FOLDER DELAYS}
delays=${2:?usage: flow/run.sh FOLDER DELAYS}
: "${FLOW_HOME:?FLOW_HOME is not set}"

export ELBRX_ROOT=$(dirname "$here")
export ELBRX_DELAYS=$delays
export ELBRX_SDC=$here/elbrx_logic.sdc
export ELBRX_REPORTS=$work
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$here/config.mk"
      WORK_HOME="$work" NUM_CORES="${NUM_CORES:-4}")

# ---- synthesis to routed layout
"${orfs[@]}" finish

# ---- timing, one corner a session
for corner in slow fast; do
    ELBRX_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$here/timing.tcl" RUN_LOG_NAME_STEM="timing_$corner"
done
