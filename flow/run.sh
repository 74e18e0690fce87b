#!/usr/bin/env bash
# ==============================================================================
# run.sh  cal_sar through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi

flow_folder=$(cd "$(dirname "$0")" && pwd)
project=$(dirname "$flow_folder")
flow_home=$(realpath -m "$FLOW_HOME")
work=$(realpath -m "$1")

# Outputs go under build/ or outside the checkout, never into the stock flow
case "$work" in
    /|"$flow_home"|"$flow_home"/*) inside=1 ;;
    "$project/build"/*)            inside=0 ;;
    "$project"|"$project"/*)       inside=1 ;;
    *)                             inside=0 ;;
esac
if [ "$inside" -eq 1 ]; then
    echo "flow/run.sh: $work is inside the stock flow or the checkout" >&2
    exit 2
fi

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------
# KLayout and the flow's tools keep settings under HOME, so it points into
# the run's own folder
mkdir -p "$work/home" "$work/tmp"
export HOME="$work/home"
export TMPDIR="$work/tmp"
unset MAKEFLAGS MAKELEVEL MFLAGS

netlist="$project/build/logic/cal_sar.v"
if [ ! -f "$netlist" ]; then
    echo "flow/run.sh: $netlist is missing; run make logic first" >&2
    exit 2
fi

# A failed step still leaves its log, which make would take as done
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# ------------------------------------------------------------------------------
# Flow through the final report
# ------------------------------------------------------------------------------
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$flow_folder/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    finish
