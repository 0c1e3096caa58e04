Bias (bias)
===========

The bias cell gives every other cell of gyro_fe its reference current, and gives the front end
vcm, its 1.65 V reference, and vcm_dump, a second buffered copy of vcm that takes the charge of the
peak detector's hold capacitors. Every current of the cell is a voltage across res_xhigh_po: the
Vbe of one of the kit's pnp units, which falls with temperature, and the Vbe difference of one unit
against eight, which rises with it. The plan (*Waspik architecture*, sections 2.1 and 2.2) and the
design review (*Design review of the plan*, findings K5 and K7) set what the cell must do.

Design
------

**Reference.** A PTAT core drives equal currents into one pnp unit, on node ``a``, and into eight
units in parallel under R3, on node ``b``. The amplifier A1 holds ``b`` on ``a``, so that one PTAT
unit carries dVbe / R3, with dVbe close to UT ln(8). A1 is a PMOS pair with an NMOS mirror and an
NMOS second stage into two PMOS units wired as a diode on the PTAT gate ``pg``, so that its
balance needs no input offset. The amplifier A2, of two stages with a Miller capacitor, and an NMOS
follower hold node ``c`` on ``a``, so that R1 carries Vbe / R1. The follower's current flows through
a cascoded PMOS diode on the CTAT gate ``cg``. Every PMOS unit of both gates is 2 um by 8 um, and
every copy has a PMOS cascode on the gate ``pcas``, so that all units work at the same Vsd wherever
their drains sit.

The reference is five CTAT units and two PTAT units into an NMOS diode of five units, 5 uA at tt and
27 C. Its effective voltage falls with temperature at about half of the resistor's own coefficient
(tc1 = -2.47e-3 per kelvin), so the current stays inside 0.85 to 1.15 of its typical value both
with the kit's models, in which ngspice holds res_xhigh_po flat, and with a resistor that carries
the coefficient (Special cases). Each output pin takes whole NMOS units of 1 uA of the diode, and
ibias_buffer is sourced by a PMOS mirror.

**vcm.** One CTAT and one PTAT unit flow into Rv, a string of res_xhigh_po. R1 / R3 is chosen so
that this sum is the same at -40 and 85 C, a bandgap of about 1.2 V scaled to 1.65 V by Rv / R1,
so vcm depends on resistor ratios and not on the sheet resistance. The reference node ``vr`` feeds
a low-pass filter of Rf, 18.2 MOhm of res_xhigh_po, and a bank of twelve MIM squares, 21.8 pF,
with its corner at 400 Hz. A unity-gain buffer of an NMOS pair and a PMOS mirror copies the
filtered node ``vf`` to vcm, with 0.8 pF of MIM on it.

The filter is there for ca's noise. The reference's own noise reaches vr about fifteen times over,
because dVbe is 54 mV of a PTAT part near 0.8 V, and it is mostly the flicker and thermal noise of
A1's pair and mirror and of Q1. ca's input follows vcm, so vcm's noise appears at ca's output with
ca's noise gain. Without the filter vcm carried 566 uV rms from 1 to 100 kHz at tt and 27 C (a
.noise run of the schematic with ca beside it), and ca_noise read 897 to 1034 uV rms at the nine
points against 300 uV rms allowed (``signoff sim signoff/gyro_fe.toml ca_noise`` on the extraction
of commit 5c414ac, with ca's testbenches taking the bias cell). Rf carries no DC current, because it ends on
a gate, so vf equals vr.

The filter's time constant of about 0.4 ms is longer than the front end may wait after its
reset. With the filter alone, vcm would start to rise only when the reference starts, 25 to 45 us
into the supply ramp, and by the time constant it would still be more than a volt low when the
reset ends at 50 us. A PMOS switch FS therefore joins vf to vcm_dump while rst_n is low, so that
vcm_dump's buffer, whose leg is a copy of vr's and has no filter, charges the bank while the front
end is held in reset. When rst_n rises the switch opens with vf and vcm_dump within a few
millivolts of each other, and vf then moves to vr's level with the filter's time constant
(Special cases). A first draft joined vf to vr instead, and vr's leg of 1.4 uA could not charge
the bank in time: vcm was 4.7 mV above ground at 50 us in a schematic run at tt and 27 C.

**vcm_dump.** vcm_dump has a leg of its own into Rw, equal to Rv, a tail diode of its own and a
buffer with a four-unit tail, so that the swing of a dump reaches no node of vcm or of the
reference. 0.8 pF of MIM holds vcm_dump, and 0.8 pF each decouples the cascode bias and the
buffer's tail diode.

**Start-up.** Four long PMOS in series with their gates on vss add a fraction of a microamp to A1's
tail. At zero core current A1 is therefore biased and balanced, its second stage conducts, and the
PTAT gate comes down: the cell cannot rest at zero current. At the operating point this current is
a tenth of the tail and moves A1's input by microvolts. The cascode bias takes a copy of A1's second
stage, so it exists as soon as A1 does.

The schematic is netlist/bias.spice, which ``waspik net`` writes from sizing/gyro_10k.toml, and the
layout script is layout/bias.tcl.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - vcm
     - analog out
     - 1.65 V for ca, the gain stage and the comparator
   * - vcm_dump
     - analog out
     - a buffered copy of vcm into which the peak detector empties C1 and C3
   * - ibias_ca
     - bias
     - 5 uA drawn out of ca's PMOS diode, five units
   * - ibias_gain
     - bias
     - 2 uA drawn out of the gain stage's PMOS diode, whose one unit is its amplifier's tail
   * - ibias_buffer
     - bias
     - 2 uA sourced into the output buffer's NMOS diode, its 1.257 uA tail in whole units
   * - ibias_pdet
     - bias
     - 2 uA drawn out of the peak detector's diode, the sizing's figure until that cell is sized
   * - ibias_ctrl
     - bias
     - 2 uA drawn out of the comparator's diode, the sizing's figure until that cell is sized
   * - rst_n
     - digital in
     - the front end's reset, low to charge vcm's filter from vcm_dump
   * - vdd, vss
     - supply
     - 3.3 V and ground; vss also ties the substrate and the pnp collectors

.. list-table:: Devices
   :header-rows: 1

   * - devices
     - function
     - size
   * - Q1, Q2A to Q2H
     - pnp_05v5_W3p40L3p40, one on a and eight on e2
     - 3.4 um by 3.4 um of emitter
   * - R3_1, R3_2; R1_1 to R1_15; RV_1 to RV_20; RW_1 to RW_20
     - res_xhigh_po of 0.69 um: R3 86.8 kOhm, R1 891 kOhm, Rv and Rw 1.20 MOhm
     - segments of 13.76, 18.83 and 19.02 um
   * - RF_1 to RF_97
     - res_xhigh_po of 0.69 um: Rf, 18.2 MOhm, vcm's filter
     - segments of 59.6 um
   * - PA, PB, PT1 to PT7, PD1, PD2, PRP1, PRP2, PVP, PWP, PNP
     - PTAT units on pg: the core, A1's tail and diode load, A2's tail and second-stage load, the
       reference, the vcm, vcm_dump and tail-diode legs
     - 2 um by 8 um
   * - CD, PRC1 to PRC5, PVC, PWC, PNC
     - CTAT units on cg: the cascoded diode, the reference and the three legs
     - 2 um by 8 um
   * - BD, BO1, BO2
     - ibias_buffer's PMOS mirror
     - 2 um by 8 um
   * - KA to KNP
     - the 16 cascodes, gates on pcas
     - 4 um by 1 um
   * - A1A1, A1A2, A1B1, A1B2, A2A1, A2A2, A2B1, A2B2
     - the pairs of A1 and A2, two devices a side
     - 4 um by 8 um
   * - M1A, M1B, M6, NC, M2A, M2B, M2C
     - the amplifiers' mirrors and second stages, and the cascode bias's sink
     - 2 um by 8 um
   * - ND1 to ND5, OA1 to OC2, OB, VT1, VT2, DD, DT1 to DT4
     - NMOS units: the reference diode, the outputs, the buffers' tails
     - 2 um by 8 um
   * - F; PC; W1 to W4
     - A2's follower; the cascode bias diode; the start-up's keepers
     - 2 by 2 um; 0.42 by 12 um; 0.42 by 20 um
   * - VA, VB, VLA, VLB; DA, DB, DLA, DLB
     - the vcm buffer and the vcm_dump buffer
     - pairs 8 by 2 um and 20 by 2 um, mirrors 4 by 4 um and 10 by 4 um
   * - C1; C2A, C2B; C3 to C6
     - A1's compensation; A2's Miller capacitor; decoupling of ndd, vcm_dump, pcas and vcm
     - MIM squares of 30, 30 and 20 um
   * - CF1 to CF12
     - vcm's filter capacitor on vf, 21.8 pF
     - MIM squares of 30 um
   * - FS
     - the switch from vcm_dump to vf, gate on rst_n
     - 4 um by 0.5 um

Sizing
------

``waspik size`` sizes the cell by the law I = 5 Vbe / R1 + 2 dVbe / R3 (see the sizing page). One
ngspice run of a pnp unit and of eight units at a PTAT emitter current gives Vbe and dVbe at -40, 27
and 85 C, because the device tables hold no bipolar device. The kit's dVbe is 54.43 mV at 27 C,
1.2 % above UT ln(8), since the recombination base current lowers the gain of the less dense
units; the sizing's first draft took UT ln(8), and vcm then rose by 8 mV from -40 to 85 C in the
schematic. R1 / R3 flattens one CTAT plus one PTAT unit between -40 and 85 C, R3 gives the 5 uA
reference, and Rv centres vcm between its least and greatest. The law predicts 4.999 uA for ca's pin
at tt and 27 C, and ngspice on the generated netlist gives 5.050 uA, 1.0 % apart; the cell's
supply current is predicted at 28.53 uA against 28.82 uA, and vcm at 1.651 V against 1.653 V
(``tests/size_sim.rs``). The filter's corner is 1 / (2 pi Rf C) with Rf as drawn and C of the
twelve squares at 2 fF/um2, 400.0 Hz; an AC run of Rf's segments and the bank lifted out of the
generated netlist puts the corner at 397.9 Hz (the same test file). Over temperature the law gives 4.621 to 5.405 uA, and the sizing's
supply prediction takes every cell's current at 5.405 / 4.999 of its typical value: 123.6 uA
against the 300 uA row.

Layout
------

layout/bias.tcl draws the MOS devices in rows with the procedures of layout/rows.tcl, and the pnp
units, the resistor arrays and the MIM capacitors with the PDK's generators, all joined to a channel
of met1 tracks on the left. From the bottom, the rows are the PTAT units with the core pair PA, PB
in the middle, the CTAT units about the cascoded diode, the cascodes, A1's and A2's pairs each in
the order A B B A, the keepers and the buffers' mirrors, the NMOS units of the reference diode and
outputs, the amplifiers' NMOS devices and tails, and the follower and the buffers' pairs. Every row
has a dummy at each end, and every row sits in its own p+ substrate ring, with an n-tap ring on vdd
for the PMOS rows. The nine pnp units stand three by three with Q1 in the middle, at a pitch of
7.2 um, and the eight outer emitters join on a met2 frame that is open at one corner. A p+ ring
surrounds them, and each unit's collector ring joins its neighbours on li and the vss track on met1.
The resistors stand in arrays of 0.69 um segments at a pitch of 1.17 um, in series by met1 bridges
between alternate ends, with a dummy on vss at each end of each array and R1 between Rv and Rw, all
in one p+ ring. Rf stands beside them in the same ring, with segments three times as long, so that
the row stays as wide as the cell; its ends reach vr's bus above the arrays and a bus of vf's
below. A2's Miller capacitor is two squares of 30 um, the largest that the PDK's generator
draws. vcm's filter bank stands above the capacitor row, six columns by two rows of 30 um squares
that the generator joins column by column; each column's top plates reach vf's met4 bus above it
and its bottom plates a met3 bus on vss below it.

The nets of vcm_dump's buffer (vcm_dump, dd, dt, ndd, vw) have their tracks at the left of the
channel, behind vss, and vcm and its reference (vcm, vr, vd, vt) theirs at the right, behind vdd;
in each row their buses are ordered the same way, and vcm's and vcm_dump's capacitors stand at the
two ends of the capacitor row. In the first extracted layout the tracks of vcm and vcm_dump stood
side by side, 15.8 fF apart against 8.6 fF from vcm to vss, and a dump moved vcm by 245 mV and took
up to 5.06 us to recover at ss and 85 C. vf's track stands between vd and vr, on the side of vcm.
rst_n's bus in the row of the keepers sits next to the row's ring and vss's bus. On the row's top
bus, next to the following row's pbuf bus, its edge moved ibias_buffer by 16 % for 0.15 us when
rst_n rose.

The cell measures 106297 um2, 28706 um2 more than before vcm's filter, its switch and rst_n.

The cell is extracted with capacitance only (``parasitics = "c"``). Magic's resistance extraction
leaves the substrate collector of two of the nine pnp units on a node of its own with no resistor
to vss, and signoff refuses the changed circuit. The cell's currents are microamps, so wiring
resistance is not expected to move its figures; no run checks this.

Results
-------

The figures below come from ``signoff sim signoff/gyro_fe.toml BENCH --corner P --at temp=-40,27,85``
at tt, ss and ff, on the capacitance extraction of commit 0b096b7, at gmin 1e-15 S. bias_op and
bias_start ramp vdd from 0 V in 10 us with no DC operating point and hold rst_n low until 50 us, so
their figures also follow a start-up; bias_op's figures are taken 3 ms after the ramp began.
bias_dump starts from the DC operating point with rst_n high. In CI the rows run at tt and 27 C, ss and
-40 C, and ff and 85 C, one row each (bias_current, bias_current_cold, bias_current_hot and
likewise).

.. list-table:: Rows
   :header-rows: 1

   * - row
     - figure
     - limit
     - least
     - greatest
     - worst point
   * - bias_current
     - bias_op.current_ratio, the ratio farthest from 1 over the five pins
     - 0.85 to 1.15 of the tt 27 C value
     - 0.9262
     - 1.0817
     - ss, 85 C and ff, -40 C
   * - vcm
     - bias_op.vcm_error_mv
     - 10 mV or less
     - 0.023
     - 3.360
     - ss, 27 C
   * - vcm_dump
     - bias_op.dump_offset_mv
     - 5 mV or less
     - 0.012
     - 0.068
     - ss, 85 C
   * - vcm_dump_recovery
     - bias_dump.recovery_us, the slower of the two dumps
     - 5 us or less
     - 1.988
     - 2.089
     - ss, 85 C

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - least
     - greatest
     - note
   * - bias_op.supply_ua
     - 27.95
     - 29.54
     - the cell's own vdd current, with ibias_buffer's 2 uA; the plan's budget is 35 uA
   * - bias_dump.kick_mv
     - 1.42
     - 1.47
     - the largest move of vcm during and after the dumps, ff and -40 C the worst
   * - bias_start.start_us, at -40 and 85 C
     - 32.48
     - 45.63
     - from the start of the ramp until every output stays within 1 % of its final value,
       ss and -40 C the slowest

bias_op's post-step (benches/bias_op.sh) runs the same testbench on the same cells with the kit's
tt section at 27 C, and ``waspik measure --typical`` takes each pin against that run. bias_dump
joins 6 pF charged to 1.65 V plus 1.04 V to vcm_dump through a testbench switch at 10 us, and 6 pF
at 1.65 V minus 1.04 V at 30 us, 6.24 pC each. ``waspik measure`` takes vcm_dump's level over the
microsecond before each dump and the last time that it is more than 1 mV from it. In the runs of
0b096b7 above the dumps came at 60 and 80 us; the earlier dumps give the same recovery and kick at
tt and -40, 27 and 85 C to the last printed digit, in a third of the run time.

.. list-table:: Run times
   :header-rows: 1

   * - run, tt and 27 C, one run alone on one core, extraction of ac16368
     - time
   * - bias_op, the testbench alone; the post-step runs it once more at tt and 27 C
     - 5.8 s
   * - bias_dump, dumps at 60 and 80 us
     - 19.7 s
   * - bias_dump, dumps at 10 and 30 us
     - 8.8 s

The measurements are in src/measure.rs with cases in ``tests/measure_bias.rs``: each figure just
past its limit on both sides, the worst dump and the worst pin first and last, dead, short,
unreturned and dumpless waveforms, and files with a missing or renamed column, a truncated row and
a garbled value, which must fail. The recovery of an exponential, tau ln(1.04 V / 1 mV), and the
start of one, 10 us + tau ln(100), are compared with the hand figures, and 5.4 uA against 5 uA
gives the ratio 1.08.

Special cases
-------------

**The resistor's temperature coefficient.** ngspice drops the temperature coefficient of the kit's
res_xhigh_po (design review, K5). The study benches/studies/bias_tc.sh runs the cell at the nine
points twice, with the kit's resistor and with every segment replaced by a plain resistor of the
same value at 25 C that carries tc1 = -2.47e-3 and tc2 = 2.7e-6. It ran once, outside CI, on the
schematic of commit fd23985 (``benches/studies/bias_tc.sh``, 51 s). Each ratio is against the same
variant at tt and 27 C.

.. list-table:: ca's pin with the kit's resistor and with the stand-in
   :header-rows: 1

   * - point
     - kit, uA
     - kit, ratio
     - stand-in, uA
     - stand-in, ratio
     - vcm, kit
     - vcm, stand-in
   * - tt, -40 C
     - 5.459
     - 1.0809
     - 4.643
     - 0.9148
     - 1649.6 mV
     - 1645.8 mV
   * - tt, 27 C
     - 5.050
     - 1.0000
     - 5.075
     - 1.0000
     - 1653.1 mV
     - 1653.5 mV
   * - tt, 85 C
     - 4.679
     - 0.9265
     - 5.459
     - 1.0758
     - 1651.8 mV
     - 1658.5 mV
   * - ss, -40 C
     - 5.459
     - 1.0810
     - 4.643
     - 0.9149
     - 1650.0 mV
     - 1646.2 mV
   * - ss, 85 C
     - 4.679
     - 0.9265
     - 5.459
     - 1.0756
     - 1652.1 mV
     - 1658.4 mV
   * - ff, -40 C
     - 5.458
     - 1.0807
     - 4.642
     - 0.9147
     - 1649.1 mV
     - 1645.4 mV
   * - ff, 85 C
     - 4.679
     - 0.9265
     - 5.460
     - 1.0758
     - 1651.5 mV
     - 1658.4 mV

The current stays inside 0.85 to 1.15 in both: 0.926 to 1.081 with the kit's models and 0.915 to
1.076 with the coefficient restored. A flat voltage would have given 0.849 to 1.155 on silicon. vcm
moves by 13 mV over temperature with the stand-in, because its heads take the body's coefficient
where the kit's heads have one of their own; with the kit's models it moves by 4 mV.

**Mismatch.** No mismatch run is made. A1's input offset reaches vcm about fifteen times, because
dVbe is 54 mV of a PTAT part near 0.8 V, so a random offset of 0.5 mV at A1's input would move vcm by about 8 mV, an estimate from that
factor and not from a run; the mirrors' unit mismatch adds to it. vcm's
10 mV is met by the systematic figures above, not by a trimmed design.

**Power-up.** In bias_op's runs above, vcm is within 4.1 mV of its final level when rst_n rises at
50 us, at each of the nine points, and moves by at most 4.2 mV after it (ss and 85 C) as vf leaves
vcm_dump's level for vr's. 500 us after the release, five carrier periods, it is within 1.4 mV of
its final level. The rest settles with the filter's time constant of 0.45 ms (tt and 27 C, from
the same waveform). At ss and -40 C the reference starts late in the reset at 3.0 V, and at 3.3 V
with the MIM and poly at their high corner, so vcm is still low when rst_n rises and the front end's
start-up fails there (``waspik:study:crossings``).

**Resistance extraction.** The cell's rows are signed off on a capacitance extraction (Layout).

Open items
----------

A dump moves vcm by 1.42 to 1.47 mV through the extracted wiring, against 7.6 to 11.1 mV before
vcm's filter, and the comparator of ctrl is to tolerate it. vcm's last millivolt after the reset
(Special cases) is for the start-up row of gyro_fe (fe_start) to allow for. No mismatch run is made
(Special cases).
