# bias cell layout, run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# Coordinates are in um. The transistor rows are drawn by layout/rows.tcl, the resistors, the pnp
# array and the capacitors here. The sizes are the tables [bias.*] of sizing/gyro_10k.toml.

set out_dir build/gds
file mkdir $out_dir

drc off
snap internal
set top_cell bias
load $top_cell -silent
source [file join [file dirname [info script]] rows.tcl]
set sizing [sizing_tables sizing/gyro_10k.toml bias]

proc size {table key} {
    global sizing
    if {$table eq ""} { return [dict get $sizing bias $key] }
    return [dict get $sizing bias.$table $key]
}
proc size_of {table} { return [list [size $table w_um] [size $table l_um]] }

lassign [size_of mirror] mirror_w mirror_l
lassign [size_of cascode] cascode_w cascode_l
lassign [size_of nmos] nmos_w nmos_l
lassign [size_of amp_pair] pair_w pair_l
lassign [size_of amp_mirror] amp_mirror_w amp_mirror_l
lassign [size_of follower] follower_w follower_l
lassign [size_of cascode_bias] cascode_bias_w cascode_bias_l
lassign [size_of keeper] keeper_w keeper_l
lassign [size_of buffer_pair] buffer_pair_w buffer_pair_l
lassign [size_of buffer_load] buffer_load_w buffer_load_l
lassign [size_of dump_pair] dump_pair_w dump_pair_l
lassign [size_of dump_load] dump_load_w dump_load_l
if {[size "" pnp_ratio] != 8} { error "the pnp array is drawn for a ratio of 8" }

# routing channel on the left, one met1 track per net, the supplies wide and apart
set tracks {pg cg pcas nref a b c e2 vr vw ndd o1 o2 o3 d1 d2 t1 t2 pbuf vt dt vd dd vcm vcm_dump
    ibias_ca ibias_gain ibias_pdet ibias_ctrl ibias_buffer}
set track(vss) 1.0
set track(vdd) 3.5
set k 0
foreach net $tracks {
    set track($net) [expr {6.0 + 0.8 * $k}]
    incr k
}
set row_x0 [expr {6.0 + 0.8 * $k + 1.0}]
set row_bands {}
set nwell_rings {{mvnsd mvnsc vdd} {mvpsd mvpsc vss}}
set substrate_ring {{mvpsd mvpsc vss}}

# device lists: a device is {name w l left right gate tie}
proc pdummy {name w l} { return [list $name $w $l vdd vdd - left] }
proc ndummy {name w l} { return [list $name $w $l vss vss - left] }

# Each unit of the nref mirror has its place in two rows so that the rows' pattern is symmetric
# about the centre of the pair of rows.
proc nref_unit {role name} {
    global nmos_w nmos_l
    switch $role {
        nd { return [list $name $nmos_w $nmos_l vss nref nref none] }
        oa { return [list $name $nmos_w $nmos_l vss ibias_ca nref none] }
        og { return [list $name $nmos_w $nmos_l vss ibias_gain nref none] }
        op { return [list $name $nmos_w $nmos_l vss ibias_pdet nref none] }
        oc { return [list $name $nmos_w $nmos_l vss ibias_ctrl nref none] }
        ob { return [list $name $nmos_w $nmos_l vss pbuf nref none] }
        vt { return [list $name $nmos_w $nmos_l vss vt nref none] }
        x { return [ndummy $name $nmos_w $nmos_l] }
    }
}
set nref_bottom {vss nref ibias_ca ibias_gain ibias_pdet ibias_ctrl vt pbuf}

# nref mirror, first row
set k 0
set devices [list [ndummy mnx0 $nmos_w $nmos_l]]
foreach role {nd oa og op vt nd oa oc oa nd} { lappend devices [nref_unit $role mn$k]; incr k }
lappend devices [ndummy mnx1 $nmos_w $nmos_l]
set y [linked_row nfet $row_x0 0.0 $devices $nref_bottom {nref} $substrate_ring]

# nref mirror, second row, its first place a dummy
set devices [list [ndummy mnx2 $nmos_w $nmos_l]]
foreach role {x ob oc oa nd vt op og oa nd} { lappend devices [nref_unit $role mn$k]; incr k }
lappend devices [ndummy mnx3 $nmos_w $nmos_l]
set y [linked_row nfet $row_x0 $y $devices $nref_bottom {nref} $substrate_ring]

# amplifier mirrors, the output stages' sinks and the follower
set y [linked_row nfet $row_x0 $y [list \
    [ndummy mnx4 $amp_mirror_w $amp_mirror_l] \
    [list m1a $amp_mirror_w $amp_mirror_l vss d1 d1 none] \
    [list m1b $amp_mirror_w $amp_mirror_l vss o1 d1 none] \
    [list m6 $nmos_w $nmos_l vss pg o1 none] \
    [list nc $nmos_w $nmos_l vss pcas o1 none] \
    [list f $follower_w $follower_l c cg o3 none] \
    [list m2c $amp_mirror_w $amp_mirror_l vss o3 o2 none] \
    [list m2b $amp_mirror_w $amp_mirror_l vss o2 d2 none] \
    [list m2a $amp_mirror_w $amp_mirror_l vss d2 d2 none] \
    [ndummy mnx5 $amp_mirror_w $amp_mirror_l] \
] {vss d1 o1 pg pcas c cg o3 o2 d2} {d1 o1 o3 o2 d2} $substrate_ring]

# The buffers' pairs are drawn as two halves each, A B B A, which the comparison merges back
# into the one device of the schematic.
set devices [list [ndummy mdt0 $nmos_w $nmos_l]]
foreach role {t t d t t} {
    incr k
    if {$role eq "d"} {
        lappend devices [list dd $nmos_w $nmos_l vss ndd ndd none]
    } else {
        lappend devices [list dt$k $nmos_w $nmos_l vss dt ndd none]
    }
}
lappend devices [ndummy mdt1 $nmos_w $nmos_l]
set half_w [expr {$buffer_pair_w / 2.0}]
lappend devices [ndummy mva0 $half_w $buffer_pair_l]
foreach role {a b b a} {
    incr k
    if {$role eq "a"} {
        lappend devices [list va$k $half_w $buffer_pair_l vt vd vr none]
    } else {
        lappend devices [list vb$k $half_w $buffer_pair_l vt vcm vcm none]
    }
}
lappend devices [ndummy mva1 $half_w $buffer_pair_l]
set half_w [expr {$dump_pair_w / 2.0}]
lappend devices [ndummy mda0 $half_w $dump_pair_l]
foreach role {a b b a} {
    incr k
    if {$role eq "a"} {
        lappend devices [list da$k $half_w $dump_pair_l dt dd vw none]
    } else {
        lappend devices [list db$k $half_w $dump_pair_l dt vcm_dump vcm_dump none]
    }
}
lappend devices [ndummy mda1 $half_w $dump_pair_l]
set y [linked_row nfet $row_x0 $y $devices {vss dt ndd vt vd vcm dd vcm_dump} \
    {ndd vr vcm vw vcm_dump} $substrate_ring]

# A1 and A2 tails, the pg diodes and A2's second stage, on pg: T5 T1 D T1 O T1 D T1 T5
set devices [list [pdummy mpd0 $mirror_w $mirror_l]]
foreach role {t2 t1 d t1 o t1 d t1 t2} {
    incr k
    switch $role {
        t1 { lappend devices [list pt$k $mirror_w $mirror_l vdd t1 pg none] }
        t2 { lappend devices [list pt$k $mirror_w $mirror_l vdd t2 pg none] }
        d { lappend devices [list pd$k $mirror_w $mirror_l vdd pg pg none] }
        o { lappend devices [list pt$k $mirror_w $mirror_l vdd o3 pg none] }
    }
}
lappend devices [pdummy mpd1 $mirror_w $mirror_l]
set y [linked_row pfet $row_x0 $y $devices {vss vdd t1 t2 pg o3} {pg} $nwell_rings]

# amplifier pairs, each device as two halves: A1 as A B B A, then A2 as A B B A
set half_w [expr {$pair_w / 2.0}]
set devices [list [pdummy mpa0 $half_w $pair_l]]
foreach role {a b b a} {
    incr k
    if {$role eq "a"} {
        lappend devices [list a1a$k $half_w $pair_l t1 d1 a none]
    } else {
        lappend devices [list a1b$k $half_w $pair_l t1 o1 b none]
    }
}
lappend devices [pdummy mpa1 $half_w $pair_l]
foreach role {a b b a} {
    incr k
    if {$role eq "a"} {
        lappend devices [list a2a$k $half_w $pair_l t2 d2 c none]
    } else {
        lappend devices [list a2b$k $half_w $pair_l t2 o2 a none]
    }
}
lappend devices [pdummy mpa2 $half_w $pair_l]
set y [linked_row pfet $row_x0 $y $devices {vss vdd t1 d1 o1 t2 d2 o2} {a b c} $nwell_rings]

# A1's tail keeper, four long devices in series with their gates on vss, and the cascode bias
set y [linked_row pfet $row_x0 $y [list \
    [list w1 $keeper_w $keeper_l vdd = vss none] \
    [list w2 $keeper_w $keeper_l = = vss none] \
    [list w3 $keeper_w $keeper_l = = vss none] \
    [list w4 $keeper_w $keeper_l = t1 vss none] \
    [list pc $cascode_bias_w $cascode_bias_l vdd pcas pcas none] \
] {vss vdd t1 pcas} {vss pcas} $nwell_rings]

# ibias_buffer's mirror as O D O, the loads of the two buffers as A B B A in halves
set devices [list [pdummy mpb0 $mirror_w $mirror_l] \
    [list bo1 $mirror_w $mirror_l vdd ibias_buffer pbuf none] \
    [list bd $mirror_w $mirror_l vdd pbuf pbuf none] \
    [list bo2 $mirror_w $mirror_l vdd ibias_buffer pbuf none] \
    [pdummy mpb1 $mirror_w $mirror_l]]
set half_w [expr {$buffer_load_w / 2.0}]
lappend devices [pdummy mpv0 $half_w $buffer_load_l]
foreach role {a b b a} {
    incr k
    if {$role eq "a"} {
        lappend devices [list vla$k $half_w $buffer_load_l vdd vd vd none]
    } else {
        lappend devices [list vlb$k $half_w $buffer_load_l vdd vcm vd none]
    }
}
lappend devices [pdummy mpv1 $half_w $buffer_load_l]
set half_w [expr {$dump_load_w / 2.0}]
lappend devices [pdummy mpw0 $half_w $dump_load_l]
foreach role {a b b a} {
    incr k
    if {$role eq "a"} {
        lappend devices [list dla$k $half_w $dump_load_l vdd dd dd none]
    } else {
        lappend devices [list dlb$k $half_w $dump_load_l vdd vcm_dump dd none]
    }
}
lappend devices [pdummy mpw1 $half_w $dump_load_l]
set y [linked_row pfet $row_x0 $y $devices {vss vdd ibias_buffer pbuf vd vcm dd vcm_dump} \
    {pbuf vd dd} $nwell_rings]

# The sixteen cascoded units stand in two rows, each unit's place in the second row being the
# mirror through the centre of its partner's place in the first, and A beside B at the centre.
# A unit is {gate out name}.
proc leg {unit} {
    global mirror_w mirror_l cascode_w cascode_l
    lassign $unit gate out name
    return [list [list p$name $mirror_w $mirror_l vdd = $gate none] \
        [list k$name $cascode_w $cascode_l = $out pcas none]]
}
foreach {name units bottom} {
    1 {{cg nref rc1} {cg vr vc} {cg ndd nc} {pg a a} {cg nref rc2} {cg vw wc} {pg nref rp1} {cg nref rc3}}
      {vss vdd nref vr ndd a vw}
    2 {{cg cg d} {pg nref rp2} {pg vw wp} {pg b b} {cg nref rc5} {pg ndd np} {pg vr vp} {cg nref rc4}}
      {vss vdd cg nref vw b ndd vr}
} {
    set devices [list [pdummy mpl${name}0 $mirror_w $mirror_l]]
    foreach unit $units { lappend devices {*}[leg $unit] }
    lappend devices [pdummy mpl${name}1 $mirror_w $mirror_l]
    set y [linked_row pfet $row_x0 $y $devices $bottom {pg cg pcas} $nwell_rings]
}

# Resistors: every segment of R1, R3 and the two vcm resistors in one row, interleaved so that
# each resistor's centroid is near the row's centre, with a dummy at each end.
set res_pitch 1.6
set resistors [list \
    r1 [size r1 segment_l_um] [size r1 segments] c vss \
    rv [size rv segment_l_um] [size rv segments] vr vss \
    rw [size rv segment_l_um] [size rv segments] vw vss \
    r3 [size r3 segment_l_um] [size r3 segments] b e2]
set res_w [size r1 w_um]
set order {}
set line 0
foreach {res l n start end} $resistors {
    set res_l($res) $l
    set res_n($res) $n
    set res_net($res,start) $start
    set res_net($res,end) $end
    set res_line($res) $line
    incr line
    for {set s 0} {$s < $n} {incr s} {
        lappend order [list [expr {($s + 0.5) / $n}] $res $s]
    }
}
set order [lsort -real -index 0 $order]
set lmax 0
foreach {res l n start end} $resistors { set lmax [expr {max($lmax, $l)}] }
set body_reach [expr {$lmax / 2.0 + 3.0}]
set y_res [expr {$y + 1.0 + 0.8 * 10 + 0.7 + 1.6 + $body_reach}]
set x_res0 [expr {$row_x0 + 1.6 + 1.0}]

# the end of a segment: a link to its neighbour in the chain on a line, or a terminal
proc segment_end {res s side} {
    global res_n res_net
    set n $res_n($res)
    if {$side eq "top"} { set parity 0 } else { set parity 1 }
    if {$s < $n - 1 && $s % 2 == $parity} { return [list link $s] }
    if {$s > 0 && ($s - 1) % 2 == $parity} { return [list link [expr {$s - 1}]] }
    if {$s == 0 && $side eq "bottom"} { return [list net $res_net($res,start)] }
    return [list net $res_net($res,end)]
}

set top_nets {vss}
set bottom_nets {c vr vw b e2 vss}
set y_top_line0 [expr {$y_res + $body_reach + 0.6 + 0.7}]
set y_bottom_line0 [expr {$y_res - $body_reach - 0.6 - 0.7}]
proc res_line_y {side index} {
    global y_top_line0 y_bottom_line0
    if {$side eq "top"} { return [expr {$y_top_line0 + 0.8 * $index}] }
    return [expr {$y_bottom_line0 - 0.8 * $index}]
}
proc res_net_y {side net} {
    global top_nets bottom_nets
    if {$side eq "top"} { return [res_line_y top [expr {4 + [lsearch $top_nets $net]}]] }
    return [res_line_y bottom [expr {4 + [lsearch $bottom_nets $net]}]]
}
proc res_stub {x y_head y_line} {
    rect metal1 [expr {$x - 0.16}] [expr {min($y_head, $y_line) - 0.16}] \
        [expr {$x + 0.16}] [expr {max($y_head, $y_line) + 0.16}]
    via1 $x $y_line
}

set units [list [list dummy 0]]
foreach o $order { lappend units [lrange $o 1 2] }
lappend units [list dummy 1]
set u 0
foreach unit $units {
    lassign $unit res s
    set x [expr {$x_res0 + $res_pitch * $u}]
    if {$res eq "dummy"} { set l $res_l(r1) } else { set l $res_l($res) }
    place sky130_fd_pr__res_xhigh_po_0p69 xr$u $x $y_res w $res_w l $l guard 0
    foreach side {top bottom} sign {1 -1} {
        set y_head [expr {$y_res + $sign * ($l / 2.0 + 1.0)}]
        if {$res eq "dummy"} {
            set end [list net vss]
        } else {
            set end [segment_end $res $s $side]
        }
        lassign $end what which
        if {$what eq "link"} {
            set y_line [res_line_y $side $res_line($res)]
            lappend link_x($res,$which) $x
        } else {
            set y_line [res_net_y $side $which]
            set net_end($side,$which) $x
        }
        res_stub $x $y_head $y_line
    }
    incr u
}
foreach key [array names link_x] {
    lassign [split $key ,] res which
    set xs [lsort -real $link_x($key)]
    if {$which % 2 == 0} { set side top } else { set side bottom }
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {[res_line_y $side $res_line($res)] - 0.2}] \
        [expr {[lindex $xs end] + 0.16}] [expr {[res_line_y $side $res_line($res)] + 0.2}]
}
foreach key [array names net_end] {
    lassign [split $key ,] side net
    net_bus $net 0 [expr {$net_end($key) + 0.16}] [res_net_y $side $net] 0
}
set x_res_last [expr {$x_res0 + $res_pitch * ($u - 1)}]
set rx1 [expr {$x_res0 - 0.64 - 1.0}]
set rx2 [expr {$x_res_last + 0.64 + 1.0}]
ring psubdiff psubdiffcont $rx1 [expr {$y_res - $body_reach}] $rx2 [expr {$y_res + $body_reach}]
# the ring's tie down to the vss line
set x_tie [expr {$rx1 - 0.3}]
set y_tie [expr {$y_res - $body_reach - 0.3}]
square mcon $x_tie $y_tie 0.085
set y_vss [res_net_y bottom vss]
rect metal1 [expr {$x_tie - 0.16}] [expr {$y_vss - 0.16}] [expr {$x_tie + 0.16}] [expr {$y_tie + 0.16}]
via1 $x_tie $y_vss
set y [expr {[res_line_y top 4] + 1.0}]

# pnp array of five by five cells of 6.7 um: Q1 at the centre, the eight units of Q2 around
# it, and a ring of dummies whose emitters, bases and collectors are on vss
set pnp_pitch 6.7
set x_pnp0 [expr {$row_x0 + 2.0}]
set y_pnp0 [expr {$y + 2.0}]
for {set j 0} {$j < 5} {incr j} {
    for {set i 0} {$i < 5} {incr i} {
        set x [expr {$x_pnp0 + $pnp_pitch * $i}]
        set yq [expr {$y_pnp0 + $pnp_pitch * $j}]
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 q${i}_$j nx 1 ny 1
        select cell q${i}_$j
        move to [i $x] [i $yq]
        select clear
        # base to collector on li, and for a dummy the emitter too
        if {$i == 0 || $i == 4 || $j == 0 || $j == 4} {
            rect locali [expr {$x + 3.2}] [expr {$yq + 4.9}] [expr {$x + 3.5}] [expr {$yq + 6.5}]
        } else {
            rect locali [expr {$x + 3.2}] [expr {$yq + 5.5}] [expr {$x + 3.5}] [expr {$yq + 6.5}]
        }
    }
}
proc emitter {i j} {
    global x_pnp0 y_pnp0 pnp_pitch
    return [list [expr {$x_pnp0 + $pnp_pitch * $i + 3.35}] [expr {$y_pnp0 + $pnp_pitch * $j + 3.35}]]
}
# e2 in columns one and three on met1, across the centre column on met2 in rows one and three
foreach i {1 3} {
    lassign [emitter $i 1] x y1
    lassign [emitter $i 3] x y3
    rect metal1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y3
}
foreach j {1 3} {
    foreach i {1 2 3} { via1 {*}[emitter $i $j] }
    lassign [emitter 1 $j] x1 ye
    lassign [emitter 3 $j] x3 ye
    bus $x1 $x3 $ye
}
lassign [emitter 3 1] x ye
net_bus e2 0 $x $ye 0
# a from the centre
lassign [emitter 2 2] x ya
via1 $x $ya
net_bus a 0 $x $ya 0
# the dummies of the bottom row, and through them every collector, to vss
foreach i {0 1 2 3 4} { via1 {*}[emitter $i 0] }
lassign [emitter 4 0] x yv
net_bus vss 0 $x $yv 0
# p+ ring on vss joined to the outer collectors
set pnp_side [expr {5 * $pnp_pitch}]
ring psubdiff psubdiffcont [expr {$x_pnp0 + 0.13}] [expr {$y_pnp0 + 0.13}] \
    [expr {$x_pnp0 + $pnp_side - 0.13}] [expr {$y_pnp0 + $pnp_side - 0.13}]
set y_top [expr {$y_pnp0 + $pnp_side + 1.0}]

# Capacitors over the transistor rows, each joined to its tracks by a met3 strap from its bottom
# plate and a met4 strap from its top plate. The straps cross the routing channel at the height
# of a row's rings, where the channel holds no met2 bus.
proc strap_heights {y1 y2} {
    global row_bands
    set heights {}
    foreach band $row_bands {
        lassign $band b1 b2
        for {set h [expr {max($b1, $y1) + 1.0}]} {$h <= min($b2, $y2) - 1.0} {set h [expr {$h + 1.6}]} {
            lappend heights $h
        }
    }
    return $heights
}
set x_cap [expr {$row_x0 + 2.0}]
set y_cap [expr {[lindex $row_bands 0 0] + 0.5}]
foreach {name side top_net bottom_net} [list \
    c2 [size "" a2_cap_um] o3 o2 \
    c1 [size "" a1_cap_um] o1 vss \
    c3 [size "" decoupling_cap_um] ndd vss \
    c4 [size "" decoupling_cap_um] vcm_dump vss] {
    # the generator stops at 30 um unless its limits are raised with the size
    set limit [expr {max($side, 30.0)}]
    set half_x [expr {$side / 2.0 + 0.93}]
    set half_y [expr {$side / 2.0 + 0.2}]
    set cx [expr {$x_cap + $half_x}]
    set cy [expr {$y_cap + $half_y}]
    place sky130_fd_pr__cap_mim_m3_1 x$name $cx $cy w $side l $side wmax $limit lmax $limit
    set heights [strap_heights [expr {$cy - $side / 2.0 + 0.5}] [expr {$cy + $side / 2.0 - 0.5}]]
    if {[llength $heights] < 2} { error "no room for the straps of $name" }
    lassign $heights y_top_strap y_bottom_strap
    # top plate on met4 from its left edge
    set x_edge [expr {$cx - $side / 2.0 + 0.2}]
    rect metal4 [expr {$track($top_net) - 0.25}] [expr {$y_top_strap - 0.5}] \
        [expr {$x_edge + 1.0}] [expr {$y_top_strap + 0.5}]
    via_stack 3 $track($top_net) $y_top_strap
    track_point $top_net $y_top_strap
    # bottom plate on met3 from its left edge
    rect metal3 [expr {$track($bottom_net) - 0.225}] [expr {$y_bottom_strap - 0.4}] \
        [expr {$cx - $half_x + 1.0}] [expr {$y_bottom_strap + 0.4}]
    via_stack 2 $track($bottom_net) $y_bottom_strap
    track_point $bottom_net $y_bottom_strap
    set y_cap [expr {$cy + $half_y + 2.0}]
}

# tracks, the supplies on wide met1
draw_tracks
foreach net {vss vdd} {
    set ys [lsort -real $track_y($net)]
    rect metal1 [expr {$track($net) - 0.8}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$track($net) + 0.8}] [expr {[lindex $ys end] + 0.2}]
}

# ports, in the order of the schematic
set port_index 1
foreach net {vcm vcm_dump ibias_ca ibias_gain ibias_buffer ibias_pdet ibias_ctrl vdd vss} {
    port_label $net $port_index
    incr port_index
}

select top cell
gds write $out_dir/bias.gds
quit -noprompt
