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
     - the sizes of ca in um, which ``layout/ca.tcl`` sources

``make`` writes the sizing into ``build/sizing`` and signoff's rebuilt check holds it equal to the
committed ``sizing/``, so a change of the tool, the tables or the specification shows up as a
difference until the new sizing is committed. Predictions are rounded to four significant digits.

Options ``--lut`` (default ``build/lut``), ``--sizing`` (default ``sizing``) and ``--out`` (default
``build/size``) move the inputs and outputs. The front end needs the tables of tt and 27 C, ss and
-40 C and ff and 85 C, and ngspice for two noise runs. A specification is read with every field
checked, and an error names the file, the key and the value: a missing key, a value of the wrong
type, an unknown key, a negative or zero quantity, an unknown device or passive, and a kit other
than sky130A each stop the command.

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
     - vdd - vcm - Vsg(pair) - Vdsat(tail), with Vdsat = 2 / (gm/ID) and at least 4 UT
   * - pseudo-resistor corner
     - I0 / (2 UT) / (2 pi Cf), I0 the device's current at Vgs = 0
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
swing is 213 mV, under the 0.3 V of the plan. The unit side of 9.56 um leaves room for the 55.7 fF
of edge and wiring capacitance that extraction adds (the figure of the charge amplifier page). The
pair has four fingers a side of L = 1 um, each the narrowest whole-um width that reaches gm/ID = 14
at 10 uA a side, which is 8 um. The tail mirror, the load, the pseudo-resistor and the reset switch
keep the sizes of the hand design, which no law fixes. The sizes are those of the ca that signs off
today, and ``tests/size_netlist.rs`` holds ``netlist/ca.spice`` to them.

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
     - 2.16 MHz, twice the 976 kHz of 20 x gain x carrier
     - 2 pF
     - 56,740
     - 56.7 degrees
     - 6.1 uA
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
that the full-scale gain leaves after ca: 24 and 5 units, 4.80. With ca's 1.639 mV/fF and the
buffer this predicts 7.83 mV/fF at full scale, 2.1 % under the nominal 8.0.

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

**Supply current.** The prediction adds ca's 25 uA, the gain stage's amplifier, the plan's budget
for the cells not designed yet (pdet with the buffer 30 uA, ctrl 20 uA, bias 35 uA, logic 5 uA) and
C1 A f, 121 uA in all.

**All-pass.** C1 is five units of 1 pF. R2 is a 1 um wide res_xhigh_po of 1502.5 um for 90 degrees
at 10 kHz, and R1 = R3 are 200 kOhm. Its amplifier is the two-stage one above at 5 MHz.

Predictions against ngspice
---------------------------

``tests/size_sim.rs`` holds each prediction against one ngspice run of the sized parts at tt and
27 C. The charge amplifier runs on ``netlist/ca.spice`` with a noiseless 10 GOhm across Cf, because
at gmin 1e-15 S nothing else sets its DC point yet (design review F1), and with the 55.7 fF of
wiring across Cf that the schematic lacks. The gain stage and the all-pass run around an ideal
amplifier, the hold capacitors with transmission gates of 5 V devices. The figures come from
``cargo test --release --test size_sim -- --nocapture`` at commit bb5d06d.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - simulated
     - apart
     - limit
   * - ca amplitude at 130 fF, AC
     - 213.1 mV
     - 210.8 mV
     - +1.1 %
     - 3 %
   * - ca output noise, 1 to 100 kHz, 0.66 pF
     - 20.28 uV rms
     - 20.56 uV rms
     - -1.3 %
     - 10 %
   * - ca thermal output density at 1 MHz
     - 24.6 nV/rtHz
     - 27.7 nV/rtHz
     - -11.4 %
     - 15 %
   * - gain stage gain at 10 kHz, amplifier of the predicted DC gain
     - 4.800
     - 4.7995
     - +0.01 %
     - 1 %
   * - gain stage amplifier, DC gain, open loop
     - 56,740
     - 49,609
     - +14.4 %
     - 30 %
   * - gain stage amplifier, unity-gain frequency
     - 2.157 MHz
     - 1.951 MHz
     - +10.6 %
     - 20 %
   * - gain stage amplifier, phase margin
     - 56.7 degrees
     - 56.4 degrees
     - 0.3 degrees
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
     - 62.56 nA
     - 62.57 nA
     - -0.01 %
     - 5 %
   * - all-pass phase at 10 kHz
     - 90.0 degrees
     - 90.8 degrees
     - -0.8 degrees
     - 1 degree

The thermal density at 1 MHz still carries the pair's flicker noise, about a tenth of the power
there, which explains about half of the 11 % by which the law reads low. The all-pass lags 0.8
degrees more than the law, which leaves out the capacitance from R2's long body to the substrate.
The bias current reads 7.8 % high in the law. The tables are of 5 um wide devices, while the kit's
model gives other widths somewhat different currents per um (4 % more for a 16 um NMOS than for a
5 um one at one bias here), and the NMOS mirror's drains sit at different voltages.

Open points
-----------

- **Bias.** The reference's spread of 1.94 to 13.2 uA over the corners (above) is not acceptable
  for ca's tail, and a scheme with less spread is for the bias cell to find.
- **Tail headroom.** The law gives 0.06 V of Vsd - Vdsat for ca's tail at ss and -40 C and
  -0.24 V at 3.0 V, against the 0.15 V that design review F2 asks for. With its 2 / (gm/ID) form
  of Vdsat the law reads less headroom than the .op of F2 (0.13 V at 3.3 V), half of it, and no
  test holds the law to an .op yet. Both show that the tail must change, which belongs to the
  charge amplifier's redesign.
- **High-pass corners.** The pseudo-resistor's corners are predicted from the tables' current at
  Vgs = 0 and are not compared with ca_ac, whose corner at gmin 1e-12 S is gmin's own (design review
  F1). The element is to be redesigned, and its law with it.

**The plan's recharge figures.** The plan (section 2.1, and design review F4) gives the recharge
term C1 A f as 62 uA for C1 = 6 pF and 218 uA for 21 pF, and the capture path's peak current as
0.4 mA. With C1 A f = 6 pF x 1.04 V x 10 kHz the term is 62.4 nA, a thousand times less, and the
peak current is 0.39 uA. The recharge law and its transient above agree on 62.6 nA. The supply budget
of the plan is therefore not at risk from this term, with or without the output buffer.
