Control (ctrl)
==============

ctrl makes every timing signal of the front end from drv, the drive reference. A comparator squares
drv against vcm, and its own edge drives the gain stage's reset. A non-overlap generator turns the
comparator's output into the capture phase clk and the share phase, a divide-by-two gives dclk
and dclk_b, and the two gates of Table 2 of *Design of the Detection Circuitry for the
Characteristics of Micromachined Vibrating Gyroscope* (section 2.2, Figs. 4 to 7) make P1 and P2
with their complements for the peak detector's transmission gates. The plan (*Waspik
architecture*, sections 2.1 and 2.2) and the design review (*Design review of the plan*, findings
R1, R2, S5, G2 and K3) set what the cell must do.

The cell has its schematic, netlist/ctrl.spice, which ``waspik net`` writes with the generator
ctrl::subckt, its Magic layout, clean in DRC, LVS and PEX under signoff, and its testbench. Its rows
hold after extraction at the nine points of process and temperature (Results).

Design
------

**Comparator.** A two-stage comparator without a clock. The bias cell's ibias_ctrl draws 2 uA out
of the PMOS diode MB, as the gain stage takes its bias. Four copies of MB at twice its width feed
the tail, 16 uA, and two the second stage, 8 uA. The input pair is PMOS, two devices a side in the order M1A,
M2A, M2B, M1B for a common centroid, in its own well tied to the tail, with drv on M1 and vcm on
M2. An NMOS mirror loads it, and the second stage MS is one device of the load's size, so that it
carries the load's 8 uA when drv sits on vcm and the comparator has no systematic offset. The
first drawing, with half these currents, opened the gain stage's reset 82.6 ns after drv's
crossing on its extraction at tt and 27 C, over the 80 ns of reset_delay, because the wiring on
the high-impedance nodes d2 and decision slowed both stages. A schematic with that wiring added
as capacitors gave 67 ns at the old currents and 47 ns at twice them, and the extraction of the
drawn cell gives 59 ns (Results). The
output ``decision`` is high while drv is below vcm. The comparator takes vcm and never vcm_dump,
whose dumps it must not see (finding S5).

**Hysteresis.** Without it, the first version toggled three times at a crossing of the slow
triangle, within a microvolt of vcm. At that overdrive the second stage moves so slowly that the
first inverter's kick on ``decision`` crosses the threshold back. A long PMOS copy of MB, MH of
0.42 um by 20 um, gives about 21 nA by its W/L, and two switches steer it into d2 while drv is
above vcm and into d1 while it is below, so that the present decision holds until drv has passed
vcm by the current over the pair's gm. The trip point then lies 0.7 to 0.8 mV past vcm each way,
and each slow crossing gives one edge.

**Gain stage's reset.** Three inverters after ``decision`` give ``above``, ``below`` and gain_reset,
which is high while drv is above vcm. The gain stage joins rst_n inside, so gain_reset carries the
comparator alone. Its falling edge, which opens the reset, comes from the comparator's own edge and
not through the non-overlap generator (finding G2), and the last inverter is twice the width of
the others to drive the gain stage's input and the wiring.

**Non-overlap generator.** Two NOR gates, NC for clk and NS for share, each wait for the delayed
copy of the other phase to fall. Each delay is two delay elements in series. A delay element is an
inverter whose pull-up runs through a PMOS copy of MB into a MIM square of 8 um, 132.8 fF, and an
inverter after it restores the edge. The output therefore falls about C x Vm / I = 132.8 fF x
1.5 V / 2 uA = 100 ns after its input, and rises at once. The dead time is two such delays and a
few gate delays, 204 ns at tt and 27 C on the schematic of commit a4c5493 and 298.6 ns after
extraction (Results), and it follows the bias current and the MIM's capacitance, not the
transistors' speed, so that it does not shrink at ff. clk and share reach their pins through two
inverters each.

**Divide-by-two.** An edge-triggered flip-flop of six NAND gates, with D on its own Q_b and a
clear on rst_n. Its clock, ``toggle``, is the middle tap of share's delay after three inverters,
so it rises about 100 ns after share falls and 100 ns before clk rises, and dclk changes only while
both phases are low. rst_n low holds dclk low, and the clear also holds the flip-flop if rst_n
rises while its clock is high, so that the first capture phase after a release is state A. Only a
release in the 100 ns between the rise of the flip-flop's clock and the rise of clk starts at C.

**Gates of Table 2.** P1 = share AND dclk and P2 = share AND dclk_b, each a NAND that gives the
complement p1_b or p2_b and an inverter that gives the pulse, as in Table 2, where the inputs
(clk, D_clk) give P1_bar and P1. The source gates its pulses with its clock directly. Here the
share phase takes that place, because P1 made from clk would overlap clk by a gate delay
(finding R2).

**Pulse table.** Every gate above, the inverters of the comparator's output, the NOR gates, the
delay elements, the buffers, the flip-flop's gates and the gates of Table 2, is one row of
``ctrl::GATES`` in src/ctrl.rs, which gives the instance, its kind, its inputs in order, its
output and the sizes of its devices. ``waspik net`` writes the gates' part of netlist/ctrl.spice from it and the
gate list build/net/ctrl_gates.txt, which layout/ctrl.tcl will read (see the netlister's page).
The planted fault dclk_swapped will exchange dclk and dclk_b in the rows P1N and P2N.

.. list-table:: States after rst_n rises (the plan's section 2.1, Fig. 7 of the source)
   :header-rows: 1

   * - state
     - clk
     - share
     - dclk
     - P1
     - P2
     - made by
   * - A
     - high
     - low
     - high
     - low
     - low
     - NC and BC1, BC2 while drv is below vcm; C1 captures
   * - B
     - low
     - high
     - high
     - high
     - low
     - NS, BS1, BS2 and P1N, P1I while drv is above vcm; C3 empties, C1 joins C2
   * - C
     - high
     - low
     - low
     - low
     - low
     - NC, BC1, BC2 after the flip-flop's toggle in the dead time; C3 captures
   * - D
     - low
     - high
     - low
     - low
     - high
     - NS, BS1, BS2 and P2N, P2I; C1 empties, C3 joins C2

Between each two states clk, P1 and P2 are all low for the dead time. The flip-flop toggles in the
dead time before A and before C.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - drv
     - analog in
     - the drive reference, 10 kHz, 1 V amplitude on 1.65 V
   * - vcm
     - analog in
     - 1.65 V from the bias cell, the comparator's reference
   * - ibias
     - analog in
     - the bias cell's ibias_ctrl, which draws 2 uA out of the PMOS diode MB
   * - rst_n
     - digital in
     - low holds dclk low and clears the flip-flop
   * - clk
     - digital out
     - the capture phase, high while drv is below vcm, less the dead time
   * - share
     - digital out
     - the share phase, high while drv is above vcm, less the dead time
   * - dclk, dclk_b
     - digital out
     - the divide-by-two, toggled once a period while both phases are low
   * - p1, p1_b
     - digital out
     - share AND dclk and its complement
   * - p2, p2_b
     - digital out
     - share AND dclk_b and its complement
   * - gain_reset
     - digital out
     - high while drv is above vcm, straight from the comparator; the gain stage's pin reset
   * - vdd, vss
     - supply
     - 3.3 V and ground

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
   * - MT1 to MT4
     - pfet_g5v0d10v5
     - 8 / 2
     - 4
     - tail, 16 uA
   * - M1A, M2A, M2B, M1B
     - pfet_g5v0d10v5
     - 4 / 1
     - 4
     - input pair in common centroid, drv on M1A and M1B and vcm on M2A and M2B
   * - MN1, MN2
     - nfet_g5v0d10v5
     - 2 / 1
     - 2
     - mirror load
   * - MS
     - nfet_g5v0d10v5
     - 2 / 1
     - 1
     - second stage
   * - MP1, MP2
     - pfet_g5v0d10v5
     - 8 / 2
     - 2
     - second stage's source, 8 uA
   * - MH
     - pfet_g5v0d10v5
     - 0.42 / 20
     - 1
     - hysteresis current, about 21 nA
   * - MHA, MHB
     - pfet_g5v0d10v5
     - 0.42 / 0.5
     - 2
     - hysteresis switches into d1 and d2
   * - gates of the pulse table
     - nfet and pfet_g5v0d10v5
     - 1 / 0.5 and 2 / 0.5
     - 28 gates, 84 devices
     - inverters, NAND and NOR gates; IR's devices are 2 / 0.5 and 4 / 0.5
   * - DS1, DS2, DC1, DC2, each PS, P, N and C
     - pfet_g5v0d10v5, nfet_g5v0d10v5, cap_mim_m3_1
     - PS 4 / 2, P 2 / 0.5, N 1 / 0.5, C 8 x 8
     - 4 elements, 16 devices
     - delay elements of the non-overlap generator

Layout
------

layout/ctrl.tcl draws the cell with layout/rows.tcl and takes every size from build/net/ctrl.spice
and the gate list build/net/ctrl_gates.txt, so a change of the pulse table changes the drawing as
well as the netlist. A channel of met1 tracks on the left joins the rows. layout/gates.tcl reads
the gate list. The gate IA, which takes decision, stands beside the second stage, and the other
gates fill groups of at most eight NMOS in table order. Each group is a PMOS row below an NMOS row,
and the first group lies next to the comparator. Series stacks are joined by met1 across the gap
between devices. The delay elements' four MIM squares lie in a band just below the lowest group
that holds one, with their top buses 2.4 um apart: when 8.6 fF joined clk_slow1 and share_slow2,
clk_slow1's fall kicked share_slow2 back across its inverter's threshold and clk glitched.

Above the gates come the comparator's PMOS row (IAP, MP1, MP2, MHB, MHA, then MT1, MT2, MB, MT3 and
MT4 between dummies, and MH), its NMOS row (IAN, MS, and MN1 and MN2 between dummies), and at the top
the pair in the order dummy, M1A, M2A, M2B, M1B, dummy. The pair sits in an n-well tied to tail with
an n-tap ring and a p+ ring on vss, and nothing lies above drv and vcm. d2 and decision run on met3
and met4 straps instead of buses and tracks, which took their wiring from 18 and 19 fF to 8.2 and
6.1 fF. ``waspik layout-check ctrl`` finds the pair in the order D A B B A D with the guard ring
closed and no centroid error.

``signoff run signoff/gyro_fe.toml --only drc,lvs,pex -j 3`` on commit a43c3cb passes every item:
DRC finds no violation, LVS matches 117 devices and 15 ports against netlist/ctrl.spice, and the RC
extraction holds 1240 fF and 3974 resistors of wiring. ctrl.area_um2 is 32042 um2; the wider
tail and source devices of the faster comparator added 407 um2 to the first drawing's 31635 um2.

Testbench
---------

benches/ctrl.sp gives ctrl vcm at 1.65 V and the bias cell's 2 uA as testbench sources. With the
bias cell itself beside ctrl a run took 291 s at tt and 27 C on the schematic against 25 s with the
sources, since every nanosecond step of the logic's edges also solves the bias cell's resistor
models. The front end's testbenches run ctrl with the bias cell. The testbench runs through
benches/starting_values.sh, which solves ctrl alone first (benches/starting/ctrl.sp, drv 10 mV above
vcm) and starts the testbench's operating point from their node voltages. drv is a copy of vcm plus a sine of 1 V at 10 kHz, as
gain_sine makes ca_out, rst_n is low until 20 us, and 50 fF loads each output. ctrl's supply
current runs through a 0 V source. The first run is ten periods, 1.02 ms, and writes ctrl.txt.
The second, in the same deck after ``alterparam slow = 1`` and ``reset``, takes the sine away and
gives drv a triangle of 20 mV about vcm, down to vcm - 20 mV at 200 us and back by 400 us,
0.2 mV/us, and writes ctrl_trip.txt.

``waspik measure`` reads the two files (the measured figures of the check page):

- table_ok and gap_ns, the locked rows control_table and nonoverlap, from ctrl.txt.
- reset_delay_ns, from each falling crossing of drv through vcm after rst_n rises to the fall of
  gain_reset through vdd/2, the latest of the ten.
- period_supply_ua, the mean current into ctrl over the whole periods after rst_n rises.
- trip_error_mv, \|drv - vcm\| where gain_reset toggles on the triangle, the larger of the two
  directions, which is the offset plus half the hysteresis.
- chatter_edges, the edges of gain_reset at each crossing of the triangle, the count farthest
  from 1.

tests/measure_ctrl.rs holds each figure just past its limit (79.9 and 80.1 ns, 4.99 and 5.01 mV,
24.99 and 25.01 uA), the worst crossing first and last, chatter of three and five edges at either
crossing and crossings without an edge, files without a release, a crossing or an edge, missing,
truncated and garbled files, and a waveform with an opening 50 ns after each crossing, trip points
at -2.5 and +1.5 mV and 12 uA of current against those hand figures.

The deck sets ``.option method=gear trtol=1 chgtol=1e-17``. ngspice's default charge tolerance
of 1e-14 C is more than a full swing of a flip-flop node of a few femtofarads, so the
truncation-error control let one time step span the flip-flop's inner edges, and dclk toggled
twice or at the wrong moment. In runs of the schematic with ideal bias over 420 us, where 4 edges
of dclk are right, the default options gave 17 at tt and 27 C, and a tolerance of 1e-17 C with
trapezoidal integration still gave 6 at ss and -40 C and at ff and 85 C. With gear integration as
well, the runs gave 4 at tt 27 C, ss -40 C, ss 85 C, ff -40 C and ff 85 C, and so did the
flip-flop alone with a time step of at most 1 ns. With these options, halving the largest step from 0.1 us
to 0.05 us at tt and 27 C on the schematic moved gap_ns by 0.0001 ns, reset_delay_ns by 0.001 ns and
trip_error_mv by 0.00005 mV (the testbench of commit 430dd26).

Results
-------

The figures come from ``signoff sim signoff/gyro_fe.toml ctrl --corner P --at temp=-40,27,85`` for
P of tt, ss and ff on the capacitance extraction of commit a43c3cb's layout, at gmin 1e-15 S, as
CI runs them. In CI every row runs at all nine points, since the locked rows control_table and
nonoverlap take ctrl's testbench there and the project's rows reset_delay, trip_error,
trip_chatter and ctrl_supply read the same runs.

.. list-table:: Extracted figures
   :header-rows: 1

   * - point
     - table_ok (1)
     - gap_ns (at least 100)
     - reset_delay_ns (at most 80)
     - trip_error_mv (at most 5)
     - chatter_edges (1)
     - period_supply_ua (at most 25)
   * - tt, -40 C
     - 1
     - 295.0
     - 57.0
     - 0.55
     - 1
     - 14.7
   * - tt, 27 C
     - 1
     - 298.6
     - 59.0
     - 0.50
     - 1
     - 15.4
   * - tt, 85 C
     - 1
     - 303.1
     - 61.3
     - 0.46
     - 1
     - 16.1
   * - ss, -40 C
     - 1
     - 293.8
     - 57.1
     - 0.58
     - 1
     - 14.9
   * - ss, 27 C
     - 1
     - 295.7
     - 58.3
     - 0.53
     - 1
     - 15.6
   * - ss, 85 C
     - 1
     - 298.8
     - 59.9
     - 0.50
     - 1
     - 16.3
   * - ff, -40 C
     - 1
     - 292.9
     - 56.0
     - 0.53
     - 1
     - 15.0
   * - ff, 27 C
     - 1
     - 296.6
     - 58.3
     - 0.49
     - 1
     - 15.7
   * - ff, 85 C
     - 1
     - 301.3
     - 60.9
     - 0.45
     - 1
     - 16.4

Every point gives table_ok = 1 and one edge of gain_reset at each slow crossing. The dead time is
293 to 303 ns, against 186 to 224 ns on the schematic of commit a4c5493: the wiring on the delay
elements' MIM nodes adds to their capacitance, and the least gap leaves 193 ns to the row's 100 ns.
The latest opening of the gain stage's reset, 61.3 ns at tt and 85 C, leaves 18.7 ns to 80 ns. The
trip point lies 0.45 to 0.58 mV from vcm, half the hysteresis and the comparator's offset. ctrl
draws 14.7 to 16.4 uA, against 25 uA for the comparator, the non-overlap generator and the logic
together.

The same command on the RC extraction (parasitics = "rc") gave figures within 0.3 ns of dead time,
0.04 ns of reset delay and 0.03 mV of trip point at every point, but each run took minutes against
about 30 s, and its nine runs took 13 minutes of a 20-minute .ci/run on 8 cores (commit 7ee95d5).
ctrl is therefore extracted with capacitance only.

Open items
----------

- The trip point is held at the corners only, and mismatch is not simulated here. The plan prints
  it from fe_gain's 40 mismatch runs once the front end exists.
- The testbench takes vcm and the 2 uA from sources. ctrl with the bias cell beside it, and the
  control sequence with the peak detector's dumps on vcm_dump (control_in_fe), wait for gyro_fe.
- A release of rst_n in the 100 ns between the flip-flop's clock edge and clk rising starts at
  state C instead of A.
- The timing diagram is not drawn: the machine's Python has no matplotlib.
