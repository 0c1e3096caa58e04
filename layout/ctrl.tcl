# control cell layout, run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ctrl.tcl
# Coordinates are in um. The comparator's rows are listed here. The rows of the gates and the
# delay elements' MIM squares are generated from build/net/ctrl_gates.txt, the gate list that
# waspik net writes from the pulse table, so that a change of the table changes the layout too.
# Every size comes from build/net/ctrl.spice or the gate list.

source [file join [file dirname [info script]] rows.tcl]
source [file join [file dirname [info script]] gates.tcl]
set gates [read_gates build/net/ctrl_gates.txt]
set sizes [netlist_sizes build/net/ctrl.spice]
proc device_size {name} {
    global sizes
    if {![dict exists $sizes $name]} { error "build/net/ctrl.spice has no device X[string toupper $name]" }
    return [dict get $sizes $name]
}

set out_dir build/gds
file mkdir $out_dir
set trim_buses 1

drc off
snap internal
set top_cell ctrl
load $top_cell -silent

set pmos_rings {{mvnsd mvnsc vdd} {mvpsd mvpsc vss}}
set nmos_rings {{mvpsd mvpsc vss}}
proc dummy {name w l net} { return [list $name $w $l $net $net - left] }

# The nets of a row's buses: the rings' nets and every strip's net below, every gate's net above.
proc row_nets {devices first} {
    set bottom $first
    set top {}
    foreach d $devices {
        lassign $d name w l left right gate tie
        foreach net [list $left $right] {
            if {$net ni {- =} && $net ni $bottom} { lappend bottom $net }
        }
        if {$gate ne "-" && $gate ni $top} { lappend top $gate }
    }
    return [list $bottom $top]
}

# A comparator device as the rows list it, with its size from the netlist, and a dummy of the
# size of the device named.
proc comparator_device {name left right gate tie} {
    return [list $name {*}[device_size $name] $left $right $gate $tie]
}
proc dummy_of {name like net} {
    return [dummy $name {*}[device_size $like] $net]
}

# The gates whose input is decision are drawn beside the second stage in the comparator's rows,
# so that decision stays short. The others stand in groups of the table's order, each a PMOS row
# below an NMOS row, the last group lowest, so that the first, which carries the reset path on to
# gain_reset, lies next to the comparator.
lassign [gates_taking $gates decision] beside grouped
if {[llength $beside] == 0} { error "no gate of the list takes decision" }
set beside_n {}
set beside_p {}
foreach gate $beside {
    lappend beside_n {*}[dict get [gate_devices $gate] nmos]
    lappend beside_p {*}[dict get [gate_devices $gate] pmos]
}

# the rows from the bottom, each {kind devices bottom_nets top_nets rings}
set rows {}
set groups [gate_groups $grouped 8]
for {set k [expr {[llength $groups] - 1}]} {$k >= 0} {incr k -1} {
    set nmos {}
    set pmos {}
    foreach gate [lindex $groups $k] {
        set devices [gate_devices $gate]
        lappend nmos {*}[dict get $devices nmos]
        lappend pmos {*}[dict get $devices pmos]
    }
    lappend rows [list pfet $pmos {*}[row_nets $pmos {vss vdd}] $pmos_rings]
    lappend rows [list nfet $nmos {*}[row_nets $nmos {vss}] $nmos_rings]
}
# the delay elements' squares, in a band below the rows in the table's order
set caps {}
foreach gate $gates { lappend caps {*}[dict get [gate_devices $gate] caps] }

# comparator, PMOS: the gates on decision and the second stage's source at the left, its two
# drains joined across the gap, the hysteresis switches with d2 nearer the pair's d2, the bias
# diode in the middle of the tail units between dummies on vdd, and the long hysteresis source
# last
set devices [concat $beside_p [list \
    [comparator_device mp1 vdd decision ibias none] \
    [comparator_device mp2 = vdd ibias none] \
    [comparator_device mhb d2 hysteresis below none] \
    [comparator_device mha = d1 above none] \
    [dummy_of mpd0 mt1 vdd] \
    [comparator_device mt1 vdd tail ibias none] \
    [comparator_device mt2 vdd tail ibias none] \
    [comparator_device mb vdd - ibias right] \
    [comparator_device mt3 vdd tail ibias none] \
    [comparator_device mt4 vdd tail ibias none] \
    [dummy_of mpd1 mt4 vdd] \
    [comparator_device mh hysteresis vdd ibias none] \
]]
lappend rows [list pfet $devices {*}[row_nets $devices {vss vdd}] $pmos_rings]

# comparator, NMOS: the gates on decision and the second stage at the left, and the mirror load
# between dummies, below the pair
set devices [concat $beside_n [list \
    [comparator_device ms vss decision d2 none] \
    [dummy_of mnd0 mn1 vss] \
    [comparator_device mn1 vss - d1 right] \
    [comparator_device mn2 vss d2 d1 none] \
    [dummy_of mnd1 mn2 vss] \
]]
lappend rows [list nfet $devices {*}[row_nets $devices {vss}] $nmos_rings]

# input pair, A B B A between two dummies, in its own well tied to tail, drv on A and vcm on B,
# the drains of M2A and M2B joined across the gap; the top row, so that nothing lies above the
# buses of drv and vcm
lappend rows [list pfet [list \
    [dummy_of md0 m1a tail] \
    [comparator_device m1a d1 tail drv none] \
    [comparator_device m2a tail d2 vcm none] \
    [comparator_device m2b = tail vcm none] \
    [comparator_device m1b tail d1 drv none] \
    [dummy_of md1 m1b tail] \
] {vss tail d1} {drv vcm} {{mvnsd mvnsc tail} {mvpsd mvpsc vss}}]

# The comparator's high-impedance nodes d2 and decision carry no bus and no track, which gave
# each about 19 fF of wiring and a reset delay past its limit. Their strips and gates are marked
# here and joined after the rows by a met3 spine with met4 jogs, as strap draws them.
set strapped {d2 decision}
set strap_points {}
set marked {}
foreach r $rows {
    lassign $r kind devices bottom top rings
    set plain {}
    foreach d $devices {
        lassign $d name w l left right gate tie
        foreach side {left right gate} {
            if {[set $side] in $strapped} {
                lappend strap_points [list [set $side] $name $side]
                set $side -
            }
        }
        lappend plain [list $name $w $l $left $right $gate $tie]
    }
    lappend marked [list $kind $plain $bottom $top $rings]
}
set rows $marked

# The routing channel on the left, one met1 track for each net that joins two rows or a row and
# the band of squares. The gates' nets stand at the left in the order that they first appear,
# then the reset path with vdd between above and below, which switch against each other, and at
# the right the comparator's d1 and tail behind vss and ibias, so that no edge of the logic runs
# beside them.
set uses [dict create]
foreach r $rows {
    lassign $r kind devices bottom top
    foreach net [lsort -unique [concat $bottom $top]] { dict incr uses $net }
}
foreach net [lsort -unique [concat [lmap cap $caps { lindex $cap 2 }] vss]] { dict incr uses $net }
set right_tracks {above vdd below vss ibias d1 tail}
set tracks {}
foreach r $rows {
    lassign $r kind devices bottom top
    foreach net [concat $top $bottom] {
        if {[dict get $uses $net] > 1 && $net ni $right_tracks && $net ni $tracks} { lappend tracks $net }
    }
}
foreach net $right_tracks {
    if {[dict exists $uses $net] && [dict get $uses $net] > 1} { lappend tracks $net }
}
set k 0
foreach net $tracks {
    set track($net) [expr {1.0 + 0.8 * $k}]
    incr k
}
set row_x0 [expr {$track([lindex $tracks end]) + 2.0}]

# The delay elements' MIM squares in a band from y0, each top plate by a met4 tab up to a met4
# bus on its output and every bottom plate by a met3 strap down to one met3 bus on vss. A
# square's output rises slowly and falls at once, so the top buses stand 2.4 um apart. With the
# band at the foot of the cell and the buses 1.2 um apart, 8.6 fF joined clk_slow1 and
# share_slow2, and clk_slow1's fall kicked share_slow2 back across its inverter's threshold.
# Returns the top of the band.
proc cap_band {caps y0} {
    global track row_x0
    set side 0
    foreach cap $caps { set side [expr {max($side, [lindex $cap 1])}] }
    set pitch 2.4
    set y_vss [expr {$y0 + 1.0}]
    set cap_centre_y [expr {$y_vss + 2.2 + $side / 2.0}]
    set cap_x [expr {$row_x0 + 4.0}]
    set level 0
    set xc $cap_x
    foreach cap $caps {
        lassign $cap name cap_side top bottom
        set half [expr {$cap_side / 2.0}]
        set xc [expr {$cap_x + $half + 1.0}]
        place sky130_fd_pr__cap_mim_m3_1 $name $xc $cap_centre_y w $cap_side l $cap_side
        set y_top_bus [expr {$cap_centre_y + $side / 2.0 + 3.0 + $pitch * $level}]
        rect metal4 [expr {$xc - 1.5}] [expr {$cap_centre_y + $half - 1.0}] $xc [expr {$y_top_bus + 0.3}]
        rect metal4 [expr {$track($top) - 0.3}] [expr {$y_top_bus - 0.3}] $xc [expr {$y_top_bus + 0.3}]
        via_stack 3 $track($top) $y_top_bus
        track_point $top $y_top_bus
        rect metal3 [expr {$xc - 1.5}] [expr {$y_vss - 0.3}] $xc [expr {$cap_centre_y - $half + 1.0}]
        set cap_x [expr {$xc + $half + 4.0}]
        incr level
    }
    rect metal3 [expr {$track(vss) - 0.3}] [expr {$y_vss - 0.3}] $xc [expr {$y_vss + 0.3}]
    via_stack 2 $track(vss) $y_vss
    track_point vss $y_vss
    return [expr {$cap_centre_y + $side / 2.0 + 3.0 + $pitch * ($level - 1) + 3.0}]
}

# The band lies just below the rows of the lowest group that holds a delay element, so that the
# tracks of the squares' outputs are short.
set band_before -1
for {set k 0} {$k < [llength $groups]} {incr k} {
    foreach gate [lindex $groups $k] {
        if {[dict get $gate kind] eq "delay"} { set band_before [expr {2 * ([llength $groups] - 1 - $k)}] }
    }
}
if {[llength $caps] > 0 && $band_before < 0} { error "the squares of the delay elements have no group" }

# rows
set y 0.0
set index 0
foreach r $rows {
    if {$index == $band_before} { set y [cap_band $caps $y] }
    lassign $r kind devices bottom top rings
    set y [linked_row $kind $row_x0 $y $devices $bottom $top $rings]
    incr index
}

# The met1 pad of a gate, as gate_up draws it but 0.6 um long, and the point at its left end
# where a via stands.
proc gate_pad {name} {
    lassign $::device_at($name) x y w l
    set half [expr {max(min($l / 2.0 - 0.04, 1.0), 0.16)}]
    set bottom [expr {$y + $w / 2.0 + 0.21}]
    rect metal1 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + 0.6}]
    return [list [expr {$x - $half + 0.16}] [expr {$bottom + 0.3}]]
}

# A strapped net: a via stack up to met3 on each strip and gate, a met3 spine at the x of the
# first point, and a met4 jog from each other point to the spine.
proc strap {net points} {
    set at {}
    foreach point $points {
        lassign $point point_net name side
        if {$point_net ne $net} { continue }
        lassign $::device_at($name) x y w l
        switch $side {
            gate { lappend at [gate_pad $name] }
            left { lappend at [list [expr {$x - $l / 2.0 - 0.145}] $y] }
            right { lappend at [list [expr {$x + $l / 2.0 + 0.145}] $y] }
        }
    }
    if {[llength $at] < 2} { error "the strapped net $net has [llength $at] points" }
    set spine_x [lindex $at 0 0]
    set ys {}
    foreach point $at {
        lassign $point x y
        via_stack 2 $x $y
        lappend ys $y
        if {abs($x - $spine_x) > 0.01} {
            via3 $x $y
            via3 $spine_x $y
            rect metal4 [expr {min($x, $spine_x)}] [expr {$y - 0.2}] [expr {max($x, $spine_x)}] [expr {$y + 0.2}]
        }
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$spine_x - 0.15}] [expr {[lindex $ys 0] - 0.225}] [expr {$spine_x + 0.15}] [expr {[lindex $ys end] + 0.225}]
}

# d2's spine stands on the pair's joined drains, and decision's on the gate of the first device
# beside the second stage, left of the second stage's gate on d2
set first [lindex $beside_n 0 0]
foreach {net anchor} [list d2 {d2 m2a right} decision [list decision $first gate]] {
    if {$anchor ni $strap_points} { error "the strapped net $net has no point at [lrange $anchor 1 2]" }
    set points [concat [list $anchor] [lsearch -all -inline -exact -not $strap_points $anchor]]
    strap $net $points
}

# tracks
draw_tracks

# ports, in the order of the schematic
set port_index 1
foreach net {drv vcm ibias rst_n clk share dclk dclk_b p1 p1_b p2 p2_b gain_reset vdd vss} {
    if {![info exists label_at($net)]} { error "the port $net has no track and no gate bus to carry its label" }
    port_label $net $port_index
    incr port_index
}

select top cell
gds write $out_dir/ctrl.gds
quit -noprompt
