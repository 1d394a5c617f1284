#!/usr/bin/env bash
# Icarus bench runner
set -euo pipefail

usage="usage: benches/icarus.sh FIGURE SOURCE... [-- PLUSARG...]"
[ $# -ge 2 ] || { echo "$usage"; exit 2; }
figure=$1
shift

# Split the sources from the run's plusargs
sources=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do
  sources+=("$1")
  shift
done
[ $# -gt 0 ] && shift
work=${SIGNOFF_DIR:-$(mktemp -d)}

# Compile the bench with the design
echo "icarus: compiling ${sources[*]}"
iverilog -g2012 -I "$PWD" -o "$work/bench.vvp" "${sources[@]}"

# Run it, keeping its log
echo "icarus: running in $work"
vvp -n "$work/bench.vvp" "$@" 2>&1 | tee "$work/bench.log"

# Fail on a simulator error or a missing figure
if grep -q "VVP ERROR" "$work/bench.log"; then
  echo "icarus: the simulator reported an error"
  exit 1
fi
if ! grep -Eq "^$figure = [0-9]+$" "$work/bench.log"; then
  echo "icarus: the bench printed no '$figure = N' line"
  exit 1
fi
