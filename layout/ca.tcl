# charge amplifier layout, run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ca.tcl
# Coordinates are in um. Each device row is drawn by layout/rows.tcl from a list of devices with
# the nets of their left strip, right strip and gate.

# sizes from waspik size --spec specs/gyro_10k.toml, in um
source build/size/gyro_10k.tcl

set out_dir build/gds
file mkdir $out_dir

drc off
snap internal
set top_cell ca
load $top_cell -silent
source [file join [file dirname [info script]] rows.tcl]

# routing channel on the left, one met1 track per net
set tracks {vss x out in tail vdd vcm et ea eb ex}
set k 0
foreach net $tracks {
    set track($net) [expr {1.0 + 0.8 * $k}]
    incr k
}
set row_x0 11.0

# nmos mirror load
set y [row nfet $row_x0 0.0 [list \
    [list mn1 $load_w $load_l vss - x right] \
    [list mn2 $load_w $load_l vss out x none] \
] {vss out} {x} {{mvpsd mvpsc vss}}]

# input pair, A B B A A B B A between two dummies, and the cascodes, in one well tied to tail
set pair {}
foreach role {d a b b a a b b a d k j j k d} {
    switch $role {
        d { lappend pair [list md$k $pair_w $pair_l tail tail - left] }
        a { lappend pair [list ma$k $pair_w $pair_l tail c1 in none] }
        b { lappend pair [list mb$k $pair_w $pair_l tail c2 vcm none] }
        k { lappend pair [list mk$k $cascode_w $cascode_l c1 out x none] }
        j { lappend pair [list mj$k $cascode_w $cascode_l c2 x x none] }
    }
    incr k
}
set y [row pfet $row_x0 $y $pair {vss tail c1 c2 out x} {in vcm x} {{mvnsd mvnsc tail} {mvpsd mvpsc vss}}]

# tail mirror, T T B T T, with the element's tail at the end
set mirror {}
foreach role {t t b t t} {
    if {$role eq "b"} {
        lappend mirror [list mm$k $mirror_w $mirror_l vdd - ibias right]
    } else {
        lappend mirror [list mm$k $mirror_w $mirror_l vdd tail ibias none]
    }
    incr k
}
lappend mirror [list met $element_tail_w $element_tail_l vdd et ibias none]
set y [row pfet $row_x0 $y $mirror {vss vdd tail et} {ibias} {{mvnsd mvnsc vdd} {mvpsd mvpsc vss}}]

# element pair in its own well tied to its tail, gate a on out and gate b on in
set y [row pfet $row_x0 $y [list \
    [list mepa $element_pair_w $element_pair_l et ea out none] \
    [list mepb $element_pair_w $element_pair_l et eb in none] \
] {vss et ea eb} {out in} {{mvnsd mvnsc et} {mvpsd mvpsc vss}}]

# element diodes, a b a b a b
set diodes {}
for {set u 0} {$u < $element_diode_count} {incr u} {
    lappend diodes [list meda$u $element_diode_w $element_diode_l vss - ea right]
    lappend diodes [list medb$u $element_diode_w $element_diode_l vss - eb right]
}
set y [row nfet $row_x0 $y $diodes {vss} {ea eb} {{mvpsd mvpsc vss}}]

# element dividers and their cascodes on vcm
set y [row nfet $row_x0 $y [list \
    [list meoa2 $element_divider_w $element_divider_l vss sa ea none] \
    [list meoa1 $element_divider_w $element_divider_l sa na ea none] \
    [list meca $element_cascode_w $element_cascode_l na in vcm none] \
    [list mecb $element_cascode_w $element_cascode_l nb ex vcm none] \
    [list meob1 $element_divider_w $element_divider_l sb nb eb none] \
    [list meob2 $element_divider_w $element_divider_l vss sb eb none] \
] {vss sa na in nb ex sb} {ea vcm eb} {{mvpsd mvpsc vss}}]

# element mirror, cascoded on both sides with gates on vcm
set y [row pfet $row_x0 $y [list \
    [list memx $element_mirror_w $element_mirror_l vdd pxin ex none] \
    [list mecx $element_cascode_w $element_cascode_l pxin ex vcm none] \
    [list meco $element_cascode_w $element_cascode_l px in vcm none] \
    [list memo $element_mirror_w $element_mirror_l vdd px ex none] \
] {vss vdd pxin ex px in} {ex vcm} {{mvnsd mvnsc vdd} {mvpsd mvpsc vss}}]

# reset switch in its own well on vcm, so that rst_n couples into no node of the element
set y [row pfet $row_x0 $y [list \
    [list ms $switch_w $switch_l in out rst_n none] \
] {vss vcm in out} {rst_n} {{mvnsd mvnsc vcm} {mvpsd mvpsc vss}}]

# Cf, the array that waspik tile caparray draws, top plates on in and bottom plates on out
set cf_lef [lef_pins build/lef/cf.lef]
gds read build/gds/cf.gds
load $top_cell -silent
set cf_x0 $row_x0
set cf_y0 [expr {$y + 3.0}]
box [i $cf_x0] [i $cf_y0] [i $cf_x0] [i $cf_y0]
getcell cf child 0 0
# the top plates' port on met4 joins the in track on met4
lassign [lindex [dict get $cf_lef cf] 0] px1 py1 px2 py2
set y_in [expr {$cf_y0 + ($py1 + $py2) / 2.0}]
rect metal4 [expr {$track(in) - 0.25}] [expr {$y_in - 0.5}] [expr {$cf_x0 + $px2}] [expr {$y_in + 0.5}]
via_stack 3 $track(in) $y_in
track_point in $y_in
# the bottom plates' port on met3 joins the out track on met3
lassign [lindex [dict get $cf_lef cf_bottom] 0] px1 py1 px2 py2
set y_out [expr {$cf_y0 + ($py1 + $py2) / 2.0}]
rect metal3 [expr {$track(out) - 0.225}] [expr {$cf_y0 + $py1}] [expr {$cf_x0 + $px1 + 1.0}] [expr {$cf_y0 + $py2}]
via_stack 2 $track(out) $y_out
track_point out $y_out
# the array's guard ring joins the vss track on met2, low on the ring's left side and so clear of
# the in strap's via stack
set left {}
foreach piece [dict get $cf_lef vss] {
    if {$left eq "" || [lindex $piece 0] < [lindex $left 0] || ([lindex $piece 0] == [lindex $left 0] && [lindex $piece 3] - [lindex $piece 1] > [lindex $left 3] - [lindex $left 1])} {
        set left $piece
    }
}
lassign $left px1 py1 px2 py2
set x_ring [expr {$cf_x0 + ($px1 + $px2) / 2.0}]
set y_vss [expr {$cf_y0 + $py1 + 4.0}]
bus [expr {$track(vss) - 0.16}] [expr {$x_ring + 0.16}] $y_vss
via1 $track(vss) $y_vss
via1 $x_ring $y_vss
track_point vss $y_vss

# tracks
draw_tracks

# the element's tail, labelled for the testbenches that probe it
lassign $label_at(et) layer x y
box [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
label et c $layer

# ports, in the order of the schematic
set port_index 1
foreach net {in out vcm ibias rst_n vdd vss} {
    port_label $net $port_index
    incr port_index
}

select top cell
gds write $out_dir/ca.gds
quit -noprompt
