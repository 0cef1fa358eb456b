#!/bin/sh
# Stock OpenROAD flow on the logic, then the routed design timed at each corner alone.
set -eu
# the machine's OpenROAD flow scripts, where the environment does not name them
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "no OpenROAD flow scripts in $FLOW_HOME: set FLOW_HOME" >&2; exit 1; }

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
orfs() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

# Yosys's abc hangs with a long TMPDIR or no terminal type
export TMPDIR=/tmp
export TERM="${TERM:-xterm}"
[ "$TERM" = dumb ] && export TERM=xterm

for folder in logs objects reports results; do
    rm -rf "${work:?}/$folder"
done
mkdir -p "$work"
orfs finish

for corner in slow fast; do
    ECPLL_TIMING_CORNER=$corner ECPLL_SDC="$root/flow/ecpll_logic.sdc" \
        orfs run RUN_SCRIPT="$root/flow/corner_timing.tcl" RUN_LOG_NAME_STEM="timing_$corner"

    # make reports the exit code of the tee behind openroad, so the summary is the proof
    test -s "$work/reports/asap7/ecpll_logic/base/timing_$corner.txt"
done
