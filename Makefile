MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
CONFIGS = primitives

LEAVES = $(wildcard leaf/*.mag)
SOURCES = $(wildcard lib/*.tcl)

.PHONY: all test unit signoff clean

all: build/lib/.done

build/lib/.done: $(LEAVES) $(SOURCES)
	rm -rf build/lib
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) lib/build.tcl > build.log 2>&1 || (tail -20 build.log; exit 1)
	@grep -q "^gontile: built" build.log || (tail -20 build.log; echo "make: the generator stopped early"; exit 1)
	touch $@

test: all
	$(MAKE) unit
	$(MAKE) signoff

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build build.log
