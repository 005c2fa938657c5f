PDK_ROOT ?= /opt/pdk
# the kit's .spiceinit builds its model path and OSDI files from $PDK, and a
# shell here may name another kit
PDK = ihp-sg13g2
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM = xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1'

CELLS = npn3x3 rppd_pair rppd_pair_wide rppd_trio rppd_unequal ring_sub_test ring_nwell_test mirror_p mirror_n pair_n_sep pair_n_shared single_n single_p
BLOCKS = ref10u
CONFIGS = primitives ref10u
GDS = $(CELLS:%=build/gds/%.gds)
BLOCK_GDS = $(BLOCKS:%=build/gds/%.gds)
SCHEMATICS = $(BLOCKS:%=build/netlist/%.spice)
LIBRARY = $(wildcard lib/gorgebias/*.tcl)

export PDK PDK_ROOT PYTHON_EXE
export OMP_NUM_THREADS = 1

.PHONY: all layout schematics netlist test unit loops bench-loops latch signoff study plots picture clean

all: layout netlist signoff

layout: $(GDS) $(BLOCK_GDS)

schematics: $(SCHEMATICS)

# xschem exits 0 after most errors, so the netlist itself is checked
build/netlist/ref10u.spice: blocks/ref10u/ref10u.sch
	@mkdir -p build/netlist build/logs
	@rm -f $@
	$(XSCHEM) -o build/netlist -N ref10u.spice $< > build/logs/ref10u.xschem.log 2>&1
	@grep -q '^\.subckt ref10u VDD VSS EN IOUT$$' $@ || { echo "$@ has no subcircuit ref10u"; exit 1; }
	@grep -q '^\.ends' $@ || { echo "$@ is cut off"; exit 1; }

# magic exits 0 after a script error, so the log is searched as well
define draw_gds
	@mkdir -p build/gds build/logs
	@rm -f $@
	CELL=$* $(MAGIC) layout/build.tcl < /dev/null > build/logs/$*.magic.log 2>&1
	@if grep -q '^Error' build/logs/$*.magic.log; then grep '^Error' build/logs/$*.magic.log; exit 1; fi
	@test -s $@ || { echo "$@ was not written"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@
endef

build/gds/%.gds: layout/%.tcl layout/build.tcl $(LIBRARY) layout/extblock.py
	$(draw_gds)

# a block's GDS is kept only where its own extraction puts every MOS
# terminal on a net that the schematic names
$(BLOCK_GDS): build/gds/%.gds: layout/%.tcl layout/build.tcl $(LIBRARY) layout/extblock.py \
		layout/extract.tcl layout/names.tcl build/netlist/%.spice
	$(draw_gds)
	@rm -rf build/names/$*
	@mkdir -p build/names/$*
	GDS=$@ CELL=$* OUT=build/names/$* $(MAGIC) layout/extract.tcl < /dev/null > build/logs/$*.names.log 2>&1
	@if grep -q '^Error' build/logs/$*.names.log; then grep '^Error' build/logs/$*.names.log; rm -f $@; exit 1; fi
	@tclsh layout/names.tcl build/names/$*/$*.spice build/netlist/$*.spice $* || { rm -f $@; exit 1; }

netlist: layout schematics
	signoff extract signoff/primitives.toml

# the unit tests read the extracted netlist that the loop lists are made from
unit: layout schematics loops
	tclsh tests/all.tcl

# the loop lists of ref10u, as drawn and as extracted with and without
# wire resistance, against the committed one
loops: schematics build/gds/ref10u.gds
	@mkdir -p build/loops
	tclsh loops/gorgeloops.tcl loops build/netlist/ref10u.spice > build/loops/ref10u.loops
	tclsh loops/gorgeloops.tcl compare tests/cases/ref10u.loops build/loops/ref10u.loops
	signoff extract signoff/ref10u.toml
	cp build/extracted/ref10u.spice build/loops/ref10u_c.spice
	signoff extract loops/ref10u_rc.toml
	cp build/extracted/ref10u.spice build/loops/ref10u_rc.spice
	for kind in c rc; do \
		tclsh loops/gorgeloops.tcl loops --schematic build/netlist/ref10u.spice \
			build/loops/ref10u_$$kind.spice > build/loops/ref10u_$$kind.loops || exit 1; \
		tclsh loops/gorgeloops.tcl compare tests/cases/ref10u.loops build/loops/ref10u_$$kind.loops || exit 1; \
	done

# loop tool against networkx on netlists of 1,000 and 10,000 devices, outside CI
bench-loops:
	bash loops/bench.sh

# the layout picture of the ref10u datasheet, outside CI
picture: build/gds/ref10u.gds
	$(PYTHON_EXE) layout/render.py build/gds/ref10u.gds doc/ref10u_layout.png 1600 \
		$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# the two states of the diode-connected latch case, at tt, 27 C
latch:
	@rm -rf build/latch
	@mkdir -p build/latch
	cp tests/cases/diode_latch.spice tests/cases/diode_latch_op.sp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/latch
	cd build/latch && ngspice -b diode_latch_op.sp > latch.log 2>&1 || { tail -5 latch.log; exit 1; }
	@grep -E '^(state1_stable|state2_stable|state_split_b_v) = ' build/latch/latch.log

# the loop lists and the unit tests run beside the sign-off, so that the
# second core of a small machine is not left idle while they run
test:
	$(MAKE) --no-print-directory -j2 --output-sync=target unit signoff

signoff: layout schematics
	@for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || exit 1; \
	done

# ref10u without its start-up, outside CI: the supply ramp and the return map at nine points
study: schematics
	tclsh benches/ref10u/study.tcl

# return maps of ref10u at tt, 27 C and slow, -40 C, outside CI
plots: schematics
	bash benches/ref10u/plots.sh

clean:
	rm -rf build
