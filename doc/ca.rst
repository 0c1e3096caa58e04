Charge amplifier (ca)
=====================

The charge amplifier is the first stage of gyro_fe. It turns the sensor's charge into a voltage
with the law of the ASIC paper (*Implementation of Analog Signal Processing ASIC for Vibratory
Angular Velocity Detection Sensor*, section III.1, Fig. 3), Vo = (Cs + dCs) / Cf x Vb. The sensor's
rotor is at ground and the input node is a virtual ground at vcm, so Vb is 1.65 V and ca_out moves
in phase with dCs.

Design
------

The amplifier is a single-stage OTA of pfet_g5v0d10v5 and nfet_g5v0d10v5 devices. A PMOS input
pair with PMOS cascodes and an NMOS current-mirror load drives the output directly. Cf is five
cap_mim_m3_1 units between ``in`` and ``out``, with the top plates on ``in``. A DC element across
Cf sets the DC level of the output, and a PMOS reset switch across Cf closes while rst_n is low.
The schematic is netlist/ca.spice and the layout script is layout/ca.tcl.

The DC element is a transconductor. A PMOS pair senses ``out`` against ``in`` with a tail current
of about 40 nA taken from the bias mirror. Each of its drain currents enters an NMOS diode, and a
long NMOS stack on that diode's gate passes a few picoamps, a five-thousandth of it. The stack of
the ``out`` side draws its picoamps from ``in``, and the stack of the ``in`` side feeds a PMOS
mirror that returns its picoamps into ``in``. The current into ``in`` is therefore the difference of
two matched halves, which is zero with ``out`` on ``in``, odd in ``out`` minus ``in`` and bounded by
the divided tail current at any swing. Cascodes with their gates on vcm hold the four picoamp
devices at equal drain voltages, so that the two halves match.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - in
     - analog in
     - sensor node, the OTA's inverting input
   * - out
     - analog out
     - ca_out, vcm plus dCs x Vb / Cf
   * - vcm
     - analog in
     - the reference of 1.65 V, the OTA's other input, and the gate bias of the element's cascodes
   * - ibias
     - bias
     - 5 uA drawn out of this pin by the bias cell, mirrored four times into the tail
   * - rst_n
     - digital in
     - while low, the reset switch across Cf is closed
   * - vdd, vss
     - supply
     - 3.3 V and ground; vss also ties the substrate

.. list-table:: Devices
   :header-rows: 1

   * - devices
     - function
     - size
   * - XM1A to XM1D, XM2A to XM2D
     - input pair, four devices a side
     - W = 24 um, L = 0.5 um each
   * - XK1A, XK1B, XK2A, XK2B
     - cascodes of the pair, gates on the mirror diode, in the pair's well
     - W = 16 um, L = 0.5 um each
   * - XMB, XMT1 to XMT4
     - bias diode and tail mirror, 5 uA to 20 uA
     - W = 32 um, L = 1 um each
   * - XMN1, XMN2
     - NMOS mirror load
     - W = 4 um, L = 4 um
   * - XET
     - element tail from the bias mirror
     - W = 1 um, L = 8 um
   * - XEPA, XEPB
     - element pair, gates on out and in
     - W = 0.42 um, L = 20 um
   * - XEDA1 to XEDA3, XEDB1 to XEDB3
     - element diodes, three a side
     - W = 20 um, L = 1 um each
   * - XEOA1, XEOA2, XEOB1, XEOB2
     - element dividers, two in series a side
     - W = 0.42 um, L = 20 um each
   * - XECA, XECB, XECX, XECO
     - element cascodes, gates on vcm
     - W = 1 um, L = 2 um
   * - XEMX, XEMO
     - element PMOS mirror
     - W = 0.42 um, L = 20 um
   * - XS
     - reset switch, in its own well on vcm
     - W = 1 um, L = 0.5 um
   * - XC1 to XC5
     - Cf
     - 9.56 um x 9.56 um each

Hand sizing
-----------

The sizes below come from ``waspik size --spec specs/gyro_10k.toml`` (see the sizing page), which
reproduces this hand sizing from the device tables and writes them to sizing/gyro_10k.toml, where
layout/ca.tcl reads them.

**Gain and Cf.** The front end needs about 1.65 mV/fF from ca, which at Vb = 1.65 V asks for
Cf = 1.65 V / 1.65 mV/fF = 1.0 pF. At 130 fF the output amplitude is then
130 fF x 1.65 V / 1 pF = 214.5 mV, under the 0.3 V at which the pseudo-resistor would start to
rectify. Cf is five equal units, so that one missing unit raises the gain by 25 %, more than the
22 % width of the gain window. The model of cap_mim_m3_1 gives 2 fF/um2 x (w + 0.15 um)^2 per unit,
and the extracted layout adds the plate edges and the wiring between ``in`` and ``out``, 55.7 fF for
the five units in the run named under Results. A unit of 9.56 um gives
5 x 188.6 fF + 55.7 fF = 998.5 fF. In a signoff run of an earlier draft with units of 9.85 um, the
side that gives 0.2 pF from the area alone, the extracted Cf was 1.058 pF and the amplitude fell to
0.924 of the hand figure.

**Current and input pair.** The tail carries 20 uA, 10 uA a side, from a 5 uA reference mirrored
four times. With the reference and the element the cell draws 24.2 uA, inside the 60 uA budget of
the plan. Each side of the pair is four devices of 24 um by 0.5 um. At tt and 27 C one .op of the
schematic gives each device 2.41 uA and 44.0 uS, so a side has gm1 = 176 uS at gm/ID = 18.3, near
weak inversion. The short, wide devices keep the pair's Vsg low for the tail's headroom (below). A
device of 0.5 um alone has gm/gds of only 23, so each side has two PMOS cascodes of 16 um by 0.5 um,
with their gates on the mirror diode x and their bodies in the pair's well. The pair then keeps
0.29 V of Vsd at tt and 27 C, and the output conductance is 0.22 uS from the cascoded pair and
0.08 uS from the load. The DC gain is 176 / 0.30 = 590 (55 dB), against 38 without the cascodes.

**Tail headroom.** The tail's Vsd is vdd - vcm - Vsg(pair). At ss, -40 C and 3.0 V, the lowest
supply of the crossing runs, a device of 24 um by 0.5 um at 2.5 uA has Vsg = 1.10 V (a diode .op)
where one of 8 um by 1 um had 1.26 V. The tail units of 32 um by 1 um have a Vdsat of 0.073 V in the
kit's model at that corner, where units of 4 um by 2 um had 0.267 V. ca_noise prints the tail's Vsd,
and at ss, -40 C and 3.0 V it is 0.238 V on the extracted layout (``signoff sim`` of ca_noise with
``--at vdd=3.0``), 0.165 V above Vdsat. At tt, 27 C and 3.3 V it is 0.717 V against 0.089 V.

**Loop gain.** The feedback factor is Cf / (Cf + Cs + Cgs + Cp), about 1 / (1 + 0.53 + 0.053 + 0.01)
= 0.63 in operation, so the loop gain is about 370 and the closed-loop gain is within 0.3 % of
Cs / Cf. The unity-gain frequency is gm1 / (2 pi C_load) with 2 pF of load and the series Cf, about
11 MHz, so the phase at 10 kHz is well under a degree.

**Noise.** The noise gain is 1 + (Cs + Cgs + Cp) / Cf = 1 + (0.66 + 0.053 + 0.01) / 1.0 = 1.72 with
the 0.66 pF of the ca_noise row. The input-referred thermal noise of the pair and load is
2 x 4kT x (2/3) / gm1 x (1 + gm3 / gm1) = 1.55e-16 V2/Hz, 12.4 nV/rtHz, which is 21.4 nV/rtHz at the
output and 6.7 uV rms from 1 to 100 kHz. The flicker part of the kit's model has no short hand form
and dominates. signoff measures 17.5 to 19.9 uV rms after extraction (Results), against 300 uV rms
allowed.

**DC element.** The element's tail XET, 1 um by 8 um, sits at the Vsg of the 32 um by 1 um bias
diode and carries 39.6 nA at tt and 27 C (52 nA at -40 C, 32 nA at 85 C, schematic .op). Each
element pair device, 0.42 um by 20 um, then carries 19.8 nA at gm/ID = 7.8, so gm_side = 157 nS.
Its diode of three 20 um by 1 um devices drives a stack of two 0.42 um by 20 um devices, which
passes 4.0 pA, a current ratio of 1.98e-4. The stack's subthreshold slope is shallower than the
diode's, so its small-signal ratio is larger, 2.64e-4 in an AC run of the element alone. The
element's conductance is gm_side times that ratio, 41 pS, and the AC run of the element gives
41.3 pS. With Cf of 0.943 pF from the units and 67 fF of extracted wiring between in and out, the
corner is 41 pS / (2 pi x 1.01 pF) = 6.5 Hz, and ca_ac measures 6.35 Hz at tt and 27 C after
extraction. The corner falls with temperature, from 9.5 Hz at -40 C to 2.6 Hz at ff and 85 C,
because the divider's ratio does, and the process corners move it little. Every point stays inside
the 1 to 25 Hz of the row ca_highpass.

The element carries its designed current at every corner, so its conductance no longer depends on
the simulator. With the default gmin of 1e-12 S, 1 pS across each junction of the picoamp nodes
distorts the divider, and at ff and 85 C the .op puts ca_out 0.99 V below vcm (well-junction runs
below). Every simulation of gyro_fe therefore runs at gmin 1e-15 S, set once in the [spice] options
of signoff/gyro_fe.toml.

A sine across the element moves no net charge, because its current is the difference of two
identical halves. A transient of the element alone, with in held at vcm and a sine on out, finds
the offset of out at which the mean current is zero. Against a sine of 1 mV it moves by the
figures of the table under Special cases, at ca's full-scale 214.5 mV and at the gain stage's
1.04 V. The bound of each half is the divided tail current, so the element cannot conduct
exponentially in either direction as a diode-connected pseudo-resistor does.

**Leakage.** The element must beat the junctions on its picoamp nodes. The largest are the n+
drains of the NMOS cascodes, one on ``in`` at 1.65 V and one on the mirror node ex at about 2.6 V.
One .op of such a drain with its extracted area (0.29 um2) gives 160 fA at 85 C and less than the
simulator's own 1.65 fA of gmin at 27 and -40 C. A p+ drain in the vdd well gives 9 fA at 85 C. At
ff and 85 C the element's conductance is 16.8 pS, so 160 fA left unbalanced would move ca_out by
10 mV. ca_dc reads 10.4 mV there and 0.5 to 0.6 mV at -40 C, which fits leakage that grows with
temperature, far inside the row's 100 mV. The reset switch's junctions on ``in`` sit in a well on
vcm, at zero bias. The element pair's well is tied to the element's tail, so its junction to the
substrate draws from a node of 30 to 50 nA and not from ``in``.

Layout
------

The layout is drawn by layout/ca.tcl with the drawing procedures of layout/rows.tcl. The PDK's
device generators draw each transistor and each Cf unit, and the script places them in rows and
wires them on met1 strips and met2 buses. A channel of eleven met1 tracks on the left joins the
rows. From the bottom, the rows are the NMOS load, the input pair with its cascodes, the tail
mirror with the element's tail, the element pair, the element diodes, the element dividers with
their NMOS cascodes, the element mirror with its PMOS cascodes, and the reset switch. The five Cf
units are above them.

The input pair stands in one row in the order A B B A A B B A, so both devices have their centroid
at the row's centre, with a dummy at each end whose terminals are all on tail. The cascodes follow
in the order K J J K with a dummy after them. The pair and the cascodes share an n-well tied to tail
by an n-tap ring, and a p+ substrate ring at vss surrounds that well. The tail mirror is in a well on
vdd with the same two rings, in the order T T B T T and then the element's tail. The element pair
has its own well tied to the element's tail et, the element mirror a well on vdd, and the reset
switch a well of its own on vcm. Every NMOS row has a p+ substrate ring. The cell's bounding box
measures 21082 um2, four times that of the earlier draft, mostly for the 20 um long devices of the
element and the 32 um wide tail units.

Every port is labelled on metal in the top cell, and so is the element's tail et, which ca_sense
probes. The generated device cells are renamed to fixed names, because the generator gives them
random suffixes. A gate pad is at most 2 um wide, because a wider pad is large metal, which must
keep 0.28 um from the source and drain metal of a narrow device.

Results
-------

The figures below come from ``make test`` on a clean clone of commit 9d7d1d5 with an empty HOME,
on the RC-extracted layout at tt, ss and ff, 3.3 V, at -40, 27 and 85 C. The ca_noise, ca_amplitude,
ca_phase and ca_highpass rows pass at all nine points, and the layout is clean in DRC (KLayout and
Magic) and LVS.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - least
     - greatest
     - worst point
   * - ca_noise (specification)
     - ca_noise.vn_uv
     - 300 uV rms or less
     - 19.24
     - 22.23
     - ss, 85 C
   * - cap_resolution (stretch)
     - ca_noise.cn_af
     - 0.5 aF/rtHz or less
     - 0.0523
     - 0.0593
     - ss, 85 C
   * - ca_amplitude (project)
     - ca_sense.amp_ratio
     - 0.95 to 1.05
     - 0.978
     - 0.984
     - ff, 85 C
   * - ca_phase (project)
     - ca_sense.phase_deg
     - -5 to 5 degrees
     - -0.129
     - -0.108
     - ss, 85 C
   * - ca_highpass (project)
     - ca_ac.highpass_hz
     - 25 Hz or less
     - 0.157
     - 0.331
     - ff, 85 C

The sensor of the ca_sense testbench is the behavioural source of the plan, section 4.1, at
130 fF. The hand figure is 130 fF x 1.65 V / 1 pF = 214.5 mV, and the simulated amplitude is
0.978 to 0.984 of it, 209.8 to 211.1 mV. The loop gain of the hand sizing accounts for about
1.1 % of the shortfall, and the rest was not broken down. ca_out lags dCs by 0.11 to 0.13 degrees,
so it is in phase as the plan expects (design review R1). Two planted faults in the testbench show
that these rows catch a broken sensor: with the sensor's charge doubled the amplitude row reads
1.94 to 1.96, and with its sign reversed the phase row reads 179.9 degrees.

The high-pass corner of ca_ac is 0.33 Hz at ff and 85 C and 0.157 Hz at ss and -40 C. Both are
set mostly by the simulator's gmin of 1e-12 S across the junctions on ``in`` and ``out``, which
alone gives about 0.16 Hz. At ff and 85 C the pseudo-resistor adds the 0.17 Hz of the hand figure.
The true corner at ss and -40 C is far below what the simulator can show.

The measurements in the three testbenches have cases of their own in tests/bench_cases.py, which
``make test`` runs. Each case runs a testbench on the ideal stand-in of
tests/cases/ca_standin.spice, whose parameters give a known figure, and compares the printed figure
with the hand figure. The cases put the amplitude ratio at 1.06 and 0.94, the phase at 6 degrees of
lag and of lead and at 180 degrees, the corner at 24 and 26 Hz and at 1 Hz, and the noise at that
of the feedback resistor alone, 4kT/R integrated across Cf. A cell file without ca and a garbled one
must each make every testbench fail. All 17 cases pass in ``make test`` on a clean clone of commit
f0fc8e7.

.. list-table:: Run times
   :header-rows: 1

   * - run
     - time
   * - whole ``.ci/run``, 8 cores, clean clone of 9d7d1d5
     - 36 s
   * - one ca_noise run of that CI run's folder, extracted, tt and 27 C, one core
     - 0.33 s
   * - one ca_sense run of the same folder, tt and 27 C, one core
     - 5.7 s
   * - one ca_ac run of the same folder, tt and 27 C, one core
     - 0.33 s

Special cases
-------------

**Reset.** rst_n closes the reset switch directly. At power-up it empties Cf and brings ``out`` to
``in``. Releasing it away from a zero crossing of dCs leaves the sensor charge of that moment on
Cf as a lasting offset, which only the pseudo-resistor removes (case 1 of the second plan review).
In gyro_fe this pin is to be driven from ctrl, which opens the switch at the first zero crossing of
drv after the block's rst_n rises. ctrl is not built yet.

**Noise analysis.** rst_n is high in ca_noise, so the reset switch is off. The switch is a PMOS,
so the kit's negative thermal noise of a fully-on nfet_g5v0d10v5 does not arise.

**Baseline long after reset.** The pseudo-resistor's conductance is picosiemens at ff and 85 C
and far less at cold corners, below the simulator's gmin. In a first draft the reset switch had its
well on vdd, and its junction leakage put ca_out at 0.14 V in the .op at tt and 27 C. Sharing one
well with the pseudo-resistor fixed that. What remains is not settled by simulation. Before the
generated cells had fixed names, two signoff runs of the same layout, whose cells the generator had
named differently, put 3.6 to 7.9 mV and -9.2 to -4.4 mV across Cf in the .op of ca_noise. With gmin
lowered to 1e-15 S, the .op of the first of them at ff and 27 C drives ``in`` to 0.84 V and ``out``
to 2.69 V. The .op is therefore not a measure of
the long-term baseline, and no row holds it. The case stays open (case 4 of the second plan review).

Open items
----------

The capacitor corners move Cf by about 11 % by the plan's figure (``waspik:crossing:cap_corners``), the bias is an ideal
current source in the testbenches until the bias cell exists, and Cf is drawn with the PDK's
generator until ``waspik tile`` replaces it.
