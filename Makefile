# moonrise-lna build, benches and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lna.toml
CONFIGS := signoff/lna_core.toml signoff/lna_shifter.toml signoff/lna.toml
BENCHES := sparam integration noise twotone wakeup supply mode model logic flow
CORNER ?= tt
JOBS ?= 4
SIM_OUT ?= build/signoff/lna.sim.$(CORNER)

.PHONY: all build sequencer layout flow logic probe sim test pytest signoff sweep model-check twotone-high-gain plots clean

all: build

build: sequencer layout flow

# sequencer for d_cosim and as kit cells
sequencer:
	mkdir -p build/sequencer
	iverilog -g2012 -DBEHAVIOURAL_CELLS -s lna_sequencer -o build/sequencer/lna_sequencer.vvp rtl/lna_sequencer.sv
	TMPDIR=/tmp yosys -q -l build/sequencer/yosys.log -p "\
	  read_liberty -lib $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  read_slang rtl/lna_sequencer.sv --top lna_sequencer; \
	  synth -flatten -top lna_sequencer; \
	  dfflibmap -liberty $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  abc -liberty $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; \
	  write_verilog -noattr build/sequencer/lna_sequencer_synth.v; \
	  write_json build/sequencer/lna_sequencer_synth.json"
	$(PYTHON) scripts/netlist_to_spice.py --top lna_sequencer \
	  build/sequencer/lna_sequencer_synth.json \
	  $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
	  build/sequencer/lna_sequencer_cells.spice

# sequencer through the kit's OpenROAD flow, routed netlist for the supply bench
flow: sequencer
	sh flow/run.sh build/flow

# sequencer testbench and reset test in Icarus
logic:
	sh tb/logic.sh

# drawn blocks
LAYOUT_CELLS := lna_core lna_shifter
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

# device probe before drawing, outside CI
probe:
	$(PYTHON) layout/probe.py build/probe
	$(SIGNOFF) run layout/probe/probe.toml --only drc,lvs -v

# main job: every bench at one corner, side by side
# A missed row still writes the table, so it is printed before the exit status is passed on.
sim: build
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) -j $(JOBS) --corner $(CORNER) --out $(SIM_OUT) || status=$$?; \
	echo; echo "Results at $(CORNER) ($(SIM_OUT))"; \
	cat $(SIM_OUT)/spec/table.md || status=1; \
	exit $$status

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every run, then the open items, which are printed whatever the verdicts
signoff: build
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending || status=1; \
	exit $$status

# model's scaling laws against power sweeps and two-tones at the band edges, outside CI
model-check: build
	$(PYTHON) -m model.check

# the high-gain mode's two-tones at every corner, printed rather than held, outside CI
twotone-high-gain: build
	$(PYTHON) scripts/high_gain_record.py

# datasheet plots from a finished signoff run of signoff/lna.toml, e.g.
# make plots LABEL="CI run of abc1234"
RUN ?= build/signoff/lna
plots:
	@test -n "$(LABEL)" || { echo "plots: give LABEL, the run that made $(RUN)"; exit 1; }
	$(PYTHON) -m scripts.plot_datasheet $(RUN) doc --label "$(LABEL)"

# device sweeps behind Q1's size and Q3's unit, outside CI
sweep:
	$(PYTHON) -m scripts.device_sweep

# shortest bench of each block at the crossings of the specification's ranges, outside CI
# A missed row still writes the table, which lists it.
.PHONY: crossings
crossings: layout
	-$(SIGNOFF) run crossings/crossings.toml -j 2 --out build/signoff/crossings
	$(PYTHON) crossings/report.py build/signoff/crossings doc/crossings.md

clean:
	rm -rf build
