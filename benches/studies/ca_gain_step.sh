#!/usr/bin/env bash
# The study ca_gain_step: ca, the gain stage and the bias cell extracted, at ff and 85 C and at ss
# and -40 C, from uic with rst_n low for 50 us. Run it from the project root after `make layout`.
# It extracts the three cells with signoff into build/studies/ca_gain_step, or takes a folder that
# already holds ca.spice, gain.spice and bias.spice as its argument, and prints a table of amp's
# peak per period against the last peak of its level.
set -euo pipefail

root=$(pwd)
study=$root/build/studies/ca_gain_step
kit=${PDK_ROOT:?PDK_ROOT names the folder that holds sky130A}/sky130A/libs.tech/combined/sky130.lib.spice
mkdir -p "$study"
cells=${1:-}
if [ -z "$cells" ]; then
    cells=$study/extracted
    signoff extract signoff/gyro_fe.toml ca gain bias --out "$study/extract" --to "$cells" > "$study/extract.log"
fi
for cell in ca gain bias; do
    [ -s "$cells/$cell.spice" ] || { echo "ca_gain_step.sh: no $cells/$cell.spice" >&2; exit 1; }
done

# one run per corner, two at a time
for point in "ff 85" "ss -40"; do
    set -- $point
    run=$study/$1_$2
    mkdir -p "$run"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n' > "$run/.spiceinit"
    {
        sed -n 1p "$root/benches/studies/ca_gain_step.sp"
        echo ".lib $kit $1"
        echo ".temp $2"
        echo ".option gmin=1e-15"
        for cell in ca gain bias; do echo ".include $cells/$cell.spice"; done
        sed 1d "$root/benches/studies/ca_gain_step.sp"
    } > "$run/run.sp"
    (cd "$run" && ngspice -b run.sp > run.log 2>&1) &
done
wait

# amp's peak and its rise above the level at the opening, each against the last of its level,
# the levels being periods 1 to 99, 100 to 199 and 200 to 299
for point in ff_85 ss_-40; do
    log=$study/$point/run.log
    grep -q "^period 299 " "$log" || { echo "ca_gain_step.sh: $log has no peak of period 299" >&2; exit 1; }
    awk -v point="$point" '
        function size(x) { return x < 0 ? -x : x }
        $1 == "period" && NF == 8 { peak[$2] = $4; rise[$2] = $4 - $6; trough[$2] = $8; count++ }
        END {
            if (count != 299) { print "ca_gain_step.sh: " count " periods read, not 299" > "/dev/stderr"; exit 1 }
            split("1 100 200", first, " "); split("99 199 299", last, " "); split("10 fF from reset,130 fF,10 fF", name, ",")
            for (level = 1; level <= 3; level++) {
                final = peak[last[level]]; final_rise = rise[last[level]]
                line = sprintf("%s, %s: peak %.4f V, rise %.4f V; rise against its last, first five periods", point, name[level], final, final_rise)
                for (k = 0; k < 5; k++) line = line sprintf(" %+.3f", (rise[first[level] + k] - final_rise) * 1000)
                worst_peak = 0; worst_rise = 0; span = 0
                for (p = first[level] + 3; p <= last[level]; p++) {
                    if (size(peak[p] - final) > worst_peak) worst_peak = size(peak[p] - final)
                    if (size(rise[p] - final_rise) > worst_rise) worst_rise = size(rise[p] - final_rise)
                }
                for (p = first[level]; p <= last[level]; p++) if (size(trough[p] - trough[last[level]]) > span) span = size(trough[p] - trough[last[level]])
                print line sprintf(" mV; from the fourth period on, rise within %.3f mV and peak within %.3f mV; ca_out trough moved up to %.1f mV", worst_rise * 1000, worst_peak * 1000, span * 1000)
            }
        }' "$log"
done
