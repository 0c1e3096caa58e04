# bias cell layout, run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# Coordinates are in um. The device rows are drawn by layout/rows.tcl; the pnp array, the
# resistor arrays and the MIM capacitors are drawn here and joined to the same channel of tracks.

# sizes from waspik size --spec specs/gyro_10k.toml, in um
source build/size/gyro_10k.tcl

set out_dir build/gds
file mkdir $out_dir

drc off
snap internal
set top_cell bias
load $top_cell -silent
source [file join [file dirname [info script]] rows.tcl]

# routing channel on the left, one met1 track per net that joins two parts of the cell
# vcm_dump and the nets of its buffer sit at the left, behind vss, as their buses do in each row, and vcm and its reference at
# the right, behind vdd, so that a dump's swing couples into neither
set tracks {vcm_dump dd dt ndd vw vss pg cg pcas pbuf nref a b e2 c o1 o2 o3 d1 d2 t1 t2 pa pb pc
    src1 src2 src3 src4 src5 srp1 srp2 svc svp swc swp snc snp ibias_ca ibias_gain ibias_pdet
    ibias_ctrl ibias_buffer rst_n vdd vt vd vf vr vcm}
set k 0
foreach net $tracks {
    set track($net) [expr {1.0 + 0.8 * $k}]
    incr k
}
set row_x0 [expr {$track(vcm) + 4.0}]
set pmos_rings {{mvnsd mvnsc vdd} {mvpsd mvpsc vss}}
set nmos_rings {{mvpsd mvpsc vss}}

# a unit of the PMOS mirrors: source on vdd, drain on its own net, or a diode when drain is "-"
proc unit {name drain gate} {
    global bias_mirror_w bias_mirror_l
    if {$drain eq "-"} {
        return [list $name $bias_mirror_w $bias_mirror_l vdd - $gate right]
    }
    return [list $name $bias_mirror_w $bias_mirror_l vdd $drain $gate none]
}
proc dummy {name w l net} { return [list $name $w $l $net $net - left] }

# PTAT units, the core pair PA and PB in the middle between dummies
set y [row pfet $row_x0 0.0 [list \
    [dummy up0 $bias_mirror_w $bias_mirror_l vdd] \
    [unit pt1 t1 pg] [unit pt2 t1 pg] [unit prp1 srp1 pg] [unit pd1 - pg] [unit pt5 t2 pg] \
    [unit pvp svp pg] [unit pt7 o3 pg] [unit pa pa pg] [unit pb pb pg] [unit pnp snp pg] \
    [unit pwp swp pg] [unit pt6 t2 pg] [unit pd2 - pg] [unit prp2 srp2 pg] [unit pt3 t1 pg] \
    [unit pt4 t1 pg] \
    [dummy up1 $bias_mirror_w $bias_mirror_l vdd] \
] {vss vdd t1 t2 o3 srp1 srp2 svp swp snp pa pb} {pg} $pmos_rings]

# CTAT units about the cascoded diode, and the buffer pin's mirror
set y [row pfet $row_x0 $y [list \
    [dummy uc0 $bias_mirror_w $bias_mirror_l vdd] \
    [unit prc1 src1 cg] [unit prc2 src2 cg] [unit pvc svc cg] [unit pwc swc cg] [unit cd pc cg] \
    [unit pnc snc cg] [unit prc3 src3 cg] [unit prc4 src4 cg] [unit prc5 src5 cg] \
    [dummy uc1 $bias_mirror_w $bias_mirror_l vdd] \
    [unit bo1 ibias_buffer pbuf] [unit bd - pbuf] [unit bo2 ibias_buffer pbuf] \
    [dummy uc2 $bias_mirror_w $bias_mirror_l vdd] \
] {vss vdd src1 src2 src3 src4 src5 svc swc snc pc ibias_buffer} {cg pbuf} $pmos_rings]

# cascodes of the units, gates on pcas
proc cascode {name source drain} {
    global bias_cascode_w bias_cascode_l
    return [list $name $bias_cascode_w $bias_cascode_l $source $drain pcas none]
}
set y [row pfet $row_x0 $y [list \
    [dummy kd0 $bias_cascode_w $bias_cascode_l vdd] \
    [cascode krc1 src1 nref] [cascode krc2 src2 nref] [cascode krp1 srp1 nref] [cascode kvc svc vr] \
    [cascode kvp svp vr] [cascode ka pa a] [cascode kb pb b] [cascode kd pc cg] [cascode kwp swp vw] \
    [cascode kwc swc vw] [cascode krp2 srp2 nref] [cascode krc3 src3 nref] [cascode krc4 src4 nref] \
    [cascode krc5 src5 nref] [cascode knc snc ndd] [cascode knp snp ndd] \
    [dummy kd1 $bias_cascode_w $bias_cascode_l vdd] \
] {vss vdd src1 src2 src3 src4 src5 srp1 srp2 svc svp swc swp snc snp pa pb pc nref vr vw a b cg ndd} {pcas} $pmos_rings]

# the pairs of A1 and A2, each A B B A between dummies
proc pair {name drain gate tail} {
    global bias_amp_pair_w bias_amp_pair_l
    return [list $name $bias_amp_pair_w $bias_amp_pair_l $tail $drain $gate none]
}
set y [row pfet $row_x0 $y [list \
    [dummy ad0 $bias_amp_pair_w $bias_amp_pair_l vdd] \
    [pair a1a1 d1 a t1] [pair a1b1 o1 b t1] [pair a1b2 o1 b t1] [pair a1a2 d1 a t1] \
    [dummy ad1 $bias_amp_pair_w $bias_amp_pair_l vdd] \
    [dummy ad2 $bias_amp_pair_w $bias_amp_pair_l vdd] \
    [pair a2a1 d2 c t2] [pair a2b1 o2 a t2] [pair a2b2 o2 a t2] [pair a2a2 d2 c t2] \
    [dummy ad3 $bias_amp_pair_w $bias_amp_pair_l vdd] \
] {vss vdd t1 t2 d1 o1 d2 o2} {a b c} $pmos_rings]

# the start-up's keepers in series from vdd to t1, the cascode bias diode, the two buffers' loads
# and the switch that charges vcm's filter from vcm_dump during reset
# rst_n's bus sits next to the ring and vss's, because its 3.3 V edge on the top bus kicked the
# next row's pbuf bus and moved ibias_buffer by 16 % for 0.15 us
set y [row pfet $row_x0 $y [list \
    [list w1 $bias_keeper_w $bias_keeper_l vdd w1 vss none] \
    [list w2 $bias_keeper_w $bias_keeper_l w1 w2 vss none] \
    [list w3 $bias_keeper_w $bias_keeper_l w2 w3 vss none] \
    [list w4 $bias_keeper_w $bias_keeper_l w3 t1 vss none] \
    [list pc $bias_cascode_bias_w $bias_cascode_bias_l vdd - pcas right] \
    [list vla $bias_buffer_load_w $bias_buffer_load_l vdd - vd right] \
    [list vlb $bias_buffer_load_w $bias_buffer_load_l vdd vcm vd none] \
    [list dla $bias_dump_load_w $bias_dump_load_l vdd - dd right] \
    [list dlb $bias_dump_load_w $bias_dump_load_l vdd vcm_dump dd none] \
    [list fs $bias_filter_switch_w $bias_filter_switch_l vcm_dump vf rst_n none] \
] {vcm_dump vss vdd w1 w2 w3 t1 vcm vf} {rst_n vss dd vd pcas} $pmos_rings]

# NMOS units: the reference diode and the output pins
proc nunit {name drain gate} {
    global bias_nmos_w bias_nmos_l
    if {$drain eq "-"} {
        return [list $name $bias_nmos_w $bias_nmos_l vss - $gate right]
    }
    return [list $name $bias_nmos_w $bias_nmos_l vss $drain $gate none]
}
set outputs {}
for {set u 1} {$u <= $bias_ca_units} {incr u} { lappend outputs [nunit oa$u ibias_ca nref] }
for {set u 1} {$u <= $bias_gain_units} {incr u} { lappend outputs [nunit og$u ibias_gain nref] }
for {set u 1} {$u <= $bias_pdet_units} {incr u} { lappend outputs [nunit op$u ibias_pdet nref] }
for {set u 1} {$u <= $bias_ctrl_units} {incr u} { lappend outputs [nunit oc$u ibias_ctrl nref] }
lappend outputs [nunit ob pbuf nref]
set diodes {}
for {set u 1} {$u <= $bias_diode_units} {incr u} { lappend diodes [nunit nd$u - nref] }
set y [row nfet $row_x0 $y [concat \
    [list [dummy ndummy0 $bias_nmos_w $bias_nmos_l vss]] \
    [lrange $outputs 0 5] $diodes [lrange $outputs 6 end] \
    [list [dummy ndummy1 $bias_nmos_w $bias_nmos_l vss]] \
] {vss ibias_ca ibias_gain ibias_pdet ibias_ctrl pbuf} {nref} $nmos_rings]

# the amplifiers' mirrors and second stages, the cascode bias's sink and the buffers' tails
set y [row nfet $row_x0 $y [list \
    [dummy nm0 $bias_nmos_w $bias_nmos_l vss] \
    [nunit m1a - d1] [nunit m1b o1 d1] [nunit m6 pg o1] [nunit nc pcas o1] \
    [nunit m2a - d2] [nunit m2b o2 d2] [nunit m2c o3 o2] \
    [nunit vt1 vt nref] [nunit vt2 vt nref] \
    [nunit dd - ndd] [nunit dt1 dt ndd] [nunit dt2 dt ndd] [nunit dt3 dt ndd] [nunit dt4 dt ndd] \
    [dummy nm1 $bias_nmos_w $bias_nmos_l vss] \
] {dt vss pg pcas o1 o2 o3 vt} {ndd vss d1 d2 o1 o2 nref} $nmos_rings]

# the follower of A2 and the two buffers' pairs
set y [row nfet $row_x0 $y [list \
    [list f $bias_follower_w $bias_follower_l c cg o3 none] \
    [list va $bias_buffer_pair_w $bias_buffer_pair_l vt vd vf none] \
    [list vb $bias_buffer_pair_w $bias_buffer_pair_l vt - vcm right] \
    [list da $bias_dump_pair_w $bias_dump_pair_l dt dd vw none] \
    [list db $bias_dump_pair_w $bias_dump_pair_l dt - vcm_dump right] \
] {dt dd vss c cg vt vd} {vcm_dump vss vw o3 vf vcm} $nmos_rings]

# A net's met2 bus at y from x_right to its track, and its place on the track.
proc to_track {net x_right y} {
    global track
    bus [expr {$track($net) - 0.16}] $x_right $y
    via1 $track($net) $y
    track_point $net $y
}

# pnp array: one unit on a in the middle of eight on e2, each base tied to its collector ring
# the units' p+ rings sit 0.13 um inside their 6.7 um cells, and their implants reach the cell edge, so the pitch leaves the implants 0.5 um apart
set pnp_pitch 7.2
set pnp_x0 [expr {$row_x0 + 4.0}]
set pnp_y0 [expr {$y + 4.0}]
set pnp_centre_x [expr {$pnp_x0 + 1.5 * $pnp_pitch}]
set pnp_centre_y [expr {$pnp_y0 + 1.5 * $pnp_pitch}]
for {set row_index 0} {$row_index < 3} {incr row_index} {
    for {set column 0} {$column < 3} {incr column} {
        set x [expr {$pnp_x0 + $column * $pnp_pitch}]
        set y_cell [expr {$pnp_y0 + $row_index * $pnp_pitch}]
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 q${column}_$row_index
        select cell q${column}_$row_index
        move to [i $x] [i $y_cell]
        select clear
        # base ring to collector ring on li, on the unit's left side
        rect locali [expr {$x + 0.15}] [expr {$y_cell + 3.0}] [expr {$x + 1.3}] [expr {$y_cell + 3.7}]
    }
}
# the collector rings of neighbouring units joined on li across the gaps between them, so that
# all of them are one piece of vss and not only joined through the substrate
for {set row_index 0} {$row_index < 3} {incr row_index} {
    for {set column 0} {$column < 3} {incr column} {
        set x [expr {$pnp_x0 + $column * $pnp_pitch}]
        set y_cell [expr {$pnp_y0 + $row_index * $pnp_pitch}]
        if {$column < 2} {
            rect locali [expr {$x + 6.3}] [expr {$y_cell + 2.0}] [expr {$x + $pnp_pitch + 0.4}] [expr {$y_cell + 5.0}]
        }
        if {$row_index < 2} {
            rect locali [expr {$x + 2.0}] [expr {$y_cell + 6.3}] [expr {$x + 5.0}] [expr {$y_cell + $pnp_pitch + 0.4}]
        }
    }
}
# emitters: the outer eight on a met2 frame through their pads, open at the top right so that the
# RC extraction sees no loop, and the middle one up to met3
set frame_low [expr {$pnp_x0 + 0.5 * $pnp_pitch}]
set frame_high [expr {$pnp_x0 + 2.5 * $pnp_pitch}]
set frame_bottom [expr {$pnp_y0 + 0.5 * $pnp_pitch}]
set frame_top [expr {$pnp_y0 + 2.5 * $pnp_pitch}]
rect metal2 [expr {$frame_low - 0.2}] [expr {$frame_bottom - 0.2}] [expr {$frame_high + 0.2}] [expr {$frame_bottom + 0.2}]
rect metal2 [expr {$frame_low - 0.2}] [expr {$frame_top - 0.2}] [expr {$pnp_centre_x + 0.2}] [expr {$frame_top + 0.2}]
rect metal2 [expr {$frame_low - 0.2}] [expr {$frame_bottom - 0.2}] [expr {$frame_low + 0.2}] [expr {$frame_top + 0.2}]
rect metal2 [expr {$frame_high - 0.2}] [expr {$frame_bottom - 0.2}] [expr {$frame_high + 0.2}] [expr {$frame_top + 0.2}]
foreach {px py} [list $frame_low $frame_bottom $pnp_centre_x $frame_bottom $frame_high $frame_bottom \
        $frame_low $pnp_centre_y $frame_high $pnp_centre_y \
        $frame_low $frame_top $pnp_centre_x $frame_top $frame_high $frame_top] {
    via1 $px $py
}
to_track e2 [expr {$frame_low + 0.2}] $pnp_centre_y
via_stack 2 $pnp_centre_x $pnp_centre_y
set y_a [expr {$pnp_y0 + 3 * $pnp_pitch + 1.0}]
rect metal3 [expr {$pnp_centre_x - 0.25}] [expr {$pnp_centre_y - 0.25}] [expr {$pnp_centre_x + 0.25}] [expr {$y_a + 0.25}]
rect metal3 [expr {$track(a) - 0.25}] [expr {$y_a - 0.25}] [expr {$pnp_centre_x + 0.25}] [expr {$y_a + 0.25}]
via_stack 2 $track(a) $y_a
track_point a $y_a
# each unit's collector ring to vss on met1: a line along the bottom of each row of units with a
# contact on every ring, the lines joined at the left and taken down to the vss bus
set x_join [expr {$pnp_x0 - 0.5}]
for {set row_index 0} {$row_index < 3} {incr row_index} {
    set y_line [expr {$pnp_y0 + $row_index * $pnp_pitch + 0.45}]
    rect metal1 [expr {$x_join - 0.15}] [expr {$y_line - 0.15}] [expr {$pnp_x0 + 3 * $pnp_pitch - 0.5}] [expr {$y_line + 0.15}]
    for {set column 0} {$column < 3} {incr column} {
        square mcon [expr {$pnp_x0 + ($column + 0.5) * $pnp_pitch}] $y_line 0.085
    }
}
rect metal1 [expr {$x_join - 0.15}] [expr {$pnp_y0 - 1.66}] [expr {$x_join + 0.15}] [expr {$pnp_y0 + 2 * $pnp_pitch + 0.6}]
for {set column 0} {$column < 3} {incr column} {
    set x [expr {$pnp_x0 + ($column + 0.5) * $pnp_pitch}]
    square mcon $x [expr {$pnp_y0 - 1.3}] 0.085
    rect metal1 [expr {$x - 0.15}] [expr {$pnp_y0 - 1.5}] [expr {$x + 0.15}] [expr {$pnp_y0 + 0.5}]
    via1 $x [expr {$pnp_y0 - 1.5}]
}
via1 $x_join [expr {$pnp_y0 - 1.5}]
to_track vss [expr {$pnp_x0 + 2.5 * $pnp_pitch + 0.2}] [expr {$pnp_y0 - 1.5}]
# a p+ guard ring around the array, on vss
ring mvpsd mvpsc [expr {$pnp_x0 - 1.0}] [expr {$pnp_y0 - 1.0}] [expr {$pnp_x0 + 3 * $pnp_pitch + 1.0}] [expr {$pnp_y0 + 3 * $pnp_pitch + 1.0}]
set y [expr {$y_a + 2.0}]

# Resistor arrays: `count` segments of res_xhigh_po of length l in series from `top` to `bottom`,
# with a dummy on vss at each end, drawn from x0 with their bottoms at y0. Consecutive segments
# join at their bottom and top pads in turn. Returns the right edge.
set resistor_pitch 1.17
proc resistor_array {name l count top bottom x0 y0} {
    global resistor_pitch top_cell
    set n [expr {$count + 2}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 $name w 0.69 l $l nx $n guard 0 full_metal 1
    select cell $name
    # the generator names its cells with a random suffix, so give each a fixed name
    cellname rename [cellname list celldef] ${top_cell}_res_$name
    select cell $name
    move to [i $x0] [i $y0]
    select cell $name
    set whole [box values]
    select clear
    set x1 [expr {[lindex $whole 0] / 200.0}]
    set y_bottom [expr {[lindex $whole 1] / 200.0}]
    set y_top [expr {[lindex $whole 3] / 200.0}]
    set xs {}
    for {set k 0} {$k < $n} {incr k} { lappend xs [expr {$x1 + 0.345 + $k * $resistor_pitch}] }
    # the series chain, bottom pads of segments 1 and 2 joined, top pads of 2 and 3, and so on
    for {set k 1} {$k < $count} {incr k} {
        if {$k % 2 == 1} {
            set ya [expr {$y_bottom + 0.3}]
            set yb [expr {$y_bottom + 1.0}]
        } else {
            set ya [expr {$y_top - 1.0}]
            set yb [expr {$y_top - 0.3}]
        }
        rect metal1 [expr {[lindex $xs $k] - 0.29}] $ya [expr {[lindex $xs [expr {$k + 1}]] + 0.29}] $yb
    }
    set last_pad [expr {$count % 2 == 1 ? "bottom" : "top"}]
    return [list $xs $y_bottom $y_top [lindex $xs 1] [lindex $xs $count] $last_pad]
}

# A met1 stub from a resistor pad out of the array to y, and a via to the met2 bus there.
proc stub {x y_pad y} {
    rect metal1 [expr {$x - 0.15}] [expr {min($y_pad, $y) - 0.16}] [expr {$x + 0.15}] [expr {max($y_pad, $y) + 0.16}]
    via1 $x $y
}

# R1 stands between Rv and Rw, so that vcm_dump's leg does not couple into vcm's
set res_y0 [expr {$y + 6.0}]
set res_x [expr {$row_x0 + 4.0}]
set arrays {}
foreach {name l count top bottom} [list \
        rv $bias_rv_l $bias_rv_segments vr vss \
        r1 $bias_r1_l $bias_r1_segments c vss \
        rw $bias_rv_l $bias_rv_segments vw vss \
        r3 $bias_r3_l $bias_r3_segments b e2 \
        rf $bias_rf_l $bias_rf_segments vr vf] {
    set drawn [resistor_array $name $l $count $top $bottom $res_x $res_y0]
    lappend arrays [list $name $top $bottom {*}$drawn]
    set res_x [expr {[lindex $drawn 0 end] + 0.345 + 2.0}]
}
set res_right $res_x
# buses above and below the arrays: each chain's top end goes up, its other end and the dummies
# go to the bus of their net above or below
set y_top_max 0
foreach array $arrays {
    set y_top_max [expr {max($y_top_max, [lindex $array 5])}]
}
set bus_below(vss) [expr {$res_y0 - 1.5}]
# Rf ends at its bottom pads when its count is odd, on a bus of its own below vss's
set bus_below(vf) [expr {$res_y0 - 2.3}]
set level 0
# vw's bus beside vss's only, away from vr and from the core's b and e2
foreach net {vf vr c b e2 vss vw} {
    set bus_above($net) [expr {$y_top_max + 1.5 + 0.8 * $level}]
    incr level
}
foreach array $arrays {
    lassign $array name top bottom xs y_bottom y_top first last last_pad
    set pad_top_y [expr {$y_top - 0.6}]
    set pad_bottom_y [expr {$y_bottom + 0.6}]
    stub $first $pad_top_y $bus_above($top)
    if {$last_pad eq "top"} {
        stub $last $pad_top_y $bus_above($bottom)
    } else {
        stub $last $pad_bottom_y $bus_below($bottom)
    }
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        stub $x $pad_top_y $bus_above(vss)
        stub $x $pad_bottom_y $bus_below(vss)
    }
}
foreach net {vf vr c b e2 vss vw} { to_track $net $res_right $bus_above($net) }
to_track vss $res_right $bus_below(vss)
to_track vf $res_right $bus_below(vf)
# a p+ guard ring around the arrays, tied to the vss bus below them
set ring_bottom [expr {$res_y0 - 3.8}]
ring mvpsd mvpsc [expr {$row_x0 + 2.5}] $ring_bottom [expr {$res_right}] [expr {$y_top_max + 0.5}]
square mcon [expr {$res_right - 1.0}] [expr {$ring_bottom - 0.3}] 0.085
rect metal1 [expr {$res_right - 1.15}] [expr {$ring_bottom - 0.45}] [expr {$res_right - 0.85}] [expr {$bus_below(vss) + 0.16}]
via1 [expr {$res_right - 1.0}] $bus_below(vss)
set y [expr {$bus_above(vw) + 3.0}]

# MIM capacitors side by side, each top plate by a met4 tab up to a met4 bus and each bottom
# plate by a met3 strap down to a met3 bus, every bus at a level of its own
# vcm's capacitor first and vcm_dump's last, so that the buses of the two are far apart
set caps [list \
    [list c6 $bias_decoupling_cap vcm vss] \
    [list c1 $bias_a1_cap o1 vss] \
    [list c2a $bias_a2_cap o3 o2] \
    [list c2b $bias_a2_cap o3 o2] \
    [list c5 $bias_decoupling_cap pcas vss] \
    [list c3 $bias_decoupling_cap ndd vss] \
    [list c4 $bias_decoupling_cap vcm_dump vss] \
]
set cap_height 0
foreach cap $caps { set cap_height [expr {max($cap_height, [lindex $cap 1])}] }
set cap_bottom_levels [llength $caps]
set cap_y0 [expr {$y + 1.0 + 1.2 * $cap_bottom_levels}]
set cap_centre_y [expr {$cap_y0 + $cap_height / 2.0 + 1.0}]
set cap_x [expr {$row_x0 + 4.0}]
set level 0
foreach cap $caps {
    lassign $cap name side top bottom
    set xc [expr {$cap_x + $side / 2.0 + 1.0}]
    place sky130_fd_pr__cap_mim_m3_1 $name $xc $cap_centre_y w $side l $side
    set half [expr {$side / 2.0}]
    # top plate: a met4 tab up to its bus
    set y_top_bus [expr {$cap_centre_y + $cap_height / 2.0 + 3.0 + 1.2 * $level}]
    rect metal4 [expr {$xc - 1.5}] [expr {$cap_centre_y + $half - 1.0}] [expr {$xc}] [expr {$y_top_bus + 0.3}]
    rect metal4 [expr {$track($top) - 0.3}] [expr {$y_top_bus - 0.3}] [expr {$xc}] [expr {$y_top_bus + 0.3}]
    via_stack 3 $track($top) $y_top_bus
    track_point $top $y_top_bus
    # bottom plate: a met3 strap down to its bus
    set y_bottom_bus [expr {$cap_y0 - 1.2 * ($level + 1)}]
    rect metal3 [expr {$xc - 1.5}] [expr {$y_bottom_bus - 0.3}] [expr {$xc}] [expr {$cap_centre_y - $half + 1.0}]
    rect metal3 [expr {$track($bottom) - 0.3}] [expr {$y_bottom_bus - 0.3}] [expr {$xc}] [expr {$y_bottom_bus + 0.3}]
    via_stack 2 $track($bottom) $y_bottom_bus
    track_point $bottom $y_bottom_bus
    set cap_x [expr {$xc + $half + 4.0}]
    incr level
}

# vcm's filter bank above the capacitor row. The generator joins the plates of each column; every
# column's top plates go by a met4 tab up to vf's met4 bus, and its bottom plates by a met3 tab
# down to a met3 bus on vss.
set bank_side $bias_filter_cap
set bank_bottom_bus [expr {$cap_centre_y + $cap_height / 2.0 + 3.0 + 1.2 * $level + 1.5}]
set bank_x [expr {$row_x0 + 4.0}]
place sky130_fd_pr__cap_mim_m3_1 filter 0 0 w $bank_side l $bank_side nx $bias_filter_columns ny $bias_filter_rows bconnect 1 tconnect 1
select cell filter
set whole [box values]
set definition [cellname list celldef]
load $definition -silent
select top cell
set definition_box [box values]
select area mimcap
set plates [select bbox]
load $top_cell -silent
# the capacitor layer's extent in the top cell, from its place in the generated cell
set dx [expr {[lindex $whole 0] - [lindex $definition_box 0]}]
set dy [expr {[lindex $whole 1] - [lindex $definition_box 1]}]
set plates_left [expr {([lindex $plates 0] + $dx) / 200.0}]
set plates_bottom [expr {([lindex $plates 1] + $dy) / 200.0}]
set plates_right [expr {([lindex $plates 2] + $dx) / 200.0}]
set plates_top [expr {([lindex $plates 3] + $dy) / 200.0}]
# move the bank so that its plates start at bank_x and 2 um above the bottom bus
set shift_x [expr {$bank_x - $plates_left}]
set shift_y [expr {$bank_bottom_bus + 2.0 - $plates_bottom}]
select cell filter
move [i $shift_x] [i $shift_y]
select clear
set plates_left [expr {$plates_left + $shift_x}]
set plates_right [expr {$plates_right + $shift_x}]
set plates_bottom [expr {$plates_bottom + $shift_y}]
set plates_top [expr {$plates_top + $shift_y}]
set bank_pitch [expr {$bias_filter_columns > 1 ? ($plates_right - $plates_left - $bank_side) / ($bias_filter_columns - 1) : 0}]
set bank_top_bus [expr {$plates_top + 3.0}]
for {set column 0} {$column < $bias_filter_columns} {incr column} {
    set xc [expr {$plates_left + $bank_side / 2.0 + $column * $bank_pitch}]
    rect metal4 [expr {$xc - 1.5}] [expr {$plates_top - 1.0}] $xc [expr {$bank_top_bus + 0.3}]
    rect metal3 [expr {$xc - 1.5}] [expr {$bank_bottom_bus - 0.3}] $xc [expr {$plates_bottom + 1.0}]
}
rect metal4 [expr {$track(vf) - 0.3}] [expr {$bank_top_bus - 0.3}] [expr {$plates_right - $bank_side / 2.0}] [expr {$bank_top_bus + 0.3}]
via_stack 3 $track(vf) $bank_top_bus
track_point vf $bank_top_bus
rect metal3 [expr {$track(vss) - 0.3}] [expr {$bank_bottom_bus - 0.3}] [expr {$plates_right - $bank_side / 2.0}] [expr {$bank_bottom_bus + 0.3}]
via_stack 2 $track(vss) $bank_bottom_bus
track_point vss $bank_bottom_bus

# tracks
draw_tracks

# ports, in the order of the schematic
set port_index 1
foreach net {vcm vcm_dump ibias_ca ibias_gain ibias_buffer ibias_pdet ibias_ctrl rst_n vdd vss} {
    port_label $net $port_index
    incr port_index
}

select top cell
gds write $out_dir/bias.gds
quit -noprompt
