#!/usr/bin/env bash
# The ctle deck as a command, for corners given by --at rscale and cscale, which
# signoff refuses for a deck whose own lines don't name them (its cells do).
set -euo pipefail
deck="$SIGNOFF_DIR/run.sp"
{ echo "* ctle bench at corner $SIGNOFF_CORNER"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  tail -n +2 benches/ctle.sp; } > "$deck"
cd "$SIGNOFF_DIR"
ngspice -b run.sp > run.log 2>&1 || { cat run.log; exit 1; }
if grep -Eq '^\s*(Error|ERROR|Fatal)|simulation\(s\) aborted|Timestep too small' run.log \
   || ! grep -Eq '^leak_gate_1010_mv = [-+0-9.]' run.log; then
  cat run.log; echo "ctle deck: the run did not finish" >&2; exit 1
fi
grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' run.log
