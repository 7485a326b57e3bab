#!/bin/bash
# Stock OpenROAD flow for mdll_ctrl on ASAP7

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow/run}")
cores=${NUM_CORES:-3}

# Check the tools and the platform
for tool in make yosys openroad klayout /usr/bin/time; do
  command -v "$tool" > /dev/null || { echo "flow: $tool not found"; exit 2; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME does not hold the OpenROAD flow"; exit 2; }

# Start from an empty run folder
# The flow's make rules go by time stamps, so a stale folder could skip a stage after an edit.
prefix=${run%/}
if [[ "$root/" == "$prefix/"* ]]; then
  echo "flow: $run holds the project, so it cannot be the run folder"
  exit 2
fi
rm -rf "$run"
mkdir -p "$run"
echo "flow: mdll_ctrl into $run on $cores cores"

# Run every stage to the GDS, printing each stage as it ends
# yosys-abc hangs when TMPDIR is long, so it is set short.
export TMPDIR=/tmp
declare -A seen
set +e
/usr/bin/time -v -o "$run/time.txt" \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
  NUM_CORES="$cores" 2>&1 \
  | tee "$run/flow.log" \
  | while IFS= read -r line; do
      if [[ $line =~ ^([0-9]_[0-9a-z_]+)\ +([0-9]+)\ +[0-9]+ ]] && [[ -z ${seen[${BASH_REMATCH[1]}]:-} ]]; then
        seen[${BASH_REMATCH[1]}]=1
        printf 'flow: stage %-24s %5d s\n' "${BASH_REMATCH[1]}" "${BASH_REMATCH[2]}"
      fi
    done
status=${PIPESTATUS[0]}
set -e

# Print the run's time
wall=$(sed -n 's/.*Elapsed (wall clock) time.*: //p' "$run/time.txt" 2> /dev/null || true)
user=$(sed -n 's/.*User time (seconds): //p' "$run/time.txt" 2> /dev/null || true)
system=$(sed -n 's/.*System time (seconds): //p' "$run/time.txt" 2> /dev/null || true)
echo "flow: wall $wall, CPU ${user} s user + ${system} s system"

if [ "$status" -ne 0 ]; then
  echo "flow: make stopped with exit $status, see $run/flow.log"
  tail -n 20 "$run/flow.log" | sed 's/^/flow:   /'
  exit 1
fi
echo "flow: done, results in $run/results/asap7/mdll_ctrl/base"
