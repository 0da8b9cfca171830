#!/usr/bin/env bash
# ============================================================================
# run.sh   elbrx_logic through the stock ORFS flow on asap7
# ============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
usage="usage: flow/run.sh floorplan|finish FOLDER DELAYS"
stage=${1:?$usage}
work=${2:?$usage}
delays=${3:?$usage}
: "${FLOW_HOME:?FLOW_HOME is not set}"

export ELBRX_ROOT=$(dirname "$here")
export ELBRX_DELAYS=$delays
export ELBRX_SDC=$here/elbrx_logic.sdc
export ELBRX_REPORTS=$work

# Two threads take the least CPU time. Waiting threads must sleep, as spinning
# ones count as CPU time too.
export OMP_WAIT_POLICY=PASSIVE
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$here/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

case $stage in
    # ---- synthesis and floorplan, then the constraints as the flow holds them
    floorplan)
        "${orfs[@]}" floorplan
        "${orfs[@]}" run RUN_SCRIPT="$here/constraints.tcl" RUN_LOG_NAME_STEM=constraints
        ;;

    # ---- placement to routed layout, then timing one corner a session
    finish)
        "${orfs[@]}" finish
        for corner in slow fast; do
            ELBRX_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$here/timing.tcl" RUN_LOG_NAME_STEM="timing_$corner"
        done
        ;;

    *)
        echo "$usage" >&2
        exit 2
        ;;
esac
