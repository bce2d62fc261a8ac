#!/usr/bin/env bash
# usage: retention.sh OUT
set -euo pipefail

out=$1
root=$PWD
mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"

# Row 0 of the column holds the value under test with the three devices that hold it at their
# worst 3 sigma dose draw: the pull-down on the low side and the pull-up on the high side weak,
# the access device on the low side strong. Every other device keeps its own seeded draw.
declare -A draws=(
    [0]="--weak xc0.xmdq --strong xc0.xmaq --weak xc0.xmuqb"
    [1]="--weak xc0.xmdqb --strong xc0.xmaqb --weak xc0.xmuq"
)

echo "process temp supply bitlines value limit_mv cell_voltage_mv"
# The slow corners bind cold; the fast-PMOS and fast corners give the window's floor where the
# clamp sets the highest VSS_CELL, at 125 C.
for supply in 1.08 1.32; do
    for corner in ss:-40 sf:-40 fs:125 ff:125; do
        process=${corner%%:*} temp=${corner#*:}
        echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$process" > "$out/header_$process.spice"
        for value in 0 1; do
            # shellcheck disable=SC2086
            python3 -m sram.dose --level 100krad --top sram_column ${draws[$value]} \
                --header "$out/header_$process.spice" --out "$out/column_${process}_$value.spice" \
                cells/sram_cell.spice cells/sram_precharge.spice cells/sram_colmux.spice \
                netlist/sram_column.spice
            for bitlines in precharged floating; do
                run=$out/${process}_${temp}_${supply}_${bitlines}_$value
                if [[ $bitlines == precharged ]]; then pch_n=0; else pch_n=$supply; fi
                {
                    echo "retention of row 0 holding $value, $process, $supply V, $temp C, 100 krad, bitlines $bitlines"
                    echo ".lib cornerMOSlv.lib mos_$process"
                    echo ".temp $temp"
                    echo ".option klu"
                    echo ".include column_${process}_$value.spice"
                    echo "VDD VDD 0 $supply"
                    echo "VPCH PCH_N 0 $pch_n"
                    echo "VSELN SEL_N 0 $supply"
                    echo "VDL DL 0 $supply"
                    echo "VDLB DLB 0 $supply"
                    echo "VCELL VSS_CELL 0 0"
                    echo "XCOL DL DLB $(printf '0 %.0s' {1..16})PCH_N 0 SEL_N VDD VSS_CELL 0 sram_column"
                    for row in $(seq 0 15); do
                        high=$(( (row + value + 1) % 2 ))
                        [[ $row == 0 ]] && high=$value
                        if [[ $high == 1 ]]; then q=$supply qb=0; else q=0 qb=$supply; fi
                        echo ".nodeset v(xcol.q$row)=$q v(xcol.qb$row)=$qb"
                    done
                    echo ".control"
                    echo "dc vcell 0 $supply 2m"
                    if [[ $value == 0 ]]; then
                        echo "let held = v(xcol.qb0) - v(xcol.q0)"
                    else
                        echo "let held = v(xcol.q0) - v(xcol.qb0)"
                    fi
                    echo "meas dc lost when held=0 fall=1"
                    echo "if held[0] <= 0"
                    echo "  echo \"Error: row 0 does not hold $value at VSS_CELL = 0\""
                    echo "end"
                    echo "echo \"lost_v = \$&lost\""
                    echo ".endc"
                    echo ".end"
                } > "$run.sp"
                (cd "$out" && PDK=ihp-sg13g2 SPICE_USERINIT_DIR="$root/$out" ngspice -b "$(basename "$run").sp" > "$(basename "$run").log" 2>&1) || true
                if grep -q "^Error" "$run.log"; then
                    echo "$process $temp $supply $bitlines $value failed: $(grep -m1 '^Error' "$run.log")"
                    continue
                fi
                lost=$(sed -n 's/^lost_v = //p' "$run.log")
                if grep -q "lost.*failed\|meas.*fail" "$run.log" || [[ -z $lost ]]; then
                    echo "$process $temp $supply $bitlines $value held to $supply V"
                else
                    python3 -c "print('$process $temp $supply $bitlines $value %.0f %.0f' % (float('$lost') * 1e3, ($supply - float('$lost')) * 1e3))"
                fi
            done
        done
    done
done
