#!/usr/bin/env bash
# usage: flow/run.sh WORK_HOME
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "$1" && cd "$1" && pwd)"

# The flow's make lvs fails as installed, so the run stops at finish and LVS is left out.
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    LISMON_ROOT="$root" \
    NUM_CORES=1 \
    finish
