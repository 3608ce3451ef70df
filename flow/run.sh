#!/bin/sh
set -e

project=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
work="$project/build/flow"
if [ $# -eq 0 ]; then
  rm -rf "$work"
  set -- finish
fi

exec make --no-print-directory -C "$FLOW_HOME" \
  DESIGN_CONFIG="$project/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  "$@"
