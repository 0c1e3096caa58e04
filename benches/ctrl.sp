ctrl: the comparator on drv, the non-overlap generator, the divide-by-two and the gates of Table 2
* drv is a copy of vcm plus a sine of 1 V at 10 kHz, and rst_n rises at 20 us. The first run is
* ten periods and writes ctrl.txt for table_ok, gap_ns, reset_delay_ns and period_supply_ua. The
* second run sets slow = 1, which takes the sine away and gives drv a triangle of 20 mV about vcm,
* down to vcm - 20 mV at 200 us and back by 400 us, and writes ctrl_trip.txt for trip_error_mv
* and chatter_edges. 50 fF loads each output, and ctrl's supply current runs through vmeter.
.param carrier = 10k
.param amplitude = 1
.param triangle = 20m
.param slow = 0
* The default charge tolerance of 1e-14 C is more than a full swing of a flip-flop node of a few
* femtofarads, so the time step spans the flip-flop's inner edges and dclk toggled twice at some
* corners. The tolerance is set below one such swing, with gear integration.
.option method=gear trtol=1 chgtol=1e-17
vdd vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 20u 0 20.01u {vdd})
ecopy base 0 vcm 0 1
vsine sine base sin(0 {amplitude * (1 - slow)} {carrier})
vtriangle drv sine pwl(0 {slow * triangle} 200u {-slow * triangle} 400u {slow * triangle})
vmeter vdd vdd_ctrl 0
xdut drv vcm ibias rst_n clk share dclk dclk_b p1 p1_b p2 p2_b gain_reset vdd_ctrl 0 ctrl
cclk clk 0 50f
cshare share 0 50f
cdclk dclk 0 50f
cdclk_b dclk_b 0 50f
cp1 p1 0 50f
cp1_b p1_b 0 50f
cp2 p2 0 50f
cp2_b p2_b 0 50f
creset gain_reset 0 50f
* vcm and the bias cell's 2 uA stand in as testbench sources. With the bias cell beside ctrl a run
* took 291 s against 25 s at tt and 27 C on the schematic, since every nanosecond step of the
* logic's edges also solves the bias cell's resistor models; the front end's testbenches run ctrl
* with the bias cell itself.
vlevel vcm 0 1.65
ibias ibias 0 2u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 1.02m 0 0.1u
let idd = i(vmeter)
wrdata ctrl.txt drv vcm clk share dclk p1 p2 gain_reset rst_n idd
alterparam slow = 1
reset
tran 0.1u 400u 0 0.1u
wrdata ctrl_trip.txt drv vcm gain_reset
.endc
.end
