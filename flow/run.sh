#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
shift $(( $# > 0 ? 1 : 0 ))

# The stock flow to the routed layout and its GDS. Its own 'make lvs' fails as installed, so LVS is not run.
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-1}" "$@" \
  >"$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; exit 1; }
