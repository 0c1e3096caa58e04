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
       table with every predicted figure, its unit and its law; committed for each
       specification of ``specs/``
   * - ``build/size/NAME.rst``
     - the predictions as a table, each with its law
   * - ``build/size/gyro_10k.tcl``
     - the sizes of ca's devices in um, which ``layout/ca.tcl`` sources, with the count of the
       element's diodes a side. Cf is the array of ``waspik tile caparray``, which reads the
       sizing itself.

``make`` writes the sizing into ``build/sizing`` and signoff's rebuilt check holds it equal to the
committed ``sizing/``, so a change of the tool, the tables or the specification shows up as a
difference until the new sizing is committed. Predictions are rounded to four significant digits.

Options ``--lut`` (default ``build/lut``), ``--sizing`` (default ``sizing``) and ``--out`` (default
``build/size``) move the inputs and outputs. A specification from outside ``specs/`` has other
defaults (below). The front end needs the tables of tt and 27 C, ss and
-40 C and ff and 85 C, and ngspice for two noise runs, the leak run of the output gates and three
.op runs of ca's DC element. Each run has its own folder under ``build/size/run``, one thread and
gmin 1e-15 S.

Checks of the specification
---------------------------

A specification is read with every field checked before anything is written. A missing key, a
value of the wrong type, an unknown key, an unknown device or passive, and a kit other than sky130A
each stop the command with an error that names the file, the key and the value.

Each number must then lie in the range of its kind, both ends included. The ranges are those that
a designer finds plausible for this readout on the kit's 5 V devices, whose supply ends at 5.5 V.
Each holds the values of both
locked specifications, and leaves out each of them multiplied or divided by 1000, so that a slip
of a unit prefix stops the command:

.. code-block:: text

   waspik: specs/x.toml: sensor.cs_mean = 0.53 F is outside the range of a sensor capacitance, 10e-15 to 100e-12 F

Two ranges hold zero, those of the temperatures and of the rotor's voltage, and a value of them
divided by 1000 stays inside. Each element of an array takes the range of the array's key, except
the two ends of the noise band, which have a kind each. The table is that of ``src/spec.rs``, and
``tests/spec_ranges.rs`` holds the two equal.

.. list-table:: Plausible ranges
   :header-rows: 1

   * - quantity
     - range
     - keys
   * - supply voltage
     - 1.8 to 5.5 V
     - ``supply.vdd``, ``supply.crossing_vdd``
   * - DC level
     - 0.1 to 5.5 V
     - ``drive_reference.offset_v``, ``allpass.input_offset_v``
   * - signal amplitude
     - 0.01 to 2.75 V
     - ``drive_reference.amplitude_v``, ``allpass.input_amplitude_v``
   * - sensor plate voltage
     - -10 to 10 V
     - ``sensor.rotor_v``
   * - sensor capacitance
     - 10e-15 to 100e-12 F
     - ``sensor.cs_mean``
   * - capacitance change
     - 1e-15 to 5e-12 F
     - ``sensor.dcs_min``, ``sensor.dcs_max``
   * - load capacitance
     - 10e-15 to 100e-12 F
     - ``output.load_c``, ``allpass.load_c``
   * - carrier frequency
     - 100 to 1e6 Hz
     - ``sensor.carrier``, ``allpass.frequency``
   * - lower noise band edge
     - 10 to 100e3 Hz
     - ``limits.ca_noise_band_hz[0]``
   * - upper noise band edge
     - 1000 to 10e6 Hz
     - ``limits.ca_noise_band_hz[1]``
   * - full-scale gain
     - 100e9 to 100e12 V/F
     - ``output.fs_gain``
   * - temperature
     - -55 to 150 C
     - ``corners.temp_c``
   * - count of Monte Carlo runs
     - 1 to 10e3 runs
     - ``corners.monte_carlo_runs``
   * - percentage limit
     - 0.02 to 50 %
     - ``limits.nonlinearity_pct_fs``, ``limits.gain_spread_pct``, ``limits.gain_prediction_pct``
   * - count of carrier periods
     - 0.5 to 500 periods
     - ``limits.settling_periods``, ``limits.startup_periods``, ``stretch.settling_periods_at_50khz``
   * - droop per period
     - 10e-6 to 0.1 V
     - ``limits.droop_v_per_period``
   * - noise voltage
     - 1e-6 to 0.1 V rms
     - ``limits.ca_noise_v_rms``
   * - supply current
     - 1e-6 to 0.01 A
     - ``limits.supply_current_a``
   * - nonoverlap time
     - 1e-9 to 10e-6 s
     - ``limits.control_nonoverlap_s``
   * - die area
     - 1e-9 to 10e-6 m2
     - ``stretch.area_m2``
   * - supply rejection
     - 10 to 120 dB
     - ``stretch.psrr_db``
   * - capacitance noise density
     - 1e-21 to 100e-18 F/rtHz
     - ``stretch.cap_noise_f_per_rthz``
   * - all-pass phase
     - 1 to 179 degrees
     - ``allpass.phase_deg``
   * - phase error
     - 0.05 to 45 degrees
     - ``limits.phase_prediction_deg``
   * - gain error
     - 0.01 to 10 dB
     - ``limits.gain_db``

The numbers must also agree with each other, or the command stops with an error that names the
keys and their values.

.. list-table:: Relations
   :header-rows: 1

   * - relation
     - reason
   * - ``sensor.dcs_min`` below ``sensor.dcs_max``
     - the two ends of the nonlinearity row
   * - ``sensor.dcs_max`` below ``sensor.cs_mean``
     - a change of the capacitance smaller than the capacitance
   * - ``limits.ca_noise_band_hz`` rising and holding ``sensor.carrier``
     - the band of the ca_noise row around the signal
   * - ``drive_reference.offset_v`` above ``sensor.rotor_v``
     - the sensor's bias Vb
   * - offset less amplitude at least 0 V and offset plus amplitude at most ``supply.vdd``, for
       the drive reference and the all-pass input
     - a sine inside the supply
   * - ``drive_reference.offset_v`` + ``output.fs_gain`` x ``sensor.dcs_max`` below ``supply.vdd``
     - pout at full scale, vcm plus the full-scale step
   * - ``limits.control_nonoverlap_s`` below a tenth of the carrier period
     - the three phases of a period between the gaps

Specifications outside specs/
-----------------------------

The committed ``sizing/`` holds the sizings of the project's own specifications, the files of
``specs/``, and ``waspik size`` writes into it only for one of them. Any other specification, such
as a variant for a study, goes by default to ``build/explore``:

.. code-block:: sh

   waspik size --spec tests/cases/spec_allpass_20k.toml

.. list-table:: Outputs of a specification outside specs/
   :header-rows: 1

   * - file
     - contents
   * - ``build/explore/sizing/NAME.toml``
     - the sizing
   * - ``build/explore/size/NAME.rst``, ``build/explore/size/NAME.tcl``
     - the predictions and, for a front end, the sizes of ca's devices

A ``--sizing`` or ``--out`` in a committed sizing folder stops the command for such a
specification, with an error that says why, and nothing is written. A committed sizing folder is
a folder named ``sizing`` beside a folder named ``specs``, and only the files of that ``specs``
folder size into it, whichever folder the command runs in. ``make`` gives ``--sizing build/sizing
--out build/size`` with the files of ``specs/``, as before.

Laws
----

Each law is a function of ``src/laws.rs``, and the search for the pair's finger one of
``src/size.rs``. Each has a test against a hand calculation at one point, and a case just past
each limit where the law has one.

.. list-table::
   :header-rows: 1

   * - law
     - form
   * - charge amplifier amplitude
     - dCs Vb / Cf, with the closed-loop factor 1 / (1 + 1 / (a0 beta))
   * - charge amplifier DC gain
     - gm1 / (g_out + gds3), with g_out = gds1 gds_c / (gm_c + gds_c + gds1) the conductance of
       the pair under its cascodes
   * - noise gain
     - 1 + (Cs + Cgg + Cp) / Cf
   * - thermal noise of the pair
     - 2 x 4kT x (2/3) / gm1 x (1 + gm3 / gm1) at the input
   * - output noise of the pair
     - noise gain x sqrt(2 (n In1^2 + In3^2)) / gm1, with In1 and In3 the drain noise of a finger
       and of a load device over the band
   * - noise of the DC element
     - a current density into ``in`` over (2 pi f Cf)^2, integrated over the band,
       S / (2 pi Cf)^2 x (1 / f_low - 1 / f_high), with S = 2 q I_out for each of the element's
       four picoamp devices, added in power to the pair's noise
   * - tail headroom
     - vdd - vcm - Vsg(pair) - Vdsat(tail), with Vdsat = 2 / (gm/ID) and at least 4 UT, the
       tail's gm/ID read at the Vsd that the pair leaves it
   * - pair finger
     - the narrowest whole-um finger whose Vsg at ss and -40 C, read at the 0.29 V of Vsd that the
       cascodes leave the pair, leaves the tail 0.15 V of headroom at the lowest crossing supply
   * - DC element
     - conductance G = gm_side x dI_out / dI_side and corner G / (2 pi Cf), with gm_side the gm
       of one element pair device at half the element's tail current and dI_out / dI_side the
       divider's small-signal ratio
   * - units of Cf
     - the most units n for which n / (n - 1) exceeds the width of the gain window, five for
       7.2 to 8.8 mV/fF
   * - MIM unit
     - 2 fF/um2 x (side + 0.15 um)^2, the kit's model at the typical corner
   * - gain stage
     - Cin / Cfb in whole units with the closed-loop factor; the amplifier's phase margin in
       reset with its second pole on CL + Cin and the nulling resistor's zero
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

The figures of this section are those of ``sizing/gyro_10k.toml`` and ``sizing/allpass_10k.toml``
as ``make size`` writes them on commit 5f4fda1, where they equal the committed files.

**Charge amplifier.** Cf is 1 pF in five units, the most that the gain window allows. The unit
side of 9.56 um leaves room for the 55.7 fF of edge and wiring capacitance that the sizing takes
from an extraction of ca (*Charge amplifier (ca)*, Hand sizing), so Cf is 0.9985 pF. The full-scale
swing is then 214.8 mV by dCs Vb / Cf and 214.3 mV with the loop gain, under the 0.3 V of the plan,
and the gain is 1.648 mV/fF.

.. list-table:: Amplifier of ca
   :header-rows: 1

   * - devices
     - sizing entry
     - size
     - count
   * - XM1A to XM1D, XM2A to XM2D
     - pair
     - 26 um by 0.5 um
     - 8, four a side
   * - XK1A, XK1B, XK2A, XK2B
     - cascode
     - 16 um by 0.5 um
     - 4, two a side
   * - XMB
     - bias
     - 32 um by 1 um
     - 1
   * - XMT1 to XMT4
     - tail
     - 32 um by 1 um
     - 4
   * - XMN1, XMN2
     - load
     - 4 um by 4 um
     - 2
   * - XS
     - reset_switch
     - 1 um by 0.5 um
     - 1
   * - XC1 to XC5
     - cf_units, cf_unit_side_um
     - 9.56 um by 9.56 um
     - 5

The input pair has four fingers a side at L = 0.5 um, the tables' shortest length. Its finger is
the narrowest whole-um width whose Vsg at ss and -40 C, at 2.5 uA a finger, leaves the tail mirror
0.15 V of Vsd - Vdsat at 3.0 V, the lowest crossing supply of the specification. The cascodes hold
the fingers' drains 0.29 V below the tail, so the law reads Vsg at that Vsd. It gives 26 um, where
Vsg is 1.094 V and the tail keeps 0.1505 V, 0.5 mV more than the 0.15 V asked. The tail mirror and
the bias diode are 32 um by 1 um, a fixed choice. The law leaves the tail a Vsd of 0.256 V at
3.0 V, where the tables give a unit this wide at 5 uA a gm/ID of about 19 and so a Vdsat of
0.105 V by 2 / (gm/ID). The law takes this Vdsat rather than the kit model's own, which is lower.

Each side of the pair drives two PMOS cascodes with their gates on the mirror diode and their
bodies in the pair's well. The load and the reset switch keep the sizes of the hand design. At tt
and 27 C the pair has gm1 = 179.4 uS a side at gm/ID = 17.95. The gain law reads the pair at a Vsd
of 0.29 V and the cascodes at 0.66 V, the figures of one .op of the schematic, and the cascodes at
VSB = 0, because the tables step VSB by 0.5 V. It gives a DC gain of 626.1.

.. list-table:: Tail headroom at ss and -40 C
   :header-rows: 1

   * - supply
     - tail Vsd
     - Vsd - Vdsat
   * - 3.3 V
     - 0.556 V
     - 0.4521 V
   * - 3.0 V
     - 0.256 V
     - 0.1505 V

The sizing stops when either figure of Vsd - Vdsat is below 0.15 V. The tail's Vsd in the table is
vdd - vcm - Vsg(pair) with the pair's 1.094 V. No test holds the law to an .op. The headroom of the
drawn cell, from the committed studies and with the model's Vdsat, is on the charge amplifier page
(*Charge amplifier (ca)*, Hand sizing).

The noise prediction is that of the ca_noise row, from 1 to 100 kHz with 0.66 pF on ``in``, where
the noise gain is 1.773. The pair's and the load's drain noise, from one .noise run of each device,
give 15.63 uV rms at the output, of which the thermal law accounts for 6.881 uV rms. The DC element
adds its shot noise. Its four picoamp devices are the two dividers, each stack counted once, and the
two devices of the PMOS mirror, which passes the noise of the b side's divider along with its own.
Each puts 2 q I_out into ``in``, and over (2 pi f Cf)^2 they give 11.26 uV rms. The prediction is
19.27 uV rms in all, against the 300 uV rms of the row.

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
cascode's drain on vcm. It gives gm_side, I_side and I_out. The same run then adds 0.2 nA to the a
side's diode, 1 % of a side at tt and 27 C, and takes the change of the divider's current over the
diode's as dI_out / dI_side. The long divider's subthreshold slope differs from that of the wide
diodes, so this small-signal ratio is not the current ratio. At tt and 27 C the tail carries
39.56 nA and the divider 3.936 pA, a current ratio of 1.99e-4 against a small-signal ratio of
2.62e-4, and the element's conductance is 40.8 pS.

.. list-table:: Predicted high-pass corners
   :header-rows: 1

   * - corner
     - ca, Cf = 0.9985 pF
   * - ss, -40 C
     - 9.668 Hz
   * - tt, 27 C
     - 6.504 Hz
   * - ff, 85 C
     - 2.614 Hz

``tests/size_netlist.rs`` holds ``netlist/ca.spice`` to the sizes of both tables group by group,
by instance prefix, and a device that belongs to no group of the sizing fails the test as well.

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
     - 1.39 MHz with the nulling resistor's zero, from a 2 uA tail and Cc = 1.96 pF
     - 2 pF and Cin, the loop closed at unity in reset
     - 54,210
     - 103.9 degrees
     - 14.0 uA with its mirror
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
that the full-scale gain leaves after ca: 24 and 5 units, 4.799. The stage is sampled and carries
no element, so it has no high-pass corner.

amp's peak over ca_out's amplitude is that gain times 1 + sin(phi - theta0) times a tracking
factor. phi is ca_out's lag behind drv, which the sizing takes from ca's closed loop at the
carrier, atan(f / (beta f_unity)), 0.079 degrees. The DC element's lead is left out, because its
picoamp nodes follow only below a few hundred hertz and an AC run of ca shows no lead from it at
10 kHz. theta0 is the reset's delay after drv's crossing, 0 for the stage's own testbench, whose
edge is ideal; ctrl's delay enters with ctrl. The sampled error is then +0.14 %. In the capture
the loop is closed at beta = Cfb / (Cfb + Cin + Cgg + Cp), so amp lags ca_out by a time constant of
1 / (2 pi beta f_unity), 0.668 us, which leaves 0.9991 of the peak. In reset the loop is at unity
and settles a step to 1 % in ln 100 / (2 pi f_unity), 0.528 us, inside the 1 us that the plan asks
for. The peak gain is 4.802, and with ca's 1.648 mV/fF and the buffer the full-scale gain is
7.878 mV/fF, 1.5 % under the nominal 8.0. Its amplifier is sized for the reset, where
the loop is closed at unity and Cin loads the output: the tail is one unit of the PMOS diode that
the bias cell's 2 uA flows out of, the second stage five units, 10 uA, and a nulling resistor of
47.3 kOhm above 1 / gm6 puts the zero in the left half plane. The gain stage's page gives the
design and its schematic figures.

**Hold capacitors.** k is 10, the least whole ratio whose residual after two shares stays 15 %
inside the 1 % of the settling row. C2 + Cp must hold the droop to a third of the 1 mV per period of
the droop row with the leak of the two output transmission gates (2 um by 0.5 um NMOS and PMOS,
with 0.6 um of diffusion either side). The leak comes from one .op at ff and 85 C with the hold node
at the full-scale peak and the far side of each gate on vcm, so that the NMOS sits at
Vgs = -1.65 V as the plan asks. It is 0.96 pA, almost all of it junction current, which asks for
only 0.29 pF. C2 therefore takes the 0.5 pF that keeps the gates' charge injection small, four
units of 0.125 pF. Cp is taken as 0.1 pF for the output buffer's input and the wiring, and
C1 = C3 is 49 units.

**Bias.** The bias cell's reference is five CTAT units Vbe / R1 and two PTAT units dVbe / R3 of
the kit's pnp, 5 uA at tt and 27 C (see the bias cell's page). The tables hold no bipolar device, so
one ngspice run of one pnp unit and of eight, at an emitter current proportional to absolute
temperature, gives Vbe and dVbe at -40, 27 and 85 C; three passes settle the PTAT current on which
both depend. R1 / R3 makes one CTAT plus one PTAT unit equal at -40 and 85 C, which flattens vcm,
R3 sets the reference, and Rv centres vcm between its least and greatest. Each resistor is a series
of 0.69 um segments of at most 20 um. The law gives R1 = 891 kOhm, R3 = 86.8 kOhm and Rv = 1.20 MOhm,
a reference of 4.999 uA at 27 C and 4.621 to 5.405 uA from -40 to 85 C with the kit's flat
resistor, and vcm of 1.648 to 1.651 V. Each pin takes whole units of 1 uA: ca 5, the gain stage and
the output buffer their tails of 1.743 and 1.257 uA in whole units, 2 each, and the peak detector and
the comparator 2 uA each until they are sized. ``tests/size_sim.rs`` holds the generated netlist at
tt and 27 C to the law: 5.050 uA on ca's pin against 4.999 uA, 28.82 uA of supply against 28.53 uA,
and vcm 1.653 V against 1.651 V.

**Supply current.** Every cell's current follows the reference, so the prediction takes each at
5.405 / 4.999 of its typical value: ca's 25 uA and the element's 40 nA, the gain stage's amplifier,
the bias cell's own 28.5 uA and the plan's budget for pdet with the buffer (30 uA) and ctrl
(20 uA), with the logic's 5 uA and C1 A f unscaled, 123.6 uA in all. The sizing stops if the bias
cell at its greatest current exceeds the plan's 35 uA.

**All-pass.** C1 is five units of 1 pF. R2 is a 1 um wide res_xhigh_po of 1502.5 um for 90 degrees
at 10 kHz, and R1 = R3 are 200 kOhm. Its amplifier is the two-stage one above at 5 MHz.

Predictions against ngspice
---------------------------

``tests/size_sim.rs`` holds each prediction against one ngspice run of the sized parts at tt and
27 C. The charge amplifier runs on ``netlist/ca.spice`` at gmin 1e-15 S, where its DC element sets
the DC point, with no stand-in resistor across Cf and with the 55.7 fF of wiring that the
schematic lacks. Its corner is measured as in the ca_ac testbench, the rotor driving ``in`` through
0.53 pF with 2 pF on ``out``, at the frequency where the gain is 3 dB below its value at 10 kHz.
The gain stage's gain and the all-pass run around an ideal amplifier, and the sampled error and
the rise in phase run on ``netlist/gain.spice`` with ideal bias and vcm, its reset opened at drv's
crossing. ca's lag runs on ``netlist/ca.spice`` with a current into ``in``. The hold capacitors run
with transmission gates of 5 V devices. The figures come from
``cargo test --release --test size_sim -- --nocapture`` on commit db16b6f, with the sizing that
``make size`` writes on the same commit.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - simulated
     - apart
     - limit
   * - ca amplitude at 130 fF, AC
     - 214.3 mV
     - 212.7 mV
     - +0.8 %
     - 3 %
   * - ca high-pass corner, AC
     - 6.504 Hz
     - 6.467 Hz
     - +0.6 %
     - 10 %
   * - ca lag behind a current into in at 10 kHz, AC
     - 0.0788 degrees
     - 0.1093 degrees
     - -27.9 %
     - 40 %
   * - ca output noise, 1 to 100 kHz, 0.66 pF
     - 19.27 uV rms
     - 17.68 uV rms
     - +9.0 %
     - 10 %
   * - ca thermal output density at 1 MHz
     - 21.9 nV/rtHz
     - 22.8 nV/rtHz
     - -4.1 %
     - 15 %
   * - gain stage gain at 10 kHz, amplifier of the predicted DC gain
     - 4.799
     - 4.7995
     - -0.01 %
     - 1 %
   * - gain stage amplifier, DC gain, open loop
     - 54,210
     - 56,117
     - -3.4 %
     - 30 %
   * - gain stage amplifier, unity-gain frequency
     - 1.387 MHz
     - 1.588 MHz
     - -12.7 %
     - 20 %
   * - gain stage amplifier, phase margin in reset
     - 103.9 degrees
     - 99.9 degrees
     - 4.0 degrees
     - 10 degrees
   * - gain stage schematic, sampled error at 3 degrees of lag
     - 5.234 %
     - 5.238 %
     - -0.08 %
     - 3 %
   * - gain stage schematic, rise over ca_out's amplitude in phase
     - 4.7947
     - 4.7946
     - +0.002 %
     - 1 %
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
     - 5,344
     - -6.6 %
     - 30 %
   * - all-pass amplifier, unity-gain frequency
     - 5.048 MHz
     - 5.116 MHz
     - -1.3 %
     - 20 %
   * - all-pass amplifier, phase margin
     - 56.6 degrees
     - 50.8 degrees
     - 5.8 degrees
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
   * - bias cell, ca's pin at tt and 27 C, .op of the generated netlist
     - 4.999 uA
     - 5.050 uA
     - -1.0 %
     - 10 %
   * - bias cell, supply current at tt and 27 C
     - 28.53 uA
     - 28.82 uA
     - -1.0 %
     - 10 %
   * - bias cell, vcm at tt and 27 C
     - 1.651 V
     - 1.653 V
     - -0.1 %
     - 1 %
   * - bias cell, vcm filter corner at tt and 27 C
     - 400.0 Hz
     - 397.9 Hz
     - +0.5 %
     - 10 %
   * - recharge current at full scale
     - 62.92 nA
     - 62.94 nA
     - -0.02 %
     - 5 %
   * - all-pass phase at 10 kHz
     - 90.0 degrees
     - 90.8 degrees
     - -0.8 degrees
     - 1 degree

The element's law and the corner run agree to 0.6 % at tt and 27 C. The limit of 10 % fails a
prediction half or twice the simulated corner, which ``tests/size_sim.rs`` checks as well. No test
runs the corner deck at ss and -40 C or at ff and 85 C.

The noise law, with the element's shot noise, reads 9.0 % high, near the limit of 10 %. The thermal
law reads the density at 1 MHz 4.1 % low, since some of the pair's flicker noise remains there and
the law leaves it out.

No test holds ca's DC gain. The law reads the cascodes at VSB = 0 and so leaves out their body
transconductance.

The all-pass lags 0.8 degrees more than the law, which leaves out the capacitance from R2's long
body to the substrate. The bias cell's law reads 1.0 % low; it takes the mirrors as exact.

Open points
-----------

- **Bias.** The law covers temperature and not process, which moves the bias cell's currents by
  less than 0.1 % in its nine-point runs (bias cell's page).
- **Tail headroom.** The law leaves the tail 0.1505 V at 3.0 V, 0.5 mV over the 0.15 V, and no
  test holds the law to an .op. The headroom of the drawn cell is on the charge amplifier page
  (*Charge amplifier (ca)*, Hand sizing).
- **High-pass corners.** Only the corner at tt and 27 C is held by a test.
- **DC gain.** The law for ca's DC gain has no test.

**The plan's recharge figures.** The plan (section 2.1, and design review F4) gives the recharge
term C1 A f as 62 uA for C1 = 6 pF and 218 uA for 21 pF, and the capture path's peak current as
0.4 mA. With C1 A f = 6 pF x 1.04 V x 10 kHz the term is 62.4 nA, a thousand times less, and the
peak current is 0.39 uA. For the sized C1 the recharge law and its transient above agree on
62.9 nA. The supply budget of the plan is therefore not at risk from this term, with or without
the output buffer.
