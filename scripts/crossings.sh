#!/usr/bin/env bash
# Runs each block's shortest bench once at the crossings of process, temperature and supply that
# the specification's ranges allow and the five locked corners do not (outside CI: make crossings).
# Prints one line per run (signoff sim's figure line); notes/corners.md records the figures.
#   X1 slow at 85 C, the mode's lowest supply      ss_cold --at temp=85
#   X2 fast at -20 C, the mode's lowest supply     ff_hot  --at temp=-20, vdd=1.08 or vlv=0.665
#   X3 fast and hot, the mode's lowest supply      ff_hot, vdd=1.08 or vlv=0.665
#   X4 sf at 85 C                                  sf_cold --at temp=85
#   X5 fs at -20 C                                 fs_hot  --at temp=-20
# The bitcell margin rows already run every corner at both temperature ends at a set supply, so
# their benches need no crossing run. Each bench line must print figures: a run that fails to is
# reported and makes the script exit non-zero.
set -u
cd "$(dirname "$0")/.."
CFG=signoff/mystram.toml
# corner and temperature of each crossing; the nominal-mode supply (vdd) and the low-voltage one
# (vlv, the parameter of decks that run from it) where the corner's own is not the lowest
declare -A X=(
  [X1]="--corner ss_cold --at temp=85"
  [X2]="--corner ff_hot --at temp=-20"
  [X3]="--corner ff_hot"
  [X4]="--corner sf_cold --at temp=85"
  [X5]="--corner fs_hot --at temp=-20"
)
declare -A NOM=([X1]="" [X2]="--at vdd=1.08" [X3]="--at vdd=1.08" [X4]="" [X5]="")
declare -A LV=([X1]="" [X2]="--at vlv=0.665" [X3]="--at vlv=0.665" [X4]="" [X5]="")
status=0
run() {  # run NAME BENCH [extra --at ...]
  local name=$1 bench=$2; shift 2
  local out
  out=$(signoff sim $CFG "$bench" ${X[$name]} "$@" 2>&1 | grep -E "^$bench ")
  if [ -z "$out" ] || echo "$out" | grep -qE "ngspice|not finished|no value|Error"; then
    echo "$name FAILED $bench $*: ${out:-no figure line}"; status=1
  else
    echo "$name $out"
  fi
}
for x in ${ONLY:-X1 X2 X3 X4 X5}; do
  run $x column_lv ${LV[$x]} --samples 0
  run $x dec_check ${NOM[$x]}
  run $x dec_check --at vdd=0.665
  run $x periph_check ${NOM[$x]}
  run $x ctrl_timing_nom ${NOM[$x]}
  run $x ctrl_timing_lv ${LV[$x]}
done
exit $status
