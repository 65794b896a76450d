#!/usr/bin/env bash
# Interleaver flow
# The interleaver through the stock OpenROAD flow on sky130hd, then its routed checks and timing.
# From the project's root:  make flow   (or bash flow/run.sh)
# Works in build/flow/ (emptied first); writes nothing under FLOW_HOME.
# Prints violations = N (routing DRC plus antenna), setup_slack_ns,
# hold_slack_ns and min_pulse_slack_ns (TRIG's pulses at the flops' clock
# pins; worst of the slow and fast corners, 5% derate), and exits
# non-zero if the flow fails, a report is missing or a figure can't be read.
# The flow's own `make lvs` fails as installed and is not run.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=${TMPDIR:-/tmp}
# one core: the flow runs beside the simulations in CI
CORES=${FLOW_CORES:-1}
WORK=$ROOT/build/flow
KIT_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
KIT_RCX=$PDK_ROOT/sky130A/libs.tech/openlane

die() { echo "flow: $*" >&2; exit 1; }

for t in make openroad yosys klayout python3; do
  command -v "$t" >/dev/null || die "missing tool: $t"
done
for f in "$FLOW_HOME/Makefile" "$KIT_LIB/sky130_fd_sc_hd__ss_100C_1v60.lib" \
         "$KIT_LIB/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
         "$KIT_RCX/rules.openrcx.sky130A.max.calibre" "$KIT_RCX/rules.openrcx.sky130A.min.calibre" \
         "$KIT_RCX/rules.openrcx.sky130A.nom.calibre"; do
  test -f "$f" || die "missing: $f (FLOW_HOME=$FLOW_HOME, PDK_ROOT=$PDK_ROOT)"
done

rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
t0=$(date +%s)

# The stock flow, synthesis to the final database, with the system's Yosys
# (read_slang built in) and OpenROAD.
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$WORK" \
      DESIGN_CONFIG="$ROOT/flow/config.mk" NUM_CORES="$CORES" \
      YOSYS_EXE="$(command -v yosys)" OPENROAD_EXE="$(command -v openroad)" \
      finish >"$WORK/flow.log" 2>&1; then
  tail -n 30 "$WORK/flow.log" >&2
  die "the flow failed (build/flow/flow.log)"
fi
t1=$(date +%s)

RESULTS=$WORK/results/sky130hd/interleaver/base
REPORTS=$WORK/reports/sky130hd/interleaver/base
LOGS=$WORK/logs/sky130hd/interleaver/base
for f in "$RESULTS/6_final.odb" "$REPORTS/5_route_drc.rpt" "$REPORTS/drt_antennas.log" \
         "$LOGS/5_2_route.log" "$LOGS/5_2_route.json"; do
  test -f "$f" || die "missing: $f"
done

# Routed timing, one corner a session: the corner's Liberty and the kit's
# RC rules at the matching extreme.
for c in slow fast; do
  case $c in
    slow) lib=$KIT_LIB/sky130_fd_sc_hd__ss_100C_1v60.lib; rcx=$KIT_RCX/rules.openrcx.sky130A.max.calibre ;;
    fast) lib=$KIT_LIB/sky130_fd_sc_hd__ff_n40C_1v95.lib; rcx=$KIT_RCX/rules.openrcx.sky130A.min.calibre ;;
  esac
  rm -f "$WORK/sta_$c.txt"
  if ! STA_CORNER=$c STA_LIB=$lib STA_RCX=$rcx STA_RESULTS=$RESULTS STA_OUT=$WORK/sta_$c.txt \
       INTERLEAVER_SDC=$ROOT/flow/constraint.sdc \
       openroad -no_init -threads 1 -exit "$ROOT/flow/sta.tcl" >"$WORK/sta_$c.log" 2>&1; then
    tail -n 20 "$WORK/sta_$c.log" >&2
    die "routed timing failed at $c (build/flow/sta_$c.log)"
  fi
  test -s "$WORK/sta_$c.txt" || die "no timing figures at $c"
done
# The routed block for simulation: its Verilog and its SPEF at nominal RC
# (make routed turns them into build/routed/interleaver.sp, the netlist the
# regulator's benches simulate).
if ! RT_LIB=$KIT_LIB/sky130_fd_sc_hd__tt_025C_1v80.lib RT_RCX=$KIT_RCX/rules.openrcx.sky130A.nom.calibre \
     RT_RESULTS=$RESULTS RT_OUT=$WORK/routed \
     openroad -no_init -threads 1 -exit "$ROOT/flow/write_routed.tcl" >"$WORK/write_routed.log" 2>&1; then
  tail -n 20 "$WORK/write_routed.log" >&2
  die "writing the routed netlist failed (build/flow/write_routed.log)"
fi
for f in interleaver_final.v interleaver_nom.spef; do
  test -s "$WORK/routed/$f" || die "missing: build/flow/routed/$f"
done
t2=$(date +%s)

# Figures from the flow's own reports, each read or the run fails.
python3 - "$REPORTS" "$LOGS" "$WORK/sta_slow.txt" "$WORK/sta_fast.txt" <<'PY'
import json, re, sys
reports, logs, *sta = sys.argv[1:]

def fail(msg):
    sys.exit("flow: " + msg)

def last(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        fail(f"{what} unread")
    return int(found[-1])

route_log = open(f"{logs}/5_2_route.log").read()
# Detailed routing DRC: the router's last count, and one "violation type:"
# entry a violation in its report (empty when clean).
drc = last(r"DRT-0199\]\s+Number of violations = (\d+)", route_log, "routing DRC count")
drc_entries = len(re.findall(r"^\s*violation type:", open(f"{reports}/5_route_drc.rpt").read(), re.M))
if drc_entries != drc:
    fail(f"routing DRC: {drc} in the log, {drc_entries} in 5_route_drc.rpt")
# Antenna: the last check_antennas after detailed routing (its report is
# drt_antennas.log, empty when clean); nets and pins both counted.
ant_nets = last(r"ANT-0002\]\s+Found (\d+) net violations", route_log, "antenna net count")
ant_pins = last(r"ANT-0001\]\s+Found (\d+) pin violations", route_log, "antenna pin count")
if (ant_nets == 0) != (open(f"{reports}/drt_antennas.log").read().strip() == ""):
    fail(f"antenna: {ant_nets} nets in the log against drt_antennas.log")
# The flow's own metrics must agree.
met = json.load(open(f"{logs}/5_2_route.json"))
for key, mine in (("detailedroute__route__drc_errors", drc),
                  ("detailedroute__antenna__violating__nets", ant_nets),
                  ("detailedroute__antenna__violating__pins", ant_pins)):
    if key not in met:
        fail(f"metric {key} missing (5_2_route.json)")
    if int(met[key]) != mine:
        fail(f"{key} = {met[key]} in the metrics, {mine} in the log")
ant = max(ant_nets, ant_pins)

worst = {}
for path in sta:
    for line in open(path):
        name, value = line.split()
        v = float(value)
        worst[name] = min(worst.get(name, v), v)
for name in ("setup_slack_ns", "hold_slack_ns", "min_pulse_slack_ns"):
    if name not in worst:
        fail(f"{name} unread")
print(f"routing DRC {drc}, antenna: {ant_nets} nets, {ant_pins} pins")
print(f"violations = {drc + ant}")
print(f"setup_slack_ns = {worst['setup_slack_ns']:.3f}")
print(f"hold_slack_ns = {worst['hold_slack_ns']:.3f}")
print(f"min_pulse_slack_ns = {worst['min_pulse_slack_ns']:.3f}")
PY
# Whether the netlist the benches simulate (make routed) is this build: the
# flow is deterministic (fixed seeds, one thread), so a later run of the same
# sources gives the same files; a difference means make routed is stale.
fp=$(python3 "$ROOT/flow/routed_to_spice.py" --fingerprint "$WORK/routed/interleaver_final.v" "$WORK/routed/interleaver_nom.spef") \
  || die "no fingerprint of the routed netlist"
sim=$(sed -n 's/^\* sha256 of the two (the SPEF.s \*DATE left out): //p' "$ROOT/build/routed/interleaver.sp" 2>/dev/null || true)
if [ "$sim" = "$fp" ]; then
  echo "flow: build/routed/interleaver.sp is this build (sha256 $fp)"
else
  echo "flow: build/routed/interleaver.sp (${sim:-absent}) is not this build ($fp): run make routed"
fi
echo "flow: $((t1 - t0)) s in the flow, $((t2 - t1)) s in routed timing and netlist (build/flow/)"
