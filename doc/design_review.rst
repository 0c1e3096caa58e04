Design review
=============

This page lists what the reviews of the plan (*Waspik architecture*) found, how the plan answers
each finding, and the testbench or run that covers it. Section numbers on this page are sections of
the plan unless another document is named.

The charge amplifier ``ca``, the bias cell, the gain stage and ctrl are built. ca has a netlist
that ``waspik net`` generates, a Magic layout that is clean in DRC and LVS, and five testbenches
(ca_noise, ca_sense, ca_ac, ca_step and ca_range) that run on its RC-extracted layout under
``signoff run signoff/gyro_fe.toml``. The bias cell has the same, with three testbenches (bias_op,
bias_dump and bias_start) on its capacitance extraction (see the bias cell's page), the gain stage
with gain_sine on its RC extraction (see the gain stage's page), and ctrl with its testbench ctrl on
its capacitance extraction (see ctrl's page). Of the Rust tool, ``waspik lut``, ``waspik size``, ``waspik
tile caparray``, ``waspik net``, ``waspik layout-check``, ``waspik measure`` and ``waspik check``
are built, with the planted faults lut_axis, guard_ring_removed, tile_dummy and centroid_swap. The
six capacitor arrays are signed off as cells, ca places cf, and the gain stage places cin and cfb.
pdet, gyro_fe, allpass and the other planted faults of the plan are not built yet. Where a row
below names one of them, its test is named and marked as not built yet.

First review
------------

The first review is recorded in *Design review of the plan*. It made ten findings, R1 to R10, and
the plan was changed for each before work began.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 18

   * - id
     - finding
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - R1
     - capture on the wrong half-cycle
     - amp is below vcm while drv is above it, so a clk that is high with drv captures only vcm and
       the gain reads near 0 mV/fF.
     - serious
     - clk is high while drv is below vcm, and dclk steers the capture (section 2.1).
     - fe_levels.peak_in_capture and the gain rows. Not built yet.
   * - R2
     - P1 overlaps clk
     - P1 made from clk by one gate falls a gate delay after clk rises, so gap_ns is negative. A
       100 ns dead time then gives an all-low state that the old table check refused.
     - serious
     - A non-overlap generator gives at least 100 ns of dead time at the fastest corner.
       control_table accepts all-low dead time of at most 1 us (locked row text changed).
     - The ctrl testbench with the rows control_table and nonoverlap at every corner. After RC
       extraction at the nine points table_ok is 1 and gap_ns reads 293 to 303 ns (ctrl's page).
   * - R3
     - share ratio ignores the load
     - With C2 = 1 pF, C1 = 10 pF and the 1 pF load, two shares leave 3.0 %. A step just before a
       share phase gets only two fresh shares in three periods, and a testbench stepping at one
       phase hides it.
     - serious
     - C1 = C3 = k (C2 + CL + Cp) with k of about 10. fe_step steps at both zero crossings in both
       directions (locked row text changed).
     - fe_step at every corner, not built yet. The size test of the law is built: the sized C1
       and C2 with Cp and a transmission gate of 5 V devices leave 0.794 % after two shares against
       0.796 % predicted (``tests/size_sim.rs``, figures on the sizing page). See also case 3 of
       the second review.
   * - R4
     - no start-up
     - At power-up Cf must supply about 1 pC. The pseudo-resistor takes milliseconds at ff and 85 C
       and days at ss and -40 C, and testbenches that start from the DC point never see it.
     - serious
     - Reset switches across Cf and Cfb while rst_n is low, and the locked row startup of at most
       5 periods at -40 and 85 C.
     - The reset switch exists in ca, a pfet_g5v0d10v5 across Cf with its gate on rst_n, so rst_n
       low closes it. The fe_start testbench and the startup row are not built yet.
   * - R5
     - planted faults crash or escape
     - dclk_swapped flattens pout, so a measurement that divides by the span crashes (no catch) or
       passes. With eight Cf units a clean gain of 7.64 mV/fF stays inside the window after one unit
       is dropped.
     - serious
     - Measurements print finite failing figures for degenerate spans and unsettled steps. Cf has
       at most five units, and 5/4 exceeds 8.8/7.2 (section 2.2).
     - Measure tests with flat, reversed and unsettled waveforms, and the three spec faults in
       signoff. Not built yet. Cf in ca has five units, and ``waspik size`` refuses more than the
       gain window allows (five for 7.2 to 8.8 mV/fF).
   * - R6
     - droop law sizes the wrong leak
     - Counting an off nfet at Vgs = 0 (171 pA/um at ff and 85 C, one .op) gives C2 of 21 pF and C1
       of 215 pF, 2.4 times the area goal before any other cell.
     - serious
     - C1 and C3 are emptied to vcm, so every off gate on pout sits at Vgs = -1.65 V. The hold
       capacitors are sized against the leak at the bias seen while held (section 5.2).
     - fe_levels.droop_mv at ff and 85 C, not built yet. The size test is built: the leak of the
       two off output gates from one .op at ff and 85 C, 0.96 pA, predicts 0.1605 mV per period on
       C2 + Cp, and a transient of the same gates gives 0.159 mV (``tests/size_sim.rs``, figures on
       the sizing page).
   * - R7
     - CI past 60 minutes on 2 cores
     - Seven levels made the old transient testbench 40 periods. A spec fault reruns its whole row
       at 9 points, so three faults cost 27 runs of the longest testbench. cargo test in the dev
       profile compiles everything twice.
     - serious
     - One short testbench per row group, each fault on the cheapest testbench of its row, cargo
       build and test both in release with the target folder under build/, and every run time kept
       in the datasheet (section 7).
     - The wall time of the CI run on each landing. The run of commit 9d7d1d5 took 36 s on 8
       cores, recorded on the charge amplifier page with the run time of each testbench. The run
       of commit 359ee62, the first with cargo build and test in release mode, the target folder
       in build/cargo and the 18 device tables, took 149 s on 8 cores.
   * - R8
     - gain follows MIM and vdd
     - Cf 11.5 % high at the capacitor corner gives 7.13 mV/fF and 11 % low gives 9.05 mV/fF. vdd/2
       as vcm gives a PSRR of about 3.5 dB and 7.27 mV/fF at 3.0 V.
     - moderate
     - vcm from a supply-independent reference. A Cf trim is planned, and the capacitor-corner miss
       is on the pending list from the start.
     - The crossing study and the psrr stretch row. Not built yet. The miss stands as
       ``waspik:crossing:cap_corners``.
   * - R9
     - testbench levels differ from the row
     - The CI testbench stepped 10, 40 ... 130 fF while the row names 10, 30 ... 130 fF, so a bow at
       30 fF was never measured.
     - moderate
     - fe_levels steps all seven levels of the row (section 4.1).
     - fe_levels. Not built yet.
   * - R10
     - issues too large to hold their flow runs
     - Steps 1 and 10 of the order of work each hold several issues of work, and a whole run near
       60 minutes leaves no room to iterate.
     - moderate
     - Step 10 is split into assembly and row groups. Issues iterate with ``signoff sim`` and
       ``signoff run --only`` and keep one whole run for landing (section 9).
     - The size of each issue. Nothing to build.

The first review also raised one concern without a failing case. The gain stage's DC element
would see the full 1.04 V swing of amp, so the plan asked for a simulation that shows its
rectification harmless, or for a periodic reset in that stage (section 2.2). The plan now takes the
reset: the gain stage is reset in every carrier period and carries no DC element (findings K1 to K4
below), so nothing in it rectifies. The rows gain_ratio at 271.5 mV, where amp reaches 2.95 V, and
gain_rejection hold the stage's linearity and its cancellation of ca_out's slow moves after
extraction at the nine points (the gain stage's page).

Second review
-------------

A second review of the plan found five cases that the plan's testbenches would pass. Each case is
given with its state and the rule the plan takes from it.

The pending list is locked and takes only rows whose reason starts with 'tool:' (section 6), so
these cases stand under the existing rows named below rather than rows of their own.

1. Reset released away from a zero crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When rst_n rises at any point of the carrier other than a zero crossing, the sensor charge of that
moment is left on Cf. The amp node then carries a lasting offset of up to the full signal, and only
the DC elements across Cf and Cfb remove it, with their corners of a few hertz. fe_start
releases rst_n at a zero crossing and compares pout with its own final value, so the startup row
would pass even with the offset present.

The plan now answers the case with the sampled gain stage instead of a release timed by ctrl.
ca's reset switch opens as rst_n rises, at any instant, and the charge left on Cf is a slow move of
ca_out that the gain stage samples away at every falling crossing of drv. ca_range holds ca linear
with a release at a crest or a trough (within 1 % of the amplitude of a release at a zero crossing,
on the charge amplifier's page), and gain_rejection holds the cancellation (the gain stage's page).
ctrl holds the divide-by-two while rst_n is low, and the gain stage's reset follows ctrl's
gain_reset and rst_n together, so the first capture after a release ends at the next rising
crossing of drv. The rule for fe_start, to release rst_n also at the crest and at the trough and to
compare pout with vcm plus the expected peak, is not built yet; the case is open under
``gyro_fe:spec:startup``.

2. High-pass tail after a step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A step at a zero crossing also excites the high-pass corners that the DC elements set. With a
300 Hz corner in ca the baseline needs about six periods to come within 1 %. fe_step measures each
level against the end of its own five-period window, so it hides this tail.

For ca the corner is measured by the project's own row ca_highpass, from the AC testbench ca_ac at
every corner. Its limits are 1 Hz and 25 Hz, and 25 Hz is half of the plan's 50 Hz for ca and the
gain stage together (section 2.2). The row ca_baseline_step holds the tail that a step leaves in
ca's baseline. The figures of both rows are on the charge amplifier page.

The gain stage, being sampled, has no corner of its own, and ca's high-pass tail is a slow move of
ca_out that the stage samples at every crossing and cancels to its slope times a quarter period
(gain_rejection, and the study ca_gain_step on the gain stage's page). fe_step is not built yet. Its
rule is to take the final value of each level from a settled run, not from the end of its window.
The case is open under ``gyro_fe:spec:settling``.

3. Step direction tied to the crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

fe_step as planned steps up only at rising crossings and down only at falling crossings. The slow
case, a downward step at a rising crossing, is never run, although the settling row asks for all
four combinations.

The rule is not built yet. fe_step is to order its steps up at rising, down at rising, up at falling
and down at falling, with one level lengthened by half a period to change crossings. The case is
open under ``gyro_fe:spec:settling``.

4. Baseline long after reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No testbench reaches the baseline that the DC elements set long after reset, where small
leakage decides the operating point. 1 fA into 1 pF moves a node by 1 mV/s.

For ca the case is held. An earlier pseudo-resistor let the simulator's gmin set the baseline, which
the review of the charge amplifier below records as F1. The element that replaced it carries a
designed current of picoamps at every corner, the rows ca_dc and ca_highpass hold its DC point and
corner after extraction at gmin 1e-15 S, and a 200 s transient from reset shows the baseline still.
The charge amplifier page gives the figures.

For the gain stage the case does not arise. Its reset closes in every carrier period, so amp starts
each capture from vcm plus the amplifier's offset and the switch's charge, and no baseline builds up
over time. gain_offset holds amp at the opening within 30 mV of vcm (at most 1.11 mV after
extraction at the nine points).

5. Hold capacitors emptied into the clock threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Emptying C1 and C3 into vcm dumps about 22 pC per share into the node that sets the clock
comparator's threshold, which can flip the comparator back. The ctrl testbench drives ctrl alone and
never sees it.

C1 and C3 are to be emptied into vcm_dump, the bias cell's separate buffered copy of vcm, whose
recovery after a dump its rows hold (the bias cell's page). ctrl has no vcm_dump port: its
comparator takes vcm only, and ca and the gain stage take vcm only as well. The control sequence
inside gyro_fe at 130 fF, where a dump happens beside the comparator, is not built yet; it is the
row control_in_fe, open with pdet and the front end under ``waspik:cell:pdet`` and
``gyro_fe:spec:control_in_fe``.

Cases and their rows
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 32 20 40

   * - case
     - failing case
     - state
     - open under
   * - 1
     - reset released away from a zero crossing
     - the gain stage samples the release's charge away (ca_range, gain_rejection); fe_start not
       built yet
     - ``gyro_fe:spec:startup``
   * - 2
     - high-pass tail hidden by the step window
     - ca measured by ca_highpass and ca_baseline_step, the gain stage cancels the tail
       (gain_rejection), fe_step not built yet
     - ``gyro_fe:spec:settling``
   * - 3
     - downward step at a rising crossing never run
     - not built yet
     - ``gyro_fe:spec:settling``
   * - 4
     - baseline long after reset never reached
     - held for ca by ca_dc, ca_highpass and a 200 s transient; the gain stage is reset every
       period (gain_offset)
     - closed
   * - 5
     - share charge on the clock threshold
     - vcm_dump built in the bias cell, with its recovery row; ctrl takes vcm only; pdet and the
       control sequence inside gyro_fe not built yet
     - ``waspik:cell:pdet``, ``gyro_fe:spec:control_in_fe``

Review of the plan change after the first landing
-------------------------------------------------

*Design review of the plan* records findings G1 to G5 on the continuous-time gain stage that the
plan had then. The sampled stage replaced it (findings K1 to K4 above), which makes G1, G3 and G5
moot. G2 and G4 concern the reset release and fe_step's final values and stand with ctrl and the
front end's testbenches.

.. list-table::
   :header-rows: 1
   :widths: 5 20 30 8 37

   * - id
     - finding
     - failing case
     - severity
     - state
   * - G1
     - resistive gain stage corner off by 1000
     - Rin Cin = 1 MOhm x 10 pF puts the corner at 15.9 kHz, and the full-scale gain at 4.3 mV/fF.
     - serious
     - Moot. The stage has no resistor in its signal path: its gain is Cin / Cfb in whole units of
       the tiler, and no high-pass corner is left, since the reset sets amp's level in every
       period. gain_ratio holds the gain within 1 % of the extracted arrays' ratio at the nine
       points (0.99636 to 0.99786).
   * - G2
     - late reset release fails start-up
     - A release td after the crossing leaves about 1.04 V x 2 pi f td at amp, and a release
       through the non-overlap generator is at least 100 ns late.
     - serious
     - ctrl opens the gain stage's reset from the comparator's own edge, and the non-overlap
       generator only times clk and share. reset_delay reads 56.0 to 61.3 ns after extraction at
       the nine points (ctrl's page); fe_start is open under ``gyro_fe:spec:startup``.
   * - G3
     - a single-device element rectifies
     - A replica-biased PMOS element shifts ca_out by 150 to 160 mV at 130 fF, and the baseline
       falls 30 mV within three periods of a step.
     - serious
     - Moot for the gain stage, which carries no element. ca's element is odd, two matched halves
       back to back, and ca_baseline_step holds its baseline within 1 mV after a step (the charge
       amplifier's page).
   * - G5
     - a switched-capacitor element fails the .op check
     - With the clock frozen in .op such an element is open and gmin sets the DC point again.
     - moderate
     - Moot. The gain stage has no element. Its DC point is set in reset, with the switch across
       Cfb closed and amp on its input, so the operating point holds amp at vcm plus the
       amplifier's offset, and gain_offset holds that level at each opening.

Found while sizing
------------------

The laws of ``waspik size`` (see the sizing page) were checked against hand calculations and
against ngspice, and one figure of the plan did not hold.

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 10 20

   * - id
     - finding
     - failing case
     - severity
     - covered by
   * - Z1
     - recharge term a thousand times too large
     - The plan and its review of the first landing (F4) give C1 A f as 62 uA for C1 = 6 pF and
       218 uA for 21 pF, and the capture peak as 0.4 mA. 6 pF x 1.04 V x 10 kHz is 62.4 nA, and
       the peak is 0.39 uA. The output buffer that F4 asked for is not needed for the supply
       budget, though it still keeps the 1 pF load out of the share.
     - moderate
     - The law's hand test, and a transient of the sized C1 emptied and refilled every period,
       62.57 nA against 62.56 nA predicted (``tests/size_sim.rs`` at commit bb5d06d, figures on
       the sizing page).

Review of the charge amplifier
------------------------------

A review of ca at commit eb42de6 ran signoff's own decks on the extracted cell with gmin lowered
to 1e-15 S and found that the circuit did not set its DC point. ca was repaired, and each finding
is now held by a row or a printed figure. The charge amplifier page gives the design and the
figures.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - the DC point of ca rests on gmin
     - With ``option gmin=1e-15`` the .op railed at 27 and -40 C at every process corner (in at 3.25
       to 3.50 V, ca_out at 0 V) and ca_ac read 7 kHz. At the default gmin the corner was 0.157 Hz
       at every cold corner, gmin's own figure. A 200 s transient from reset wandered by 0.2 to
       0.7 V in a direction set by the time step, and a ps2dn diode of 100 um2 on the
       pseudo-resistor's well put ca_out 0.23 to 0.43 V above vcm.
     - serious
     - The pseudo-resistor is replaced by a transconductor whose two matched halves return equal
       and opposite currents of picoamps, divided from a designed tail current, so the element is
       odd and bounded at any swing. Every simulation of gyro_fe runs at gmin 1e-15 S.
     - Rows ca_dc (0.4 to 10.8 mV against 100 mV), ca_highpass (2.6 to 9.6 Hz against 1 to 25 Hz)
       and ca_baseline_step (0.09 to 0.22 mV against 1 mV) after extraction at every corner in the
       CI run of commit dde0f79, and
       the 200 s transient and well-junction runs on the charge amplifier page. The gain stage is
       to be held by rows of the same form, not built yet.
   * - F2
     - tail headroom at low supply
     - At ss, -40 C and 3.0 V the tail unit kept 0.121 V of Vsd against a Vdsat of 0.267 V, the
       tail fell from 18.9 to 12.4 uA and vdd to ca_out at 1 kHz fell from 70 to 40 dB.
     - moderate
     - The pair is 26 um by 0.5 um a device, which lowers its Vsg, with PMOS cascodes that restore
       the gain that the short length loses. The tail units are 32 um by 1 um at the same ratio.
     - The tail's Vsd printed by ca_noise, 0.241 V at ss, -40 C and 3.0 V after extraction at
       commit 5f4fda1 against
       the model's Vdsat of 0.073 V, 0.169 V of margin, and the sizing's law, which picks the
       pair's width for 0.15 V.
   * - F3
     - reset kick on the floating well
     - rst_n rising coupled into the pseudo-resistor's well: 1.647 V before release, 1.858 V after,
       still 1.847 V at 300 us, and the element's conductance fell by about 3000 times.
     - moderate
     - The reset switch sits in its own well on vcm. The new element has no floating well.
     - ca_sense prints the element's tail node against in before the release and 200 us after it.

Review of the second landing
----------------------------

The findings K1 to K10 and T1 and T2 are recorded in *Design review of the plan*, in its review of
the second landing. The plan was changed for each. The rows below are those that the built cells
answer so far, K1 to K4 by the gain stage (see the gain stage's page), K5 and K7 by the bias cell
(see the bias cell's page) and K10 by the testbenches of ca. The others stand with the cells that
answer them, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - a DC element's zero moves with amplitude and reaches pout
     - ca's element moves its zero-current offset from -7.91 mV at a 1 mV sine to -12.79 mV at
       214.5 mV (ff, 85 C), and a 10 to 130 fF step moves ca's baseline 4.9 mV over 17 to 60 ms,
       which a continuous-time gain stage passes to amp as 8.7 to 23 mV.
     - serious
     - The gain stage samples ca_out at every falling crossing of drv and has no DC element, so a
       slow move of ca_out changes amp's peak by its slope times a quarter period.
     - Rows gain_rejection (a 50 mV move of ca_out's DC in a reset half period changes amp's next
       peak by at most 0.000042 mV after extraction at the nine points, limit 0.5 mV) and the study
       ca_gain_step (ca_out's baseline moves 3.4 to 21.9 mV over each 10 ms level and amp's rise at
       most 1.6 mV, ff 85 C and ss -40 C), both on the gain stage's page. fe_step is open under
       ``gyro_fe:spec:settling``.
   * - K2
     - start-up drift to each element's zero-current offset
     - After reset each element drifts to its own offset, 14 to 38 mV at amp at ff and 85 C, over
       17 to 60 ms, outside fe_start's ten periods.
     - serious
     - As K1. The gain stage has no element to drift, and ca's drift after the release is sampled
       away at each crossing.
     - The study ca_gain_step starts both stages from reset (amp's rise within 0.74 mV of its settled value from the first
       period after rst_n rises, within 1.6 mV over the level). ca_range holds ca linear with
       the charge of a release at a crest or a trough on its output. fe_start, with releases at a
       crossing, a crest and a trough, is open under ``gyro_fe:spec:startup``.
   * - K3
     - comparator trip error moves the release
     - Each mV of trip error is 15.9 ns and 1.04 mV at amp; a 10 mV vcm error gives 159 ns and,
       with the 80 ns delay, 15.6 mV.
     - serious
     - With sampling a late opening is a gain error of sin(theta0), 1 % for 10 mV, proportional to
       the signal. The trip point is held to 5 mV with mismatch.
     - The law sin(phi - theta0) in the sizing, with its hand test (80 ns late is -0.503 %) and a
       schematic run of the gain stage with ca_out 3 degrees off the opening (5.238 % against
       5.234 %, ``tests/size_sim.rs``). After extraction of ctrl at the nine points the rows
       reset_delay and trip_error read at most 61.3 ns and 0.58 mV (ctrl's page), 0.39 % and
       0.06 % of gain; gain_corners and gain_mc of the front end are open under their own rows.
   * - K4
     - drv not exactly in phase with the carrier
     - The sized all-pass gives 91.05 degrees; a release at drv's crossing 1.05 degrees late leaves
       19 mV at amp.
     - serious
     - With sampling the phase is a gain error of sin(phi - theta0), 1.8 % for 1.05 degrees. ca_phase
       is held to 0.5 degrees, the sizing's predicted gain includes ca's lag, and the gain stage's
       page states the sensitivity, 1.745 % of gain per degree.
     - The same law and run as K3; the sizing's peak gain of 4.802 with ca's predicted lag of 0.079
       degrees (+0.14 %); ca_phase, -0.147 to -0.191 degrees after extraction at the nine points
       (``signoff sim`` on commit ce94604). The front end
       with drv shifted, outside CI, waits for gyro_fe.
   * - K5
     - res_xhigh_po has no temperature coefficient in ngspice
     - A one-resistor .op at -40, 27 and 85 C gives the same current each time, since the model's
       tc1 = -2.47e-3 and tc2 = 2.7e-6 do not take; a flat voltage across the resistor would give
       0.849 to 1.155 of the typical current on silicon.
     - serious
     - The reference is five CTAT and two PTAT units, an effective voltage that falls at about half
       of the resistor's coefficient. vcm is a ratio of resistors and depends on neither.
     - Row bias_current (0.926 to 1.082 after extraction at the nine points, commit 0b096b7), and
       the study benches/studies/bias_tc.sh with a stand-in resistor that carries the coefficients
       (0.915 to 1.076), both on the bias cell's page. The all-pass half of the study is open under
       ``waspik:study:resistor_tc``.
   * - K7
     - constant-gm reference spreads 6.5 to 1
     - The sized constant-gm reference gave 1.80 to 11.75 uA over process, temperature and sheet
       resistance, and the supply scaled from it reached 302 uA at ss, 85 C and the low sheet corner.
     - serious
     - A V/R reference on the kit's pnp: Vbe / R1 and dVbe / R3, both over res_xhigh_po. The sizing's
       supply prediction takes every cell at the reference's greatest current over temperature.
     - Rows bias_current and its cold and hot rows in CI; the sizing's law against ngspice
       (``tests/size_sim.rs``, 1.0 % apart); the supply prediction of 123.6 uA. The sheet corners
       scale every current alike and are for the crossing runs (``waspik:study:crossings``);
       ``gyro_fe:spec:supply_current`` waits for the front end.
   * - K10
     - the testbench sensor's mean depends on the time step
     - ca_sense's sensor, a ddt() of the charge, put ca_out's mean after the release at -9.06,
       -5.32, -3.77 and -2.77 mV at largest steps of 0.2, 0.1, 0.05 and 0.025 us (ff, 85 C), and
       ca_step's row is a difference of such means.
     - The sensor of ca_sense and ca_step is charge-exact. Its mean capacitance is a testbench
       capacitor and the derivative of the rest is written out, so no ddt() remains. The largest
       step is 0.4 us.
     - The time step study on the charge amplifier page, run at commit 01b4592, reads -1.90 to
       -1.91 mV at the same four steps. Halving the step from 0.4 us moves amp_ratio by 0.00008,
       phase_deg by 0.0011 degrees and baseline_step_mv by 0.015 mV, each under a tenth of its
       limit. Two cases of tests/bench_cases.rs hold the same comparison on the ideal stand-in in
       every CI run.
