#!/bin/sh
# The post-step of bias_op. It runs the same testbench on the same cells at tt and 27 C in a
# folder of its own, the point that each output current is taken against, and prints the figures.
set -eu
root=$(pwd)
run=${SIGNOFF_DIR:?signoff sets SIGNOFF_DIR for a post-step}
kit=${PDK_ROOT:?PDK_ROOT names the folder that holds sky130A}/sky130A/libs.tech/combined/sky130.lib.spice
[ -f "$kit" ] || { echo "bias_op.sh: no model library $kit" >&2; exit 1; }
typical=$run/typical
mkdir -p "$typical"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n' > "$typical/.spiceinit"
{
    echo "bias_op at tt and 27 C"
    echo ".lib $kit tt"
    echo ".temp 27"
    echo ".option gmin=1e-15"
    echo ".param vdd=3.3"
    echo ".include $run/cells.spice"
    sed 1d "$root/benches/bias_op.sp"
} > "$typical/run.sp"
if ! (cd "$typical" && ngspice -b run.sp > run.log 2>&1); then
    tail -n 20 "$typical/run.log" >&2
    exit 1
fi
"$root/build/cargo/release/waspik" measure bias_op.txt current_ratio vcm_error_mv dump_offset_mv supply_ua --typical typical/bias_op.txt
