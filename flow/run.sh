#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
mkdir -p "$work"

make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    SUBPIX_ROOT="$root" \
    WORK_HOME="$work" \
    FLOW_HOME="$FLOW_HOME" \
    "$@"
