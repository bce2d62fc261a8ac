#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/march_controller/base
reports=$work/reports/ihp-sg13g2/march_controller/base
logs=$work/logs/ihp-sg13g2/march_controller/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# FLOW
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! /usr/bin/time -f '%e %U %S' -o flow.time \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > flow.log 2>&1; then
  tail -30 flow.log >&2
  fail "the OpenROAD flow stopped, see build/flow/flow.log"
fi
read -r wall _ < flow.time
test -s "$results/6_final.odb" || fail "no 6_final.odb"
test -s "$results/6_final.spef" || fail "no 6_final.spef"

# TIMING
number='^-?[0-9]+(\.[0-9]+)?$'
declare -A setup hold
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS=$results LIBERTY=$lib SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit "$root/flow/final_timing.tcl" > "timing_$corner.log" 2>&1 \
    || fail "timing at the $corner corner stopped, see build/flow/timing_$corner.log"
  setup[$corner]=$(awk '$1 == "setup_slack_ns" {print $2}' "timing_$corner.log")
  hold[$corner]=$(awk '$1 == "hold_slack_ns" {print $2}' "timing_$corner.log")
  [[ ${setup[$corner]} =~ $number && ${hold[$corner]} =~ $number ]] \
    || fail "no slack in build/flow/timing_$corner.log"
done
unrouted=$(awk '$1 == "unrouted_nets" {print $2}' timing_slow.log)
[[ $unrouted =~ ^[0-9]+$ ]] || fail "no count of unrouted nets"

# VIOLATIONS
# The route report lists every violation left after the last router pass, and the router's own
# count at its last iteration must agree with it.
test -f "$reports/5_route_drc.rpt" || fail "no 5_route_drc.rpt"
drc=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
router=$(grep 'DRT-0199' "$logs/5_2_route.log" | tail -1 | grep -oE '[0-9]+\.$' | tr -d . || true)
[[ $router =~ ^[0-9]+$ ]] || fail "no violation count in 5_2_route.log"
[[ $drc -eq $router ]] || fail "5_route_drc.rpt lists $drc violations, the router counted $router"

# The router leaves some of the kit's rules out (via enclosure, DRT-0349), so the final GDS also
# goes through the kit's own KLayout deck on one thread. Density is judged on the chip that
# places the controller, since this block carries no metal fill.
if ! "$PYTHON_EXE" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$results/6_final.gds" --topcell=march_controller --run_dir="$work/drc" \
    --mp=1 --no_density > kit_drc.log 2>&1; then
  tail -20 kit_drc.log >&2
  fail "the kit's DRC stopped, see build/flow/kit_drc.log"
fi
shopt -s nullglob
databases=("$work"/drc/*.lyrdb)
[[ ${#databases[@]} -gt 0 ]] || fail "the kit's DRC wrote no report"
kit=$(cat "${databases[@]}" | grep -c '<item>' || true)

# FIGURES
worst() { printf '%s\n' "$@" | sort -g | head -1; }
for corner in slow fast; do
  echo "* $corner: setup ${setup[$corner]} ns, hold ${hold[$corner]} ns"
done
echo "* detailed-route violations $drc, unrouted nets $unrouted, kit DRC violations $kit (density left out)"
awk -v wall="$wall" -v cpu="$(awk '{print $2 + $3}' flow.time)" -v cores="$NUM_CORES" \
  'BEGIN { printf "* flow: %.1f wall minutes, %.1f CPU minutes on %d cores\n", wall / 60, cpu / 60, cores }'
echo "setup_slack_ns = $(worst "${setup[@]}")"
echo "hold_slack_ns = $(worst "${hold[@]}")"
echo "violations = $((drc + unrouted + kit))"
