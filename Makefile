PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS = unit_n unit_p steer_n steer_p slice_n slice_p
# drawn as schematics only, so far
SCHEMATICS = clock_buffer flop_n flop_p decoder dac_unit ota_reference buffer_vswn ota_vswp bias ramp_gen
XSCHEM_NETLIST = xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory'

.PHONY: all install sizing sizing-check schematics stimulus timing netlists layouts pictures signoff transfer crosscheck ramp timestep unit mc corners test runtime clean

all: netlists layouts

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e '.[test]'

# rewrites ammonite_ramp/sizing.toml and doc/sizing.rst from the kit's models, both committed
sizing:
	$(PYTHON) -m ammonite_ramp.sizing --folder build/sizing

# reruns the sizing into build/sizing-check and fails when the committed table or report differs from the fresh
# run or a budget does not close, to be run whenever the sizing code or its inputs change, which CI leaves out
sizing-check:
	$(PYTHON) -m ammonite_ramp.sizing --check build/sizing-check

# rewrites the schematics and symbols of the logic and of dac_unit from the sizing table, all committed
schematics:
	$(PYTHON) -m ammonite_ramp.schematic xschem

# rewrites the d_source files of the dac_unit benches and the rail load of the bias benches, committed
stimulus:
	$(PYTHON) -m ammonite_ramp.stimulus benches
	$(PYTHON) -m ammonite_ramp.bias load benches

# searches the unit's setup and hold at the CI corners, about 11 minutes on 8 cores, and fails unless the
# limits stated in ammonite_ramp/timing.py cover them
timing:
	$(PYTHON) -m ammonite_ramp.timing --folder build/timing

netlists: $(CELLS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice)

# xschem prints its errors only to the log, and exits 0 when a symbol is missing, leaving a comment in the netlist
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM_NETLIST) -l build/netlist/$*.log -o build/netlist -N $*.spice $< \
		|| { cat build/netlist/$*.log >&2; rm -f $@; exit 1; }
	@if grep -n 'IS MISSING' $@ >&2; then rm -f $@; exit 1; fi

layouts: build/layout.done

# the folder is emptied first, since Magic would load a stale cell of the same name instead of drawing it anew
build/layout.done: $(wildcard ammonite_ramp/*.py) ammonite_ramp/sizing.toml
	rm -rf build/mag build/gds
	mkdir -p build/mag build/gds
	$(PYTHON) -m ammonite_ramp.magic build/mag/cells.tcl
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) cells.tcl > magic.log 2>&1 \
		|| { cat magic.log >&2; exit 1; }
	@for cell in $(CELLS); do test -s build/gds/$$cell.gds || { echo "no GDS for $$cell" >&2; cat build/mag/magic.log >&2; exit 1; }; done
	touch $@

# the pictures are committed, so that the documents show the layouts without a build
pictures: layouts
	$(PYTHON) -m ammonite_ramp.pictures doc/pictures build/gds/slice_n.gds build/gds/slice_p.gds

# A deck that one bench of the sign-off run has solved is not solved again by another, which takes its results
# from build/store, emptied first (doc/runtime.rst).
signoff: netlists layouts
	rm -rf build/store
	AMMONITE_RAMP_STORE=$(CURDIR)/build/store signoff run signoff/ramp.toml

# the 256-code transfer of the DAC unit at tt, about 32 minutes of one core, which CI leaves out
transfer: netlists
	signoff sim signoff/ramp.toml dac_unit_transfer --corner tt -D extra=transfer

# the DAC unit's own benches at the five CI corners, which CI leaves out for its run time
unit: netlists
	signoff sim signoff/ramp.toml dac_unit_lines dac_unit_path dac_unit_step dac_unit_setup -D extra=unit --out build/unit

# the static bench of the generator over 300 fixed-seed mismatch samples at tt, about 6 hours of one core, which
# CI leaves out; CI runs 20
mc: netlists
	signoff sim signoff/ramp.toml static --corner tt --samples 300 --schematic --out build/mc

# the transient of the whole generator through codes 0 to 24 and 500 to 520 against the static bench's levels
# at tt, which CI leaves out
crosscheck: netlists
	signoff sim signoff/ramp.toml crosscheck --corner tt --schematic -D extra=crosscheck

# the whole 200 MHz ramp from code 0 to 1020 at tt, some hours of one core, which CI leaves out
ramp: netlists
	signoff sim signoff/ramp.toml ramp --corner tt --schematic -D extra=ramp --out build/ramp

# the carry bench's bottom window at ss_hot_low at its own largest step and at 10 ps, about 15 minutes of one
# core, which CI leaves out
timestep: netlists
	signoff sim signoff/ramp.toml timestep --corner ss_hot_low --schematic -D extra=timestep --out build/timestep

# the bias benches at every other corner of the specification's range and at the crossings, about 4 minutes on
# 8 cores, which CI leaves out
BIAS_BENCHES = bias_dc bias_start bias_rail
corners: netlists
	signoff sim signoff/ramp.toml $(BIAS_BENCHES) -D corners=full --out build/corners/full
	signoff sim signoff/ramp.toml $(BIAS_BENCHES) -D corners=crossings --out build/corners/crossings

test:
	$(PYTHON) -m pytest -q

runtime:
	$(PYTHON) -m ammonite_ramp.standin --cells 1000 --folder build/runtime

clean:
	rm -rf build
