CELLS := fcg postamp buffer dcloop bias core arcrx
BENCHES := ac noise dc compression prbs loop startup psrr
CORNERS := tt ss_hot ss_cold ff_cold
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlist layout plot benches report model model-check records datasheet crossed codestep rc test check clean
.DELETE_ON_ERROR:

all: netlist layout benches

netlist: $(NETLISTS) build/netlist/core_lvs.spice benches/host.inc

benches/host.inc: arcrx/trim.py
	$(PYTHON) -m arcrx.trim include >$@

doc/trim_table.rst: arcrx/trim.py
	$(PYTHON) -m arcrx.trim table >$@

# only the cell's own subcircuit is kept; the cells below it come from their own netlists
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o build/netlist -N $*.full.spice $< >build/netlist/$*.log 2>&1
	sed '/^\* expanding/,$$d' build/netlist/$*.full.spice >$@
	grep -q '^\.subckt $* ' $@
	! grep -q 'IS MISSING' $@

# the core as the layout draws it, with the cells below it
build/netlist/core_lvs.spice: build/netlist/fcg.spice build/netlist/postamp.spice build/netlist/core.spice
	cat $^ >$@

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/primitives.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl >build/layout/core.log 2>&1
	test -s $@

# the klayout module is installed for PYTHON_EXE
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

plot: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

benches: netlist
	@for bench in $(BENCHES); do \
		echo "== $$bench"; \
		signoff sim signoff/arcrx.toml $$bench --corner tt || exit 1; \
	done

# device currents and saturation margins need device names, which only the schematic keeps
report: netlist
	@echo "== device report, schematic (not the extracted core), 30 mismatch samples a corner"
	@for corner in $(CORNERS) ss_cold_bcs; do \
		signoff sim benches/report.toml report --schematic --corner $$corner --samples 30 --out build/report || exit 1; \
	done

# the model bench at every corner, for the long records and the datasheet
model: netlist layout
	$(PYTHON) -m arcrx.datasheet run model

# the model at ss_cold_bcs, the corner with the least transimpedance, held to the zt_high and bw_high limits, as the buffer fault needs
model-check: netlist layout
	rm -rf build/model-check
	signoff sim signoff/arcrx.toml model --corner ss_cold_bcs --out build/model-check
	$(PYTHON) -m arcrx.model_bench check build/model-check/spec/model/ss_cold_bcs/model.json

# long PRBS records on the model of each corner that make model left
records:
	$(PYTHON) -m arcrx.records build/datasheet/model/spec/model/*/model.json --out build/records

# every bench and the model at the four corners into build/datasheet, the long records, then the curves,
# doc/characteristics.rst and doc/area.rst
datasheet: netlist layout doc/trim_table.rst
	$(PYTHON) -m arcrx.datasheet run
	$(MAKE) records
	$(PYTHON) -m arcrx.datasheet plot
	$(PYTHON) -m arcrx.datasheet table
	$(PYTHON) -m arcrx.datasheet area

# every bench once at the corners that benches/crossed.toml adds, then doc/crossed.rst, outside the sign-off
crossed: netlist layout
	$(PYTHON) -m arcrx.crossed run
	$(PYTHON) -m arcrx.crossed table

# core_ac and the channel's ac at tt, ss_hot and ff_cold with the core's resistance extracted, outside the sign-off
rc: netlist layout
	$(PYTHON) -m arcrx.rc

# the trim code stepped in the middle of a PRBS record at the switch point with worst-case passives
codestep: netlist layout
	rm -rf build/codestep
	signoff sim benches/datasheet.toml codestep --corner ss_switch_wcs --out build/codestep
	cat build/codestep/spec/codestep/ss_switch_wcs/post.log

test:
	$(PYTHON) -m pytest -q tests

check: netlist layout test
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
