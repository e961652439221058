MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS = primitives csa_pad
# a run of a CSA bench holds about 2.2 GB, so eight of them, one a core,
# fit the machine's 23 GB; the loop study's .ac holds 3.2 GB and runs in
# the unit tests alone
JOBS ?= 8
# test modules run side by side, some of them with simulations of their own;
# the modules that run two or three simulations of the whole CSA at once
# go two at a time beside the others, to stay inside the machine's memory
UNIT_JOBS ?= 4
HEAVY_JOBS ?= 2
UNIT_TESTS = $(sort $(patsubst tests/%.py,%,$(wildcard tests/test_*.py)))
# longest first, so that the two heavy slots end close together
HEAVY_TESTS = test_csa_loops test_noise_shares test_csa_copies test_csa_sat
LIGHT_TESTS = $(filter-out $(HEAVY_TESTS),$(UNIT_TESTS))

LEAVES = $(wildcard leaf/*.mag)
SOURCES = $(wildcard lib/*.tcl) blocks/csa/pad.tcl

.PHONY: all test unit unit-light unit-heavy rings signoff signoff-run clean $(UNIT_TESTS)

all: build/lib/.done

build/lib/.done: $(LEAVES) $(SOURCES)
	rm -rf build/lib build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) lib/build.tcl > build.log 2>&1 || (tail -20 build.log; exit 1)
	@grep -q "^gontile: built" build.log || (tail -20 build.log; echo "make: the generator stopped early"; exit 1)
	touch $@

# the light tests, the rings and the primitives' sign-off run beside the
# heavy tests, whose two slots take longest; their output follows the
# heavy tests' own
test: all
	@status=0; \
	( $(MAKE) --no-print-directory unit-light && $(MAKE) --no-print-directory rings && \
	  $(MAKE) --no-print-directory signoff-run CONFIGS=primitives ) > build/early.log 2>&1 & early=$$!; \
	$(MAKE) --no-print-directory unit-heavy || status=1; \
	wait $$early || status=1; \
	cat build/early.log; \
	$(MAKE) --no-print-directory signoff-run CONFIGS=csa_pad || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# every ring instance that make built, with the cell in its hole
rings: all
	@test -s build/gds/rings.list || (echo "rings: make built no ring"; exit 1)
	@status=0; \
	while read ring cell; do \
		$(PYTHON_EXE) rules/guard_ring.py build/gds/$$ring.gds $$ring $$cell || status=1; \
	done < build/gds/rings.list; \
	exit $$status

unit: all
	@status=0; \
	$(MAKE) --no-print-directory unit-light & light=$$!; \
	$(MAKE) --no-print-directory unit-heavy || status=1; \
	wait $$light || status=1; \
	exit $$status

unit-light: all
	@$(MAKE) --no-print-directory -k -j $(UNIT_JOBS) --output-sync=target $(LIGHT_TESTS)

unit-heavy: all
	@$(MAKE) --no-print-directory -k -j $(HEAVY_JOBS) --output-sync=target $(HEAVY_TESTS)

$(UNIT_TESTS): all
	@start=$$(date +%s); \
	cd tests && $(PYTHON) -m unittest -v $@; status=$$?; \
	echo "$@: $$(($$(date +%s) - start)) s"; \
	exit $$status

signoff: signoff-run
	@echo "signoff/pending:"; cat signoff/pending

signoff-run:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run -j $(JOBS) signoff/$$config.toml || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build build.log
