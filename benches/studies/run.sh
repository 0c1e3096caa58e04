#!/usr/bin/env bash
# Makes the ca studies of benches/studies. Run it from the project root after the layout and the
# signoff extraction exist, or give it a copy of the extracted cells and of the layout as its two
# arguments. Each run gets its own folder under build/studies.
set -euo pipefail

root=$(pwd)
decks=$root/benches/studies
studies=$root/build/studies
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
python=${PYTHON_EXE:-python3}
cells_source=${1:-$root/build/signoff/gyro_fe/spec/ca_ac/tt_temp_27/cells.spice}
layout_source=${2:-$root/build/gds/ca.gds}
parallel_runs=4
runs=()

# inputs
# Copy the extraction and the layout first so that both stay as they were while others rebuild them.
mkdir -p "$studies/inputs"
cp "$cells_source" "$studies/inputs/ca.spice"
cp "$layout_source" "$studies/inputs/ca.gds"
(cd "$studies/inputs" && sha256sum ca.spice ca.gds > sources.sha256)

# well areas from the layout
"$python" - "$studies/inputs/ca.gds" > "$studies/inputs/wells.txt" <<'PYTHON'
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("ca")
dbu = layout.dbu

def layer(number, datatype):
    return layout.layer(number, datatype)

# connectivity from the n-tap to the labels on met2
extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
def make(number, datatype, name):
    return extractor.make_layer(layer(number, datatype), name)
nwell = make(64, 20, "nwell")
tap = make(65, 44, "tap")
diffusion = make(65, 20, "diffusion")
poly = make(66, 20, "poly")
licon = make(66, 44, "licon")
local = make(67, 20, "li")
mcon = make(67, 44, "mcon")
metal1 = make(68, 20, "met1")
via1 = make(68, 44, "via")
metal2 = make(69, 20, "met2")
via2 = make(69, 44, "via2")
metal3 = make(70, 20, "met3")
via3 = make(70, 44, "via3")
metal4 = make(71, 20, "met4")
capacitor_top = make(89, 44, "capm")
labels = extractor.make_text_layer(layer(69, 5), "met2_labels")
well_tap = tap & nwell
extractor.register(well_tap, "well_tap")
source_drain = diffusion - poly
extractor.register(source_drain, "source_drain")
# A via3 over capm lands on the MIM top plate, not on met3, so the two are kept apart.
via3_on_plate = via3 & capacitor_top
extractor.register(via3_on_plate, "via3_on_plate")
via3_on_metal = via3 - capacitor_top
extractor.register(via3_on_metal, "via3_on_metal")
conductors = [nwell, well_tap, source_drain, poly, licon, local, mcon, metal1, via1, metal2,
              via2, metal3, via3_on_metal, via3_on_plate, metal4, capacitor_top]
for conductor in conductors:
    extractor.connect(conductor)
for lower, upper in [(nwell, well_tap), (well_tap, licon), (source_drain, licon), (poly, licon),
                     (licon, local), (local, mcon), (mcon, metal1), (metal1, via1), (via1, metal2),
                     (metal2, via2), (via2, metal3), (metal3, via3_on_metal),
                     (via3_on_metal, metal4), (capacitor_top, via3_on_plate),
                     (via3_on_plate, metal4)]:
    extractor.connect(lower, upper)
extractor.connect(metal2, labels)
extractor.extract_netlist()

# one line a well
wells = db.Region(top.begin_shapes_rec(layer(64, 20))).merged()
taps = db.Region(top.begin_shapes_rec(layer(65, 44)))
gates = db.Region(top.begin_shapes_rec(layer(65, 20))) & db.Region(top.begin_shapes_rec(layer(66, 20)))
print("tap_net area_um2 perimeter_um x0_um y0_um x1_um y1_um gates_x_by_y_um")
for well in wells.each():
    inside = db.Region(well)
    nets = set()
    for shape in (taps & inside).each():
        centre = shape.bbox().center()
        net = extractor.probe_net(well_tap, db.DPoint(centre.x * dbu, centre.y * dbu))
        nets.add(net.expanded_name() if net else "none")
    tap_net = ",".join(sorted(nets))
    sizes = []
    for gate in (gates & inside).each():
        box = gate.bbox()
        sizes.append("%gx%g" % (box.width() * dbu, box.height() * dbu))
    box = well.bbox().to_dtype(dbu)
    print("%s %.4f %.4f %.3f %.3f %.3f %.3f %s" % (
        tap_net, well.area() * dbu * dbu, well.perimeter() * dbu,
        box.left, box.bottom, box.right, box.top, ",".join(sorted(sizes))))
PYTHON

well_field() {
    awk -v net="$1" -v column="$2" '$1 == net { print $column }' "$studies/inputs/wells.txt"
}
pair_area=$(well_field et 2)
pair_perimeter=$(well_field et 3)
switch_area=$(well_field vcm 2)
switch_perimeter=$(well_field vcm 3)
if [ -z "$pair_area" ] || [ -z "$switch_area" ]; then
    echo "no well with its tap on et or vcm in $layout_source" >&2
    exit 1
fi

# cells with a well diode
# The kit sets scale=1u, under which the diode takes area in um2 and perim in um (see diode_units.sp).
add_diode() {
    local cathode=$1 area=$2 perimeter=$3
    awk -v cathode="$cathode" -v area="$area" -v perimeter="$perimeter" '
        /^\.ends ca/ {
            print "* well junction to the substrate, a stand-in the extraction does not make"
            print "vwell vss well_anode 0"
            print "xwell well_anode " cathode " sky130_fd_pr__model__parasitic__diode_ps2dn area=" area " perim=" perimeter
        }
        { print }' "$studies/inputs/ca.spice"
}
add_diode et "$pair_area" "$pair_perimeter" > "$studies/inputs/ca_pair_well.spice"
add_diode vcm "$switch_area" "$switch_perimeter" > "$studies/inputs/ca_switch_well.spice"

# the DC element alone, as a subcircuit of the element's lines of the schematic
{
    echo ".subckt element in out vcm ibias vdd vss"
    grep '^XE' "$root/netlist/ca.spice"
    echo ".ends element"
} > "$studies/inputs/element.spice"
if ! grep -q '^XE' "$studies/inputs/element.spice"; then
    echo "no element devices in netlist/ca.spice" >&2
    exit 1
fi

# the schematic, for the model's figures that the renumbered extraction cannot give
cp "$root/netlist/ca.spice" "$studies/inputs/ca_schematic.spice"

write_setup() {
    local file=$1 corner=$2 temperature=$3
    shift 3
    {
        echo "* $corner, $temperature C"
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
        echo ".option seed=1"
        echo ".temp $temperature"
        printf '%s\n' "$@"
    } > "$file"
}

# prepare_run name deck cells corner temperature [setup lines]
prepare_run() {
    local name=$1 deck=$2 cells=$3 corner=$4 temperature=$5
    shift 5
    local folder=$studies/$name
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$decks/$deck" "$folder/deck.sp"
    if [ -n "$cells" ]; then
        cp "$studies/inputs/$cells" "$folder/cells.spice"
    fi
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
    write_setup "$folder/setup.spice" "$corner" "$temperature" "$@"
    runs+=("$folder")
}

execute_runs() {
    printf '%s\n' "$@" | xargs -P "$parallel_runs" -I{} bash -c '
        cd "$1"
        if ! /usr/bin/time -f "%e" -o wall_seconds.txt ngspice -b deck.sp > run.log 2>&1; then
            echo "ngspice exit status not zero" > failed.txt
        fi' _ {}
}

# the settling runs are listed first so that they start first
for corner_temperature in tt:27 ss:-40; do
    corner=${corner_temperature%%:*}
    temperature=${corner_temperature#*:}
    tag=${corner}_${temperature/-/m}
    prepare_run "settle_${tag}_step_1s" ca_settle.sp ca.spice "$corner" "$temperature" ".csparam max_step=1"
    prepare_run "settle_${tag}_step_100ms" ca_settle.sp ca.spice "$corner" "$temperature" ".csparam max_step=0.1"
done
for corner_temperature in ss:-40 ff:85; do
    corner=${corner_temperature%%:*}
    temperature=${corner_temperature#*:}
    tag=${corner}_${temperature/-/m}
    for gmin in 1e-15 1e-12; do
        prepare_run "op_${tag}_gmin_${gmin}_no_diode" ca_op.sp ca.spice "$corner" "$temperature" \
            ".option gmin=$gmin" ".csparam well_diode=0"
        prepare_run "op_${tag}_gmin_${gmin}_pair_well" ca_op.sp ca_pair_well.spice "$corner" "$temperature" \
            ".option gmin=$gmin" ".csparam well_diode=1"
        prepare_run "op_${tag}_gmin_${gmin}_switch_well" ca_op.sp ca_switch_well.spice "$corner" "$temperature" \
            ".option gmin=$gmin" ".csparam well_diode=1"
    done
done
prepare_run diode_units_tt_27 diode_units.sp "" tt 27
for corner_temperature in tt:-40 tt:27 tt:85 ff:85; do
    corner=${corner_temperature%%:*}
    temperature=${corner_temperature#*:}
    prepare_run "junction_leak_${corner}_${temperature/-/m}" junction_leak.sp "" "$corner" "$temperature"
done
for corner_temperature in ss:-40 tt:27; do
    corner=${corner_temperature%%:*}
    temperature=${corner_temperature#*:}
    prepare_run "headroom_${corner}_${temperature/-/m}" ca_headroom.sp ca_schematic.spice "$corner" "$temperature"
done
for corner_temperature in tt:27 ss:-40 ff:85; do
    corner=${corner_temperature%%:*}
    temperature=${corner_temperature#*:}
    prepare_run "element_sine_${corner}_${temperature/-/m}" element_sine.sp element.spice "$corner" "$temperature"
done
execute_runs "${runs[@]}"

reached_end() {
    if grep -q '^offset_200s_v = [-0-9]' "$1/run.log"; then
        return 0
    fi
    echo "did not reach 200 s" >> "$1/failed.txt"
    return 1
}

# gear retries
# A settling run that did not reach 200 s is made once more with the gear method, beside the first.
retries=()
for folder in "${runs[@]}"; do
    name=$(basename "$folder")
    case $name in settle_*) ;; *) continue ;; esac
    if ! reached_end "$folder"; then
        cp -r "$folder" "${folder}_gear"
        rm -f "${folder}_gear/run.log" "${folder}_gear/failed.txt" "${folder}_gear/wall_seconds.txt"
        echo ".option method=gear" >> "${folder}_gear/setup.spice"
        retries+=("${folder}_gear")
    fi
done
if [ ${#retries[@]} -gt 0 ]; then
    execute_runs "${retries[@]}"
    for folder in "${retries[@]}"; do
        reached_end "$folder" || true
    done
fi

# summary
{
    ngspice --version | grep -m1 ngspice
    cat "$studies/inputs/sources.sha256"
    cat "$studies/inputs/wells.txt"
    for folder in "${runs[@]}" "${retries[@]}"; do
        echo "== $(basename "$folder") wall_seconds=$(tail -n 1 "$folder/wall_seconds.txt" 2>/dev/null || echo none)"
        if [ -f "$folder/failed.txt" ]; then
            sed 's/^/failed: /' "$folder/failed.txt"
            grep -i -m3 'error\|too small\|abort' "$folder/run.log" || true
        fi
        grep -E '^[a-z_0-9]+ = ' "$folder/run.log" || true
        grep -E '^(Transient (iterations|timepoints)|Accepted timepoints|Rejected timepoints|Transient analysis time|Total analysis time)' "$folder/run.log" || true
    done
} > "$studies/summary.txt"
cat "$studies/summary.txt"
for folder in "${runs[@]}" "${retries[@]}"; do
    if [ -f "$folder/failed.txt" ]; then
        exit 1
    fi
done
