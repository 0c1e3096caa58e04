Gain stage (gain)
=================

The gain stage amplifies ca_out by Cin / Cfb, 24 units over 5, and gives amp to the peak detector.
It is sampled once per carrier period. It is held in reset, Cfb shorted and amp on vcm, while drv is
above vcm, and its reset opens at drv's falling crossing, where the carrier is at zero. Cin then
holds ca_out's value at that instant, and for the following half period amp rises above vcm by
(Cin / Cfb) times ca_out's fall from it, 1.03 V at 130 fF. Every slow move of ca_out is sampled
again at the next crossing and cancels, so the stage carries no DC element and has no high-pass
corner. The plan (*Waspik architecture*, sections 2.1 and 2.2) and the design review (*Design
review of the plan*, findings K1 to K4) set what the cell must do.

The cell is laid out in Magic, clean in DRC, LVS and PEX under signoff, and its rows hold after
RC extraction at the nine points of process and temperature (Results).

Design
------

**Amplifier.** A two-stage Miller amplifier: a PMOS pair in its own well tied to the tail, an NMOS
mirror load, an NMOS common-source second stage and a PMOS current source. The summing node ``sum``
is the inverting input on M1, and vcm is on M2. The bias cell's ibias_gain pin draws 2 uA out of a
PMOS diode MB, and the tail is one unit of that diode, 2 uA, and the second stage's source five
units, 10 uA. The second stage is ten units of the mirror load's size, so that it runs at the
mirror's current density and the first stage has no offset of its own.

In reset the loop is closed at unity and Cin, 4.53 pF, hangs on amp beside the peak detector's
input. With the amplifier of the first sizing (4.4 uA in the second stage, Cc of 1 pF) the phase
margin there was 20 to 35 degrees at ss and 85 C in one review's runs. The second stage now runs
at 10 uA, which puts its pole on 6.5 pF near twice the unity-gain frequency, and Cc is two MIM
squares of 22 um, 1.96 pF, in series with a nulling resistor RZ of 15 um of res_xhigh_po,
47.3 kOhm. RZ is above 1 / gm6, so the zero sits in the left half plane and adds phase where the
right-half-plane zero of a plain Miller capacitor would take it. The top plates of Cc face RZ and
the bottom plates amp, which drives their substrate capacitance.

**Reset switch.** A transmission gate SN and SP across Cfb, each device 1 um by 0.5 um. It opens
with both of its sides on vcm plus the amplifier's offset, whatever amp did in the half period
before, so its charge is the same at every opening and moves amp by a constant, which the peak
detector's offset takes with it and which moves neither gain nor linearity. A dummy is therefore
not drawn. The switch is closed while reset is high or rst_n is low: an inverter makes reset's
complement, a NAND of that complement and rst_n gives ``close``, and an inverter gives ``close_b``.

**Cin and Cfb.** Instances of the arrays cin and cfb that ``waspik tile caparray`` draws, as ca
instantiates cf. Cin is from ca_out to ``sum`` and Cfb from amp to ``sum``, both with their top
plates on ``sum``, so that the bottom plates' substrate capacitance sits on driven nodes.

The schematic is netlist/gain.spice, which ``waspik net`` writes from sizing/gyro_10k.toml with the
generator net::gain.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - ca_out
     - analog in
     - the charge amplifier's output, into Cin
   * - amp
     - analog out
     - vcm in reset, vcm plus (Cin / Cfb) times ca_out's fall from the sample in the capture half period
   * - vcm
     - analog in
     - 1.65 V from the bias cell, the amplifier's non-inverting input
   * - ibias
     - analog in
     - the bias cell's ibias_gain, which draws 2 uA out of the PMOS diode MB
   * - reset
     - digital in
     - high closes the reset switch; from ctrl's comparator, high while drv is above vcm
   * - rst_n
     - digital in
     - low closes the reset switch, as it holds the rest of the front end
   * - vdd, vss
     - supply
     - 3.3 V and ground

The list is kept to one bias pin and the two controls. reset and rst_n stay apart, and the cell
joins them, because the plan opens the reset from the comparator's own edge within 80 ns of the
crossing: a gate in ctrl that joined rst_n to it would add its delay to that edge, and rst_n already
reaches every cell that it holds. In gyro_fe the pin reset is the net gain_reset from ctrl.

.. list-table:: Devices
   :header-rows: 1

   * - devices
     - type
     - W / L (um)
     - count
     - function
   * - MB
     - pfet_g5v0d10v5
     - 4 / 2
     - 1
     - bias diode, 2 uA out of ibias
   * - MT1
     - pfet_g5v0d10v5
     - 4 / 2
     - 1
     - tail, 2 uA
   * - M1A, M1B, M2A, M2B
     - pfet_g5v0d10v5
     - 2 / 1
     - 4
     - input pair in common centroid, two devices a side, ``sum`` on M1A and M1B and vcm on M2A and M2B
   * - MN1, MN2
     - nfet_g5v0d10v5
     - 4 / 2
     - 2
     - mirror load
   * - MS1 to MS10
     - nfet_g5v0d10v5
     - 4 / 2
     - 10
     - second stage
   * - MP1 to MP5
     - pfet_g5v0d10v5
     - 4 / 2
     - 5
     - second stage's current source, 10 uA
   * - CC1, CC2
     - cap_mim_m3_1
     - 22 / 22
     - 2
     - Miller capacitor, 1.96 pF
   * - RZ
     - res_xhigh_po_0p69
     - 0.69 / 15
     - 1
     - nulling resistor, 47.3 kOhm
   * - LIN, LIP, LNA, LNB, LPA, LPB, LON, LOP
     - nfet and pfet_g5v0d10v5
     - 1 / 0.5
     - 8
     - inverter, NAND and inverter for close and close_b
   * - SN, SP
     - nfet and pfet_g5v0d10v5
     - 1 / 0.5
     - 2
     - reset switch across Cfb
   * - cin, cfb
     - arrays
     - 9.56 um units
     - 24 and 5 units
     - Cin and Cfb

Sizing
------

``waspik size`` sizes the amplifier in size_gain_amplifier (src/size.rs). The pair is the width at
gm/ID = 14 and L = 1 um for 1 uA a side, no narrower than 4 um, and the mirror the width at
gm/ID = 8 and L = 2 um. The tail current, the second stage's units, Cc and RZ are the constants of
the design. Its predictions, in sizing/gyro_10k.toml:

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - law
   * - DC gain
     - 54,210
     - gm1 / (gds1 + gds3) x gm6 / (gds6 + gds7) from the tables
   * - unity-gain frequency
     - 1.387 MHz
     - where GBW / f x abs(1 + j f / z) / abs(1 + j f / p2) is 1, GBW = gm1 / (2 pi Cc)
   * - phase margin in reset
     - 103.9 degrees
     - 90 - atan(f / p2) - atan(f / z), p2 = gm6 / (2 pi (2 pF + Cin)), z = 1 / (2 pi Cc (1 / gm6 - RZ))
   * - current
     - 14.0 uA
     - the diode, the tail and the second stage
   * - stage gain
     - 4.799
     - Cin / Cfb with the loop gain
   * - settling in reset, to 1 %
     - 0.528 us
     - ln 100 / (2 pi f_unity), the loop at unity
   * - amp's lag in the capture
     - 0.668 us
     - 1 / (2 pi beta f_unity), beta = Cfb / (Cfb + Cin + Cgg + Cp)
   * - tracking factor
     - 0.9991
     - 1 / sqrt(1 + (2 pi f tau)^2), what that lag leaves of the peak
   * - ca's lag behind drv
     - 0.079 degrees
     - atan(f / (beta f_unity)) of ca's closed loop at the carrier
   * - sampled error
     - +0.14 %
     - sin(phi - theta0), theta0 = 0 for an opening at the crossing
   * - peak gain
     - 4.802
     - amp's peak over ca_out's amplitude, the stage gain x (1 + sin(phi - theta0)) x the tracking factor

``cargo test --release --test size_sim gain_stage_amplifier`` runs the sized amplifier open in loop
with ideal bias currents, an ideal 47.3 kOhm and Cc, and 6.53 pF on its output (2 pF and Cin), at tt
and 27 C. At commit e193d29 it gives a DC gain of 56,117 (3.4 % from the prediction), a unity-gain
frequency of 1.588 MHz (12.7 % from it) and 99.9 degrees of phase margin. The law leaves out the
pole of RZ with the second stage's gate capacitance, which is why it reads a little high.

The settling time and the lag follow from the unity-gain frequency, so that run is their comparison
with ngspice as well. The sampled error's law has a hand test in src/laws.rs (1 degree of lag is
1.745 % of gain, an opening 80 ns late at 10 kHz is -0.503 %) and the comparison of the Results
section. ca's lag from the law, 0.079 degrees, is compared with an AC run of ca's schematic with a
current into ``in`` (``charge_amplifier_lag`` in tests/size_sim.rs), which gives 0.109 degrees,
28 % more, within that test's 40 %. ca_sense reads 0.147 to 0.191 degrees after extraction. At
1.745 % per degree these differences are 0.05 to 0.2 % of gain.

Layout
------

The layout is drawn by layout/gain.tcl with the drawing procedures of layout/rows.tcl, and reads
its sizes from sizing/gyro_10k.toml. The PDK's device generators draw each transistor, RZ and the
two squares of Cc, and the script places them in rows and bands joined by a channel of fourteen met1
tracks on the left. From the bottom, the rows are the logic's NMOS (LIN, LNB, LNA, LON) and PMOS
(LIP, LPA, LPB, LOP), the mirror load, the second stage MS1 to MS10, and the PMOS row of MP1, MP2,
MT1, MB, MP3, MP4 and MP5 between two dummies on vdd. Above them is one band with RZ on the left and
CC1 and CC2 to its right, then the input pair, the reset switch's NMOS SN and its PMOS SP in a row
each, and last the arrays cfb and cin, read from the tiler's GDS and LEF and placed as ca places
cf. RZ is one segment of res_xhigh_po between two dummy segments on vss inside a p+ ring. Each
square of Cc has its top plate on cz through a met4 tab and its bottom plate on amp through a met3
strap, as the bias cell draws its MIM squares.

The input pair stands in one row in the order dummy, M1A, M2A, M2B, M1B, dummy, so that both sides
have their centroid at the row's centre. The dummies have all their terminals on tail. The pair
shares an n-well tied to tail by an n-tap ring, and a p+ substrate ring at vss surrounds it. MN1 and
MN2 stand side by side between two dummies on vss, with the diode MN1 on the left. The PMOS rows
have wells on vdd, and every row has a p+ substrate ring.

``sum`` is kept short and away from the logic. Its track runs only from the pair's row to cfb, with
vss on its one side and the rows on the other, and cin's top plate port joins cfb's straight up the
arrays' left edges on met4. In both rows of the switch the bus of ``sum`` is the one nearest the
ring, with a vss bus between it and amp's bus, and close and close_b reach those rows on tracks that
have vdd and the logic's nets beside them. The logic rows are at the bottom of the cell, far from the
pair and the arrays. Ports are labelled on metal in the top cell in the order of the schematic.

``signoff run signoff/gyro_fe.toml --only drc,lvs,pex -j 2`` on commit 7152533 passes every item
of the gain stage. DRC finds no violation in the KLayout deck or Magic's rules, LVS matches 105
devices and 8 ports against netlist/gain.spice, and the RC extraction holds 899.4 fF and 1647
resistors of wiring. The run gives gain.area_um2 as 31802 um2, a bounding box of 121.5 um by
261.8 um, whose width is cin's.

Summed over the capacitors of ``signoff extract signoff/gyro_fe.toml gain`` on the same commit,
the wiring adds 1.0 fF between amp and ``sum`` to the 46.3 fF that the extracted cfb holds on its
own, so Cfb grows by about 0.1 %, and 0.3 fF between ca_out and ``sum``. close and close_b couple
0.15 fF and 0.17 fF into ``sum``, with opposite edges.

Testbench
---------

benches/gain_sine.sp places the bias cell beside the gain stage as the ca testbenches do. It runs
through benches/starting_values.sh, which solves the bias cell and the gain stage alone first and
starts the testbench's operating point from their node voltages (see the charge amplifier page,
Operating point). The script also drops the testbench's own ``.param amplitude`` line when
signoff's header sets the amplitude of a run, which a later line would otherwise override.
ca_out is a copy of vcm plus a
sine of 10 kHz in phase with drv, of the parameter amplitude (16.5 mV for 10 fF and 214.5 mV for
130 fF), plus a DC move of 50 mV over 1 us at 220 us, inside the reset half period from 200 to
250 us. reset is a pulse source with its own breakpoints, high while drv is above vcm, with edges of
10 ns centred on each crossing, so the reset opens at 50, 150 and 250 us. 2 pF on amp stands in for
the peak detector's input. The run is 310 us with a largest step of 0.1 us. Copies of the cin and
cfb arrays on a ramp of 1 V/ms, each with its bottom plate into an ammeter, give Cin / Cfb of the
arrays that the run uses, so the same testbench takes the extracted arrays' ratio.

``waspik measure`` reads gain_sine.txt (src/measure.rs). Each capture runs from a fall of reset
through vdd / 2 to the next rise:

- gain_ratio is amp's greatest value in the capture less amp's level at the opening, over ca_out's
  fall from its value at the opening to its least in the capture, against Cin / Cfb of the arrays.
  The capture farthest from 1 is printed.
- gain_offset_mv is |amp's level at the opening - vcm|, the largest over the captures.
- gain_rejection_mv is the change of amp's greatest value from the capture before to the capture
  after each move of ca_out's sample by 25 mV or more, the largest.
- gain_settle_us is held to 1 us by the rows gain_settle. In the reset half period of each move, amp and ca_out
  are each taken against their own waveform one period before, so the sine drops out; it is the
  time from where ca_out's move comes within 1 % of its end until amp stays within 1 % of the move
  of its value 0.1 us before the opening.

amp's level at the opening is not read at the opening itself. The switch's charge settles over
microseconds while amp already rises at up to 65 mV/us, and amp lags ca_out by the loop's time
constant of 0.6 to 0.8 us, so a value read 1 us after the opening would be about 45 mV off at full
scale. The level is fitted instead over the capture from 5 us after the opening to 5 us before the
closing, as amp = level + g x + d x', with x ca_out less its sample and x' its slope, so that the
lag goes into d. tests/measure_gain.rs holds each figure just past its limit on both sides, the
worst capture or move first and last, files without a capture, a fall, a move or a ratio of the
arrays, missing, truncated and garbled files, and a stage 0.5 % short of Cin / Cfb with a 12 mV
offset, a 5 mV kick and a lag of 0.5 us against its hand figures (0.995 read as 0.99500, 12.30 mV
as 12.30 mV).

Results
-------

The figures come from ``signoff sim signoff/gyro_fe.toml gain_sine --corner P --at
temp=-40,27,85 --at amplitude=16.5m,214.5m,271.5m`` for P of tt, ss and ff, on the RC extraction of
the layout of commit 50faa2b, at gmin 1e-15 S. In CI the rows run at tt and 27 C, ss and -40 C,
and ff and 85 C, one row each (gain_ratio, gain_ratio_cold, gain_ratio_hot and likewise), at 16.5
and 214.5 mV, and gain_ratio also at 271.5 mV. The other six points run outside CI with the same
command.

.. list-table:: Extracted figures at 214.5 mV
   :header-rows: 1

   * - point
     - gain_ratio (0.99 to 1.01)
     - gain_offset_mv (at most 30)
     - gain_rejection_mv (at most 0.5)
     - gain_settle_us (at most 1)
   * - tt, -40 C
     - 0.99781
     - 0.766
     - 0.000021
     - 0.233
   * - tt, 27 C
     - 0.99726
     - 0.825
     - 0.0000036
     - 0.322
   * - tt, 85 C
     - 0.99655
     - 0.929
     - 0.000032
     - 0.407
   * - ss, -40 C
     - 0.99776
     - 0.809
     - 0.0000003
     - 0.255
   * - ss, 27 C
     - 0.99722
     - 0.852
     - 0.000030
     - 0.339
   * - ss, 85 C
     - 0.99651
     - 0.942
     - 0.0000091
     - 0.425
   * - ff, -40 C
     - 0.99785
     - 0.709
     - 0.000042
     - 0.211
   * - ff, 27 C
     - 0.99731
     - 0.763
     - 0.000038
     - 0.306
   * - ff, 85 C
     - 0.99661
     - 0.862
     - 0.0000010
     - 0.390

At 16.5 mV gain_ratio reads 0.99636 to 0.99786 over the nine points, gain_offset_mv 0.511 to
0.556, gain_rejection_mv at most 0.000031 and gain_settle_us 0.212 to 0.425. The least gain_ratio,
0.99636 at ss and 85 C and 16.5 mV, leaves 0.64 % to the row's lower limit. The extraction lowers
gain_ratio by about 0.12 % from the schematic (0.99843 at tt and 27 C on the schematic), close to the
0.1 % that the wiring adds to Cfb. The reset settles a 50 mV move in 0.425 us or less, inside the
1 us that the plan asks for, at ss and 85 C as well, where the first sizing's phase margin in reset
was lowest.

**Range.** At 271.5 mV, 26.6 % over full scale, amp's peak reaches 2.953 to 2.956 V (the greatest
value of amp in gain_sine.txt at the nine points), and gain_ratio reads 0.99645 to 0.99782, within
0.007 % of its value at 214.5 mV at each point. The stage is therefore linear up to 2.95 V at 3.3 V.
A Cf unit dropped from ca's array (the planted fault cf_unit_dropped of the front end) gives
ca_out 25 % more swing, 268.1 mV at full scale, so amp shows it as 25 % more gain and not as a
clipped peak.

**Sampled error.** The figures above measure amp against ca_out's fall from its own sample, so
ca_out's phase against the reset does not enter them. amp's peak over ca_out's amplitude goes as
1 + sin(phi - theta0), with phi ca_out's lag behind drv and theta0 the reset's delay after drv's
crossing: 1.745 % of gain per degree, 0.503 % for an opening 80 ns late. ``cargo test --release
--test size_sim gain_stage_sampled_error`` runs the schematic with ideal bias, a sine lagging the
opening by 3 degrees against one in phase, and reads 5.238 % more rise against sin(3 degrees) =
5.234 %. In phase, the rise over ca_out's amplitude is 4.7946 against the sizing's 4.7947 (the stage
gain 4.799 times the capture's tracking factor 0.9991).

Study of ca and the gain stage together
---------------------------------------

benches/studies/ca_gain_step.sh runs ca, the gain stage and the bias cell, each from ``signoff
extract`` of its layout, with the sensor of ca_step and the gain stage's reset from a testbench pulse
at drv's crossings. It starts from uic with rst_n low for 50 us, holds 10 fF to 10 ms, 130 fF to
20 ms and 10 fF again to 30 ms, at ff and 85 C and at ss and -40 C, and prints amp's peak, its level
just before each opening and ca_out's trough in every period. The table gives amp's rise (peak less
the level at the opening) in each level's first five periods against its last, the largest
departure of the rise from the fourth period on, and how far ca_out's trough moved over the level.
The figures come from the script of commit 82ad72b on the layout of commit 50faa2b; each run takes
about 22 minutes on one core.

.. list-table:: amp's rise per period against the level's last period
   :header-rows: 1

   * - point, level
     - last rise
     - periods 1 to 5 (mV)
     - from period 4 on
     - ca_out's trough moved
   * - ff 85 C, 10 fF from reset
     - 78.4 mV
     - -0.22, -0.11, -0.06, -0.05, -0.04
     - 0.09 mV
     - 5.0 mV
   * - ff 85 C, 130 fF
     - 1.0119 V
     - -0.32, -0.25, -0.33, -0.33, -0.26
     - 0.35 mV
     - 7.1 mV
   * - ff 85 C, 10 fF
     - 78.5 mV
     - -0.01, 0.00, 0.00, 0.00, +0.01
     - 0.02 mV
     - 3.4 mV
   * - ss -40 C, 10 fF from reset
     - 78.7 mV
     - -0.70, -0.74, -0.67, -0.58, -0.61
     - 1.60 mV
     - 21.9 mV
   * - ss -40 C, 130 fF
     - 1.0129 V
     - +0.34, +0.40, +0.26, +0.23, +0.34
     - 0.34 mV
     - 8.0 mV
   * - ss -40 C, 10 fF
     - 78.6 mV
     - -0.07, -0.04, -0.01, +0.01, +0.02
     - 0.06 mV
     - 6.1 mV

ca_out's baseline moves by 3.4 to 21.9 mV over each 10 ms level, as its DC element settles after
the release and after each step, and amp's rise moves by at most 1.6 mV, 0.17 % of the 0.96 V full
scale, most of it in the periods after the release at ss and -40 C, where ca_out moves fastest. The
cancellation is that of gain_rejection: a move of ca_out reaches amp only as its change over the
quarter period from the sample to the trough. After the release at ff and 85 C the peak moves by
up to 0.48 mV while the rise moves by 0.09 mV, since amp's level at the opening follows vcm, which
still settles then. In the other levels the peak and the rise move alike.

Open items
----------

- theta0 is 0 in the sizing and gain_sine's edge is ideal. ctrl, which drives the pin reset in the
  front end, opens it 56.0 to 61.3 ns after drv's crossing after extraction (ctrl's page), 0.35 to
  0.39 % less gain by sin(theta0); the sizing does not take that delay yet.
- The front end's rows gain_corners, gain_mc and gain_prediction, which hold the gain from the
  sensor to pout, and the planted fault cf_unit_dropped wait for gyro_fe.
