# Drawing procedures shared by the cell scripts. Coordinates are in um; Magic's internal unit
# is 5 nm under the sky130A magicrc.

proc i {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias with the metal around them that the enclosure rules ask for
proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}
proc via2 {x y} {
    square metal2 $x $y 0.225
    square metal3 $x $y 0.225
    square via2 $x $y 0.14
}
proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}
proc via_stack {top x y} {
    via1 $x $y
    if {$top >= 2} { via2 $x $y }
    if {$top >= 3} { via3 $x $y }
}

# Place a generated device with the centre of its diffusion at (x, y), or a capacitor with its
# centre there. The generator's own origin moves with its contact options, so the script reads
# the placed geometry back instead of assuming it.
proc place {gencell name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$args
    select cell $name
    set definition [cellname list celldef]
    # the generator names its cells with a random suffix, so give each a fixed name
    set short [string map {sky130_fd_pr__ {}} $gencell]
    set fixed [string map {. p} "${::top_cell}_${short}_w[dict get $args w]_l[dict get $args l]"]
    if {[dict exists $args nx]} { append fixed "_nx[dict get $args nx]_ny[dict get $args ny]" }
    if {$definition ne $fixed} {
        cellname rename $definition $fixed
        set definition $fixed
    }
    load $definition -silent
    select top cell
    set whole [box values]
    select area mvpdiff,mvndiff
    set diff [select bbox]
    if {[llength $diff] != 4 || [lindex $diff 0] == [lindex $diff 2]} { set diff $whole }
    load $::top_cell -silent
    set cx [expr {([lindex $diff 0] + [lindex $diff 2]) / 2}]
    set cy [expr {([lindex $diff 1] + [lindex $diff 3]) / 2}]
    select cell $name
    move to [expr {[i $x] + [lindex $whole 0] - $cx}] [expr {[i $y] + [lindex $whole 1] - $cy}]
    select clear
}

proc mos {kind name w l x y} {
    place sky130_fd_pr__${kind}_g5v0d10v5 $name $x $y w $w l $l nf 1 guard 0 \
        full_metal 1 topc 1 botc 0
}

# left and right source or drain strips on met1, x from and to
proc strip {side x l} {
    if {$side eq "left"} {
        return [list [expr {$x - $l / 2.0 - 0.26}] [expr {$x - $l / 2.0 - 0.03}]]
    }
    return [list [expr {$x + $l / 2.0 + 0.03}] [expr {$x + $l / 2.0 + 0.26}]]
}

# strip down to a met2 bus
proc strip_down {side x y w l y_bus} {
    lassign [strip $side $x $l] x1 x2
    rect metal1 $x1 [expr {$y_bus - 0.16}] $x2 [expr {$y - $w / 2.0 + 0.1}]
    via1 [expr {($x1 + $x2) / 2.0}] $y_bus
}

# gate pad up to a met2 bus
proc gate_up {x y w l y_bus} {
    # at most 2 um wide, because a wider pad is large metal, which keeps 0.28 um from the
    # source and drain metal of a narrow device
    set half [expr {max(min($l / 2.0 - 0.04, 1.0), 0.16)}]
    rect metal1 [expr {$x - $half}] [expr {$y + $w / 2.0 + 0.21}] [expr {$x + $half}] [expr {$y_bus + 0.16}]
    via1 $x $y_bus
}

# gate pad joined to one strip, for diodes, dummies and the pseudo-resistor
proc gate_to_strip {side x y w l} {
    set half [expr {max($l / 2.0 - 0.02, 0.16)}]
    lassign [strip $side $x $l] x1 x2
    set top [expr {$y + $w / 2.0 + 0.45}]
    rect metal1 $x1 [expr {$y + $w / 2.0 - 0.1}] $x2 $top
    if {$side eq "left"} {
        rect metal1 $x1 [expr {$y + $w / 2.0 + 0.16}] [expr {$x + $half}] $top
    } else {
        rect metal1 [expr {$x - $half}] [expr {$y + $w / 2.0 + 0.16}] $x2 $top
    }
}

proc bus {x1 x2 y} { rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] }

# tap ring 0.6 um wide with its inner edge on the given box
proc ring {diff contact x1 y1 x2 y2} {
    set t 0.6
    set ox1 [expr {$x1 - $t}]
    set oy1 [expr {$y1 - $t}]
    set ox2 [expr {$x2 + $t}]
    set oy2 [expr {$y2 + $t}]
    foreach layer [list $diff locali] {
        rect $layer $ox1 $oy1 $ox2 $y1
        rect $layer $ox1 $y2 $ox2 $oy2
        rect $layer $ox1 $oy1 $x1 $oy2
        rect $layer $x2 $oy1 $ox2 $oy2
    }
    # Contacts stand every 2 um, not in a solid row, because every cut becomes a node of the RC
    # extraction, and thousands of them on vss slow every transient of the cell.
    set m [expr {$t / 2.0}]
    set pitch 2.0
    set xa [expr {$ox1 + $m}]
    set xb [expr {$ox2 - $m}]
    set ya [expr {$oy1 + $m}]
    set yb [expr {$oy2 - $m}]
    set steps [expr {max(1, int(ceil(($xb - $xa) / $pitch)))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set x [expr {$xa + ($xb - $xa) * $k / double($steps)}]
        square $contact $x $ya 0.085
        square $contact $x $yb 0.085
    }
    set steps [expr {max(1, int(ceil(($yb - $ya) / $pitch)))}]
    for {set k 1} {$k < $steps} {incr k} {
        set y [expr {$ya + ($yb - $ya) * $k / double($steps)}]
        square $contact $xa $y 0.085
        square $contact $xb $y 0.085
    }
}

proc track_point {net y} { lappend ::track_y($net) $y }

proc net_bus {net x_start x_end y port} {
    global track label_at
    if {[info exists track($net)]} {
        bus [expr {$track($net) - 0.16}] $x_end $y
        via1 $track($net) $y
        track_point $net $y
    } else {
        bus $x_start $x_end $y
        if {$port} { set label_at($net) [list metal2 [expr {$x_start + 0.2}] $y] }
    }
}

# One row of devices of one kind with buses below for the strips and above for the gates,
# and tap rings around it, the first ring innermost. A device is
# {name w l left_net right_net gate_net tie}; "-" leaves a strip or gate without a bus, and tie
# (left, right or none) joins the gate to a strip. Returns the top of the row, and records each
# device's centre, width and length in device_at.
proc row {kind x0 y0 devices bottom_nets top_nets rings} {
    global track label_at
    set gap 1.1
    set ring_step 2.4
    set margin 1.0
    set nrings [llength $rings]
    set nbottom [llength $bottom_nets]
    set ntop [llength $top_nets]

    # heights
    set wmax 0
    foreach d $devices { set wmax [expr {max($wmax, [lindex $d 1])}] }
    set outer [expr {0.6 + $margin + ($nrings - 1) * $ring_step}]
    set yc [expr {$y0 + 0.7 + 0.8 * ($nbottom - 1) + 0.7 + $outer + $wmax / 2.0}]

    # devices
    set cursor [expr {$x0 + $outer}]
    set placed {}
    foreach d $devices {
        lassign $d name w l left right gate tie
        set half [expr {$l / 2.0 + 0.29}]
        set x [expr {$cursor + $half}]
        mos $kind $name $w $l $x $yc
        set ::device_at($name) [list $x $yc $w $l]
        lappend placed [list $x {*}$d]
        set cursor [expr {$x + $half + $gap}]
    }
    set xdiff1 [expr {$x0 + $outer}]
    set xdiff2 [expr {$cursor - $gap}]
    set ydiff1 [expr {$yc - $wmax / 2.0}]
    set ydiff2 [expr {$yc + $wmax / 2.0}]

    # rings and well
    set k 0
    foreach r $rings {
        lassign $r diff contact net
        set ix1 [expr {$xdiff1 - $margin - $k * $ring_step}]
        set iy1 [expr {$ydiff1 - $margin - $k * $ring_step}]
        set ix2 [expr {$xdiff2 + $margin + $k * $ring_step}]
        set iy2 [expr {$ydiff2 + $margin + 0.4 + $k * $ring_step}]
        ring $diff $contact $ix1 $iy1 $ix2 $iy2
        if {$k == 0 && $kind eq "pfet"} {
            rect nwell [expr {$ix1 - 1.1}] [expr {$iy1 - 1.1}] [expr {$ix2 + 1.1}] [expr {$iy2 + 1.1}]
        }
        set tie_ring($k) [list $net [expr {$ix1 - 0.3}] [expr {$iy1 - 0.3}]]
        set ring_box [list [expr {$ix1 - 0.6}] [expr {$iy1 - 0.6}] [expr {$ix2 + 0.6}] [expr {$iy2 + 0.6}]]
        incr k
    }
    lassign $ring_box rx1 ry1 rx2 ry2

    # bus heights
    set j 0
    foreach net $bottom_nets {
        set ybus($net) [expr {$ry1 - 0.7 - 0.8 * $j}]
        incr j
    }
    set j 0
    foreach net $top_nets {
        set ytop($net) [expr {$ry2 + 0.7 + 0.8 * $j}]
        incr j
    }

    # strips and gates
    foreach p $placed {
        lassign $p x name w l left right gate tie
        if {$left ne "-"} { strip_down left $x $yc $w $l $ybus($left) }
        if {$right ne "-"} { strip_down right $x $yc $w $l $ybus($right) }
        if {$tie ne "none"} { gate_to_strip $tie $x $yc $w $l }
        if {$gate ne "-"} { gate_up $x $yc $w $l $ytop($gate) }
    }

    # ring ties, down to the bus of the ring's net
    for {set k 0} {$k < $nrings} {incr k} {
        lassign $tie_ring($k) net x y
        rect metal1 [expr {$x - 0.15}] [expr {$ybus($net) - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        square mcon $x $y 0.085
        via1 $x $ybus($net)
    }

    # buses, to the left tracks where the net has one; a top bus without a track is a port
    set x_end [expr {$rx2 + 0.5}]
    foreach net $bottom_nets { set end_bottom($net) $x_end }
    foreach net $top_nets { set end_top($net) $x_end }
    # A cell that sets trim_buses ends each bus 0.5 um past its last via, so that a net used at
    # one end of a long row carries no wire along the rest of it.
    if {[info exists ::trim_buses] && $::trim_buses} {
        foreach net $bottom_nets { set end_bottom($net) [expr {$rx1 - 0.5}] }
        foreach net $top_nets { set end_top($net) [expr {$rx1 - 0.5}] }
        foreach p $placed {
            lassign $p x name w l left right gate tie
            foreach side {left right} {
                set net [set $side]
                if {$net eq "-"} { continue }
                lassign [strip $side $x $l] x1 x2
                set end_bottom($net) [expr {max($end_bottom($net), ($x1 + $x2) / 2.0 + 0.5)}]
            }
            if {$gate ne "-"} { set end_top($gate) [expr {max($end_top($gate), $x + 0.5)}] }
        }
        for {set k 0} {$k < $nrings} {incr k} {
            lassign $tie_ring($k) net x y
            set end_bottom($net) [expr {max($end_bottom($net), $x + 0.5)}]
        }
    }
    foreach net $bottom_nets { net_bus $net [expr {$rx1 - 0.5}] $end_bottom($net) $ybus($net) 0 }
    foreach net $top_nets { net_bus $net [expr {$rx1 - 0.5}] $end_top($net) $ytop($net) 1 }
    if {$ntop > 0} {
        return [expr {$ry2 + 0.7 + 0.8 * ($ntop - 1) + 0.7}]
    }
    return [expr {$ry2 + 0.7}]
}

proc draw_tracks {} {
    global track track_y label_at
    foreach net [array names track_y] {
        set ys [lsort -real $track_y($net)]
        set y1 [lindex $ys 0]
        set y2 [lindex $ys end]
        set x $track($net)
        rect metal1 [expr {$x - 0.16}] [expr {$y1 - 0.16}] [expr {$x + 0.16}] [expr {$y2 + 0.16}]
        set label_at($net) [list metal1 $x $y2]
    }
}

proc port_label {net index} {
    global label_at
    lassign $label_at($net) layer x y
    box [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
}

# The pins of a LEF macro, as a dict of pin name to its list of rectangles {x1 y1 x2 y2} in um.
proc lef_pins {path} {
    set handle [open $path]
    set pins [dict create]
    set pin ""
    foreach line [split [read $handle] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PIN { set pin [lindex $words 1] }
            END { if {[lindex $words 1] eq $pin} { set pin "" } }
            OBS { set pin "" }
            RECT {
                if {$pin ne ""} { dict lappend pins $pin [lrange $words 1 4] }
            }
        }
    }
    close $handle
    if {[dict size $pins] == 0} { error "no pins in $path" }
    return $pins
}

# The tables of a sizing file whose names start with prefix, as a dict of table name to a dict
# of key to value. Only the plain key = value lines that the cells read are parsed.
proc sizing_tables {path prefix} {
    set handle [open $path]
    set tables [dict create]
    set table ""
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {[regexp {^\[([A-Za-z0-9_.]+)\]$} $line -> name]} {
            set table $name
        } elseif {[regexp {^([A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)$} $line -> key value]} {
            if {[string match "$prefix*" $table]} { dict set tables $table $key $value }
        }
    }
    close $handle
    if {[dict size $tables] == 0} { error "no tables $prefix in $path" }
    return $tables
}

# A row as row draws it, where a strip net "=" joins that strip to the facing strip of the
# neighbouring device with a met1 jumper across the gap, so that a source and its cascode need
# no bus. Records the row's ring box in row_bands, the heights where the routing channel holds
# no bus.
proc linked_row {kind x0 y0 devices bottom_nets top_nets rings} {
    global row_bands
    set plain {}
    foreach d $devices {
        lassign $d name w l left right gate tie
        if {$left eq "="} { set left - }
        if {$right eq "="} { set right - }
        lappend plain [list $name $w $l $left $right $gate $tie]
    }
    set top [row $kind $x0 $y0 $plain $bottom_nets $top_nets $rings]

    # positions, as row computes them
    set gap 1.1
    set margin 1.0
    set ring_step 2.4
    set nrings [llength $rings]
    set wmax 0
    foreach d $devices { set wmax [expr {max($wmax, [lindex $d 1])}] }
    set outer [expr {0.6 + $margin + ($nrings - 1) * $ring_step}]
    set yc [expr {$y0 + 0.7 + 0.8 * ([llength $bottom_nets] - 1) + 0.7 + $outer + $wmax / 2.0}]
    set cursor [expr {$x0 + $outer}]
    set previous {}
    foreach d $devices {
        lassign $d name w l left right gate tie
        set x [expr {$cursor + $l / 2.0 + 0.29}]
        if {$left eq "="} {
            lassign $previous px pw pl
            set half [expr {min($w, $pw) / 2.0 - 0.1}]
            rect metal1 [expr {$px + $pl / 2.0 + 0.03}] [expr {$yc - $half}] \
                [expr {$x - $l / 2.0 - 0.03}] [expr {$yc + $half}]
        }
        set previous [list $x $w $l]
        set cursor [expr {$x + $l / 2.0 + 0.29 + $gap}]
    }
    set reach [expr {$margin + ($nrings - 1) * $ring_step + 0.6}]
    lappend row_bands [list [expr {$yc - $wmax / 2.0 - $reach}] [expr {$yc + $wmax / 2.0 + 0.4 + $reach}]]
    return $top
}
