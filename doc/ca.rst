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
pair with an NMOS current-mirror load drives the output directly. Cf is five cap_mim_m3_1 units
between ``in`` and ``out``, with the top plates on ``in``. A pseudo-resistor of two PMOS in series
sits across Cf and sets the DC level of the output. A PMOS reset switch across Cf closes while
rst_n is low. The schematic is netlist/ca.spice and the layout script is layout/ca.tcl.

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
     - the reference of 1.65 V, the OTA's other input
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
     - W = 8 um, L = 1 um each
   * - XMB, XMT1 to XMT4
     - bias diode and tail mirror, 5 uA to 20 uA
     - W = 4 um, L = 2 um each
   * - XMN1, XMN2
     - NMOS mirror load
     - W = 4 um, L = 4 um
   * - XR1, XR2
     - pseudo-resistor, gates on the middle node
     - W = 1 um, L = 1 um
   * - XS
     - reset switch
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
four times. With the reference the cell draws 24.3 uA, inside the 60 uA budget of the plan. Each
side of the pair is four devices of 8 um by 1 um. At tt and 27 C one .op of the schematic gives
each device 2.41 uA and 34.7 uS, so a side has gm1 = 139 uS at gm/ID = 14.4, in moderate inversion.
The load devices give gm3 = 41.2 uS. The output conductance is 0.90 uS from the pair and 0.08 uS
from the load, so the DC gain is 139 / 0.98 = 142 (43 dB). The tail device keeps 0.56 V across it
against a saturation voltage of 0.31 V.

**Loop gain.** The feedback factor is Cf / (Cf + Cs + Cgs + Cp), about 1 / (1 + 0.53 + 0.045 + 0.01)
= 0.63 in operation, so the loop gain is about 90 and the closed-loop gain is about 1.1 % below
Cs / Cf. The unity-gain frequency is gm1 / (2 pi C_load) with 2 pF of load and the series Cf, about
9 MHz, so the phase at 10 kHz is well under a degree.

**Noise.** The noise gain is 1 + (Cs + Cgs + Cp) / Cf = 1 + (0.66 + 0.045 + 0.01) / 1.0 = 1.72 with
the 0.66 pF of the ca_noise row. The input-referred thermal noise of the pair and load is
2 x 4kT x (2/3) / gm1 x (1 + gm3 / gm1) = 2.07e-16 V2/Hz, 14.4 nV/rtHz, which is 24.7 nV/rtHz at the
output and 7.8 uV rms from 1 to 100 kHz. The kit's flicker model has no short hand form, so the
flicker part is read from the same .op's noise density at 1 kHz, 250 nV/rtHz at the output, taken
as 1/f: (250 nV)^2 x 1 kHz x ln(100) gives 17 uV rms. The estimate is sqrt(7.8^2 + 17^2) = 19 uV rms,
against 300 uV rms allowed, and signoff measures 19.2 to 22.2 uV rms after extraction in the run
named under Results.

**Pseudo-resistor.** Each device of the pseudo-resistor has its gate on the middle node, so near
zero volts it conducts its Vgs = 0 current I0 over UT. One .op of a 1 um by 1 um device at ff and
85 C, with gmin set to 1e-22 S so that the simulator's own conductance stays out of it, gives
I0 = 65 fA. Two devices in series give I0 / (2 UT) = 65 fA / 62 mV = 1.05 pS and a corner of
1.05 pS / (2 pi x 1 pF) = 0.17 Hz, far below the 500 Hz of the plan and the 25 Hz of the row
ca_highpass. At colder and slower corners the corner is lower still.

Layout
------

The layout is drawn by layout/ca.tcl with the drawing procedures of layout/rows.tcl. The PDK's
device generators draw each transistor and each Cf unit, and the script places them in rows and
wires them on met1 strips and met2 buses. The rows are, from the bottom, the NMOS load, the input
pair, the tail mirror, and the pseudo-resistor with the reset switch, with the five Cf units above
them. A channel of met1 tracks on the left joins the rows.

The input pair stands in one row in the order A B B A A B B A, so both devices have their centroid
at the row's centre, with a dummy at each end whose terminals are all on tail. The pair has its own
n-well tied to tail by an n-tap ring, and a p+ substrate ring at vss surrounds that well. The tail
mirror is in a well on vdd with the same two rings, in the order T T B T T. The pseudo-resistor and
the reset switch share a well tied to the pseudo-resistor's middle node, so that the junctions on
``in`` sit at zero bias. The cell measures 5218 um2.

Every port is labelled on metal in the top cell. The generated device cells are renamed to fixed
names, because the generator gives them random suffixes.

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
