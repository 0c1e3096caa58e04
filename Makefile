# Waspik: the two commands are `make` and `make test`.

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS = gyro_fe allpass
CELLS = ca bias gain ctrl
ARRAYS = cf cin cfb c1 c3 c2
WASPIK = build/cargo/release/waspik
LUT_DEVICES = nfet_g5v0d10v5 pfet_g5v0d10v5
LUT_CORNERS = tt_m40 tt_27 tt_85 ss_m40 ss_27 ss_85 ff_m40 ff_27 ff_85
LUT_TABLES = $(foreach device,$(LUT_DEVICES),$(LUT_CORNERS:%=build/lut/sky130A/$(device)/%.npz))
empty =
comma = ,

SPECS = gyro_10k allpass_10k

.PHONY: all lut size net layout check test clean FORCE

all: lut size net layout check

# cargo decides whether the binary is out of date, and leaves it untouched when it is not
$(WASPIK): FORCE
	cargo build --release

lut: $(LUT_TABLES)

$(LUT_TABLES) &: $(WASPIK)
	$(WASPIK) lut --kit sky130A --dev $(subst $(empty) $(empty),$(comma),$(LUT_DEVICES))

# the sizing goes to build/sizing, which signoff's rebuilt check holds equal to the committed sizing/
size: $(SPECS:%=build/size/%.rst)

build/size/%.rst: specs/%.toml $(WASPIK) $(LUT_TABLES)
	$(WASPIK) size --spec $< --sizing build/sizing --out build/size

build/size/gyro_10k.tcl: build/size/gyro_10k.rst

# the cells whose generators exist, each with the cells below it; gyro_fe joins once pdet has
# its generator. signoff's rebuilt check holds the committed netlist/ equal to build/net. ctrl's
# gate list is written with ctrl.spice, from the same pulse table.
NETLISTS = $(CELLS) $(ARRAYS)

net: $(NETLISTS:%=build/net/%.spice)

$(NETLISTS:%=build/net/%.spice) build/net/ctrl_gates.txt &: sizing/gyro_10k.toml $(WASPIK)
	$(WASPIK) net $(NETLISTS:%=--top %) --sizing sizing/gyro_10k.toml --out build/net

layout: $(CELLS:%=build/gds/%.gds) $(ARRAYS:%=build/tile/%.txt)

# ca places the Cf array, so its layout waits for the array
build/gds/ca.gds: build/tile/cf.txt

# bias reads its sizes from the committed sizing
build/gds/bias.gds: sizing/gyro_10k.toml

# the gain stage places the Cin and Cfb arrays and reads its sizes from the committed sizing
build/gds/gain.gds: build/tile/cin.txt build/tile/cfb.txt sizing/gyro_10k.toml

# ctrl's gate rows come from the gate list and its sizes from its netlist
build/gds/ctrl.gds: build/net/ctrl_gates.txt build/net/ctrl.spice layout/gates.tcl

# Magic exits 0 when its script stops on an error, so the rule removes the old GDS first and the
# test below fails on a script that wrote none.
build/gds/%.gds: layout/%.tcl layout/rows.tcl build/size/gyro_10k.tcl
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) $< > build/$*.layout.log 2>&1 || (tail -n 20 build/$*.layout.log; exit 1)
	@test -s $@

# each capacitor array from the committed sizing, into build/gds, build/lef and last its report in
# build/tile; signoff's rebuilt check holds the LEF equal to the committed lef/
$(ARRAYS:%=build/tile/%.txt): build/tile/%.txt: sizing/gyro_10k.toml $(WASPIK)
	$(WASPIK) tile caparray --cell $* --lef build/lef

# waspik check runs signoff on every block of signoff/, prints each block's rows and its counts of
# passed, failed and open items, and exits as signoff does: 0 on PASS, OPEN and PARTIAL, 1 on FAIL
# and 2 on ERROR
check: layout lut size net
	$(WASPIK) check

test: layout lut size net
	@echo "== cargo test"
	cargo test --release
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending
	$(WASPIK) check

clean:
	rm -rf build
