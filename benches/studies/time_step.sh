#!/usr/bin/env bash
# Runs the transient testbenches of ca at a series of largest time steps, at tt 27 C, ss -40 C and
# ff 85 C, on the extracted cell that signoff writes, and prints each row's figure at every step
# and at half of it against a tenth of the row's limit. Run it from the project root after a
# signoff run of ca_sense, or give it a copy of the extracted cells as its argument. The runs go
# to build/studies/time_step.
set -euo pipefail

root=$(pwd)
study=$root/build/studies/time_step
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
python=${PYTHON_EXE:-python3}
cells_source=${1:-$root/build/signoff/gyro_fe/spec/ca_sense/tt_temp_27/cells.spice}
parallel_runs=2
steps="3.2u 1.6u 0.8u 0.4u 0.2u 0.1u 0.05u 0.025u"
runs=()

# inputs
rm -rf "$study"
mkdir -p "$study/inputs"
cp "$cells_source" "$study/inputs/ca.spice"
cp "$root/benches/ca_sense.sp" "$root/benches/ca_step.sp" "$study/inputs/"
(cd "$study/inputs" && sha256sum ca.spice ca_sense.sp ca_step.sp > sources.sha256)

# sensor variants
# no_dvdt leaves out the sensor's dCs d(V(rotor) - V(in))/dt term, and ddt is the sensor of the
# testbenches before the charge-exact form, one ddt() of the whole charge.
sensor_term=' + sin(2 * pi * carrier * time) * i(vsensed) / cs_mean)'
variant() {
    local deck=$1 name=$2
    case $name in
        charge)
            cat "$study/inputs/$deck.sp"
            ;;
        no_dvdt)
            grep -qF "$sensor_term" "$study/inputs/$deck.sp" || { echo "no dV/dt term in $deck.sp" >&2; return 1; }
            sed "s|$(printf '%s' "$sensor_term" | sed 's/[][\.*^$|]/\\&/g')|)|" "$study/inputs/$deck.sp"
            ;;
        ddt)
            [ "$deck" = ca_sense ] || { echo "the ddt sensor is written for ca_sense only" >&2; return 1; }
            grep -q '^bsensor ' "$study/inputs/$deck.sp" || { echo "no bsensor in $deck.sp" >&2; return 1; }
            sed -e '/^csensor /d' -e '/^vsensed /d' \
                -e 's|^bsensor .*|bsensor 0 in i = ddt((cs_mean + dcs * sin(2 * pi * carrier * time)) * (v(rotor) - v(in)))|' \
                "$study/inputs/$deck.sp"
            ;;
    esac
}

write_setup() {
    local corner=$1 temperature=$2
    echo "* run at $corner, 3.3 V, $temperature C"
    echo ".param MC_MM_SWITCH=0"
    echo ".param MC_PR_SWITCH=0"
    echo ".param corner_factor=1"
    echo ".param process_mc_factor=1"
    echo ".param mismatch_factor=1"
    echo ".include $kit/continuous/parameters_fet_$corner.spice"
    echo ".include $kit/continuous/parameters_res_nom.spice"
    echo ".include $kit/continuous/parameters_cap_nom.spice"
    for part in global fet bjt diodes resistors capacitors; do
        echo ".include $kit/continuous/models_$part.spice"
    done
    echo ".include $kit/corners/$corner.spice"
    echo ".include $kit/corners/$corner/specialized_cells.spice"
    echo ".include $kit/rescap/res_typical__cap_typical.spice"
    echo ".include $kit/rescap/res_typical__cap_typical__lin.spice"
    echo ".option seed=1 gmin=1e-15"
    echo ".temp $temperature"
    echo ".param vdd=3.3"
    echo ".include cells.spice"
}

# prepare_run deck variant corner temperature step
# The deck is put together as signoff puts a testbench together, and its one tran line takes
# the step as both its print step and its largest step.
prepare_run() {
    local deck=$1 name=$2 corner=$3 temperature=$4 step=$5
    local folder=$study/${deck}_${name}_${corner}_${temperature/-/m}_${step}
    mkdir -p "$folder"
    cp "$study/inputs/ca.spice" "$folder/cells.spice"
    printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$folder/.spiceinit"
    local text
    text=$(variant "$deck" "$name")
    if [ "$(grep -c '^tran ' <<< "$text")" != 1 ]; then
        echo "$deck.sp has no single tran line" >&2
        exit 1
    fi
    {
        head -n 1 <<< "$text"
        write_setup "$corner" "$temperature"
        tail -n +2 <<< "$text" | sed -E "s/^tran [^ ]+ ([^ ]+) 0 [^ ]+\$/tran $step \1 0 $step/"
    } > "$folder/deck.sp"
    if ! grep -q "^tran $step [^ ]* 0 $step\$" "$folder/deck.sp"; then
        echo "the tran line of $deck.sp is not of the form tran STEP STOP 0 STEP" >&2
        exit 1
    fi
    printf '%s %s %s %s %s\n' "$deck" "$name" "$corner" "$temperature" "$step" > "$folder/case.txt"
    runs+=("$folder")
}

for corner_temperature in tt:27 ss:-40 ff:85; do
    corner=${corner_temperature%%:*}
    temperature=${corner_temperature#*:}
    for deck in ca_sense ca_step; do
        for step in $steps; do
            prepare_run "$deck" charge "$corner" "$temperature" "$step"
        done
        prepare_run "$deck" no_dvdt "$corner" "$temperature" 0.4u
    done
done
for step in 0.2u 0.1u 0.05u 0.025u; do
    prepare_run ca_sense ddt ff 85 "$step"
done

printf '%s\n' "${runs[@]}" | xargs -P "$parallel_runs" -I{} bash -c '
    cd "$1"
    if ! /usr/bin/time -f "%e" -o wall_seconds.txt ngspice -b deck.sp > run.log 2>&1; then
        echo "ngspice exit status not zero" > failed.txt
    elif grep -qi "^error\|fatal" run.log; then
        echo "ngspice printed an error" > failed.txt
    fi' _ {}

# summary
status=0
{
    ngspice --version | grep -m1 ngspice
    cat "$study/inputs/sources.sha256"
    "$python" "$root/benches/studies/time_step_table.py" "${runs[@]}" || status=$?
} > "$study/summary.txt"
cat "$study/summary.txt"
exit $status
