#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# run.sh  decimator through the stock flow, slack and violations
# ----------------------------------------------------------------------------------------------
# A figure that cannot be read stops the script: none defaults to zero.
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${DECIM_FLOW_WORK:-$ROOT/build/flow}               # WORK_HOME of the flow
CORES=${DECIM_FLOW_CORES:-2}
LIBDIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
RCXDIR=$PDK_ROOT/sky130A/libs.tech/openlane
RES=$WORK/results/sky130hd/decim_sinc3/base
REP=$WORK/reports/sky130hd/decim_sinc3/base

die() { echo "decim_flow: $*" >&2; exit 1; }

mkdir -p "$WORK"
rm -rf "$WORK/results" "$WORK/logs" "$WORK/objects" "$WORK/reports"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
     NUM_CORES="$CORES" > "$WORK/flow.log" 2>&1; then
  tail -n 20 "$WORK/flow.log" >&2
  die "the flow failed; see $WORK/flow.log"
fi
[ -s "$RES/6_final.odb" ] || die "no $RES/6_final.odb"

# one corner loaded at a time: slow with max RC, fast with min RC
declare -A LIB=([slow]=sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib)
declare -A RCX=([slow]=max [fast]=min)
for c in slow fast; do
  ODB=$RES/6_final.odb SDC=$RES/6_final.sdc LIB=$LIBDIR/${LIB[$c]} \
  RCX=$RCXDIR/rules.openrcx.sky130A.${RCX[$c]}.calibre SPEF=$WORK/decim_$c.spef \
    openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/report.tcl" > "$WORK/report_$c.log" 2>&1 \
    || die "the $c report failed; see $WORK/report_$c.log"
done

# the last value of KEY in a report log, or nothing
pick() { sed -n "s/^decim_report $2 \(-\?[0-9.e+-]*\)$/\1/p" "$WORK/report_$1.log" | tail -1; }
number() { [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]; }

setup_slow=$(pick slow setup); hold_slow=$(pick slow hold)
setup_fast=$(pick fast setup); hold_fast=$(pick fast hold)
antenna=$(pick slow antenna)
# detailed router's last report: one "violation type" line each
[ -f "$REP/5_route_drc.rpt" ] || die "no $REP/5_route_drc.rpt"
drc=$(grep -c '^ *violation type' "$REP/5_route_drc.rpt" || true)

for v in setup_slow hold_slow setup_fast hold_fast antenna drc; do
  number "${!v}" || die "$v unread ('${!v}'); see $WORK/report_*.log"
done

echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "route_violations = $((drc + antenna))"
# CPU of the flow and the reports (children of this shell)
times > "$WORK/times.txt"
read -r um us sm ss < <(tail -1 "$WORK/times.txt" | tr 'ms' '  ')
awk -v c="$um $us $sm $ss" -v d="$drc" -v a="$antenna" 'BEGIN { split(c, t, " ")
  printf "decim_flow: %d DRC, %d antenna; CPU %.1f min\n", d, a, (t[1] * 60 + t[2] + t[3] * 60 + t[4]) / 60 }'
