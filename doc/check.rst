Specification rows and measured figures (waspik check, waspik measure)
=======================================================================

``waspik check`` is what a designer types to see where the design stands. It runs ``signoff run``
on each block of signoff/, then reads each block's build/signoff/NAME/report.json and prints one
table of its specification rows. It judges nothing itself. The verdict, every row's standing and
every worst value are signoff's, and the command reads them from report.json alone, taking from the
block's configuration only the row names, figures, units and bounds. ``waspik measure`` is the
post-step of the transient testbenches of the front end, which turns a waveform file into figures
that signoff judges.

Normal operation
----------------

.. code-block:: sh

   waspik check                                   # every block of signoff/
   waspik check gyro_fe                           # one block
   waspik check --schematic gyro_fe ca_noise      # one testbench on the schematic, while designing
   waspik check --schematic gyro_fe ca_noise --corner ss

``waspik check`` runs on what ``make`` has built and builds nothing itself. Before the first
signoff run it reads each block's configuration and looks for every file under build/ that the
sign-off reads, which are each cell's layout and the built counterpart of every committed view that
a ``[[rebuilt]]`` entry names. When one is missing, as on a fresh clone, it stops at once, names
each missing file and says that ``make`` builds them and then runs the check, or that ``make lut
size net layout`` builds them alone. The files are only looked for, so one that is present but out
of date is the concern of ``make``.

signoff's own output is the progress, one line for each check as it ends. The tables follow, one a
block, with the block's counts of items last. ``make`` and ``make test`` run ``waspik check``, so
these counts end the CI log. ``--schematic BLOCK BENCH`` calls ``signoff sim signoff/BLOCK.toml
BENCH --schematic`` and passes its output and exit code through.

.. list-table:: Columns of the table
   :header-rows: 1

   * - column
     - contents
   * - row
     - the name of the row in the configuration
   * - figure
     - the testbench figure that the row judges, BENCH.NAME
   * - limit
     - the bounds that signoff applied, or those of the configuration where nothing was measured
   * - worst
     - the worst value over the corners, as signoff states it
   * - unit
     - the row's unit, without the gloss after an equals sign
   * - where
     - the process corner and temperature of the worst value, and any other parameter
   * - margin
     - the distance from the worst value to the nearer bound in the row's unit, negative outside
   * - standing
     - met, FAILED, open with the reason on signoff/pending, stretch with signoff's word (met, not
       measured and so on), ERROR with signoff's words where it could not judge the row, or not run
       in a partial run

The table below is ``waspik check gyro_fe`` read from the report of the CI run of commit 941bfec,
which tests/fixtures/check/gyro_fe_open.json keeps. Open rows are shortened here.

.. code-block:: text

   gyro_fe: verdict OPEN
   row               figure                     limit         worst     unit              where     margin    standing
   nonlinearity      fe_levels.nonlin_pct       <= 1          -         % of full scale             open: the front end and its ...
   ca_noise          ca_noise.vn_uv             <= 300        19.849    uV rms            ff, 85 C  280.15    met
   psrr              fe_psrr.psrr_db            >= 50         -         dB                          stretch, not measured
   cap_resolution    ca_noise.cn_af             <= 0.5        0.052962  aF/rtHz           ff, 85 C  0.44704   stretch, met
   ca_amplitude      ca_sense.amp_ratio         0.95 to 1.05  0.98123   of dCs Vb / Cf    ff, 85 C  0.031231  met
   ca_phase          ca_sense.phase_deg         -5 to 5       -0.22644  degrees           ff, 85 C  4.7736    met
   ca_highpass       ca_ac.highpass_hz          1 to 25       2.6483    Hz                ff, 85 C  1.6483    met
   ca_dc             ca_noise.dc_mv             <= 100        10.805    mV                ff, 85 C  89.195    met
   ca_baseline_step  ca_step.baseline_step_mv   <= 1          0.222     mV                ff, 85 C  0.778     met
   gyro_fe: 10 items open on signoff/pending, verdict OPEN
   gyro_fe: 70 passed, 0 failed

Exit status and errors
----------------------

The exit code is the greatest of signoff's over the blocks: 0 on PASS, OPEN and PARTIAL, 1 on FAIL
and 2 on ERROR. ``waspik check`` also exits with 1, and prints no table for that block, when the
report is missing or is not signoff's JSON, when it has no spec section, when a row of a whole run
has no item or a stretch row no note, when an item has a status other than pass, fail, na or error, when a
met row states a worst value that cannot be read, or when signoff's exit code and the report's
verdict disagree. In a partial run, or in a run of some rows alone such as a fault's, the rows left
out show as not run. A row whose item has signoff's status error, such as a row whose testbench gave
no value because a layout was missing, stays a row of the table with the standing ERROR and
signoff's words, and counts as failed. The verdict of such a run is FAIL and the exit code 1.

tests/check.rs holds these cases against the reports of the CI run of commit 941bfec (the whole run
of gyro_fe and of allpass, and the fault run of sensor_doubled, which fails ca_amplitude), the
report of a signoff run on a fresh clone of commit 8df27b2 with nothing built, whose ca rows are in
error (tests/fixtures/check/gyro_fe_unbuilt.json), and a stand-in signoff in tests/cases/check,
which copies a report into place and exits with a given code. The rows of those reports are read
against gyro_fe's configuration of commit 8df27b2, kept beside them in
tests/fixtures/check/signoff. A stand-in project with one layout and one netlist missing from
build/ stops before the stand-in signoff starts.

Measured figures
----------------

Each transient testbench of the front end writes its waveforms with ngspice's ``wrdata`` after
``set wr_singlescale`` and ``set wr_vecnames``. The file then has one header line that names the
columns, with the scale ``time`` first, and one row of numbers for each time step. The figures
read the columns by the names in the table below. wrdata names a column after the vector as it
is written, so a testbench writes a node as ``pout`` and not as ``v(pout)``, and the supply
current as a vector made with ``let idd = i(vdd)``. The sensor amplitude goes to the column
``dcs`` as a node voltage of 1 V per fF.

signoff runs ``waspik measure FILE FIGURE...`` as the testbench's post-step from the project's
root, with SIGNOFF_DIR set to the run folder and SIGNOFF_VDD to the corner's supply. A relative
FILE is read from SIGNOFF_DIR. The command prints one line ``name = value`` for each figure, in
the order asked, and signoff judges each value against the specification's limits. The carrier
frequency f, dcs_min, dcs_max and the full-scale gain fs_gain come from the specification
(``--spec``, specs/gyro_10k.toml by default), and ``--carrier-hz`` replaces the carrier for the
50 kHz testbench. T is 1/f, and the nominal span is fs_gain x (dcs_max - dcs_min), 0.96 V. The
logic threshold is vdd/2, with vdd from ``--vdd``, else from SIGNOFF_VDD, else from
``[supply] vdd``. ``--ripple-hz`` gives the supply ripple's frequency, 1 kHz by default.

ngspice takes uneven time steps, so every mean and integral uses the trapezoid rule over the
samples, and every value between two samples and every crossing is interpolated linearly.

A level is a maximal run of rows in which dcs stays within 0.01 fF of the run's first value.
Runs shorter than T/2, which are the 1 ns ramps between levels, are dropped. A level ends where
the next kept level starts, or at the end of the file, and its last period is the last T
before its end. Where several levels lie within 0.01 fF of dcs_min or of dcs_max, the last one
counts. Each boundary between two kept levels is a step.

.. list-table:: Figures
   :header-rows: 1
   :widths: 14 16 52 18

   * - figure
     - columns
     - definition
     - degenerate waveform
   * - ``nonlin_pct``
     - pout, dcs
     - The mean of pout over the last period of each level of at least one period gives p. The
       line runs through p at dcs_min and p at dcs_max, and the span is the difference of the
       two. The figure is the greatest distance of p from the line over every level, in % of
       the span.
     - 100 without a level at dcs_min or dcs_max, or with a span below half the nominal span,
       which includes a span of the wrong sign
   * - ``gain_mv_ff``
     - pout, dcs
     - (p at dcs_max - p at dcs_min) / (dcs_max - dcs_min) in mV/fF, with p as for
       ``nonlin_pct``.
     - 0 without a level at dcs_min or dcs_max
   * - ``idd_ua``
     - idd, dcs
     - The mean of -idd over the last four periods of the level at dcs_max, in uA. ngspice gives
       i(vdd) negative while the source supplies current.
     - 1e6 without a level at dcs_max, or with one shorter than four periods
   * - ``droop_mv``
     - pout, p1, p2
     - A hold interval is a maximal interval in which p1 and p2 are both below vdd/2, with a
       share pulse on each side. Each interval loses 2 % of T at each end to the switches'
       charge injection. For each trimmed interval longer than T/10, the move of pout over it
       is scaled to one period, \|change\| x T / length, in mV. The figure is the greatest of
       these. A hold node that rises counts as much as one that falls.
     - 1000 without a usable hold interval
   * - ``settle_periods``
     - pout, amp, vcm, dcs
     - Over the last period of each level, the final value is mean(vcm) + pp/2 + mean(pout) -
       max(amp), where pp is the peak-to-peak of amp. This takes the slow baseline offset of amp
       out of the final value, so the baseline's decay counts as settling. For the step into a
       level, the band is 1 % of the difference between the final values of the two levels.
       The settling time runs from the level's start to the last time in the level at which
       pout lies outside the band about the final value, in periods. If that time falls in
       the level's last period, or the step is below half the nominal step fs_gain x (change
       of dcs), the settling time is the level's whole length. The figure is the slowest step.
       A step that does not settle therefore fails only when its level lasts longer than the
       limit, and the testbench holds each level for more than four periods.
     - 1000 without a step
   * - ``table_ok``
     - clk, p1, p2, dclk, rst_n
     - The window runs for 8 T from the first rise of clk after the first rise of rst_n. The
       states are the high intervals of clk, p1 and p2 that start in the window, or that are
       already high at its start, in order of their start. A clk interval is state A when dclk
       is high at its middle and C when it is low. A p1 interval is B and a p2 interval is D.
       The figure is 1 when the states run A B C D A B C D from the first, there are at least
       sixteen, none starts before the one before it ends, no gap exceeds 1 us, and dclk is
       high in the middle of every B and low in the middle of every D. Otherwise it is 0.
     - 0 when rst_n never rises or clk never rises after it
   * - ``gap_ns``
     - clk, p1, p2, dclk, rst_n
     - The least time from the end of a state to the start of the next, over the states of
       ``table_ok``, in ns. Two states that overlap give a negative gap.
     - 0 with fewer than two states
   * - ``peak_in_capture``
     - amp, clk
     - For each whole period [kT, (k + 1)T] from k = 2 to the last whole period of the file,
       the time of the greatest amp must fall where clk is above vdd/2. The first two periods
       are the testbench's start. The figure is 1 when every such period passes, else 0.
     - 0 without a whole period from 2T on
   * - ``phase_deg``
     - ref, out
     - The single-bin component at f of each column over the last N whole periods of the file,
       with N the lesser of 4 and the whole periods in the file. The figure is the phase of out
       less the phase of ref, in degrees from -180 to 180, positive when out leads.
     - 180 without a whole period, or with an amplitude below 1 nV in either column
   * - ``psrr_db``
     - vdd, pout
     - The single-bin component at the ripple frequency of each column over the whole ripple
       periods at the end of the file. The figure is 20 log10(\|VDD\| / \|POUT\|), at most 200.
     - 0 without a whole ripple period or without ripple on vdd, and 200 for a flat pout
   * - ``reset_delay_ns``
     - drv, vcm, gain_reset, rst_n
     - For each fall of drv - vcm through zero after the first rise of rst_n, the time to the
       last fall of gain_reset through vdd/2 within T/4 of it, either side, in ns. The figure is
       the greatest. A reset that opens before drv crosses gives a negative time, which signoff
       fails against a lone maximum.
     - 1000 when rst_n never rises, without such a crossing, or with a crossing that has no fall
       of gain_reset within T/4
   * - ``trip_error_mv``
     - drv, vcm, gain_reset
     - \|drv - vcm\| at each edge of gain_reset through vdd/2, either way, in mV. The figure is
       the greatest. On ctrl's slow triangle it is the comparator's offset plus half its
       hysteresis.
     - 1000 without an edge
   * - ``chatter_edges``
     - drv, vcm, gain_reset
     - Each crossing of drv - vcm through zero owns the time from halfway after the crossing
       before it to halfway before the crossing after it, the first and last reaching the ends
       of the file. The figure is the count of edges of gain_reset in a crossing's time that is
       farthest from 1, the greater of two as far.
     - 0 without a crossing
   * - ``period_supply_ua``
     - idd, rst_n
     - The mean of idd over the whole periods from the first rise of rst_n to the end of the
       file, in uA, with idd the current into the cell (``let idd = i(vmeter)`` of an ammeter in
       series with its supply).
     - 1e6 when rst_n never rises or less than a period follows

Each single-bin component subtracts the column's mean over the window first. With uneven steps
the trapezoid rule does not cancel a constant over whole periods, and the 3.3 V of vdd would
otherwise leak into the bin of a 10 mV ripple.

The command exits with status 0 whenever it can read the file, and then every printed value is
a finite number. A waveform that does not show what a figure needs gives the failing value in
the table. The command exits with status 1 and prints no figure when the file is missing, when
a row has too few or too many fields, when a field is not a number, when the header is missing
or lacks a column that an asked figure reads, when the file has fewer than two rows, when time
does not rise from row to row, or when a figure's name is unknown. The message names the file
with the line or the column. An unreadable specification and a carrier, supply or ripple
frequency that is not a positive number stop the command in the same way.
