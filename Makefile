IVERILOG ?= iverilog
PYTHON   ?= .venv/bin/python
BUILD    := build
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export OPENBLAS_NUM_THREADS := 1

.PHONY: all rtl netlist netlist-check study sim pytest signoff pending verdicts test logic-bench flow crossings code-map map-model plots layout layout-plots

all: rtl

# python environment of the benches' post steps and the model
VENV := .venv/installed
$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/python -m pip install -q -r requirements.txt
	touch $@

# calibration logic for d_cosim
rtl: $(BUILD)/cosim/pa_cal

$(BUILD)/cosim/pa_cal: rtl/pa_cal_cosim.sv rtl/pa_cal.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s pa_cal_cosim -o $@ $^

# self-checking bench and reset test in Icarus; the last line of each is the figure
logic-bench: $(BUILD)/logic/tb_pa_cal $(BUILD)/logic/tb_pa_cal_reset
	vvp -n $(BUILD)/logic/tb_pa_cal | tail -1
	vvp -n $(BUILD)/logic/tb_pa_cal_reset | tail -1

$(BUILD)/logic/%: rtl/%.sv rtl/pa_cal.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s $* -o $@ $^

# output network from the sizing
netlist: $(VENV)
	PYTHONPATH=. $(PYTHON) -m pa_design.netlist spice/pa_out.spice

netlist-check: $(VENV)
	mkdir -p $(BUILD)
	PYTHONPATH=. $(PYTHON) -m pa_design.netlist $(BUILD)/pa_out.spice
	cmp spice/pa_out.spice $(BUILD)/pa_out.spice || { echo "spice/pa_out.spice is stale: run make netlist"; exit 1; }

study: $(VENV)
	PYTHONPATH=. $(PYTHON) -m pa_design.study doc/sizing_study.md

# main job: calibration from power-up at typical
sim: rtl layout $(VENV)
	signoff sim signoff/classe_pa.toml cal --corner tt

# the tests side by side, one a core: the logic bench's slips take a minute or more each
pytest: $(VENV)
	$(PYTHON) -m pytest -q -n $(shell nproc)

# each run's output is kept, so that its verdict and failures can be printed again below the pending list;
# four runs more than cores, for the gap bench's four, which wait while the cal bench makes the calibration
# that both read
SIGNOFF_JOBS := $(shell echo $$(( $$(nproc) + 4 )))
signoff: rtl layout $(VENV)
	@mkdir -p $(BUILD); rm -f $(BUILD)/signoff-*.log; status=0; \
	for config in $(CONFIGS); do \
	  log=$(BUILD)/signoff-$$(basename $$config .toml).log; \
	  { signoff run $$config -j $(SIGNOFF_JOBS); echo "signoff exit $$?"; } 2>&1 | tee $$log; \
	  tail -1 $$log | grep -qx 'signoff exit 0' || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

verdicts:
	@echo "signoff verdicts, failures not on the pending list:"; \
	for log in $(CONFIGS:signoff/%.toml=$(BUILD)/signoff-%.log); do \
	  [ -f $$log ] || { echo "$$log: missing"; continue; }; \
	  grep -E '^(FAIL|ERROR|SIGNOFF)|^ +fail |^signoff exit' $$log | grep -v '\[open:' || echo "$$log: no verdict"; \
	done

test: rtl netlist-check pytest
	@$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory verdicts; exit $$status

# stock OpenROAD flow of the calibration logic, timed at the slow and fast corners
flow:
	bash flow/run.sh

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: rtl layout $(VENV)
	signoff sim benches/crossings.toml drive ctrl latch pa -j 3 --out $(BUILD)/crossings

# forced-code map of the extracted core at every corner, trim and code (256 pa runs, about 35
# minutes on 8 cores), labelled with the commit it ran on
code-map: rtl layout $(VENV)
	$(PYTHON) benches/code_map.py doc/code_map.md --label $$(git describe --always --dirty) --out $(BUILD)/code_map

# the model against that map, every corner at once (four pa runs, 64 model solves and 64 transient
# runs of pa_ltrim a corner, two at a time; about 25 minutes on 8 cores), labelled with the commit
# it ran on
MAP_CORNERS ?= tt,ss_cold,ss_hot,ff_cold
map-model: rtl layout $(VENV)
	$(PYTHON) benches/map_model.py doc/map_model.md --corners $(MAP_CORNERS) --label $$(git describe --always --dirty) --out $(BUILD)/map_model

# datasheet curve: forced-code sweep at tt
plots: rtl layout $(VENV)
	$(PYTHON) doc/plots/code_sweep.py doc/plots/code_sweep_tt.png $(BUILD)/plots

# drawn blocks from the kit's device generators, with pa_sw's own extracted netlist
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := pa_sw pa_bank pa_drv_out

# every drawn block is simulated from the project's own extraction, with its fingers summed
# (and the switch's strap estimate)
layout: $(DRAWN:%=$(BUILD)/layout/%.gds) $(DRAWN:%=$(BUILD)/layout/%.extracted.spice)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl spice/%.spice
	mkdir -p $(dir $@)
	rm -f $@ $(BUILD)/layout/$*.extracted.spice
	$(MAGIC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1 || { cat $(BUILD)/layout/$*.log; exit 1; }
	@test -f $@ || { grep -i error $(BUILD)/layout/$*.log; echo "$< wrote no $@"; exit 1; }
	@grep "Magic DRC errors" $(BUILD)/layout/$*.log

$(BUILD)/layout/%.extracted.spice: $(BUILD)/layout/%.gds
	@test -f $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

# pictures of the drawn blocks
layout-plots: layout
	$(PYTHON_EXE) doc/plots/layout_plot.py $(DRAWN:%=$(BUILD)/layout/%.gds)
