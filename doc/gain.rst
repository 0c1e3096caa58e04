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

This page covers the schematic. The layout, its extraction and the rows after extraction are not
done, and ``signoff run`` fails the cell's rows until they are (Open items).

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

``cargo test --release --test size_sim gain_stage_amplifier`` runs the sized amplifier open in loop
with ideal bias currents, an ideal 47.3 kOhm and Cc, and 6.53 pF on its output (2 pF and Cin), at tt
and 27 C. At commit e193d29 it gives a DC gain of 56,117 (3.4 % from the prediction), a unity-gain
frequency of 1.588 MHz (12.7 % from it) and 99.9 degrees of phase margin. The law leaves out the
pole of RZ with the second stage's gate capacitance, which is why it reads a little high.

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

.. list-table:: Extracted figures at tt and 27 C
   :header-rows: 1

   * - amplitude
     - gain_ratio (0.99 to 1.01)
     - gain_offset_mv (at most 30)
     - gain_rejection_mv (at most 0.5)
     - gain_settle_us
   * - 214.5 mV
     - 0.99726
     - 0.825
     - 0
     - 0.322
   * - 16.5 mV
     - 0.99728
     - 0.525
     - 0
     - 0.322

``signoff sim signoff/gyro_fe.toml gain_sine --corner tt --at temp=27 --at amplitude=16.5m,214.5m``
on commit 7152533 stops in ngspice with "unknown subckt" at the testbench's copy of cin. The
bench's cell list in signoff/gyro_fe.toml names gain and bias, and the extracted gain is flat, so
no netlist of cin or cfb reaches the testbench. The figures above come from that command's run
folders, with the extracted cin and cfb of the pex check appended to the netlist that the bench
includes, and benches/starting_values.sh and waspik measure run there as the bench's command runs
them. Both points of the command ran at 214.5 mV, because the testbench's own
``.param amplitude = 214.5m`` follows signoff's header and takes its place. The 16.5 mV row comes
from the same run.sp with that line set to 16.5m and run in ngspice. amp's greatest value is the
same to the nanovolt in the three captures, so gain_rejection_mv reads 0. ``signoff sim`` with
``--schematic`` at tt and 27 C gives 0.99842, 0.851 mV and 0.0005 mV, so the extraction lowers
gain_ratio by 0.12 %, about the 0.1 % that the wiring adds to Cfb.

Testbench
---------

benches/gain_sine.sp places the bias cell beside the gain stage as the ca testbenches do, with the
same starting values for the operating point of the bias cell, without which the first gmin
stepping ran a node of the bias cell out of range at ff and -40 C. ca_out is a copy of vcm plus a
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
- gain_settle_us is printed and gates no row. In the reset half period of each move, amp and ca_out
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

The figures come from ``signoff sim signoff/gyro_fe.toml gain_sine --corner P --schematic --at
temp=T --at amplitude=16.5m,214.5m`` on the schematic of commit e193d29, at gmin 1e-15 S, each
corner's two amplitudes in one line. In CI the rows run at tt and 27 C, ss and -40 C, and ff and
85 C, one row each (gain_ratio, gain_ratio_cold, gain_ratio_hot and likewise), at both amplitudes.

.. list-table:: Schematic figures
   :header-rows: 1

   * - point
     - gain_ratio (0.99 to 1.01)
     - gain_offset_mv (at most 30)
     - gain_rejection_mv (at most 0.5)
     - gain_settle_us
   * - tt, 27 C
     - 0.99843, 0.99845
     - 0.848, 0.601
     - 0.0029, 0.0025
     - 0.296, 0.296
   * - ss, -40 C
     - 0.99889, 0.99882
     - 0.843, 0.630
     - 0.00025, 0.00004
     - 0.232, 0.232
   * - ff, 85 C
     - 0.99785, 0.99788
     - 0.875, 0.597
     - 0.00032, 0.000005
     - 0.355, 0.355

Each cell gives the figure at 214.5 mV, then at 16.5 mV. Every row holds on the schematic with a
margin of at least 0.78 % of gain, 29 mV of offset and 0.49 mV of rejection. The reset settles a
50 mV move to 1 % in 0.36 us or less, inside the 1 us that the plan asks for.

At ss and 85 C, where the first sizing's phase margin in reset was lowest, the same command outside
CI gives gain_ratio 0.99779 and 0.99767, gain_offset_mv 0.929 and 0.578, gain_rejection_mv 0.00012
and 0.00001, and gain_settle_us 0.392 at both amplitudes.

**Range.** At 271.5 mV, 26.6 % over full scale, amp's peak reaches 2.95 V (2.953 V at ff and 85 C
in gain_sine.txt), and gain_ratio reads 0.99839 at tt and 27 C, 0.99887 at ss and -40 C and
0.99778 at ff and 85 C (the same command with ``--at amplitude=271.5m``), within 0.007 % of its
value at 214.5 mV at each point, so the stage is linear up to 2.95 V at 3.3 V. At 268.1 mV,
25 % over, it reads 0.99840, 0.99887 and 0.99779.

Open items
----------

- The rows after extraction do not run under ``signoff run``, because gain_sine's cell list lacks
  cin and cfb, and its amplitude parameter does not reach the testbench (Layout). The extracted
  cell has run at tt and 27 C only.
- The rows at all nine points outside CI are not run; the points above are the three of CI.
- The sizing does not yet predict the stage's gain with the sampled error sin(phi - theta0) of
  ca's phase, and the predicted gain has no comparison with a gain_sine run.
- The planted fault cf_unit_dropped, the study of ca and the gain stage together, the records of
  K1 to K4 on the design review page, and the correction on the charge amplifier page of why ca's
  amplitude-dependent offset is harmless are not done.
