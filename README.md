# Waspik

Waspik is a sizing tool and array compiler for capacitive-sensor readout on the SKY130 PDK. It is
proved on two blocks of a MEMS vibratory gyroscope. The first is `gyro_fe`, the sense front end
(charge amplifier, gain stage, sampled peak detector with ping-pong hold capacitors). The second is
`allpass`, the drive loop's all-pass phase shifter. Both use the 5 V devices of sky130A at 3.3 V.

The charge amplifier `ca` is built: its generated netlist, its Magic layout, four testbenches and
its sign-off under `signoff run`, with every simulation at gmin 1e-15 S. So is the bias cell, a V/R
reference on the kit's pnp with vcm and vcm_dump (doc/bias.rst), and the sampled gain stage, with
its testbench gain_sine on its RC extraction (doc/gain.rst). ctrl, the comparator on drv with the
non-overlap generator, the divide-by-two and the gates of the pulse table, is built the same way,
its layout generated from the same table as its netlist (doc/ctrl.rst). Of the
Rust tool, `waspik lut` sweeps both 5 V devices at every corner into gm/ID, fT and gds tables
(doc/lut.rst), and `waspik size` sizes ca, the gain stage, the bias reference, the hold capacitors
with their buffer and the all-pass from them, with a prediction of each figure (doc/size.rst).
`waspik tile caparray` draws the six capacitor arrays of the front end, each signed off as a cell,
and `waspik layout-check` checks the guard rings, dummies and centroids of the arrays and of ca's and ctrl's
input pair (doc/tile.rst). `waspik net` writes the schematics of ca, the bias cell, the gain stage, ctrl and the arrays from the sizing,
one subcircuit per file (doc/net.rst). `waspik check` runs signoff on each block and prints its
specification rows, and `waspik measure` gives the figures of the transient testbenches from their
waveform files (doc/check.rst). The other cells are not built yet. `signoff/pending` lists every
row, cell, view and fault that is still open, and CI prints it.

## Commands

| command | what it does |
|---|---|
| `make` | builds `waspik` in release mode, makes the device tables under build/lut, the sizing under build/sizing and the netlists under build/net, draws every layout into build/gds and runs `waspik check`, which runs `signoff run` on both blocks and prints their rows |
| `make test` | builds the same, runs `cargo test --release`, prints the open items and then runs `waspik check`, whose tables end with each block's count of passed, failed and open items; CI runs this |

Both run from the project's root. Everything they make goes under build/, which is never
committed.

The tool itself lands at build/cargo/release/waspik (`cargo build --release`, or any make target),
because .cargo/config.toml keeps cargo's target folder under build/. Put that folder on PATH to
type the commands as below, from the project's root.

| command | what it does |
|---|---|
| `waspik lut --kit sky130A --dev nfet_g5v0d10v5,pfet_g5v0d10v5` | sweeps both devices at the nine corners into build/lut |
| `waspik size --spec specs/gyro_10k.toml` | sizes the front end from the tables into the committed sizing/ and build/size; a specification outside specs/ sizes into build/explore, and one with a value outside its plausible range stops with an error |
| `waspik tile caparray --cell c1` | draws the array of the sizing into build/gds, build/tile and the committed lef/ |
| `waspik tile caparray --cell c1 --units 4x4 --pattern centroid --dummies 1` | explores another grid, pattern or ring count with the sizing's capacitance, into build/explore only |
| `waspik net --top ca` | writes the schematic of a cell and the cells below it into build/net (the same options as tile for an explored array); `--top gyro_fe` stops until every cell of the front end has a generator |
| `waspik check` | runs signoff on both blocks and prints their rows; it needs what `make` builds and stops at once, naming the missing files, on a fresh clone |

## Tools

| tool | used for |
|---|---|
| Rust and cargo | the `waspik` tool, built in release mode into build/cargo; cargo fetches the crates of Cargo.lock from its default registry |
| Magic with the sky130A magicrc | layouts, from the Tcl scripts in layout/ |
| ngspice | every testbench in benches/, and the device sweeps of `waspik lut` |
| netgen, KLayout | called by signoff for LVS and DRC |
| `signoff` | the project's sign-off: DRC, LVS, RC extraction, the specification's rows over corners, the planted faults and the lock of the specification |
| GNU make, patch | the Makefile, and signoff's fault runs |

The PDK is read from `$PDK_ROOT` (sky130A). The tools and the PDK come with the machine; `.ci/run`
installs the Debian packages among them that are missing and stops when an EDA tool or cargo is
absent.

## Sign-off

`signoff run signoff/NAME.toml` judges a block against the locked specification in
`signoff/NAME.limits.toml` and `specs/`. Its last line is the verdict. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on
`signoff/pending`, which is the state of both blocks today. `SIGNOFF FAIL` and `SIGNOFF ERROR` stop
`make test` and CI, because `waspik check` exits with signoff's code.

## Layout of the repository

| path | contents |
|---|---|
| Cargo.toml, Cargo.lock, src/ | the `waspik` tool |
| examples/ | programs that made figures of the docs (`lut_speed`, `lut_plots`, `tile_speed`) |
| sizing/ | the sizing of each specification, written by `waspik size` |
| netlist/ | one subcircuit per file, the schematic that LVS and the testbenches use, written by `waspik net` |
| lef/ | the LEF abstracts of the capacitor arrays, written by `waspik tile` |
| layout/ | Magic Tcl scripts, one per cell, and the drawing procedures they share |
| benches/ | ngspice testbenches, and in benches/studies/ the decks and script of runs made once outside CI |
| signoff/ | sign-off configurations, locked limits and the list of open items |
| specs/ | the locked specifications |
| doc/ | reference pages of the cells and the design review |
| tests/ | the tool's integration tests (`cargo test`), among them the measurement cases of the ca testbenches |
| tests/cases/ | inputs the project writes for its own tests |
| tests/fixtures/ | files from elsewhere, such as reports of signoff runs that the tests of `waspik check` read |
| tests/faults/ | planted faults, as patches that signoff applies to a copy of the project |
