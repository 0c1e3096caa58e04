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
set tracks {vss x out in tail vdd}
set k 0
foreach net $tracks {
    set track($net) [expr {1.0 + 0.8 * $k}]
    incr k
}
set row_x0 7.0

# nmos mirror load
set y [row nfet $row_x0 0.0 [list \
    [list mn1 $load_w $load_l vss - x right] \
    [list mn2 $load_w $load_l vss out x none] \
] {vss out} {x} {{mvpsd mvpsc vss}}]

# input pair, A B B A A B B A between two dummies, in its own well tied to tail
set pair {}
foreach role {d a b b a a b b a d} {
    switch $role {
        d { lappend pair [list md$k $pair_w $pair_l tail tail - left] }
        a { lappend pair [list ma$k $pair_w $pair_l tail out in none] }
        b { lappend pair [list mb$k $pair_w $pair_l tail x vcm none] }
    }
    incr k
}
set y [row pfet $row_x0 $y $pair {vss tail out x} {in vcm} {{mvnsd mvnsc tail} {mvpsd mvpsc vss}}]

# tail mirror, T T B T T
set mirror {}
foreach role {t t b t t} {
    if {$role eq "b"} {
        lappend mirror [list mm$k $mirror_w $mirror_l vdd - ibias right]
    } else {
        lappend mirror [list mm$k $mirror_w $mirror_l vdd tail ibias none]
    }
    incr k
}
set y [row pfet $row_x0 $y $mirror {vss vdd tail} {ibias} {{mvnsd mvnsc vdd} {mvpsd mvpsc vss}}]

# pseudo-resistor and reset switch, in one well tied to the middle node
set y [row pfet $row_x0 $y [list \
    [list mr1 $pseudo_w $pseudo_l rmid in - left] \
    [list mr2 $pseudo_w $pseudo_l rmid out - left] \
    [list ms $switch_w $switch_l in out rst_n none] \
] {vss rmid in out} {rst_n} {{mvnsd mvnsc rmid} {mvpsd mvpsc vss}}]

# feedback capacitor units, top plates on in and bottom plates on out
set y_cap [expr {$y + 6.5}]
set cap_pitch [expr {$cf_side + 2.8}]
set cap_x0 [expr {$row_x0 + 6.0}]
for {set u 0} {$u < $cf_units} {incr u} {
    set xc [expr {$cap_x0 + $u * $cap_pitch}]
    place sky130_fd_pr__cap_mim_m3_1 cf$u $xc $y_cap w $cf_side l $cf_side
    # tab from the top plate up to the in bus
    rect metal4 [expr {$xc - 1.5}] [expr {$y_cap + 4.0}] [expr {$xc}] [expr {$y_cap + 6.3}]
}
set cap_x_end [expr {$cap_x0 + ($cf_units - 1) * $cap_pitch + 5.9}]
rect metal3 [expr {$cap_x0 - 5.9}] [expr {$y_cap - 5.1}] $cap_x_end [expr {$y_cap + 5.1}]
rect metal4 $track(in) [expr {$y_cap + 5.7}] $cap_x_end [expr {$y_cap + 6.3}]
rect metal3 $track(out) [expr {$y_cap - 0.5}] [expr {$cap_x0 - 5.8}] [expr {$y_cap + 0.5}]
via_stack 3 $track(in) [expr {$y_cap + 6.0}]
via_stack 2 $track(out) $y_cap
track_point in [expr {$y_cap + 6.0}]
track_point out $y_cap

# tracks
draw_tracks

# ports, in the order of the schematic
set port_index 1
foreach net {in out vcm ibias rst_n vdd vss} {
    port_label $net $port_index
    incr port_index
}

select top cell
gds write $out_dir/ca.gds
quit -noprompt
