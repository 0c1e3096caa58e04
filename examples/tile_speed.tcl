# The 32 x 32 array of tile_speed drawn through the kit's generator: one sky130::cap_mim_m3_1
# unit placed at each position of the tiler's pitch, as layout/ca.tcl places the units of Cf.
# examples/tile_speed.rs sets the environment and reads the times that it prints.

drc off
snap internal
load speed -silent
set columns $::env(TILE_SPEED_COLUMNS)
set rows $::env(TILE_SPEED_ROWS)
set side $::env(TILE_SPEED_SIDE_UM)
set pitch_x $::env(TILE_SPEED_PITCH_X_UM)
set pitch_y $::env(TILE_SPEED_PITCH_Y_UM)

# Tcl's clock command is not loaded in Magic's batch interpreter, so date gives the times.
set start [exec date +%s%6N]
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {int(round($column * $pitch_x * 200))}]
        set y [expr {int(round($row * $pitch_y * 200))}]
        box $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_${column}_${row} w $side l $side
    }
}
set placed [exec date +%s%6N]
select top cell
gds write $::env(TILE_SPEED_GDS)
set written [exec date +%s%6N]
puts "magic_place_s = [expr {($placed - $start) / 1e6}]"
puts "magic_write_s = [expr {($written - $placed) / 1e6}]"
quit -noprompt
