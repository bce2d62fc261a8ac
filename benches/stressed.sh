#!/usr/bin/env bash
# usage: stressed.sh [--name FOLDER] [--with LEVEL_FILE]... [--open-gate DEVICE=NODE]... [--adverse PATH]... LEVEL TOP PART...
# --open-gate moves the gate of one device of the flat stressed copy onto a node of its own, so a
# bench can open a loop there (the clamp's loop bench).
set -euo pipefail

dose_options=()
bench_levels=()
open_gates=()
name=.
while [[ ${1:-} == --* ]]; do
    case $1 in
        --name) name=$2 ;;
        --with) bench_levels+=("$PWD/$2") ;;
        --open-gate) open_gates+=("$2") ;;
        *) dose_options+=("$1" "$2") ;;
    esac
    shift 2
done
level=$1 top=$2
shift 2
root=$PWD
parts=()
for part in "$@"; do
    if [[ $part == /* ]]; then parts+=("$part"); else parts+=("$root/$part"); fi
done
run=$SIGNOFF_DIR/$name
mkdir -p "$run"

# STRESSED COPY
# Every level is flattened into the top before the draw, so each device of each instance gets its own offset.
# A level that sign-off already gives, extracted from its layout, is not read again from netlist/.
levels=()
for level_file in "$root"/netlist/*.spice; do
    name=$(basename "$level_file" .spice)
    grep -qiE "^\.subckt $name( |$)" "$SIGNOFF_NETLIST" || levels+=("$level_file")
done
python3 -m sram.dose --level "$level" --top "$top" "${dose_options[@]}" \
    --header "$SIGNOFF_HEADER" --out "$run/stressed.spice" "$SIGNOFF_NETLIST" "${levels[@]}" "${bench_levels[@]}"
for open_gate in "${open_gates[@]}"; do
    device=${open_gate%%=*} node=${open_gate#*=}
    # the flat copy writes each device as: name drain gate source bulk model parameters
    count=$(grep -ciE "^X${device} " "$run/stressed.spice" || true)
    [ "$count" = 1 ] || { echo "stressed.sh: $count devices named X$device in the stressed copy" >&2; exit 1; }
    awk -v device="x${device}" -v node="$node" 'tolower($1) == tolower(device) { $3 = node } { print }' \
        "$run/stressed.spice" > "$run/stressed.tmp" && mv "$run/stressed.tmp" "$run/stressed.spice"
done

# DECK
{
    echo "$top at $level"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $run/stressed.spice"
    echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for part in "${parts[@]}"; do
        echo ".include $part"
    done
    echo ".end"
} > "$run/run.sp"

# SIMULATION
# ngspice can finish with status 0 after an error, so its log is read as well.
# A run stopped with a timestep too small is run again whole, and only the last run's log and
# records count. A bench that loosens its own tolerance (the pattern benches) first runs again at
# the configuration's, with `tight` defined. A stop under gear is then run again with the
# trapezoid, since gear and the trapezoid each stop some stressed runs of the sleep-mode macro,
# in the runs tried never both the same run (design notes, Failures met). Any other error, or a
# stop of the last run, fails the run.
loose=no
for part in "${parts[@]}"; do
    grep -qF '$?tight' "$part" && loose=yes
done
cd "$run"
stopped() { grep -qE "[Tt]imestep too small" run.log; }
# A comment line, since sign-off reads every "name = number" that the command prints.
report() {
    local stop
    stop=$(grep -m1 -oE 'time = [0-9.e+-]+' "$1" | sed 's/time = //')
    echo "* stressed.sh: stopped at ${stop:-an unknown time} s with a timestep too small; running again $2" >&2
}
defines=()
status=0
ngspice -b run.sp > run.log 2>&1 || status=$?
if stopped && [ "$loose" = yes ]; then
    mv run.log run_loose.log
    report run_loose.log "at the configuration's tolerance"
    defines=(-D tight)
    status=0
    ngspice "${defines[@]}" -b run.sp > run.log 2>&1 || status=$?
fi
if stopped; then
    mv run.log run_gear.log
    report run_gear.log "with the trapezoid"
    sed '/^\.include .*header/a .option method=trap' run.sp > run_trap.sp
    grep -q '^\.option method=trap$' run_trap.sp || { echo "stressed.sh: no header line in run.sp" >&2; exit 1; }
    status=0
    ngspice "${defines[@]}" -b run_trap.sp > run.log 2>&1 || status=$?
fi
if [ "$status" -ne 0 ] || grep -E "^(Error|ERROR)|[Tt]imestep too small|simulation\(s\) aborted|no such vector" run.log >&2; then
    tail -n 20 run.log >&2
    exit 1
fi
