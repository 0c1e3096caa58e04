element_sine: mean current of ca's DC element with a sine on out and in held at vcm
* Shows that the two halves cancel: the zero of the mean current moves by little from a near-DC
* sine to ca's full-scale 214.5 mV and to the gain stage's 1.04 V. Tolerances are tight because
* the element's currents are picoamps, far below the default abstol of 1 pA.
.include setup.spice
.include cells.spice
.option gmin=1e-15 abstol=1e-16 reltol=1e-4 chgtol=1e-19
.param amplitude=0.001 offset=0
vdd vdd 0 3.3
ibias ibias 0 5u
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1
vcm vcm 0 1.65
vin in 0 1.65
vout out 0 dc 1.65 sin({1.65 + offset} {amplitude} 10k)
xelement in out vcm ibias vdd 0 element
.control
set num_threads=1
foreach a 0.001 0.2145 1.04
  alterparam amplitude=$a
  alterparam offset=0
  reset
  tran 0.2u 3m
  meas tran mean_at_zero avg i(vin) from=2m to=3m
  * kept as a variable, because the next run starts a plot without this vector
  set zero_mean = $&mean_at_zero
  alterparam offset=0.005
  reset
  tran 0.2u 3m
  meas tran mean_at_offset avg i(vin) from=2m to=3m
  * the offset of out at which the mean current is zero, by the slope between the two runs
  let slope = (mean_at_offset - $zero_mean) / 0.005
  let zero_mv = -$zero_mean / slope * 1000
  let slope_ps = slope * 1e12
  echo "amplitude_v = $a"
  echo "mean_slope_ps = $&slope_ps"
  echo "mean_zero_mv = $&zero_mv"
end
.endc
.end
