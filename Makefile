PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS = npn3x3 rppd_pair rppd_pair_wide rppd_trio ring_sub_test
CONFIGS = primitives
GDS = $(CELLS:%=build/gds/%.gds)
LIBRARY = $(wildcard lib/gorgebias/*.tcl)

export PDK_ROOT PYTHON_EXE
export OMP_NUM_THREADS = 1

.PHONY: all layout netlist test unit signoff clean

all: layout netlist signoff

layout: $(GDS)

# magic exits 0 after a script error, so the log is searched as well
build/gds/%.gds: layout/%.tcl layout/build.tcl $(LIBRARY) layout/extblock.py
	@mkdir -p build/gds build/logs
	@rm -f $@
	CELL=$* $(MAGIC) layout/build.tcl < /dev/null > build/logs/$*.magic.log 2>&1
	@if grep -q '^Error' build/logs/$*.magic.log; then grep '^Error' build/logs/$*.magic.log; exit 1; fi
	@test -s $@ || { echo "$@ was not written"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

netlist: layout
	signoff extract signoff/primitives.toml

unit: layout
	tclsh tests/all.tcl

test: unit
	$(MAKE) signoff

signoff: layout
	@for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || exit 1; \
	done

clean:
	rm -rf build
