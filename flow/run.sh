#!/bin/sh
# Takes rtl/decim.sv through the stock ORFS flow, with every work folder under build/flow.
set -e
project=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$project/build/flow}
mkdir -p "$work"
exec make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$project/flow/config.mk" \
  PROJECT="$project" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  "${@:-finish}"
