Netlister (waspik net)
======================

``waspik net`` writes the schematics that LVS and the testbenches use. Each cell has a generator, a
Rust function that reads the sizing and returns the cell's subcircuit, and a writer puts each
subcircuit in a file of its own under the kit's device names. The committed netlist/ folder is
what the command writes from the committed sizing, and signoff's rebuilt check holds the two
equal.

Design
------

The netlister has three types, in src/net.rs.

.. list-table:: Types
   :header-rows: 1

   * - type
     - holds
   * - ``Subckt``
     - the cell's name, its ports in order and its items, each a comment, a device or an instance
   * - ``Device``
     - an instance of one of the kit's devices, with its kit, the device's name without the
       library's prefix, its nodes in the order of the kit's terminals, and its parameters
       (w and l in um)
   * - ``Instance``
     - an instance of one of the project's own cells, with its nodes in the order of that cell's
       ports

An ``Instance`` has no multiplier field. ngspice can drop m= on a subcircuit instance without a
word, so a generator that needs four equal fingers writes four instances. A ``Device`` takes only
the parameters that its device in the kit takes, so m= cannot reach a kit device either.

The registry ``CELLS`` lists every cell of the plan, each with its generator once the cell is
built. A name that is not in the registry but names a ``[caparray.NAME]`` table of the sizing is
a cell too, an array whose generator is ``net::caparray``. ``net::build`` starts at each top cell, generates it, checks it and goes down through its
instances, so that each cell is generated once and the children come before their parents. It
stops with an error in the following cases.

.. list-table:: Errors
   :header-rows: 1

   * - case
     - message, in part
   * - a top that is not a cell
     - ``--top nocell: not a cell (known: ...)``
   * - an instance of a cell that is not in the registry
     - ``stranger instantiates nocell, which is not a cell``
   * - a cell whose generator is not written yet
     - ``no generator yet for pdet (in gyro_fe); nothing written``
   * - a cell that contains itself, directly or further down
     - ``the hierarchy loops: looping -> back -> looping``
   * - two instances whose names are equal without regard to case
     - ``twice: two instances named unit and UNIT``
   * - a device of a kit that is not on the machine
     - ``device M1: --kit nokit: unknown kit (known: sky130A)``
   * - a device that the kit does not have, too many or too few nodes, or a parameter that the
       device does not take
     - ``device M1 has 3 nodes; nfet_g5v0d10v5 of kit sky130A has 4 (d g s b)``
   * - an instance whose nodes do not match the ports of its cell
     - ``instance one has 1 nodes; leaf has 2 ports (a vss)``
   * - a missing or unusable key of the sizing
     - ``the generator of ca: sizing/gyro_10k.toml has no ca.pair.w_um``
   * - ``--units``, ``--pattern`` or ``--dummies`` with a top that is not an array
     - ``--top ca: not a [caparray] of sizing/gyro_10k.toml, and --units 4x4 applies to arrays alone``
   * - a grid that cannot hold the array
     - ``the generator of uneven: --units 5x5: ... grids that fit, the nearest in count first: 8x4 of 6.715 um, ...``
   * - an explored run sent outside build/ or into the signed-off build
     - ``--out netlist: this run departs from the sizing (--units 4x4, where the sizing gives 7x7), so it writes only under build/ ...``

Every check runs before the first file is written, so a failed run leaves the output folder as
it was.

Normal operation
----------------

.. code-block:: sh

   waspik net --top ca --top cin --top cfb --top c1 --top c3 --top c2

The command reads sizing/gyro_10k.toml and writes build/net/CELL.spice for each top and for every
cell below it. ca places cf, so the command above writes seven files. ``make`` runs it for the
cells of CELLS and ARRAYS in the Makefile, and ``[[rebuilt]]`` in signoff/gyro_fe.toml compares
build/net with the committed netlist/.

.. list-table:: Options
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``--top CELL``
     - none, at least one
     - a cell to write with the cells below it, given once for each top
   * - ``--sizing``
     - sizing/gyro_10k.toml
     - the sizing that the generators read
   * - ``--units CxR``, ``--pattern``, ``--dummies N``
     - the sizing's choices
     - the grid, pattern and rings of each top, which must all be arrays, as for ``waspik tile
       caparray``
   * - ``--out``
     - build/net, or build/explore/net for an explored run
     - the folder of the files

An array is explored when one of its options differs from the sizing's choice, and a run is
explored when one of its arrays is or when ``--sizing`` names another file than
sizing/gyro_10k.toml. The schematic of an explored array is the one that ``waspik tile caparray``
draws with the same sizing and options, unit for unit.

.. code-block:: sh

   waspik net --top c1 --units 4x4 --dummies 2
   waspik net --top pair --sizing tests/cases/tile_two.toml

The first command writes build/explore/net/c1.spice, 16 units of 13.675 um and 48 dummies, and
the second build/explore/net/pair.spice, the 8 and 8 units of 7.75 um of that sizing on its grid of
4 x 4 with one ring. A folder given with ``--out`` for an explored run must lie under build/ and
outside build/gds, build/lef, build/net, build/tile and build/sizing, the folders of the
signed-off build, so that netlist/ and build/net keep what the committed sizing makes. The header
of an explored array names its options after the sizing. Options that repeat the sizing's choices
write the committed file, header and all.

``waspik net --top gyro_fe`` stops today. gyro_fe's generator lists its ports and one instance of
each of ca, gain, bias, ctrl and pdet after section 2 of the plan, and pdet has no generator yet.
The command exits non-zero with a message that names it and writes nothing. The ports of the pdet
instance are the plan's with the bias pins that the bias cell gives it (ibias_pdet and
ibias_buffer) and the phases that ctrl gives it, and its generator settles them when it lands.

The gain stage's generator, ``net::gain``, writes the circuit of the gain stage's page from the
[gain] table of the sizing: the two-stage amplifier with its PMOS bias diode, the Miller capacitor
as MIM squares with the nulling resistor as one res_xhigh_po_0p69, the reset switch and its gates,
and instances of cin and cfb. It checks each count against the topology and Cin's and Cfb's units
against [caparray.cin] and [caparray.cfb], and refuses a nulling resistor of any width but 0.69 um.

ctrl's generator, ``ctrl::subckt`` in src/ctrl.rs, writes the circuit of ctrl's page. It reads no
key of the sizing. The comparator's and the bias mirror's sizes are constants of src/ctrl.rs, and
every gate comes from the pulse table ``ctrl::GATES``, one row a gate with its instance name, its
kind (inverter, nand, nor or delay), its inputs in order, its output and the sizes of its NMOS
and PMOS. The generator checks the table before it writes (each gate's input count, one driver a
net, every input driven, every output port driven) and expands each row into its devices in the
table's order. The planted fault dclk_swapped of a later issue patches this table.

With ctrl among the cells it writes, the command also writes ctrl_gates.txt beside ctrl.spice,
the gate list from the same table, which layout/ctrl.tcl will read. Its first line names the
generator, its second names the columns, and each further line is one gate in the table's order,
its fields apart by single spaces.

.. list-table:: Fields of a line of ctrl_gates.txt
   :header-rows: 1

   * - field
     - example
     - meaning
   * - instance
     - ``P1N``
     - the gate's name; its devices are the name with a suffix, N and P for an inverter, NA, NB,
       NC and PA, PB, PC for a NAND or NOR, and PS, P, N and C for a delay element
   * - kind
     - ``nand``
     - inverter, nand (two or three inputs, the first on the NMOS nearest the output), nor (two
       inputs, the first on the PMOS nearest the output) or delay
   * - inputs
     - ``share,dclk``
     - the input nets in order, apart by commas
   * - output
     - ``p1_b``
     - the output net
   * - sizes
     - ``n=1/0.5 p=2/0.5``
     - W/L in um of the NMOS and of the PMOS; a delay element adds ``source=4/2``, its PMOS copy
       of the bias diode, and ``cap=8x8``, its MIM square in um

A delay element is an inverter whose PMOS runs through the current source PS into the output, on
which the MIM square C sits. The inner node of a NAND or NOR stack is the gate's name in lower
case with _1 or _2, and the node between PS and P is the name with _s.

The bias cell's generator, ``net::bias``, writes the circuit of the bias cell's page from the
[bias] table of the sizing. It checks each count against the topology, as ca's does, and refuses a
res_xhigh_po of any width but the 0.69 um that the PDK's generator draws. Each resistor is a series
of equal segments, and the pnp units and the segments are written with the kit's names
``pnp_05v5_W3p40L3p40`` and ``res_xhigh_po_0p69``, which Magic's extraction gives them.

File layout
-----------

Each file holds one subcircuit. The first line names the generator and the sizing, comments
introduce each group of devices, and the last line closes the subcircuit. A file does not
include the files of the cells that it instantiates. A testbench or LVS reads every file it needs,
as the testbenches of ca read netlist/ca.spice and netlist/cf.spice.

.. code-block:: spice

   * Generated by `waspik net` with the generator net::ca from sizing/gyro_10k.toml; edit the tool, not this file.
   .subckt ca in out vcm ibias rst_n vdd vss

   * bias mirror, 5 uA reference and 20 uA tail
   XMB ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1
   XMT1 tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1
   ...
   * Cf, the array of 5 units that waspik tile caparray draws, top plates on in
   Xcf in out vss cf
   .ends ca

Every name the writer puts out starts with X, because the kit's devices are subcircuits too. Node
and instance names are letters, digits and underscores. The internal nodes of ca (tail, c1, c2,
x, et, ea, eb and the rest) are those that layout/ca.tcl labels and that the testbenches probe,
for example ``v(xdut.tail)`` in ca_noise.

Writing a generator
-------------------

A generator has the signature ``fn(&Sizing, &str) -> Result<Subckt>`` and takes the cell's name as
its second argument, so that one function can serve several cells, as ``net::caparray`` does for
the six arrays. It reads each size with ``sizing.size("ca.pair")``, which returns the width, length
and count of that table and fails with the file and key when one is missing, not a number, or not
positive. It checks each count against the topology it draws and fails with the reason (ca's pair
count must be a multiple of four, its load count two). It then builds the subcircuit with
``Subckt::new``, ``comment``, ``device`` and ``instance``, and is entered in ``CELLS``.

The generator of ca follows the charge amplifier's page. The pair's fingers come in the order
A A B B B B A A for two fingers a quarter, the element's divider stacks are as long as half the
divider count, and the Cf instance must agree with ``[caparray.cf]``. The generator of an array
places the units with the tiler's own placement (``tile::plan`` with the sizing and the run's
options, as ``waspik tile caparray`` calls it), so that the unit instances carry the column and row
of the unit that the layout draws there. The tiler
writes no netlist of its own.

Tests
-----

.. list-table::
   :header-rows: 1

   * - test
     - what it holds
   * - tests/net.rs, every_file_reads_back_into_ngspice
     - each file that the Makefile's command writes, instantiated in a deck with every other
       written file, vdd at 3.3 V, vss at ground and each other port through 1 Mohm to 1.65 V, and
       an .op at tt and 27 C that prints every port's voltage
   * - tests/net.rs, no_multiplier_on_any_instance
     - no instance line of a written or a committed file carries m=
   * - tests/net.rs, the_front_end_names_each_missing_generator
     - ``--top gyro_fe`` fails, names pdet and writes nothing, also beside ``--top ca``
   * - tests/net.rs, ctrl_follows_its_pulse_table
     - ctrl.spice has the ports in order and, for each gate of the table, its devices with the
       gate's inputs on their gates and its output on a drain; P1 takes share and dclk and P2
       share and dclk_b; ctrl_gates.txt holds the same gates in the same order
   * - src/ctrl.rs, unit tests
     - the gate list's lines, and a table with a wrong input count, an undriven input, a net
       with two drivers and an undriven port, each refused
   * - tests/net.rs, hierarchy_faults_fail
     - a two-cell loop, a cell in itself, two instances of one name in either case, a device of a
       kit nokit, a device not in the kit, a short node list, an m= parameter, an unknown child,
       a child without a generator and a node name with a space, each in a registry of test cells
   * - tests/net.rs, a_missing_sizing_key_fails and a_count_that_the_circuit_cannot_take_fails
     - a sizing without ca.pair.w_um, without cf's unit side, missing or garbled, with six pair
       fingers, with ca.cf_units apart from the array, and with a negative width
   * - tests/net.rs, an_explored_array_nets_unit_for_unit_as_the_tiler_draws_it
     - c1 on 4 x 4 with two rings, uneven on 8 x 4 interdigitated and on 4 x 8, and pair on 5 x 2
       plain with no ring, each tiled and netlisted with the same options. The GDS, read back with
       gds21, gives each place's unit as a dummy (a via2 beside its capm) or as the first or the
       second capacitor (its met3 stub leaves the plate to the left or to the right). The
       netlist's devices, named by column and row, hold the same at every place, with w and l
       equal to the capm's sides.
   * - tests/net.rs, the_arrays_of_another_sizing_are_cells
     - ``--top pair --top uneven --sizing tests/cases/tile_two.toml`` writes both into
       build/explore/net, pair with its five ports, 16 units and 20 dummies of 7.75 um, and leaves
       lef/, netlist/, sizing/ and the signed-off build's folders as they were
   * - tests/net.rs, an_explored_net_into_the_signed_off_folders_is_refused and
       options_that_repeat_the_sizing_write_the_committed_netlist
     - explored runs pointed at netlist/, at a folder outside build/ and at build/net fail and
       write nothing. c2 with ``--units 2x2 --pattern centroid --dummies 1`` writes netlist/c2.spice
       byte for byte, and beside cf on 2 x 2 the run is explored.
   * - tests/net.rs, array_options_that_cannot_be_met_fail
     - options with the top ca, uneven on 5 x 5, c1 on 1 x 1, an unknown pattern, a bad grid, a
       missing and a garbled sizing and an unknown top fail and write nothing
   * - tests/size_netlist.rs
     - netlist/ca.spice and the units of netlist/cf.spice against the sizes and counts of the
       sizing, device group by device group
   * - src/net.rs, unit tests
     - the writer's text for a small subcircuit, number formatting and the sizing's key errors

When it landed, the generated ca had the device lines of the hand-written netlist that it
replaced, line for line, and the generated arrays those of the tiler's writer. Only the headers
and the comments changed.
