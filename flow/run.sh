#!/usr/bin/env bash
# rx_digital through the kit's ORFS flow to build/flow/results/ihp-sg13g2/rx_digital/base/6_final.odb
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

# Every run starts clean. Paths stay relative, so that a copy of the project writes into its own build/.
work=build/flow
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/time.log"
mkdir -p "$work"

# The flow's Makefile runs its steps in order, and the jobserver of an outer make -j (make check) breaks
# its dependencies, so none is passed on.
unset MAKEFLAGS MFLAGS MAKELEVEL

/usr/bin/time -v -o "$work/time.log" \
  make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" finish
