Device tables (waspik lut)
==========================

``waspik lut`` sweeps each MOS device of the kit at every process corner and temperature of the
specification and stores the small-signal figures that ``waspik size`` sizes from. Each device and
corner gives one NumPy ``.npz`` file, indexed by L, VGS, VDS and VSB. The sizing follows the gm/ID
method, so the tables also hold gm/ID, the transit frequency fT and the intrinsic gain gm/gds.

Normal operation
----------------

.. code-block:: sh

   waspik lut --kit sky130A --dev nfet_g5v0d10v5,pfet_g5v0d10v5

``make`` and ``make test`` run this command whenever the ``waspik`` binary changes. It writes 18
files, two devices at tt, ss and ff and at -40, 27 and 85 C:

.. code-block:: text

   build/lut/sky130A/nfet_g5v0d10v5/tt_m40.npz
   build/lut/sky130A/nfet_g5v0d10v5/tt_27.npz
   ...
   build/lut/sky130A/pfet_g5v0d10v5/ff_85.npz

.. list-table:: Options
   :header-rows: 1

   * - option
     - meaning
   * - ``--kit``
     - the process kit under ``$PDK_ROOT``; sky130A is the only one known
   * - ``--dev``
     - devices of the kit, comma-separated
   * - ``--jobs``
     - ngspice runs at a time, by default the number of cores
   * - ``--out``
     - the folder that receives ``KIT/DEVICE/CORNER.npz``, by default ``build/lut``

Each file comes from one ngspice process with one thread, in a run folder of its own,
``build/lut/run/KIT/DEVICE/CORNER/``, which keeps the deck and the log. The deck holds one device
for every length and body bias on shared gate and drain sources and makes one DC sweep, VGS inside
VDS. The models are the kit's ``libs.tech/combined/sky130.lib.spice`` at the corner's section, with
the kit's ngspice settings (``ngbehavior=hsa``, ``ng_nomodcheck``) and gmin at 1e-15 S. The table is
written under a temporary name and renamed once complete, and a run that fails removes any table of
the same name first, so a file under ``build/lut`` is always whole.

Grid
----

.. list-table::
   :header-rows: 1

   * - axis
     - values
     - points
   * - ``l``
     - 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6 and 8 um
     - 10
   * - ``vgs``
     - 0 to 3.3 V by 25 mV
     - 133
   * - ``vds``
     - 0.05 to 3.25 V by 0.1 V
     - 33
   * - ``vsb``
     - 0, 0.5, 1.0 and 1.5 V
     - 4

Every device is 5 um wide (``w``). For the PMOS, the axes and the tables are magnitudes, so VGS
stands for VSG and VSB for VBS. The file of one device and corner holds 175,560 points and is
about 15 MB.

File format
-----------

A file is an uncompressed ``.npz`` archive. Every value is SI (metres, volts, amperes, siemens,
farads, hertz) and float64. The tables have the shape (10, 133, 33, 4), indexed as
``[l, vgs, vds, vsb]``.

.. list-table::
   :header-rows: 1

   * - array
     - shape
     - contents
   * - ``l``, ``vgs``, ``vds``, ``vsb``
     - one axis each
     - the grid, increasing
   * - ``w``
     - scalar
     - the width of the swept device, 5e-6 m
   * - ``temp_c``
     - scalar
     - the temperature in degrees C
   * - ``id``
     - table
     - drain current
   * - ``gm``, ``gds``, ``gmbs``
     - table
     - transconductance, output conductance and body transconductance
   * - ``cgg``
     - table
     - total gate capacitance, the model's intrinsic cgg plus the overlap capacitances cgso,
       cgdo and cgbo
   * - ``cgs``, ``cgd``
     - table
     - gate-source and gate-drain capacitance, each with its overlap
   * - ``vth``
     - table
     - threshold voltage as the model reports it at that bias
   * - ``gmid``, ``ft``, ``gm_gds``
     - table
     - gm / id, gm / (2 pi cgg) and gm / gds

The overlap capacitances matter. At L = 1 um the model's intrinsic cgg alone is about three
quarters of the gate capacitance that an AC run measures.

Reading a file
--------------

.. code-block:: python

   import numpy as np

   table = np.load("build/lut/sky130A/nfet_g5v0d10v5/tt_27.npz")
   l = list(table["l"]).index(1e-6)
   vds = list(np.round(table["vds"], 3)).index(1.65)
   gmid = table["gmid"][l, :, vds, 0]          # against table["vgs"]
   id_per_um = table["id"][l, :, vds, 0] / (table["w"] * 1e6)

In Rust, ``waspik::lut::Table::read`` loads a file and checks that every axis and table is there
in the right shape with finite values. Its lookups are these.

.. list-table::
   :header-rows: 1

   * - call
     - gives
   * - ``at(name, l, vgs, vds, vsb)``
     - a table at any point inside the grid, linear in all four axes
   * - ``at_log(name, l, vgs, vds, vsb)``
     - the same, linear in the logarithm, for id, gm and gds in weak inversion
   * - ``by_gmid(l, gmid, vds, vsb)``
     - VGS, id/W, fT and gm/gds at a given gm/ID

A point outside the grid is an error that names the axis and its range, never an extrapolation.
``by_gmid`` takes the crossing nearest strong inversion, because the curve is not monotonic
everywhere (see below), and refuses a gm/ID above the curve's greatest value or below its least.

Cross-checks
------------

The test ``tests/lut_crosscheck.rs`` makes the two tables at tt and 27 C and compares them with
ngspice runs of single devices at the same bias. The test fails above each limit.

.. list-table::
   :header-rows: 1

   * - figure
     - reference
     - limit
     - NMOS
     - PMOS
   * - id, gm and gds on the grid (L 1 um, VGS 1.2 V NMOS and 1.4 V PMOS, VDS 1.65 V, VSB 0.5 V)
     - an .op
     - 1 %
     - below 0.001 %
     - below 0.001 %
   * - id, gm and gds between grid points (VGS 12.5 mV higher, VDS 1.7 V)
     - an .op
     - 1 %
     - 0.23 %
     - 0.23 %
   * - cgg at both points
     - the gate current of an AC run at 1 MHz over j w V
     - 5 %
     - 0.12 %
     - 0.19 %
   * - gm/ID and id/W at the VGS that ``by_gmid`` gives for 12 /V (VSB 0)
     - an .op
     - 2 %
     - 0.23 %
     - 0.22 %
   * - gm/ID 0.3 V below threshold
     - 1/(n UT), n from the slope of ln id over 50 mV either side in the same table
     - 10 %
     - 0.03 %
     - 0.08 %

The figures are the largest deviation in each group, from ``cargo test --release --test
lut_crosscheck -- --nocapture`` at commit 08fd425 on this machine. On the grid the table holds
exactly what the .op prints. Between grid points the linear interpolation costs about 0.2 %.

Bad inputs each end with a message that names what is wrong and a non-zero exit, and leave no
table under the output folder. ``tests/lut_inputs.rs`` holds a case for each: an unknown device,
the kit nokit, PDK_ROOT unset, missing or without the kit's model library, ngspice missing from
PATH, an ngspice run that fails on a garbled model library, and three stand-ins for ngspice in
``tests/cases/`` that fail, write nothing, or write three rows of the 4389 that the sweep has.

The planted fault ``lut_axis`` (``tests/faults/lut_axis.patch``) makes the writer read each sweep
column as if VGS were the outer axis, so VGS and VDS are swapped in every table. signoff applies it
to a copy of the project and runs the cross-check test there, which prints ``lut cross-check
failed``.

Speed
-----

The whole grid of one device and corner sits in one deck, so loading the models, about 4 s of CPU
in each run, is paid once per file rather than once per length. ``cargo run --release --example lut_speed --
JOBS`` times the 18 files against the same grid and tables with one ngspice run per length
(180 runs), both with the same number of jobs, in one process on this machine. The baseline reads
each run's sweep into a table but does not write the table to a file, which waspik lut does, so
its wall time leaves out that step. The CPU times count only the ngspice processes, read from the
example's own record of its children, so the CPU ratio leaves out the table building and writing
of both sides.

.. list-table::
   :header-rows: 1

   * - jobs
     - one run per file
     - one run per length
     - ratio of wall times
     - ratio of ngspice CPU times
   * - 8
     - 20.7 s
     - 100.2 s
     - 4.85
     - 6.36
   * - 2
     - 60.8 s
     - 429.0 s
     - 7.06
     - 7.26

Both rows come from runs of ``lut_speed`` at commit 08fd425 on this machine, which has 8 cores. The
goal of the plan is a ratio of 5 or more. It is met with 2 jobs, the core count of the smallest
machine that CI may get, and in CPU time with 8 jobs. The wall-time ratio with 8 jobs is 4.85,
below the goal. With 8 jobs the 18 runs take three rounds, the last with only 2 runs busy, while
the 180 short runs keep all 8 cores busy to the end. The CPU time of ngspice is the better measure
of the work saved, but the wall time is what a designer waits for, so the shortfall stands as
measured.

Plots
-----

.. image:: lut_tt_27.png

The figure shows gm/ID against VGS and fT against gm/ID at tt and 27 C, VDS = 1.65 V and VSB = 0,
for five lengths. It was drawn from the tables of ``make lut`` with

.. code-block:: sh

   cargo run --release --example lut_plots -- build/lut/sky130A doc/lut_tt_27.png \
       /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf

Special cases
-------------

**The NMOS gm/ID curve.** The kit's nfet_g5v0d10v5 has a second, weaker rise of gm/ID just below
threshold, to about 18.4 /V at VGS = 0.75 V for L = 1 um against 17.3 /V on the plateau below it.
Long devices also rise again in deep weak inversion. This is why ``by_gmid`` searches down from the
highest VGS.

**gm/ID above 1/UT.** In deep weak inversion the NMOS model gives gm/ID above the physical limit
1/UT at 35,739 of the 1,580,040 points of its nine tables. Every such point carries less than
0.011 pA per um of width. The PMOS tables have none. Sizing works far above these currents.

**Linear interpolation.** Between grid points ``at`` is linear in each axis. In weak inversion id
grows by a factor of 1.5 to 1.8 per 25 mV step (n is 2.2 for the NMOS and 1.8 for the PMOS at
L = 1 um), so a lookup halfway between two VGS points reads id up to about 4 % high.
``at_log`` and ``by_gmid`` interpolate id in the logarithm instead.

**Body bias between grid points.** VSB steps by 0.5 V, and the threshold rises with the square
root of VSB, so a point between grid values of VSB reads too little current. For an NMOS of 16 um
by 4 um at VGS = 1.011 V, VDS = 1.75 V and VSB = 0.143 V the table gives 5.26 uA where an .op gives
6.29 uA, 16 % less. The figures come from one ngspice .op, at tt and 27 C, of an NMOS version of
the constant-gm reference of the sizing page, run once while sizing the bias and not kept as a test. The sizing therefore keeps VSB at a grid value where it can, by putting a device's well on
its source.
