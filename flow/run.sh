#!/usr/bin/env bash
# slvs_bist through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
threads=${FLOW_THREADS:-3}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 1
fi

flow() {
  make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads" "$@"
}

# Start from a clean work area
echo "flow: cleaning $work" >&2
rm -rf "$work"
mkdir -p "$work"

# Run synthesis to the final layout
echo "flow: slvs_bist to 6_final with $threads threads" >&2
start=$(date +%s)
flow finish

# Run the platform's DRC on the final GDS
echo "flow: DRC of 6_final.gds" >&2
flow drc

echo "flow: done in $(( $(date +%s) - start )) s, results in $work/results" >&2
