# gain stage layout, run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gain.tcl
# Coordinates are in um. The device rows are drawn by layout/rows.tcl; the nulling resistor, the
# Miller capacitor and the arrays cin and cfb are drawn here and joined to the same channel of
# tracks.

# sizes from the committed sizing, in um
source [file join [file dirname [info script]] rows.tcl]
set sizing [sizing_tables sizing/gyro_10k.toml gain]
# whole numbers without their decimal point, so that the cells' names read w4_l2 as ca's do
proc plain {value} {
    if {$value == round($value)} { return [expr {int(round($value))}] }
    return $value
}
proc sized {table key} {
    global sizing
    if {![dict exists $sizing $table $key]} { error "sizing/gyro_10k.toml has no $table.$key" }
    return [plain [dict get $sizing $table $key]]
}
foreach {name table} {pair gain.amplifier.pair load gain.amplifier.load tail gain.amplifier.tail
        second gain.amplifier.second source gain.amplifier.source mirror gain.mirror
        switch gain.reset_switch logic gain.logic} {
    set ${name}_w [sized $table w_um]
    set ${name}_l [sized $table l_um]
    set ${name}_count [expr {int([sized $table count])}]
}
# each side of the pair is two devices of half the width, as the generator net::gain writes it
set half_w [plain [expr {$pair_w / 2.0}]]
set cc_side [sized gain.compensation cc_side_um]
set cc_squares [expr {int([sized gain.compensation cc_squares])}]
set nulling_l [sized gain.compensation nulling_l_um]

set out_dir build/gds
file mkdir $out_dir

drc off
snap internal
set top_cell gain
load $top_cell -silent

# Routing channel on the left, one met1 track per net that joins two parts of the cell. The
# logic's nets sit at the left behind vdd, and sum at the right with only vss beside it, so that
# no edge of reset, close or close_b runs along the summing node.
set tracks {ca_out reset rst_n reset_b close close_b vdd amp cz d2 d1 tail vss sum}
set k 0
foreach net $tracks {
    set track($net) [expr {1.0 + 0.8 * $k}]
    incr k
}
set row_x0 [expr {$track(sum) + 2.0}]
set pmos_rings {{mvnsd mvnsc vdd} {mvpsd mvpsc vss}}
set nmos_rings {{mvpsd mvpsc vss}}

proc dummy {name w l net} { return [list $name $w $l $net $net - left] }

# logic, NMOS: the inverter on reset, the NAND's series pair and the inverter on close
set y [row nfet $row_x0 0.0 [list \
    [list lin $logic_w $logic_l vss reset_b reset none] \
    [list lnb $logic_w $logic_l vss nand rst_n none] \
    [list lna $logic_w $logic_l nand close reset_b none] \
    [list lon $logic_w $logic_l vss close_b close none] \
] {vss reset_b nand close close_b} {reset rst_n reset_b close} $nmos_rings]

# logic, PMOS
set y [row pfet $row_x0 $y [list \
    [list lip $logic_w $logic_l vdd reset_b reset none] \
    [list lpa $logic_w $logic_l vdd close reset_b none] \
    [list lpb $logic_w $logic_l vdd close rst_n none] \
    [list lop $logic_w $logic_l vdd close_b close none] \
] {vss vdd reset_b close close_b} {reset reset_b rst_n close} $pmos_rings]

# mirror load, the diode and its mirror side by side between dummies
set y [row nfet $row_x0 $y [list \
    [dummy mnd0 $load_w $load_l vss] \
    [list mn1 $load_w $load_l vss - d1 right] \
    [list mn2 $load_w $load_l vss d2 d1 none] \
    [dummy mnd1 $load_w $load_l vss] \
] {vss d2} {d1} $nmos_rings]

# second stage
set stage {}
for {set u 1} {$u <= $second_count} {incr u} {
    lappend stage [list ms$u $second_w $second_l vss amp d2 none]
}
set y [row nfet $row_x0 $y $stage {vss amp} {d2} $nmos_rings]

# bias diode in the middle of the tail and the second stage's source, between dummies
set units {}
for {set u 1} {$u <= $source_count} {incr u} {
    lappend units [list mp$u $source_w $source_l vdd amp ibias none]
}
set half_source [expr {$source_count / 2}]
set y [row pfet $row_x0 $y [concat \
    [list [dummy mpd0 $source_w $source_l vdd]] \
    [lrange $units 0 [expr {$half_source - 1}]] \
    [list [list mt1 $tail_w $tail_l vdd tail ibias none]] \
    [list [list mb $mirror_w $mirror_l vdd - ibias right]] \
    [lrange $units $half_source end] \
    [list [dummy mpd1 $source_w $source_l vdd]] \
] {vss vdd tail amp} {ibias} $pmos_rings]

# A net's met2 bus at y from x_right to its track, and its place on the track.
proc to_track {net x_right y} {
    global track
    bus [expr {$track($net) - 0.16}] $x_right $y
    via1 $track($net) $y
    track_point $net $y
}

# A met1 stub from a resistor pad out of the array to y, and a via to the met2 bus there.
proc stub {x y_pad y} {
    rect metal1 [expr {$x - 0.15}] [expr {min($y_pad, $y) - 0.16}] [expr {$x + 0.15}] [expr {max($y_pad, $y) + 0.16}]
    via1 $x $y
}

# one band of RZ and Cc, the capacitor's bottom plates' buses below it and its top plates' above
set cap_y0 [expr {$y + 1.0 + 1.2 * $cc_squares}]
set cap_centre_y [expr {$cap_y0 + $cc_side / 2.0 + 1.0}]

# RZ, one segment of res_xhigh_po between dummies on vss, centred on the band, top pad on cz and
# bottom pad on d2
set resistor_pitch 1.17
set res_x [expr {$row_x0 + 4.0}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 rz w 0.69 l $nulling_l nx 3 guard 0 full_metal 1
select cell rz
# the generator names its cells with a random suffix, so give it a fixed name
cellname rename [cellname list celldef] ${top_cell}_res_rz
select cell rz
set whole [box values]
set res_height [expr {([lindex $whole 3] - [lindex $whole 1]) / 200.0}]
move to [i $res_x] [i [expr {$cap_centre_y - $res_height / 2.0}]]
select cell rz
set whole [box values]
select clear
set res_left [expr {[lindex $whole 0] / 200.0}]
set res_bottom [expr {[lindex $whole 1] / 200.0}]
set res_top [expr {[lindex $whole 3] / 200.0}]
set res_right [expr {[lindex $whole 2] / 200.0}]
set xs {}
for {set k 0} {$k < 3} {incr k} { lappend xs [expr {$res_left + 0.345 + $k * $resistor_pitch}] }
set pad_top_y [expr {$res_top - 0.6}]
set pad_bottom_y [expr {$res_bottom + 0.6}]
set bus_below(vss) [expr {$res_bottom - 1.5}]
set bus_below(d2) [expr {$res_bottom - 2.3}]
set bus_above(vss) [expr {$res_top + 1.5}]
set bus_above(cz) [expr {$res_top + 2.3}]
stub [lindex $xs 1] $pad_top_y $bus_above(cz)
stub [lindex $xs 1] $pad_bottom_y $bus_below(d2)
foreach x [list [lindex $xs 0] [lindex $xs 2]] {
    stub $x $pad_top_y $bus_above(vss)
    stub $x $pad_bottom_y $bus_below(vss)
}
set res_end [expr {$res_right + 2.0}]
foreach {net y_bus} [list vss $bus_below(vss) d2 $bus_below(d2) vss $bus_above(vss) cz $bus_above(cz)] {
    to_track $net $res_end $y_bus
}
# a p+ guard ring around the segments, tied to the vss bus below them
set ring_bottom [expr {$res_bottom - 3.8}]
ring mvpsd mvpsc [expr {$res_x - 2.0}] $ring_bottom $res_end [expr {$res_top + 0.5}]
square mcon [expr {$res_end - 1.0}] [expr {$ring_bottom - 0.3}] 0.085
rect metal1 [expr {$res_end - 1.15}] [expr {$ring_bottom - 0.45}] [expr {$res_end - 0.85}] [expr {$bus_below(vss) + 0.16}]
via1 [expr {$res_end - 1.0}] $bus_below(vss)

# Cc, MIM squares side by side right of RZ, each top plate by a met4 tab up to a met4 bus on cz
# and each bottom plate by a met3 strap down to a met3 bus on amp
set cap_x [expr {$res_end + 2.0}]
for {set level 0} {$level < $cc_squares} {incr level} {
    set xc [expr {$cap_x + $cc_side / 2.0 + 1.0}]
    place sky130_fd_pr__cap_mim_m3_1 cc[expr {$level + 1}] $xc $cap_centre_y w $cc_side l $cc_side
    set half [expr {$cc_side / 2.0}]
    set y_top_bus [expr {$cap_centre_y + $cc_side / 2.0 + 3.0 + 1.2 * $level}]
    rect metal4 [expr {$xc - 1.5}] [expr {$cap_centre_y + $half - 1.0}] $xc [expr {$y_top_bus + 0.3}]
    rect metal4 [expr {$track(cz) - 0.3}] [expr {$y_top_bus - 0.3}] $xc [expr {$y_top_bus + 0.3}]
    via_stack 3 $track(cz) $y_top_bus
    track_point cz $y_top_bus
    set y_bottom_bus [expr {$cap_y0 - 1.2 * ($level + 1)}]
    rect metal3 [expr {$xc - 1.5}] [expr {$y_bottom_bus - 0.3}] $xc [expr {$cap_centre_y - $half + 1.0}]
    rect metal3 [expr {$track(amp) - 0.3}] [expr {$y_bottom_bus - 0.3}] $xc [expr {$y_bottom_bus + 0.3}]
    via_stack 2 $track(amp) $y_bottom_bus
    track_point amp $y_bottom_bus
    set cap_x [expr {$xc + $half + 4.0}]
}
set y [expr {max($cap_centre_y + $cc_side / 2.0 + 3.0 + 1.2 * ($cc_squares - 1), $bus_above(cz)) + 3.0}]

# input pair, A B B A between two dummies, in its own well tied to tail
set pair {}
foreach role {d a b b a d} {
    switch $role {
        d { lappend pair [dummy md$k $half_w $pair_l tail] }
        a { lappend pair [list ma$k $half_w $pair_l tail d1 sum none] }
        b { lappend pair [list mb$k $half_w $pair_l tail d2 vcm none] }
    }
    incr k
}
set y [row pfet $row_x0 $y $pair {vss tail d1 d2} {vcm sum} {{mvnsd mvnsc tail} {mvpsd mvpsc vss}}]

# The reset switch. sum's bus is the lowest of SN's row, beside the pair's sum bus, and the next
# to SP's ring, and a vss bus stands between it and amp's in both rows, so that the buses of
# close and close_b face no sum bus and the wiring adds little to Cfb.
set y [row nfet $row_x0 $y [list \
    [list sn $switch_w $switch_l sum amp close none] \
] {amp vss sum} {close} $nmos_rings]
set y [row pfet $row_x0 $y [list \
    [list sp $switch_w $switch_l sum amp close_b none] \
] {sum vss vdd amp} {close_b} $pmos_rings]

# Cfb and above it Cin, the arrays that waspik tile caparray draws, placed as ca places Cf: top
# plates on sum, bottom plates of cfb on amp and of cin on ca_out
proc place_array {name bottom x0 y0} {
    global track top_cell
    set lef [lef_pins build/lef/$name.lef]
    gds read build/gds/$name.gds
    load $top_cell -silent
    box [i $x0] [i $y0] [i $x0] [i $y0]
    getcell $name child 0 0
    # the bottom plates' port on met3 joins its track on met3
    lassign [lindex [dict get $lef ${name}_bottom] 0] px1 py1 px2 py2
    set y_bottom [expr {$y0 + ($py1 + $py2) / 2.0}]
    rect metal3 [expr {$track($bottom) - 0.225}] [expr {$y0 + $py1}] [expr {$x0 + $px1 + 1.0}] [expr {$y0 + $py2}]
    via_stack 2 $track($bottom) $y_bottom
    track_point $bottom $y_bottom
    # the array's guard ring joins the vss track on met2, low on the ring's left side
    set left {}
    foreach piece [dict get $lef vss] {
        if {$left eq "" || [lindex $piece 0] < [lindex $left 0] || ([lindex $piece 0] == [lindex $left 0] && [lindex $piece 3] - [lindex $piece 1] > [lindex $left 3] - [lindex $left 1])} {
            set left $piece
        }
    }
    lassign $left px1 py1 px2 py2
    set x_ring [expr {$x0 + ($px1 + $px2) / 2.0}]
    set y_vss [expr {$y0 + $py1 + 4.0}]
    bus [expr {$track(vss) - 0.16}] [expr {$x_ring + 0.16}] $y_vss
    via1 $track(vss) $y_vss
    via1 $x_ring $y_vss
    track_point vss $y_vss
    return [list [lindex [dict get $lef $name] 0] [lef_height build/lef/$name.lef]]
}

# the height of a LEF macro from its SIZE line, in um
proc lef_height {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+\S+\s+BY\s+([0-9.]+)} $text -> height]} { error "$path has no SIZE" }
    return $height
}

set cfb_x0 $row_x0
set cfb_y0 [expr {$y + 3.0}]
lassign [place_array cfb amp $cfb_x0 $cfb_y0] cfb_pin cfb_height
set cin_x0 $row_x0
set cin_y0 [expr {$cfb_y0 + $cfb_height + 2.0}]
lassign [place_array cin ca_out $cin_x0 $cin_y0] cin_pin cin_height
# cfb's top plates' port on met4 joins the sum track on met4, and joins cin's port straight up
# the arrays' left edges, so that sum reaches no higher on the track than cfb
lassign $cfb_pin px1 py1 px2 py2
set y_sum [expr {$cfb_y0 + ($py1 + $py2) / 2.0}]
rect metal4 [expr {$track(sum) - 0.25}] [expr {$y_sum - 0.5}] [expr {$cfb_x0 + $px2}] [expr {$y_sum + 0.5}]
via_stack 3 $track(sum) $y_sum
track_point sum $y_sum
lassign $cin_pin qx1 qy1 qx2 qy2
if {$qx1 != $px1 || $qx2 != $px2} { error "the top plates' ports of cfb and cin are not in one column" }
rect metal4 [expr {$cfb_x0 + $px1}] [expr {$cfb_y0 + $py2 - 1.0}] [expr {$cfb_x0 + $px2}] [expr {$cin_y0 + $qy1 + 1.0}]

# tracks
draw_tracks

# ports, in the order of the schematic
set port_index 1
foreach net {ca_out amp vcm ibias reset rst_n vdd vss} {
    port_label $net $port_index
    incr port_index
}

select top cell
gds write $out_dir/gain.gds
quit -noprompt
