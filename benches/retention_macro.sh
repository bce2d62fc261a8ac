#!/usr/bin/env bash
# usage: retention_macro.sh RUN OUT FROM_MV TO_MV STEP_MV
# RUN is a sleep_100krad run folder of `signoff sim` (its deck and stressed copy are reused).
set -euo pipefail

run=$1 out=$2 from=$3 to=$4 step=$5
root=$PWD
mkdir -p "$out"
[ -f "$run/run.sp" ] && [ -f "$run/stressed.spice" ] || { echo "retention_macro: no stressed sleep run in $run" >&2; exit 1; }
spiceinit=$run/../../../spice
[ -f "$spiceinit/.spiceinit" ] || { echo "retention_macro: no .spiceinit under $spiceinit" >&2; exit 1; }
cp "$spiceinit/.spiceinit" "$out/.spiceinit.$$" && mv -f "$out/.spiceinit.$$" "$out/.spiceinit"
asleep=$(sed -n 's/^\.csparam tasleep=//p' build/stim/standby.spice)
awake=$(sed -n 's/^\.csparam tsleep=//p' build/stim/standby.spice)
vdd=$(sed -n 's/^\.param vdd=//p' "$run/header.spice" | head -1)
[ -n "$asleep" ] && [ -n "$awake" ] && [ -n "$vdd" ] || { echo "retention_macro: sleep times or supply not found" >&2; exit 1; }
times=$(python3 -c "a, w = $asleep, $awake; print(f'{a + 10e-9:.9g} {a + 110e-9:.9g} {w - 10e-9:.9g} {w:.9g}')")
read -r force_start force_held release_start release_end <<< "$times"

# VSS_CELL is forced through the whole sleep and released to the footers at wake, so each run
# holds the cells at one level. The clamp only sinks from the forcing source.
echo "vss_cell_mv cell_voltage_mv errors"
for level in $(seq "$from" "$step" "$to"); do
    case=$out/forced_$level
    mkdir -p "$case"
    {
        echo "VFORCE FORCE 0 PWL(0 0 $force_start 0 $force_held ${level}m $release_start ${level}m $release_end 0)"
        echo "RFORCE FORCE xdut.xarray.vss_cell 1"
    } > "$case/force.spice"
    sed "s#^\.end\$#.include $case/force.spice\n.end#" "$run/run.sp" > "$case/run.sp"
    (cd "$case" && SPICE_USERINIT_DIR="$root/$out" ngspice -b run.sp > run.log 2>&1) || true
    if grep -qE "^(Error|ERROR)|[Tt]imestep too small" "$case/run.log"; then
        echo "$level failed: $(grep -m1 -E '^(Error|ERROR)|[Tt]imestep too small' "$case/run.log")"
        continue
    fi
    errors=$(cd "$root" && python3 -m sram.sleep "$case/standby.txt" build/stim/standby.reads --vdd "$vdd" \
        --sample 19.9999m --sample 20.000099m --asleep 20n --awake 20m --log "$case/run.log" | sed -n 's/^errors = //p')
    python3 -c "print('$level %.0f ${errors:-none}' % (float('$vdd') * 1e3 - $level))"
done
