# Waspik: the two commands are `make` and `make test`.

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS = gyro_fe allpass
CELLS = ca

.PHONY: all layout signoff test clean

all: layout signoff

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/rows.tcl
	@mkdir -p build/gds
	$(MAGIC) $< > build/$*.layout.log 2>&1 || (tail -n 20 build/$*.layout.log; exit 1)
	@test -s $@

# signoff exits 0 on PASS, OPEN and PARTIAL, 1 on FAIL and 2 on ERROR
signoff: layout
	@for block in $(BLOCKS); do \
	    echo "== signoff run signoff/$$block.toml"; \
	    signoff run signoff/$$block.toml || exit 1; \
	done

# the count of items in each report, open items apart
test: signoff
	@echo "== measurement cases of the ca testbenches"
	python3 tests/bench_cases.py
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending
	@for block in $(BLOCKS); do \
	    python3 -c 'import json, sys; \
	    report = json.load(open(sys.argv[1])); \
	    items = [i for c in report["checks"].values() for i in c["items"]]; \
	    passed = sum(i["status"] == "pass" for i in items); \
	    failed = sum(i["status"] == "fail" and not i.get("pending") for i in items); \
	    opened = sum(i["status"] == "fail" and bool(i.get("pending")) for i in items); \
	    verdict = report["verdict"]; \
	    print(f"{sys.argv[2]}: {opened} items open on signoff/pending, verdict {verdict}"); \
	    print(f"{sys.argv[2]}: {passed} passed, {failed} failed")' \
	    build/signoff/$$block/report.json $$block || exit 1; \
	done

clean:
	rm -rf build
