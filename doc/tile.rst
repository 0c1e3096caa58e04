Capacitor arrays (waspik tile caparray)
=======================================

``waspik tile caparray`` draws an array of sky130_fd_pr__cap_mim_m3_1 units for one capacitor,
or for two that must match, with rings of dummy units and a substrate guard ring. It reads the
unit side and the capacitors from ``[caparray.CELL]`` of the sizing and writes the GDS, the LEF
abstract and a report of the placement. The schematic comes from ``waspik net``, whose generator of
the arrays uses the same placement (see the netlister's page). Each of the six arrays of the front end
(cf, cin, cfb, c1, c3 and c2) is a cell of the sign-off of gyro_fe.

Design
------

Every unit is a square of capm of the unit side on a met3 plate that reaches 0.45 um beyond it.
A grid of via3 on a pitch of 0.4 um, at least 0.2 um inside capm, joins capm to a met4 pad that
lies 0.13 um inside capm's edge. The units stand on a fixed pitch, and channels between them
carry the wiring, met3 tracks in the channels between columns and met4 tracks in the channels
between rows. Each unit of the first capacitor joins its bottom plate to the met3 track on its
left and its top plate to the met4 track below it. The met3 tracks run down to a met3 bus under
the array and the met4 tracks run left to a met4 bus beside it. A second capacitor uses the
other sides, the met3 track on the right of each unit, the met4 track above it and the buses on
the right and at the top, so that the plates of neither capacitor cross those of the other.

One ring of dummy units surrounds the active units by default. A dummy has both plates on vss.
Its met4 pad reaches over the left edge of its plate, where a via3 outside capm joins the two
plates, and a via2 under that via3 reaches met2 strips that run under the rings of dummies to
the guard ring. A dummy is therefore told from an active unit in the GDS by its via2 and by the
via3 outside its capm. The guard ring is a p+ tap 0.6 um wide in psdm, with li and met1 over it
and licon and mcon between them on a pitch of 5 um, around the buses and the units. It is the
vss port, so the substrate under the array is on vss. The contacts are sparse on purpose: every
cut is a node of the RC extraction of a cell that places the array, and with a pitch of 0.5 um the
ring of cf alone added about a thousand resistors on vss to the charge amplifier and doubled the
run time of its transient testbenches.

The pitch is the unit side, 0.9 um of plate rim and a channel. With one capacitor the channel
between columns is 2.3 um and the one between rows 0.9 um, which gives a pitch of 12.76 um by
11.36 um for units of 9.56 um. With two capacitors the channels are 3.2 um and 1.8 um. The
channels keep every met3 track 1.34 um from the capm of any plate, as Magic's rule capm.11 asks,
and every met4 track clear of the plates below it. The buses lie 1 um wide outside the grid, the
guard ring 0.5 um outside the buses, and the cell's boundary (235/4) 0.125 um outside the ring,
where psdm ends.

.. figure:: tile_cf.png

   The array cf, drawn by ``waspik tile caparray --cell cf`` on commit dde0f79 and rendered by ``$PYTHON_EXE doc/tile_png.py build/gds/cf.gds doc/tile_cf.png``, with the kit's layer
   properties and without the boundary layer. The met4 bus of cf is on the left, the met3 bus of
   cf_bottom at the bottom, and the met2 strips of the dummies cross the array to the guard ring.

.. list-table:: Layers
   :header-rows: 1

   * - layer
     - GDS
     - use
   * - capm
     - 89/44
     - the top plate of each unit, a square of the unit side
   * - met3
     - 70/20
     - the bottom plates, their tracks and the bus of each CAP_bottom port
   * - via3
     - 70/44
     - capm to met4 inside each unit, and a dummy's plates together outside its capm
   * - met4
     - 71/20
     - the pads over the top plates, their tracks and the bus of each CAP port
   * - via2, met2, via1
     - 69/44, 69/20, 68/44
     - the dummies' plates down to the guard ring
   * - tap, psdm
     - 65/44, 94/20
     - the p+ substrate guard ring
   * - licon, li, mcon, met1
     - 66/44, 67/20, 67/44, 68/20
     - the guard ring's contacts and metal, the vss port
   * - met1, met3 and met4 pin, and label
     - 68/16, 70/16, 71/16, and 68/5, 70/5, 71/5
     - the shape and the name of each port
   * - boundary
     - 235/4
     - the cell's outline, the same as the LEF's SIZE

Ports
-----

Every port is a label on metal in the top cell, over a pin shape that covers its bus or ring.
The schematic lists the ports in the order of the table, each capacitor's pair in the order of
their names, and vss last.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - where
     - function
   * - CAP, for example cf
     - met4
     - the bus along the left side for the first capacitor, the right side for the second
     - the top plates of the capacitor's units
   * - CAP_bottom, for example cf_bottom
     - met3
     - the bus along the bottom for the first capacitor, the top for the second
     - the bottom plates of the capacitor's units
   * - vss
     - met1
     - the guard ring, labelled at the middle of its bottom side
     - both plates of every dummy and the substrate under the array

The schematic has one instance of sky130_fd_pr__cap_mim_m3_1 for every unit, dummies included,
top plate first, with w and l equal to the unit side and no m. A unit is named after its
capacitor, its column and its row in the whole grid counted from the lower left, for example
``Xcf_1_1``, and a dummy ``Xdummy_0_0``.

The array cf
------------

cf is Cf of the charge amplifier, five units of 9.56 um in a row with one ring of dummies, 7 x 3
units in all. The cell measures 96.07 um by 39.43 um, with its origin at the lower left corner of
its boundary.

.. list-table:: Ports of cf, in um from the lower left corner
   :header-rows: 1

   * - port
     - metal
     - shape
     - label
   * - cf
     - met4
     - bar from (1.225, 2.225) to (2.225, 37.205) along the left side
     - (1.725, 19.715)
   * - cf_bottom
     - met3
     - bar from (2.225, 1.225) to (93.845, 2.225) along the bottom side
     - (48.035, 1.725)
   * - vss
     - met1
     - guard ring from 0.125 um to 0.725 um inside the boundary
     - (48.035, 0.425)

The schematic is netlist/cf.spice, ``.subckt cf cf cf_bottom vss``, and the abstract lef/cf.lef.
In the charge amplifier cf connects to ``in`` and cf_bottom to ``out``, as the top and bottom
plates of its earlier units did.

Patterns
--------

The active units form a grid of columns by rows. Without ``--units`` the grid is the most nearly
square one whose count equals the array's units, with at least as many columns as rows, so 5
units give 5 x 1, 24 give 6 x 4, 49 give 7 x 7 and 4 give 2 x 2. A grid larger than the units is
filled with dummies, which stand inside the grid and are wired to vss like those of the rings.

.. list-table::
   :header-rows: 1

   * - pattern
     - assignment
   * - centroid (default)
     - The places are taken in pairs that are point-symmetric about the grid's centre, innermost
       first, and the pairs are shared out among the capacitors in proportion, so that each
       capacitor spreads over every radius. A capacitor of odd count takes the centre where the
       grid has one, the smallest such capacitor first. Two more of odd count share the
       innermost pair left, the smaller capacitor taking the first place of it. Dummies take the
       outermost pairs.
   * - interdigitated
     - Row by row from the bottom left, the capacitors' units follow each other in proportion to
       their counts, so that in each row the units of two equal capacitors alternate. The
       dummies come last.
   * - plain
     - Row by row from the bottom left, all units of the first capacitor, then all of the
       second, then the dummies.

The report gives each capacitor's centroid error, the mean position of its units less the
centre of the grid of active units, in x and in y in um on the array's pitch. The centroid
pattern gives zero for every capacitor of even count and for one of odd count that holds the
centre. A capacitor that shares a pair is off by half a diagonal pitch divided by its count. For
7 and 9 units of 9.56 um on a 4 x 4 grid the errors in x and in y are 0.976 um and 0.876 um for
the 7 units and 0.759 um and 0.681 um for the 9.

Normal operation
----------------

.. code-block:: sh

   waspik tile caparray --cell cf

The command reads ``[caparray.cf]`` of sizing/gyro_10k.toml, tiles it with the centroid pattern
and one ring of dummies, prints the report and writes three files.

.. list-table:: Outputs
   :header-rows: 1

   * - file
     - contents
   * - ``build/gds/CELL.gds``
     - the layout, one flat top cell CELL in nm
   * - ``lef/CELL.lef``
     - the abstract, CLASS BLOCK, a PIN for each port and OBS over the grid on met3 and met4,
       the ring on li1 and the strips on met2; committed
   * - ``build/tile/CELL.txt``
     - the report of the grid, the assignment, and for each capacitor its units and its value at
       tt by the kit's model against the sizing's, the deviation in % and its centroid error

The LEF begins with a comment that names the command that made it. The signed-off build uses
the sizing alone. Options that repeat the sizing's choices, such as ``--units 5x1`` for cf, make
the same three files as ``--cell cf`` alone, and the LEF's comment names ``--cell cf`` alone.

.. list-table:: Options
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``--units CxR``
     - the most nearly square grid of the sizing's units
     - columns and rows of active units, which fill the grid and keep the sizing's capacitance
   * - ``--pattern``
     - centroid
     - centroid, interdigitated or plain
   * - ``--dummies N``
     - 1
     - rings of dummy units around the active units, 0 for none
   * - ``--sizing``
     - sizing/gyro_10k.toml
     - the sizing that holds ``[caparray.CELL]``
   * - ``--gds``, ``--lef``, ``--report``
     - build/gds, lef, build/tile, or build/explore/gds, build/explore/lef, build/explore/tile for
       an explored array
     - the folders of the three files

The value at tt is the kit's law for cap_mim_m3_1, C = ca (w + dw) (l + dw), read from the
model of the device and from the capacitor parameters that the tt section of the kit's model
library includes. The model has no perimeter parameter of its own. Its growth dw of 0.15 um
gives the edge part, so a unit is carea w l + cperi 2 (w + l) + carea dw^2 with carea = ca of
2 fF/um2 and cperi = ca dw / 2 of 0.15 fF/um.

``make`` tiles the six arrays of ARRAYS in the Makefile with the sizing alone, writing the LEF
into build/lef, and ``waspik net`` writes their netlists into build/net. signoff's rebuilt check
holds them equal to the committed lef/ and netlist/ files, so a change of the tool or of the
sizing shows as a difference until the new files are committed.

Explored arrays
---------------

An array is explored when an option differs from the sizing's choice (the most nearly square grid
of its units, the centroid pattern and one ring of dummies) or when ``--sizing`` names another
file than sizing/gyro_10k.toml. An explored array is not a cell of the sign-off, and the command
keeps its files out of the committed folders and out of the signed-off build.

.. code-block:: sh

   waspik tile caparray --cell c1 --units 4x4 --pattern centroid --dummies 1

With ``--units CxR`` the grid holds C x R active units and no dummy inside it. Each capacitor
keeps the capacitance that the sizing gives it at tt, and with two capacitors the counts keep the
sizing's ratio in whole units. All units share one side, the kit's law solved for the total
capacitance over C x R units and rounded to the nearest point of the 5 nm grid. The rounding moves
each capacitance by at most 2 x 2.5 nm / (w + dw) of its value. The report's first two lines give
the unit side and count of the drawing and of the sizing, and its table gives each capacitor's
value against the sizing's. The command above, run on commit 3d91ea0, draws 16 units of 13.675 um
for the 49 units of 7.75 um of c1, 6.1162 pF in both. Its deviation is 0.0000 %, because 7/4 of
7.9 um less the growth of 0.15 um falls on the grid. The arrays big and small
of tests/cases/tile_two.toml, 9 and 7 units of 9.56 um, become 18 and 14 units of 6.715 um on
8 x 4, each 0.0293 % below the sizing's value.

A grid that cannot hold the array stops the command before it writes a file. Two capacitors need
a count that keeps their ratio in whole units, a multiple of 16 for 9 and 7 units and an even
count for 8 and 8. The unit side must lie within the 2 to 30 um that the kit's generator of
cap_mim_m3_1 takes. The error names at most five grids that fit, the nearest in count to the one
asked first, each in the shape nearest to it and with its unit side.

.. code-block:: text

   waspik: --units 5x5: big and small of [caparray.uneven] stand as 9:7, which whole units keep
   only on a multiple of 16 units, and 5 x 5 holds 25; grids that fit, the nearest in count
   first: 8x4 of 6.715 um, 4x4 of 9.56 um, 8x6 of 5.455 um, 8x8 of 4.705 um, 10x8 of 4.19 um

An explored array writes its three files into build/explore/gds, build/explore/lef and
build/explore/tile. A folder given with ``--gds``, ``--lef`` or ``--report`` must lie under build/
and outside the signed-off build's build/gds, build/lef, build/net, build/tile and build/sizing,
else the command stops before it writes and says why. The LEF's comment names every option given,
for example ``waspik tile caparray --cell c1 --units 4x4 --pattern centroid --dummies 1``.
``waspik net`` takes the same options and writes the schematic of the same array into
build/explore/net (see the netlister's page).

The command fills the grid that ``--units`` names with active units, so it draws no dummies
inside the grid, where earlier commits drew them on a grid larger than the units and stopped on
one smaller than them. ``CapArray::new`` still places a count of units on a larger grid and
the drawing still wires dummies inside the grid to the guard ring. The pattern tests and the GDS
test of an array with dummies inside use them, and no command reaches them.

Both arrays of commit 3d91ea0 named above, c1 on 4 x 4 with one ring and uneven on 8 x 4 with one
ring, were each run once through Magic's full rules (drc(full)) with no violation, and Magic's
extraction of each matched the schematic of ``waspik net`` with the same options in netgen with
the kit's setup ("Circuits match uniquely"). The KLayout deck was not run on them.

Arrays of the front end
-----------------------

The figures come from the array rule of ``make layout`` and from
``signoff run signoff/gyro_fe.toml --only drc,lvs,lef,rebuilt,pex`` in the working tree that
became commit dde0f79, before the ring's contacts were made sparse. The value at tt is that of the
report. The extracted figures are the wiring capacitances that signoff's pex check takes from Magic
with parasitics = "c", between the two plates and from each plate to vss. The CI run of commit
dde0f79, with the sparse contacts, reports the same sums as CELL.wiring_fF, 100.4 fF for cf and
cfb, 351.4 fF for cin, 490.5 fF for c1 and c3 and 57.6 fF for c2.

.. list-table::
   :header-rows: 1

   * - array
     - units
     - grid, with the ring
     - size
     - value at tt
     - extracted, plates
     - extracted, top to vss
     - extracted, bottom to vss
   * - cf
     - 5 of 9.56 um
     - 5 x 1, 7 x 3
     - 96.07 um by 39.43 um
     - 0.9428 pF
     - 46.3 fF
     - 16.1 fF
     - 38.0 fF
   * - cfb
     - 5 of 9.56 um
     - 5 x 1, 7 x 3
     - 96.07 um by 39.43 um
     - 0.9428 pF
     - 46.3 fF
     - 16.1 fF
     - 38.0 fF
   * - cin
     - 24 of 9.56 um
     - 6 x 4, 8 x 6
     - 108.83 um by 73.51 um
     - 4.5256 pF
     - 231.0 fF
     - 37.8 fF
     - 82.6 fF
   * - c1
     - 49 of 7.75 um
     - 7 x 7, 9 x 9
     - 105.3 um by 91.3 um
     - 6.1162 pF
     - 329.9 fF
     - 53.2 fF
     - 107.4 fF
   * - c3
     - 49 of 7.75 um
     - 7 x 7, 9 x 9
     - 105.3 um by 91.3 um
     - 6.1162 pF
     - 329.9 fF
     - 53.2 fF
     - 107.4 fF
   * - c2
     - 4 of 7.75 um
     - 2 x 2, 4 x 4
     - 50.55 um by 43.55 um
     - 0.4993 pF
     - 25.9 fF
     - 12.8 fF
     - 18.9 fF

Magic's extraction puts about 9.6 fF between the plates of every unit of 9.56 um and 6.7 fF for
every unit of 7.75 um, whatever its wiring. An array of one unit of 9.56 um with no dummies, extracted once by Magic
alone, gives 9.59 fF between its plates, and one of two units 19.5 fF. The plate-to-plate figures are therefore the units' own edges in
Magic's rules, and they scale with the count, 4.9 % of cf and 5.1 % of cin, so the ratio of cin
to cfb holds. The sizing allows 55.7 fF of edge and wiring for Cf (*Charge amplifier (ca)*, Hand
sizing), and cf extracts 46.3 fF.

Every array is clean in the kit's KLayout deck and in Magic's full rules, matches its schematic
in LVS with all units and dummies, and its LEF passes signoff's lef check.

.. list-table:: Sign-off of the arrays
   :header-rows: 1

   * - array
     - DRC
     - LVS
     - LEF
     - rebuilt
   * - cf
     - no violation
     - 21 devices and 3 ports match
     - 3 pins, all metal covered
     - LEF and netlist equal
   * - cfb
     - no violation
     - 21 devices and 3 ports match
     - 3 pins, all metal covered
     - LEF and netlist equal
   * - cin
     - no violation
     - 48 devices and 3 ports match
     - 3 pins, all metal covered
     - LEF and netlist equal
   * - c1
     - no violation
     - 81 devices and 3 ports match
     - 3 pins, all metal covered
     - LEF and netlist equal
   * - c3
     - no violation
     - 81 devices and 3 ports match
     - 3 pins, all metal covered
     - LEF and netlist equal
   * - c2
     - no violation
     - 16 devices and 3 ports match
     - 3 pins, all metal covered
     - LEF and netlist equal

Arrays with two capacitors, with dummies inside the grid and with none, two or no rings are not
cells of the sign-off. The arrays of tests/cases/tile_two.toml (8 and 8 units of 7.75 um on a
4 x 4 grid, and 9 and 7 units of 9.56 um on 4 x 4 with two rings), cf on 4 x 4 with 11 dummies
inside, cf on 3 x 3 with no ring in the plain pattern, and an interdigitated array of 8 and 8
units on 5 x 4 with no ring were each run once through the same KLayout deck and Magic's full
rules, with no violation, and through Magic's extraction, which found every unit between its
own ports and every dummy on vss.

Tests
-----

``cargo test --release`` runs five files of cases for the tiler.

.. list-table::
   :header-rows: 1

   * - file
     - cases
   * - tests/tile_capacitance.rs
     - Each committed netlist against its sizing, by the kit's law summed over its units and by
       one ngspice AC run at tt, each within a part in a million. A netlist of c1 with one unit
       dropped (2.0 % low) and one with a unit 5 % wider (0.10 % high) fail both. A missing and a
       garbled netlist fail, and so do a model whose law has lost dw, garbled capacitor
       parameters, a tt section without them and a missing model file.
   * - tests/tile_patterns.rs
     - Zero centroid error for 8 and 8 units on 4 x 4 and an error of a whole pitch in y in the
       plain pattern. Zero error for 6 and 10 in both orders. The centre to the 3-unit capacitor
       of 3 and 5 on 3 x 3 in both orders. Errors of half a pitch over the count for 7 and 9 in
       both orders. Alternation along every row for 8 and 8, and one unit of the smaller in each
       row for 4 and 12 in both orders. 17 units on 4 x 4 fail and 16 pass, and an unknown
       pattern fails.
   * - tests/tile_gds.rs
     - The GDS of every array and of a two-capacitor array with dummies inside read back with
       gds21 with one capm for each unit and dummy, a closed tap ring and met1 ring around all
       capm, met3 and met4, and the three labels. A GDS short of one capm, one without the left
       side of the tap or met1 ring, a garbled and a missing file fail.
   * - tests/tile_inputs.rs
     - A missing sizing, a garbled one, one without arrays, an unknown cell, an unknown pattern,
       bad flags, PDK_ROOT unset and a PDK_ROOT that holds only the kit nokit each stop with a
       message and write no file. cf on 5 x 1, the sizing's grid, writes where it is told. Unit sides of 2 and
       30 um pass, 1.995 and 30.005 um and 9.562 um fail. A zero or negative count, a missing or
       textual side, an unknown key, no capacitor, a port name that is not lower case, the name
       vss, names whose ports collide and three capacitors in one array fail.
   * - tests/tile_explore.rs
     - c1 on 4 x 4, cf on 2 x 2, 4 x 1 and 3 x 1, and the arrays of tests/cases/tile_two.toml on
       5 x 2, 8 x 4, 4 x 8 and 8 x 2 draw units of the side that the kit's law gives, with each
       capacitance within the grid's rounding of the sizing's and the same ratio. uneven on 5 x 5
       and 4 x 3, pair on 3 x 3 and c1 on 1 x 1 fail, and every grid that their errors name tiles.
       The arrays of tests/cases/tile_limits.toml give sides of 30 and 2 um, which tile, and of
       30.01 and 1.995 um, which fail. Explored runs with the default folders write under
       build/explore and leave lef/, netlist/, sizing/ and the signed-off build's folders as they
       were. Explored runs pointed at lef/, outside build/ or at build/lef, build/gds and
       build/tile are refused. The LEF's comment names the command, and options that repeat the
       sizing's choices give the committed LEF. A missing or garbled sizing, an unknown cell, a
       bad grid or pattern and PDK_ROOT unset fail with a grid given.

Speed
-----

The example tile_speed tiles an array of 32 x 32 units of 9.56 um and then places the same 1024
units on the same pitch through the kit's generator in Magic, with examples/tile_speed.tcl calling
``magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1`` once for each unit, as layout/ca.tcl placed the
units of Cf before ca placed the array. It runs three rounds, each of one tiler run with no dummy
ring, one with one ring and one Magic run, every run a whole process timed from start to exit. The
ratio of a round is Magic's time over the time of that round's tiler run with no dummies, and the
page gives its range over the rounds, because one ratio moves with whatever else the machine runs.

.. code-block:: sh

   cargo build --release --examples
   taskset -c 7 build/cargo/release/examples/tile_speed

.. list-table::
   :header-rows: 1

   * - run
     - least
     - median
     - greatest
   * - waspik tile caparray, 32 x 32, no dummies
     - 0.364 s
     - 0.473 s
     - 0.531 s
   * - the same with one ring of dummies, 34 x 34
     -
     - 0.586 s
     -
   * - Magic, the whole process
     - 73.0 s
     - 116.5 s
     - 131.7 s
   * - Magic, the 1024 placements alone
     -
     - 115.5 s
     -
   * - ratio of the process times in one round
     - 201
     - 219
     - 278

The figures come from one run of the commands above at commit 4190052, with every process on core
7 of this 8-core machine while three other builds and simulations used the machine. Core 7 was not
reserved, so other work also ran on it, and Magic's time spread from 73 to 132 s. An earlier single
run at commit dde0f79 gave a ratio of 184. The tiler draws the tracks, buses, guard ring and every
via3 and writes a flat GDS of 35.0 MB, the LEF and the report. Magic's script draws only the units,
unwired, and writes one unit cell placed 1024 times, so the ratio understates the work that the
tiler saves.

Layout check
------------

``waspik layout-check CELL ...`` checks each array that the tiler draws, and the input pair of
the charge amplifier. It reads build/gds/CELL.gds with gds21 and Magic's extraction of the same
cell, and it knows an array by its name among the ``[caparray.*]`` tables of the sizing. An array
placed in another cell, such as cf in ca, is checked where it stands when that cell is checked.
The command prints one block for each cell and ends with a line that says pass or fail. It exits
non-zero when a check fails or when a cell cannot be checked, for a missing or garbled GDS, a cell
that is not in it, or an extraction that fails.

.. list-table::
   :header-rows: 1

   * - check
     - passes when
   * - guard ring
     - p+ tap under psdm, with li over it, forms a closed loop around every unit of an array and
       around every device of ca's input pair
   * - ring of dummy units
     - every position in an array's outer rows and columns holds a cap_mim_m3_1 unit with both
       plates on vss
   * - dummies of the pair
     - the first and the last device of the pair's row have all their terminals on tail
   * - centroid
     - each capacitor's centroid, the mean of its units' centres, lies within 0.1 um of the centre
       of the active units in x and in y, and the centroid of the pair's devices on in lies within
       0.1 um of that of its devices on vcm

The units, the devices and their nets come from Magic's extraction of the flattened cell. Each
unit's centre is the centre of its capm plate in the GDS, and each transistor's the centre of its
gate. For the guard ring the check rasterises the ring's shapes on the grid of their own
coordinates and fills outward from the structure. A fill that reaches the edge of the window means
the ring is open, and the check then names the side and the stretch of the gap. The check does not
ask for met1 along the ring, because the rings of ca's rows are drawn in tap and li.

Three planted faults of signoff/gyro_fe.toml show that the check catches what it is for. Each is
a patch that signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - what the check prints
   * - guard_ring_removed
     - the tiler draws no guard ring
     - ``cf: fail: array cf guard ring: missing, no p+ tap under psdm with li surrounds it``
   * - tile_dummy
     - the tiler leaves out the dummy at the lower-left corner
     - ``cf: fail: array cf ring of dummy units: column 0 row 0 (x 9.755 um, y 8.355 um) holds no unit``
   * - centroid_swap
     - layout/ca.tcl swaps the first two fingers of the pair, B A B A A B B A
     - ``ca: fail: input pair centroid error 1.090 um in x exceeds 0.1 um``

tests/layout_check.rs and tests/layout_check_geometry.rs hold the check to cases drawn with gds21
in the test: centroid errors of 0.11 um and 0.09 um in x and in y with either group on either side,
a ring with a gap on each side, a pair row without its left or its right dummy, an array without
one dummy unit or without its ring, and a missing, a garbled, a truncated GDS and a cell not in it.

Special cases
-------------

An array of more than two capacitors is assigned and reported by the pattern functions, but the
command stops, because its plates cannot all be joined on one metal without a crossing. A grid
of ``--units`` that cannot hold the array, a unit side in the sizing off the 5 nm grid or outside
the 2 to 30 um of the kit's generator, an explored array sent to a folder outside build/ or into
the signed-off build, and a capacitor whose ports would collide with another port each stop the
command before any file is written. The command needs PDK_ROOT for the kit's model of the unit.

Open items
----------

The gain stage and the peak detector that take cin, cfb, c1, c3 and c2 are not built. The
planted fault cf_unit_dropped, whose row gain_corners needs the whole front end, stays on
signoff/pending.
