#!/usr/bin/env bash
# Run the ASAP7 OpenROAD flow on rx_logic. Outputs go to $1 (default build/flow).
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
shift || true

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-3}" "$@"
