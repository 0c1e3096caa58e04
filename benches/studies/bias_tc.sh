#!/usr/bin/env bash
# The resistor temperature-coefficient study of the bias cell, run once outside CI from the
# project root. ngspice drops the temperature coefficient of the kit's res_xhigh_po, so each of the
# nine points runs twice: with the kit's resistor, and with every segment replaced by a plain
# resistor of the same value at 25 C that carries the model's tc1 = -2.47e-3 and tc2 = 2.7e-6.
# Give the bias cell's netlist as the argument, by default the committed schematic. Each run gets
# its own folder under build/studies/bias_tc, and at most two run at once.
set -euo pipefail
root=$(pwd)
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
cells=${1:-$root/netlist/bias.spice}
studies=$root/build/studies/bias_tc
rm -rf "$studies"
mkdir -p "$studies"
cp "$cells" "$studies/kit.spice"
# the stand-in: the kit's body and heads at 2000 ohm per square on 0.634 um of effective width
python3 - "$studies/kit.spice" "$studies/standin.spice" <<'PYTHON'
import re, sys
text = open(sys.argv[1]).read()
def standin(match):
    name, r0, r1, length = match.group(1), match.group(2), match.group(3), float(match.group(5))
    ohm = 2000.0 * (length - 0.0592) / 0.634 + 2.0 * 188.2 / (0.634 + 1.41)
    return f"R{name} {r0} {r1} {ohm:.6g} tc1=-2.47e-3 tc2=2.7e-6"
pattern = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) sky130_fd_pr__res_xhigh_po_0p69 l=(\S+)$", re.M)
out, count = pattern.subn(standin, text)
if count == 0:
    sys.exit("no res_xhigh_po_0p69 in the netlist")
# the stand-in's coefficients are about 25 C, as the kit's model states them
open(sys.argv[2], "w").write(".option tnom=25\n" + out)
PYTHON
run_one() {
    local variant=$1 process=$2 temp=$3
    local folder=$studies/${variant}_${process}_$temp
    mkdir -p "$folder"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n' > "$folder/.spiceinit"
    printf '.lib %s %s\n.temp %s\n.option gmin=1e-15\n' "$kit" "$process" "$temp" > "$folder/setup.spice"
    cp "$studies/$variant.spice" "$folder/cells.spice"
    cp "$root/benches/studies/bias_tc.sp" "$folder/run.sp"
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1) || { echo "$folder failed"; return 1; }
}
jobs_running=0
for variant in kit standin; do
    for process in tt ss ff; do
        for temp in -40 27 85; do
            run_one $variant $process $temp &
            jobs_running=$((jobs_running + 1))
            if [ $jobs_running -ge 2 ]; then wait -n; jobs_running=$((jobs_running - 1)); fi
        done
    done
done
wait
figure() { grep "^$2 = " "$studies/$1/run.log" | awk '{print $3}'; }
echo "| point | ca, kit | ratio, kit | ca, stand-in | ratio, stand-in | vcm, kit | vcm, stand-in |"
for process in tt ss ff; do
    for temp in -40 27 85; do
        row="$process, $temp C"
        for variant in kit standin; do
            current=$(figure ${variant}_${process}_$temp ca_ua)
            typical=$(figure ${variant}_tt_27 ca_ua)
            row="$row | $current | $(python3 -c "print(f'{$current / $typical:.4f}')")"
        done
        row="$row | $(figure kit_${process}_$temp vcm_mv) | $(figure standin_${process}_$temp vcm_mv)"
        echo "| $row |"
    done
done
