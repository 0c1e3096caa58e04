Sizing (waspik size)
====================

``waspik size`` reads a locked specification and the device tables of ``waspik lut`` and sizes
the cells of the block with the laws of the plan (*Waspik architecture*, sections 2, 3 and 5.2).
It writes the sizing that the layouts, netlists and testbenches follow, and a prediction of each
figure that a law gives, so that simulation can be held against it.

Normal operation
----------------

.. code-block:: sh

   waspik size --spec specs/gyro_10k.toml
   waspik size --spec specs/allpass_10k.toml

.. list-table:: Outputs
   :header-rows: 1

   * - file
     - contents
   * - ``sizing/NAME.toml``
     - the sizes, a ``[caparray.CELL]`` table for every capacitor array and a ``[predicted]``
       table with every predicted figure, its unit and its law; committed
   * - ``build/size/NAME.rst``
     - the predictions as a table, each with its law
   * - ``build/size/gyro_10k.tcl``
     - the sizes of ca in um, which ``layout/ca.tcl`` sources, with the count of Cf units and of
       the element's diodes a side

``make`` writes the sizing into ``build/sizing`` and signoff's rebuilt check holds it equal to the
committed ``sizing/``, so a change of the tool, the tables or the specification shows up as a
difference until the new sizing is committed. Predictions are rounded to four significant digits.

Options ``--lut`` (default ``build/lut``), ``--sizing`` (default ``sizing``) and ``--out`` (default
``build/size``) move the inputs and outputs. The front end needs the tables of tt and 27 C, ss and
-40 C and ff and 85 C, and ngspice for two noise runs, the leak run of the output gates and three
.op runs of ca's DC element. Each run has its own folder under ``build/size/run``, one thread and
gmin 1e-15 S. A specification is read with every field checked, and an error names the file, the key
and the value: a missing key, a value of the wrong type, an unknown key, a negative or zero
quantity, an unknown device or passive, and a kit other than sky130A each stop the command.

Laws
----

Each law is a function of ``src/laws.rs`` with a test against a hand calculation at one point,
and a case just past each limit where the law has one.

.. list-table::
   :header-rows: 1

   * - law
     - form
   * - charge amplifier amplitude
     - dCs Vb / Cf, with the closed-loop factor 1 / (1 + 1 / (a0 beta))
   * - noise gain
     - 1 + (Cs + Cgg + Cp) / Cf
   * - thermal noise of the pair
     - 2 x 4kT x (2/3) / gm1 x (1 + gm3 / gm1) at the input
   * - output noise of the pair
     - noise gain x sqrt(2 (n In1^2 + In3^2)) / gm1, with In1 and In3 the drain noise of a finger
       and of a load device over the band
   * - tail headroom
     - vdd - vcm - Vsg(pair) - Vdsat(tail), with Vdsat = 2 / (gm/ID) and at least 4 UT, the
       tail's gm/ID read at the Vsd that the pair leaves it
   * - pair finger
     - the narrowest whole-um finger whose Vsg at ss and -40 C leaves the tail 0.15 V of headroom
       at the lowest crossing supply
   * - DC element
     - conductance G = gm_side x I_out / I_side and corner G / (2 pi Cf), with gm_side the gm of
       one element pair device at half the element's tail current and I_out / I_side the
       divider's current ratio
   * - units of Cf
     - the most units n for which n / (n - 1) exceeds the width of the gain window, five for
       7.2 to 8.8 mV/fF
   * - MIM unit
     - 2 fF/um2 x (side + 0.15 um)^2, the kit's model at the typical corner
   * - gain stage
     - Cin / Cfb in whole units with the closed-loop factor, and a unity-gain bandwidth of
       20 x gain x carrier
   * - charge sharing
     - ((C2 + Cp) / (C1 + C2 + Cp))^2 after two shares, k = C1 / (C2 + Cp) the least whole
       number that meets the residual
   * - hold capacitance against droop
     - C2 + Cp at least 3 I_leak T_hold / 1 mV
   * - recharge and capture current
     - C1 A f and C1 2 pi f A
   * - amplifiers
     - unity-gain frequency gm1 / (2 pi Cc) or gm1 / (2 pi CL), DC gain
       gm1 / (gds1 + gds3) x gm6 / (gds6 + gds7 + g_load), phase margin
       90 - atan(GBW / p2) - atan(GBW / z)
   * - constant-gm reference
     - R = (VSG1 - VSG2) / I, with the resistor's temperature coefficients of the kit's model
   * - res_xhigh_po
     - the kit's model: 2000 ohm per square over (l - 0.0592) / (w - 0.056) squares and two
       heads of 188.2 / (w - 0.056 + 1.41) ohm
   * - all-pass phase
     - 2 atan(2 pi f C1 R2) (ASIC paper, Fig. 4)

Sizing of the front end
-----------------------

**Charge amplifier.** Cf is 1 pF in five units, the most that the gain window allows. Its full-scale
swing is 215 mV by dCs Vb / Cf and 207 mV with the loop gain, under the 0.3 V of the plan. The unit side of 9.56 um leaves room for the 55.7 fF
of edge and wiring capacitance that extraction adds (the figure of the charge amplifier page).

The input pair has four fingers a side at L = 0.5 um, the tables' shortest length. Its finger is
the narrowest whole-um width whose Vsg at ss and -40 C, at 2.5 uA a finger, leaves the tail mirror
0.15 V of Vsd - Vdsat at 3.0 V, the lowest crossing supply of the specification. The law reads Vsg
with the drain at the gate's level, because the fingers on ``in`` have their drains on ``out``,
which rests near ``in``. It gives
16 um, where Vsg is 1.095 V, and 15 um would leave 0.147 V. The tail mirror and the bias diode are
32 um by 1 um, a fixed choice. At 5 uA a unit this wide runs at a gm/ID of about 19 at ss and
-40 C, so its Vdsat is about 0.10 V, where the 4 um by 2 um units of the earlier design needed
0.34 V. The load and the reset switch keep the sizes of the hand design. At tt and 27 C the pair
has gm1 = 172 uS a side at gm/ID = 17.2, and the DC gain by the law is 41.5.

.. list-table:: Tail headroom at ss and -40 C
   :header-rows: 1

   * - supply
     - law
     - .op of the schematic
   * - 3.3 V
     - 0.452 V
     -
   * - 3.0 V
     - 0.150 V
     - 0.154 V with 2 / (gm/ID), 0.180 V with the model's Vdsat

The sizing stops when either law figure is below 0.15 V. At 3.0 V the law meets the limit with
0.04 mV to spare, so a change of the tables, the supply or vcm that raises the pair's Vsg moves the
finger to 17 um. The .op is one run of ``netlist/ca.spice`` at ss and -40 C with vdd = 3.0 V, in
the circuit of the ca_noise testbench at gmin 1e-15 S, outside the tests. It puts 0.253 V across
the tail. The tail carries only 17.2 uA there, since the mirror loses current at that low Vsd, so
the pair needs 1.105 V. A diode-connected finger of 16 um by 0.5 um at 2.5 uA needs 1.112 V in an
.op at the same corner, 17 mV more than the tables, and one of 8 um by 1 um needs 1.256 V.

**DC element.** The element across Cf keeps the sizes of the hand design, which no law fixes. Its
corner is predicted from them.

.. list-table:: DC element
   :header-rows: 1

   * - devices
     - sizing entry
     - size
     - count
   * - XET
     - element_tail
     - 1 um by 8 um
     - 1
   * - XEPA, XEPB
     - element_pair
     - 0.42 um by 20 um
     - 2
   * - XEDA1 to XEDB3
     - element_diode
     - 20 um by 1 um
     - 6, three a side
   * - XEOA1 to XEOB2
     - element_divider
     - 0.42 um by 20 um
     - 4, two in series a side
   * - XECA, XECB, XECX, XECO
     - element_cascode
     - 1 um by 2 um
     - 4, NMOS and PMOS
   * - XEMX, XEMO
     - element_mirror
     - 0.42 um by 20 um
     - 2

The tables end at L = 8 um, so one .op at each of ss and -40 C, tt and 27 C and ff and 85 C stands
in for them. Each run holds the bias diode and the element's tail on the 5 uA reference, the pair
with both gates on vcm, the diodes of both sides, and the a side's divider and cascode with the
cascode's drain on vcm. It gives gm_side, I_side and I_out. At tt and 27 C the tail carries
39.6 nA, the divider 3.94 pA, and the element's conductance is 31.0 pS.

.. list-table:: Predicted high-pass corners
   :header-rows: 1

   * - corner
     - ca, Cf = 0.9985 pF
     - gain stage, Cfb = 0.943 pF
   * - ss, -40 C
     - 10.16 Hz
     - 10.76 Hz
   * - tt, 27 C
     - 4.94 Hz
     - 5.23 Hz
   * - ff, 85 C
     - 1.68 Hz
     - 1.78 Hz

``tests/size_netlist.rs`` holds ``netlist/ca.spice`` to these sizes group by group, by instance
prefix, and a device that belongs to no group of the sizing fails the test as well.

**Amplifiers.** The gain stage and the all-pass use a two-stage Miller amplifier: a PMOS pair at
gm/ID = 14 and L = 1 um, an NMOS mirror at gm/ID = 8 and L = 2 um, an NMOS common-source second stage
at the mirror's current density, so that the first stage has no offset of its own, and PMOS current
sources, with Cc = 1 pF and the output pole at 2.2 times the unity-gain frequency. The output buffer
is a follower of an NMOS pair and a PMOS mirror. No device is narrower than 4 um. In a first draft
the widths followed the current alone and came down to 1 um, where the 5 um devices of the tables
overstated the DC gains by 35 to 44 % against open-loop AC runs. At 4 um and wider the DC gains
agree within 15 % (below).

.. list-table::
   :header-rows: 1

   * - amplifier
     - unity-gain frequency
     - load
     - DC gain
     - phase margin
     - current
   * - gain stage
     - 2.21 MHz, twice the 1006 kHz of 20 x gain x carrier
     - 2 pF
     - 55,880
     - 56.7 degrees
     - 6.3 uA
   * - output buffer
     - 1.79 MHz
     - 1 pF
     - 222, a follower's gain of 0.9955
     -
     - 1.3 uA
   * - all-pass
     - 5.05 MHz
     - 2 pF and 200 kOhm
     - 4,992
     - 56.6 degrees
     - 18.0 uA

**Gain stage.** Cin and Cfb are whole units of the Cf unit, at most five for Cfb. The sizing takes
the pair whose gain, with the loop gain of the gain stage's amplifier, comes nearest to the gain
that the full-scale gain leaves after ca: 25 and 5 units, 5.00. With ca's 1.591 mV/fF and the
buffer this predicts 7.92 mV/fF at full scale, 1.0 % under the nominal 8.0. The gain stage's
corners in the table above assume the same element across Cfb.

**Hold capacitors.** k is 10, the least whole ratio whose residual after two shares stays 15 %
inside the 1 % of the settling row. C2 + Cp must hold the droop to a third of the 1 mV per period of
the droop row with the leak of the two output transmission gates (2 um by 0.5 um NMOS and PMOS,
with 0.6 um of diffusion either side). The leak comes from one .op at ff and 85 C with the hold node
at the full-scale peak and the far side of each gate on vcm, so that the NMOS sits at
Vgs = -1.65 V as the plan asks. It is 0.96 pA, almost all of it junction current, which asks for
only 0.29 pF. C2 therefore takes the 0.5 pF that keeps the gates' charge injection small, four
units of 0.126 pF. Cp is taken as 0.1 pF for the output buffer's input and the wiring, and
C1 = C3 is 49 units.

**Bias.** ca's 5 uA comes from a constant-gm reference: a diode PMOS of 4 um by 4 um, a PMOS four
times wider whose source sits on a res_xhigh_po, and an NMOS mirror. Each PMOS has its well on its
own source, so the wide device sees no body effect. The tables give the resistor, 56.3 kOhm, a 1 um
wide body of 26.54 um. Over the nine corners with the sheet resistance at 1700, 2000 and 2300 ohm
the law gives 1.94 to 13.2 uA. Most of that spread comes from the resistor, whose value falls by
0.25 % per kelvin and moves by 15 % with the process. A bias of such a spread does not suit ca's tail
or the supply budget, so the bias cell needs another scheme or a trim, and this stays open with the
cell.

**Supply current.** The prediction adds ca's 25 uA and the element's 40 nA, the gain stage's
amplifier, the plan's budget for the cells not designed yet (pdet with the buffer 30 uA, ctrl 20 uA,
bias 35 uA, logic 5 uA) and C1 A f, 121.4 uA in all.

**All-pass.** C1 is five units of 1 pF. R2 is a 1 um wide res_xhigh_po of 1502.5 um for 90 degrees
at 10 kHz, and R1 = R3 are 200 kOhm. Its amplifier is the two-stage one above at 5 MHz.

Predictions against ngspice
---------------------------

``tests/size_sim.rs`` holds each prediction against one ngspice run of the sized parts at tt and
27 C. The charge amplifier runs on ``netlist/ca.spice`` at gmin 1e-15 S, where its DC element sets
the DC point, with the 55.7 fF of wiring across Cf that the schematic lacks. Its corner is measured
as in the ca_ac testbench, the rotor driving ``in`` through 0.53 pF with 2 pF on ``out``, at the
frequency where the gain is 3 dB below its value at 10 kHz. The gain stage and the all-pass run
around an ideal amplifier, the hold capacitors with transmission gates of 5 V devices. The figures
come from ``cargo test --release --test size_sim -- --nocapture`` on commit 4da18dd with the
changes that this page describes.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - simulated
     - apart
     - limit
   * - ca amplitude at 130 fF, AC
     - 206.8 mV
     - 201.5 mV
     - +2.6 %
     - 3 %
   * - ca high-pass corner, AC
     - 4.94 Hz
     - 6.29 Hz
     - -21.6 %
     - 30 %
   * - ca output noise, 1 to 100 kHz, 0.66 pF
     - 16.54 uV rms
     - 17.75 uV rms
     - -6.8 %
     - 10 %
   * - ca thermal output density at 1 MHz
     - 21.9 nV/rtHz
     - 21.7 nV/rtHz
     - +1.1 %
     - 15 %
   * - gain stage gain at 10 kHz, amplifier of the predicted DC gain
     - 4.999
     - 4.9995
     - -0.01 %
     - 1 %
   * - gain stage amplifier, DC gain, open loop
     - 55,880
     - 48,880
     - +14.3 %
     - 30 %
   * - gain stage amplifier, unity-gain frequency
     - 2.208 MHz
     - 1.993 MHz
     - +10.8 %
     - 20 %
   * - gain stage amplifier, phase margin
     - 56.7 degrees
     - 56.5 degrees
     - 0.2 degrees
     - 10 degrees
   * - output buffer, DC gain, open loop at 2.1 V
     - 221.6
     - 205.0
     - +8.1 %
     - 30 %
   * - output buffer, unity-gain frequency
     - 1.789 MHz
     - 1.788 MHz
     - +0.1 %
     - 20 %
   * - all-pass amplifier, DC gain, open loop
     - 4,992
     - 4,416
     - +13.0 %
     - 30 %
   * - all-pass amplifier, unity-gain frequency
     - 5.048 MHz
     - 4.430 MHz
     - +13.9 %
     - 20 %
   * - all-pass amplifier, phase margin
     - 56.6 degrees
     - 56.7 degrees
     - 0.1 degrees
     - 10 degrees
   * - residual after two shares
     - 0.796 %
     - 0.794 %
     - +0.35 %
     - 10 %
   * - droop per period at ff and 85 C
     - 0.1605 mV
     - 0.1590 mV
     - +0.9 %
     - 20 %
   * - bias current at tt and 27 C, .op
     - 4.973 uA
     - 4.615 uA
     - +7.8 %
     - 10 %
   * - recharge current at full scale
     - 63.24 nA
     - 63.24 nA
     - -0.002 %
     - 5 %
   * - all-pass phase at 10 kHz
     - 90.0 degrees
     - 90.8 degrees
     - -0.8 degrees
     - 1 degree

The element's law reads the corner low at tt and 27 C. It takes the divider's small-signal ratio
equal to its current ratio, but the wide diodes run at a lower gm/ID than the long divider, so a
change of the side current moves the divider's current by a larger fraction. An AC run of the
element alone at tt and 27 C, with ``out`` driven and ``in`` held at vcm, gives 41.3 pS, 1.34 times
the law's figure from the same run's .op, whose diodes sit at gm/ID = 17.6. The limit of 30 % still
fails a prediction half or twice the simulated corner. The same corner deck at the two other
corners, run outside the tests, gives 9.30 Hz at ss and -40 C, where the law's 10.16 Hz reads 9 %
high, and 2.60 Hz at ff and 85 C, where the law's 1.68 Hz reads 35 % low. The law's error thus
grows with temperature, and at ff and 85 C it is past the 30 % that the test holds at tt and 27 C.

The law reads the amplitude 2.6 % high, against 1.1 % with the pair of 8 um by 1 um. An .op of the
ca_ac circuit at tt and 27 C gives each finger 3.4 fF of gate-drain overlap, 14 fF across Cf for
the four fingers on ``in``, which the law leaves out. The same .op gives a DC gain of 38.4
(gm1 = 170 uS over 4.36 uS of the pair and 0.08 uS of the load), 8 % under the law's 41.5. The law
reads the pair's gds at 1.85 V, while the finger on ``out`` sits at about 0.94 V. The law
for the noise leaves out the DC element, which the runs now include, and the part that the element
adds was not broken down. The all-pass lags 0.8 degrees more than the law, which leaves out the
capacitance from R2's long body to the substrate. The bias current reads 7.8 % high in the law. The
tables are of 5 um wide devices, while the kit's model gives other widths somewhat different
currents per um (4 % more for a 16 um NMOS than for a 5 um one at one bias here), and the NMOS
mirror's drains sit at different voltages.

Open points
-----------

- **Bias.** The reference's spread of 1.94 to 13.2 uA over the corners (above) is not acceptable
  for ca's tail, and a scheme with less spread is for the bias cell to find.
- **Tail headroom.** The law meets the 0.15 V at 3.0 V with 0.04 mV to spare, and no test holds
  it to an .op. The one .op above gives 0.154 V by the same form of Vdsat.
- **Element law.** The corner law reads 22 % low at tt and 27 C and 35 % low at ff and 85 C
  (above). A law with the divider's small-signal ratio, the ratio of the divider's and the diodes'
  gm, would follow the AC run more closely. It is not built, and only the corner at tt and 27 C is
  held by a test.
- **Amplitude.** The amplitude sits 2.6 % from the law against a limit of 3 %, since the law leaves
  out the pair's gate-drain overlap across Cf.

**The plan's recharge figures.** The plan (section 2.1, and design review F4) gives the recharge
term C1 A f as 62 uA for C1 = 6 pF and 218 uA for 21 pF, and the capture path's peak current as
0.4 mA. With C1 A f = 6 pF x 1.04 V x 10 kHz the term is 62.4 nA, a thousand times less, and the
peak current is 0.39 uA. For the sized C1 the recharge law and its transient above agree on
63.2 nA. The supply budget of the plan is therefore not at risk from this term, with or without
the output buffer.
