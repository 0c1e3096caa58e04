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
pair with PMOS cascodes and an NMOS current-mirror load drives the output directly. Cf is the
array cf of ``waspik tile caparray``, five cap_mim_m3_1 units between ``in`` and ``out`` with the
top plates on ``in``, in a ring of dummy units and a guard ring of its own (see the page on the
capacitor arrays). A DC element across
Cf sets the DC level of the output, and a PMOS reset switch across Cf closes while rst_n is low.
The schematic is netlist/ca.spice, which ``waspik net`` writes from the sizing (see the netlister's
page), and the layout script is layout/ca.tcl.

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
     - W = 26 um, L = 0.5 um each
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
   * - Xcf
     - Cf, the array cf: five units and 16 dummies on vss
     - 9.56 um x 9.56 um each

Hand sizing
-----------

The sizes below come from ``waspik size --spec specs/gyro_10k.toml`` (see the sizing page), which
reproduces this hand sizing from the device tables and writes them to sizing/gyro_10k.toml, where
layout/ca.tcl reads them.

**Gain and Cf.** The front end needs about 1.65 mV/fF from ca, which at Vb = 1.65 V asks for
Cf = 1.65 V / 1.65 mV/fF = 1.0 pF. At 130 fF the output amplitude is then
130 fF x 1.65 V / 1 pF = 214.5 mV, under the plan's 0.3 V for ca's swing. Cf is five equal units,
so that one missing unit raises the gain by 25 %, more than the 22 % width of the gain window. The
model of cap_mim_m3_1 gives 2 fF/um2 x (w + 0.15 um)^2 per unit, and the extracted layout adds the
plate edges and the wiring between ``in`` and ``out``, 55.7 fF in the earlier layout of commit
9d7d1d5, 64 fF at commit 5f4fda1 and 61 fF with the tiled array of commit dde0f79. A unit of 9.56 um gives 5 x 188.6 fF + 55.7 fF = 998.5 fF. In a signoff run of an earlier draft with units of 9.85 um, the
side that gives 0.2 pF from the area alone, the extracted Cf was 1.058 pF and the amplitude fell to
0.924 of the hand figure.

**Current and input pair.** The tail carries 20 uA, 10 uA a side, from a 5 uA reference mirrored
four times, and with the reference and the element the cell draws about 24 uA, inside the 60 uA
budget of the plan. Each side of the pair is four devices of 26 um by 0.5 um. The short, wide
devices keep the pair's Vsg low for the tail's headroom (below). A device of 0.5 um alone has little
gain, so each side has two PMOS cascodes of 16 um by 0.5 um, with their gates on the mirror diode
x and their bodies in the pair's well. By the sizing's tables at tt and 27 C a side has
gm1 = 179 uS at gm/ID = 18.0, near weak inversion, and the DC gain is
gm1 / (gds1 gds_c / (gm_c + gds_c + gds1) + gds3) = 626 (56 dB). The headroom runs below put
0.28 V across the pair at tt and 27 C.

**Tail headroom.** The tail's Vsd is vdd - vcm - Vsg(pair). At ss, -40 C and 3.0 V, the lowest
supply of the crossing runs, the sizing's tables give a device of 26 um by 0.5 um at 2.5 uA and
0.29 V of Vsd a Vsg of 1.094 V, and the sizing picks this width as the narrowest that leaves the
tail 0.15 V by its law (see the sizing page). The tail units of 32 um by 1 um have a Vdsat of
0.073 V in the kit's model at that corner, where the review's .op found 0.267 V for the earlier
units of 4 um by 2 um (design review F2).

.. list-table:: Tail headroom
   :header-rows: 1

   * - corner and supply
     - Vsd, schematic
     - Vsd, extracted
     - Vdsat, model
     - Vsd - Vdsat
   * - ss, -40 C, 3.0 V
     - 0.242 V
     - 0.241 V
     - 0.073 V
     - 0.169 V
   * - ss, -40 C, 3.3 V
     - 0.539 V
     -
     - 0.073 V
     - 0.466 V
   * - tt, 27 C, 3.3 V
     - 0.721 V
     -
     - 0.089 V
     - 0.632 V

The schematic figures come from the headroom runs of benches/studies/run.sh on commit 5f4fda1, which
print the model's Vdsat. The extracted figure is the tail Vsd that ca_noise prints, from
``signoff sim signoff/gyro_fe.toml ca_noise --corner ss --at vdd=3.0`` on the extraction of the
same commit.

**Loop gain.** The feedback factor is Cf / (Cf + Cs + Cgs + Cp), about 1 / (1 + 0.53 + 0.057 + 0.01)
= 0.63 in operation, so the loop gain is about 390 and the closed-loop gain is within 0.3 % of
Cs / Cf. The unity-gain frequency is gm1 / (2 pi C_load) with 2 pF of load and the series Cf, about
12 MHz by the sizing, so the phase at 10 kHz is well under a degree.

**Noise.** The noise gain is 1 + (Cs + Cgs + Cp) / Cf, 1.77 with the 0.66 pF of the ca_noise row
and the 130 fF of full scale. The input-referred thermal noise of the pair and load is
2 x 4kT x (2/3) / gm1 x (1 + gm3 / gm1), which through that gain gives 6.9 uV rms from 1 to
100 kHz. The flicker part of the kit's model dominates, and the sizing takes it from one .noise run
of each device, 15.6 uV rms for the amplifier in all. The element adds the shot noise 2 q I of its
four picoamp devices into ``in``, 4 x 2 q x 3.94 pA = 5.0e-30 A2/Hz, which over (2 pi f Cf)^2 gives
11.3 uV rms over the band, so the sizing predicts 19.3 uV rms for the amplifier alone. In the
testbenches vcm comes from the bias cell, and vcm's own noise reaches ``out`` through the same
noise gain. After the bias cell's filter vcm carries about 50 uV rms over the band, so signoff
measures 85.95 to 99.90 uV rms after extraction (Results), against 300 uV rms allowed. With an ideal
vcm the figure was 17.3 to 19.7 uV rms, and with the bias cell before its filter 897 to 1034 uV rms
(see the bias cell's page).

**DC element.** The element's tail XET, 1 um by 8 um, sits at the Vsg of the 32 um by 1 um bias
diode. The sizing's .op of the element's bias and divider at tt and 27 C gives it 39.6 nA, so each
element pair device, 0.42 um by 20 um, carries 19.8 nA. Its diode of three 20 um by 1 um devices
drives a stack of two 0.42 um by 20 um devices, which passes 3.94 pA, a current ratio of 1.99e-4.
The stack's subthreshold slope is shallower than the diode's, so its small-signal ratio is larger,
2.62e-4 in the same run for 0.2 nA added to the diode. The element's conductance is gm_side times
that ratio, 40.8 pS, and the element study below finds 41.2 pS as the slope of its mean current at
tt and 27 C. With Cf of 0.943 pF from the units and 61 fF of extracted wiring between in and out,
the corner is 40.8 pS / (2 pi x 1.004 pF) = 6.5 Hz, and ca_ac measures 6.37 Hz at tt and 27 C after
extraction. The corner falls with temperature, from 9.6 Hz at -40 C to 2.6 Hz at ff and 85 C,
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
The junction runs of benches/studies/run.sh give such a drain, of the extracted 0.29 um2, 160 fA at
85 C, and no more than the simulator's own 1.65 fA of gmin at 27 and -40 C. A p+ drain in the vdd
well gives 9 fA at 85 C. At ff and 85 C the element's conductance is 16.8 pS, so 160 fA left
unbalanced would move ca_out by 10 mV. ca_dc reads 10.8 mV there and 0.4 to 0.6 mV at -40 C, which
fits leakage that grows with temperature, far inside the row's 100 mV. The reset switch's junctions
on ``in`` sit in a well on vcm, at zero bias. The element pair's well is tied to the element's tail,
so its junction to the substrate draws from a node of 30 to 50 nA and not from ``in``.

Layout
------

The layout is drawn by layout/ca.tcl with the drawing procedures of layout/rows.tcl. The PDK's
device generators draw each transistor and each Cf unit, and the script places them in rows and
wires them on met1 strips and met2 buses. A channel of eleven met1 tracks on the left joins the
rows. From the bottom, the rows are the NMOS load, the input pair with its cascodes, the tail
mirror with the element's tail, the element pair, the element diodes, the element dividers with
their NMOS cascodes, the element mirror with its PMOS cascodes, and the reset switch. The array cf
is above them, read from the tiler's GDS. Its met4 port joins the ``in`` track through a met4
strap and a via stack, its met3 port the ``out`` track through a met3 strap, and its guard ring the
vss track through a met2 strap. layout/ca.tcl reads the ports' places from the array's LEF.

The input pair stands in one row in the order A B B A A B B A, so both devices have their centroid
at the row's centre, with a dummy at each end whose terminals are all on tail. The cascodes follow
in the order K J J K with a dummy after them. The pair and the cascodes share an n-well tied to tail
by an n-tap ring, and a p+ substrate ring at vss surrounds that well. The tail mirror is in a well on
vdd with the same two rings, in the order T T B T T and then the element's tail. The element pair
has its own well tied to the element's tail et, the element mirror a well on vdd, and the reset
switch a well of its own on vcm. Every NMOS row has a p+ substrate ring. The cell's bounding box
measures 24461 um2, mostly for the 20 um long devices of the element, the 32 um wide tail units and
the ring of dummies around Cf.

Every port is labelled on metal in the top cell, and so is the element's tail et, which ca_sense
probes. The generated device cells are renamed to fixed names, because the generator gives them
random suffixes. A gate pad is at most 2 um wide, because a wider pad is large metal, which must
keep 0.28 um from the source and drain metal of a narrow device. The tap rings have a contact every 2 um
rather than a solid row of them, because every cut is a node of the RC extraction. With solid rows
and cf's dense ring, the extracted cell held about 3000 resistors on vss, and one ca_sense run took
56 s instead of 33 s.

Results
-------

The figures below come from ``.ci/run`` on a clean clone of commit 0b096b7 with an empty HOME, on
the RC-extracted layout of ca and the capacitance extraction of the bias cell, which every
testbench places beside ca, at tt, ss and ff, 3.3 V, at -40, 27 and 85 C, with gmin 1e-15 S in
every run. Every row of ca passes at all nine points, and the layout is clean in DRC (KLayout and
Magic) and LVS. The row ca_biased came after that run, and its figures are the tail_vsd_v that
ca_noise printed in it. ca_phase's limit was 5 degrees in that run and is 0.5 degrees since (design
review T1), which its figures meet. ca_range's figures come from
``signoff sim signoff/gyro_fe.toml ca_range --corner P`` at tt, ss and ff on the extraction of
commit de02789. The paragraphs after the table give figures of the earlier runs that they
name, made with an ideal vcm and an ideal 5 uA.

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
     - 85.95
     - 99.90
     - ff, 85 C
   * - cap_resolution (stretch)
     - ca_noise.cn_af
     - 0.5 aF/rtHz or less
     - 0.1452
     - 0.1790
     - ff, 85 C
   * - ca_amplitude (project)
     - ca_sense.amp_ratio
     - 0.95 to 1.05
     - 0.9818
     - 0.9844
     - ff, -40 C
   * - ca_phase (project)
     - ca_sense.phase_deg
     - -0.5 to 0.5 degrees
     - -0.191
     - -0.147
     - ff, 85 C
   * - ca_highpass (project)
     - ca_ac.highpass_hz
     - 1 to 25 Hz
     - 2.48
     - 9.90
     - ff, 85 C (low end)
   * - ca_dc (project)
     - ca_noise.dc_mv
     - 100 mV or less
     - 0.41
     - 10.91
     - ff, 85 C
   * - ca_biased (project)
     - ca_noise.tail_vsd_v
     - 0.3 to 1.5 V
     - 0.533
     - 0.888
     - ss, -40 C (low end)
   * - ca_range (project)
     - ca_range.range_ratio
     - 0.99 to 1.01
     - 0.9954
     - 1.0059
     - ff, -40 C
   * - ca_baseline_step (project)
     - ca_step.baseline_step_mv
     - 1 mV or less
     - 0.103
     - 0.261
     - ff, 85 C

The sensor of the ca_sense testbench is the behavioural source of the plan, section 4.1, at
130 fF, in a charge-exact form (Time step, below). The hand figure is
130 fF x 1.65 V / 1 pF = 214.5 mV, and the simulated amplitude is 0.981 to 0.983 of it. The
extracted Cf is the five units' 943 fF and 61 fF of wiring between in and out, 1.004 pF, which
accounts for 0.4 % of the shortfall, and the loop gain for 0.3 %. The rest was not broken down.
ca_out lags dCs by 0.16 to 0.18 degrees, so it is in phase as the plan expects (design review R1).
The earlier sensor's ddt() added about 0.045 degrees of lag at its step of 0.025 us. Two planted
faults in the testbench show that these rows catch a broken sensor: with the sensor's modulated
charge doubled the amplitude row fails (1.960 to 1.967 of the hand figure), and with its sign
reversed the phase row fails (179.8 degrees), both at all nine points in the signoff run of
01b4592.

ca_step steps the sensor from 10 to 130 fF at a rising zero crossing and compares ca_out's mean
over the period before the step with its mean over the third period after it. A linear high-pass
corner fc leaves a tail of about dCs Vb / Cf x fc / f, which is 0.47 mV at 25 Hz (the testbench
case below) and 0.13 mV at the 6.4 Hz of tt and 27 C. The rest of the 0.118 to 0.249 mV is the
amplifier's own second-order distortion at 214 mV of swing. About 0.03 mV of it is the time step
of 0.4 us, against the same runs at 0.025 us (Time step, below).

ca_range releases rst_n at a zero crossing of dCs, at a crest (25 us) and at a trough (75 us),
three runs from the same operating point, and takes ca_out's amplitude over the third period after
each against the first. Released at a crest or a trough, Cf keeps the sensor charge of that moment,
so ca_out swings about vcm less or more 211 mV (the printed crest_centre_mv and trough_centre_mv),
as it will in gyro_fe when rst_n rises away from a crossing and the gain stage samples the offset
away. The amplitude falls by 0.4 to 0.5 % with the swing below vcm and rises by 0.07 to 0.6 % with
it above, ca's own second-order distortion; the figure is the ratio farther from 1. ca's mismatch
offset, -43.7 to +34.7 mV in one draw of 40 runs, is not added in this testbench.

ca_sense also prints the element's tail node et against in, 1 us before the release of rst_n and
200 us after it. It moves by 0.47 to 1.03 mV at the nine points in the signoff run of 01b4592,
where the earlier pseudo-resistor's well rose by 211 mV (design review F3). The 0.07 to 0.67 mV of
the earlier sensor moved with the time step as ca_out's mean did. With that sensor the time step
study reads -1.93 mV at 0.2 us and 0.62 mV at 0.025 us at ff and 85 C.

The measurements in the four testbenches have cases of their own in tests/bench_cases.rs, which
``cargo test`` runs. Each case runs a testbench on the ideal stand-in of
tests/cases/ca_standin.spice, whose parameters give a known figure, and compares the printed figure
with the hand figure. The cases put the amplitude ratio at 1.06, 1.04, 0.96 and 0.94, the phase at 4
and 6 degrees of lag and of lead and at 180 degrees, the corner at 24 and 26 Hz and at 0.96, 1 and
1.04 Hz, the noise at that of the feedback resistor alone (4kT/R integrated across Cf), the DC point
at 99 and 101 mV above and below vcm, and the baseline move at 0.9 and 1.1 mV by the hand figure of
a high-pass tail (0.906 and 1.107 mV measured). For ca_range the stand-in's output carries second and third-order terms
and a switch across Cf stands for the reset; the cases put the range ratio at 0.989, 0.991, 1.009
and 1.011 by the hand figure of a cubic, and put the worse of the two ratios at the trough and at
the crest in turn. The tail mirror's Vsd is put at 0.29, 1.49 and 1.51 V. Two cases run ca_sense and ca_step on the stand-in
at the testbench's largest step and at half of it, and hold amp_ratio, phase_deg and
baseline_step_mv to a tenth of their limits as the time step study takes them. Further cases hold
that comparison to fail just past a tenth and pass just inside it, in both orders, and fail with a
figure missing or not a number. A cell file without ca and a garbled one must each make every
testbench fail.

.. list-table:: Run times
   :header-rows: 1

   * - run
     - time
   * - whole ``.ci/run``, 8 cores, clean clone of 5f4fda1, before ca placed the tiled cf
     - 425 s
   * - whole ``.ci/run``, 8 cores, clean clone of dde0f79
     - 715 s
   * - whole ``.ci/run``, 8 cores, clean clone of ac16368, the bias cell beside ca in every testbench
     - 541 s
   * - whole ``.ci/run``, 2 cores (taskset -c 0,1), clean clone of 0b096b7, with other runs on
       the remaining cores
     - 981 s
   * - one run at tt and 27 C, alone on one core, extraction of ac16368: ca_noise, ca_ac, ca_sense,
       ca_step
     - 2.3 s, 1.9 s, 10.1 s, 15.6 s
   * - the planted faults of that run, six, run one after another
     - 387 s
   * - ``signoff sim signoff/gyro_fe.toml ca_sense --corner tt``, three runs at once, on the layout of
       dde0f79
     - 37 s
   * - one ca_sense run at the largest step of 0.4 us, two runs at once, mean over the three points
       of the time step study of 01b4592
     - 3.7 s
   * - the same at the earlier largest step of 0.025 us
     - 41 s
   * - the spec check of ``signoff run signoff/gyro_fe.toml --only spec,faults -j 2`` on 01b4592
     - 60 s
   * - the faults check of that run, six planted faults
     - 182 s

Time step
---------

The sensor's charge is (Cs + dCs(t)) (V(rotor) - V(in)) with dCs(t) = A sin(2 pi f t). In both
transient testbenches its mean part, 0.53 pF, is a capacitor from rotor to in, and a behavioural
current source injects the derivative of the rest, dCs' (V(rotor) - V(in)) + dCs d(V(rotor) -
V(in))/dt. The first term is written out, and the second is the mean capacitor's current scaled by
dCs / Cs. In ca_step a piecewise-linear source gives A, with a ramp from 10 to 130 fF of 1 ns
centred on the zero crossing at 400 us, so that the solver lands on both of its corners. The term
A' sin(2 pi f t) that the source leaves out carries no net charge over such a ramp. The current is
held at zero in the operating point, where the sine has not started.

The earlier sensor was one ddt() of the whole charge. ddt() lags by part of a time step, so the
charge that it had delivered at the release of rst_n, and with it ca_out's mean, moved with the
largest step (design review K10). The second term of the derivative is kept although in is a
virtual ground. in moves by a fraction of a millivolt and not in phase with dCs, so that the term
carries a net charge. Left out, it moves ca_step's baseline_move_mv by 0.21 to 0.26 mV, more than a
tenth of the 1 mV limit, and ca_out's mean in ca_sense by 0.33 to 0.43 mV.

benches/studies/time_step.sh runs both testbenches at largest steps from 3.2 us down to 0.025 us,
each half of the one before, at tt 27 C, ss -40 C and ff 85 C, on the extracted cell that signoff
writes, and prints each row's figure at every step and at half of it. The move on halving is held
to a tenth of the row's limit. For ca_amplitude, whose window is 0.95 to 1.05, that is a tenth of
the half-width, 0.005. ca_phase is held to a tenth of the 0.5 degrees to which design review T1
tightens it, 0.05 degrees. ca_baseline_step is held to
0.1 mV. The figures below come from
``benches/studies/time_step.sh build/signoff/gyro_fe.sim.ca_sense/spec/ca_sense/tt_temp_27/cells.spice``
on commit 01b4592, with the extraction that ``signoff sim signoff/gyro_fe.toml ca_sense --corner tt``
made of the layout of commit 8df27b2, two runs at once. The testbenches' own figures in the same
runs equal those of the signoff run of commit 01b4592, made with an ideal vcm and an ideal 5 uA.

.. list-table:: Largest move of a figure when the step halves, over the three points
   :header-rows: 1

   * - largest step
     - amp_ratio
     - phase_deg
     - baseline_step_mv
     - ca_sense run
     - ca_step run
   * - 3.2 us
     - 0.0048
     - 0.142 (over)
     - 0.195 (over)
     - 1.5 s
     - 1.4 s
   * - 1.6 us
     - 0.00075
     - 0.044
     - 0.087
     - 2.2 s
     - 2.3 s
   * - 0.8 us
     - 0.00028
     - 0.0065
     - 0.018
     - 2.3 s
     - 2.9 s
   * - 0.4 us
     - 0.00008
     - 0.0011
     - 0.015
     - 3.7 s
     - 4.7 s
   * - 0.2 us
     - 0.00003
     - 0.0004
     - 0.011
     - 6.4 s
     - 7.4 s
   * - 0.1 us
     - 0.00001
     - 0.0007
     - 0.005
     - 10.6 s
     - 14.2 s
   * - 0.05 us
     - 0.000003
     - 0.0004
     - 0.001
     - 21.7 s
     - 26.6 s
   * - 0.025 us
     -
     -
     -
     - 41.3 s
     - 53.7 s
   * - a tenth of the limit
     - 0.005
     - 0.05
     - 0.1
     -
     -

The run times are the mean wall time of a run over the three points. Every halving from 1.6 us down
stays inside a tenth, and from 3.2 us the phase and the baseline do not. The testbenches run at
0.4 us. At 1.6 and 0.8 us the figures still swing from step to step: at ss and -40 C
baseline_step_mv reads 0.045, 0.131 and 0.118 mV at 1.6, 0.8 and 0.4 us and settles at 0.089 mV.
At 0.8 us the testbench case of a 25 Hz corner reads 0.489 mV on the stand-in against its hand
figure of 0.474 mV, outside the case's 3 %, and at 0.4 us it reads 0.479 mV (``cargo test
--release --test bench_cases`` on commit 01b4592, and once more with ca_step's tran line at 0.8 us). At 0.4 us each figure
lies within 0.0001 of ratio, 0.002 degrees and 0.03 mV of its value at 0.025 us, and a run of
ca_sense takes 3.7 s against 41 s at the earlier step of 0.025 us.

.. list-table:: Mean of ca_out after the release against vcm, ca_sense at ff and 85 C
   :header-rows: 1

   * - largest step
     - ddt() sensor, design review K10
     - ddt() sensor, this study
     - charge-exact sensor
   * - 0.2 us
     - -9.07 mV
     - -9.059 mV
     - -1.900 mV
   * - 0.1 us
     - -5.31 mV
     - -5.318 mV
     - -1.914 mV
   * - 0.05 us
     - -3.76 mV
     - -3.766 mV
     - -1.914 mV
   * - 0.025 us
     - -2.77 mV
     - -2.765 mV
     - -1.904 mV

The study's ddt() sensor is the sensor line of the earlier ca_sense put back into the deck of
commit 01b4592. ca_sense prints this mean as out_mean_mv, which no row judges.

.. list-table:: The dV/dt term left out, at 0.4 us
   :header-rows: 1

   * - point
     - out_mean_mv, kept
     - out_mean_mv, left out
     - baseline_move_mv, kept
     - baseline_move_mv, left out
   * - tt, 27 C
     - -1.575
     - -1.960
     - 0.209
     - -0.029
   * - ss, -40 C
     - -1.308
     - -1.641
     - 0.118
     - -0.089
   * - ff, 85 C
     - -1.875
     - -2.305
     - 0.249
     - -0.015

Special cases
-------------

**Reset.** rst_n closes the reset switch directly. At power-up it empties Cf and brings ``out`` to
``in``. Releasing it away from a zero crossing of dCs leaves the sensor charge of that moment on
Cf as a lasting offset, which the element removes with its corner of a few hertz (case 1 of the
second plan review). In gyro_fe this pin is to be driven from ctrl, which opens the switch at the
first zero crossing of drv after the block's rst_n rises. ctrl is not built yet. The switch sits in
its own well on vcm, so its gate couples into no node of the element.

**Noise analysis.** rst_n is high in ca_noise, so the reset switch is off. The switch is a PMOS,
so the kit's negative thermal noise of a fully-on nfet_g5v0d10v5 does not arise. The element adds
the shot noise of its four picoamp devices, about 11 uV rms over the band by the sizing's law.
The sensor capacitance of 0.66 pF sits between ``in`` and a rotor held at 0 V, whose source is the
noise run's input, since vcm is no longer a source of the testbench. The density at 10 kHz for
cap_resolution is the 51st point of the same noise run, because each noise run repeats the .op.

**The bias cell beside ca.** Every ca testbench places the bias cell beside ca, takes ibias and vcm
from it, holds its other outputs where a cell's mirror would and releases its reset, so that vcm
sits at its settled level from the operating point. The testbench cases of ``tests/bench_cases.rs``
use an ideal stand-in for the bias cell (tests/cases/bias_standin.spice).

**Operating point.** ca and the bias cell together have no operating point that ngspice finds
reliably from its own starting guess at gmin 1e-15 S. With a few .nodeset lines for the bias
cell's main nodes, the first gmin stepping ran a node of the bias cell out of range at ff and
-40 C in the fault run sensor_doubled of the CI run of commit 9ae8251, which voided the run. On the
schematics the operating point at tt and -40 C was not found at all, and ngspice's transient
fallback left the bias cell off (ca_noise 2.5 uV rms, ca_dc 41 mV, both inside their limits). After
extraction the outcome followed Magic's net order, which differs from one run of the layout script
to the next: one extraction of the same layout left the bias cell off at ss and -40 C.

The ca testbenches therefore run through benches/starting_values.sh, a command of the testbench
entries in signoff/gyro_fe.toml. It solves the bias cell alone and ca alone first, each in a deck
of benches/starting with ideal sources where the other cell would be, and writes every node
voltage of those runs that no source drives as a .nodeset line of the testbench, whose operating
point then converges in Newton's first pass at every point tried. With it the schematic
operating point at tt and -40 C is found (ca_noise 90.15 uV rms, tail Vsd 0.588 V, from ``signoff
sim signoff/gyro_fe.toml ca_noise --corner tt --schematic --at temp=-40`` on commit ce94604), and the five ca
testbenches ran at the nine points on the extraction of commit 76444f7's layout without a single gmin step. The row
ca_biased stays: it holds the tail mirror's Vsd between 0.3 and 1.5 V, which the dead state
(2.51 V) fails.

**Overload and vcm.** The reset switch's well is on vcm, so with ``out`` or ``in`` more than a
diode drop above vcm its drain junction pushes current into vcm, which the bias cell's buffer
sinks only up to its tail current. A transient of ca and the bias cell from zero with rst_n high
throughout, at tt and -40 C on the schematics, had ``out`` at the rail and vcm at 2.77 V after
300 us.
In gyro_fe rst_n is low while the supply rises, which holds ``in`` on ``out``; the start-up row of
gyro_fe is to show that this suffices.

**Baseline long after reset.** The runs of benches/studies/run.sh, made once outside CI on the
extraction of commit 5f4fda1, hold ca from reset to 200 s with no carrier and 0.66 pF on in, at
gmin 1e-15 S. ca_out sits still, and the two largest time steps, 10 times apart, agree within
0.25 mV.

.. list-table:: ca_out - vcm after reset, 200 s transient
   :header-rows: 1

   * - corner
     - largest step
     - 10 us after release
     - 1 s
     - 10 s
     - 100 s
     - 200 s
   * - tt, 27 C
     - 1 s
     - -4.34 mV
     - -5.01 mV
     - -4.76 mV
     - -4.76 mV
     - -4.74 mV
   * - tt, 27 C
     - 0.1 s
     - -4.34 mV
     - -4.80 mV
     - -4.79 mV
     - -4.79 mV
     - -4.70 mV
   * - ss, -40 C
     - 1 s
     - -3.40 mV
     - -0.47 mV
     - -0.54 mV
     - -0.54 mV
     - -0.50 mV
   * - ss, -40 C
     - 0.1 s
     - -3.40 mV
     - -0.56 mV
     - -0.56 mV
     - -0.56 mV
     - -0.44 mV

The same runs add the kit's ps2dn diode from vss to a well, inside a copy of the extracted cell, as
a stand-in for the well's junction to the substrate, which the extraction leaves out. The element
pair's well on et measures 233 um2 with a perimeter of 103 um on the layout, and the reset switch's
well on vcm 30 um2. Neither moves ca_out: at ff and 85 C the diode on et carries 106 pA out of a
node of 30 nA and moves ca_out by less than 0.1 mV, and at ss and -40 C it carries less than the
simulator's gmin.

.. list-table:: ca_out - vcm in the .op with a well diode
   :header-rows: 1

   * - corner
     - gmin
     - no diode
     - diode on et
     - diode on vcm
   * - ss, -40 C
     - 1e-15 S
     - -0.51 mV
     - -0.51 mV
     - -0.51 mV
   * - ff, 85 C
     - 1e-15 S
     - -10.47 mV
     - -10.53 mV
     - -10.50 mV
   * - ss, -40 C
     - 1e-12 S
     - -26.95 mV
     - -26.96 mV
     - -26.95 mV
   * - ff, 85 C
     - 1e-12 S
     - -988 mV
     - -1070 mV
     - -989 mV

The rows at the default gmin show why every run is at 1e-15 S: 1 pS across each junction of the
picoamp nodes is of the order of the element's own conductance and upsets its divider.

**Large swing.** The element's halves cancel at any amplitude only as far as they are alike. The
element study of the same script drives ``out`` with a sine around vcm, holds ``in`` at vcm, and
finds the offset of ``out`` at which the element's mean current is zero. It moves with amplitude
by the figures below, which a baseline of ca reaches over the element's time constant of 17 to
60 ms and which ca_baseline_step, three periods long, does not see. Cin alone would not make them
harmless, since a move that slow passes a capacitor into a continuous-time stage. They are harmless
because the gain stage is sampled: it takes ca_out's value afresh at every falling crossing of drv
and amplifies only ca_out's fall from that sample in the following half period, so a baseline that
moves by millivolts over milliseconds changes amp's peak by its slope times a quarter period. The
gain stage's row gain_rejection holds that, and the gain stage has no DC element of its own (see the
gain stage's page).

.. list-table:: Offset of out at zero mean current, element alone
   :header-rows: 1

   * - corner
     - 1 mV sine
     - 214.5 mV sine
     - 1.04 V sine
   * - tt, 27 C
     - -4.26 mV
     - -4.44 mV
     - -5.18 mV
   * - ss, -40 C
     - -0.16 mV
     - 0.23 mV
     - 10.42 mV
   * - ff, 85 C
     - -7.91 mV
     - -12.79 mV
     - -18.52 mV

Open items
----------

The capacitor corners move Cf by about 11 % by the plan's figure (``waspik:crossing:cap_corners``).
The element's amplitude-dependent offset at 1.04 V is for the gain stage to meet under
``waspik:cell:gain``. The overload path into vcm (Special cases) is for the start-up row of gyro_fe.
