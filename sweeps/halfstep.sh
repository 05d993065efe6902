#!/usr/bin/env bash
# halfstep: one conversion a corner with the step free, then capped at half its longest (outside CI);
# beside it stage 2's decision floor (comp_floor), above which no decision may go against stage 1
# Usage: sweeps/halfstep.sh OUT CORNER...
set -euo pipefail
out=$1; shift
status=0
for corner in "$@"; do
  a=$out/$corner/a b=$out/$corner/b f=$out/$corner/floor
  signoff sim signoff/ladse.toml comp_floor --corner "$corner" -j 1 --out "$f" | tee "$out/$corner.floor.log"
  floor=$(sed -n 's/.*floor_mv=\([0-9.eE+-]*\).*/\1/p' "$out/$corner.floor.log" | head -1)
  [ -n "$floor" ] || { echo "halfstep: no floor_mv at $corner" >&2; exit 1; }
  signoff sim signoff/ladse.toml halfstep --corner "$corner" -j 1 --out "$a" | tee "$out/$corner.a.log"
  step=$(sed -n 's/.*eval_step_max_ns=\([0-9.eE+-]*\).*/\1/p' "$out/$corner.a.log" | head -1)
  [ -n "$step" ] || { echo "halfstep: no eval_step_max_ns at $corner" >&2; exit 1; }
  half=$(python3 -c "print(float('$step') / 2)")
  signoff sim signoff/ladse.toml halfstep --corner "$corner" -j 1 --at "tmax_ns=$half" --out "$b" | tee "$out/$corner.b.log"
  fa=$(find "$a" -name halfstep.txt | head -1) fb=$(find "$b" -name halfstep.txt | head -1)
  echo "halfstep $corner: longest decision step ${step} ns, rerun with tmax ${half} ns; stage 2's floor ${floor} mV at D"
  PYTHONPATH=python python3 -m ladse.measure halfstep "$fa" --other "$fb" --expect 1 --floor-mv "$floor" \
    --vdd "$(sed -n "s/.*run at .*, \([0-9.]*\) V.*/\1/p" "$(dirname "$fa")/run.sp" | head -1)" --vref 1.0 || status=1
done
exit $status
