# Pislew build, benches and tests

PYTHON ?= python3
BUILD := build
LOGIC_SO := $(BUILD)/logic/pislew_cosim.so
HOLD_SO := $(BUILD)/logic_hold/pislew_cosim_hold.so
MODEL_OSDI := $(BUILD)/model/pislew_pad.osdi
# typical corner's codes, held at every corner for the uncompensated spread
HOLD_N ?= 10
HOLD_P ?= 4
TOP_DECKS := top33 top18
SAVES := $(TOP_DECKS:%=$(BUILD)/stress/%_save.sp)
# power-up benches, both supply orders
POWER_UP_DECKS := power_up_vdd_first power_up_vddio_first
SAVES += $(POWER_UP_DECKS:%=$(BUILD)/stress/%_save.sp)
BENCH_NODES := pad pad_c data data_src resetn clk vref ready vdd vddio 'i(vvdd)' 'i(vvddio)'

.PHONY: all logic model saves top crossings spread records datasheet test signoff clean tables layout flow

all: logic model saves layout

# Verilator build of the calibration logic for d_cosim
logic: $(LOGIC_SO)

$(LOGIC_SO): rtl/pislew_cosim.v rtl/pislew_ctrl.sv
	rm -rf $(BUILD)/logic && mkdir -p $(BUILD)/logic
	cp rtl/pislew_cosim.v rtl/pislew_ctrl.sv $(BUILD)/logic/
	cd $(BUILD)/logic && ngspice -- vlnggen pislew_cosim.v pislew_ctrl.sv > vlnggen.log 2>&1
	test -s $(LOGIC_SO) || { tail -20 $(BUILD)/logic/vlnggen.log; exit 1; }

# the pad model, compiled by OpenVAF
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/pislew_pad.va
	mkdir -p $(BUILD)/model
	openvaf model/pislew_pad.va -o $(MODEL_OSDI) > $(BUILD)/model/openvaf.log 2>&1 || \
	  { cat $(BUILD)/model/openvaf.log; exit 1; }

# the same logic with the enables held, for characterisation only
$(HOLD_SO): rtl/pislew_cosim_hold.v rtl/pislew_cosim.v rtl/pislew_ctrl.sv Makefile
	rm -rf $(BUILD)/logic_hold && mkdir -p $(BUILD)/logic_hold
	cp rtl/pislew_cosim_hold.v rtl/pislew_cosim.v rtl/pislew_ctrl.sv $(BUILD)/logic_hold/
	cd $(BUILD)/logic_hold && ngspice -- vlnggen pislew_cosim_hold.v pislew_cosim.v pislew_ctrl.sv \
	  -GN_CODE=$(HOLD_N) -GP_CODE=$(HOLD_P) > vlnggen.log 2>&1
	test -s $(HOLD_SO) || { tail -20 $(BUILD)/logic_hold/vlnggen.log; exit 1; }

# .save lists of the whole-circuit benches: every device terminal of the IP
saves: $(SAVES)

$(BUILD)/stress/%_save.sp: benches/%.sp benches/top_body.sp benches/top_core.sp cells/*.sp pislew/netlist.py pislew/savelist.py
	$(PYTHON) -m pislew.savelist $< --instance xdut --out $@ --extra $(BENCH_NODES)

# the whole circuit at typical, both modes, every figure printed; a missed row
# is reported by signoff and does not stop the other mode, a run without figures does
top: all
	signoff sim signoff/pislew.toml top33 --corner tt --samples 0 --out $(BUILD)/top/top33 || echo "top33: rows missed, listed above"
	signoff sim signoff/pislew.toml top18 --corner tt --samples 0 --out $(BUILD)/top/top18 || echo "top18: rows missed, listed above"
	@for bench in $(TOP_DECKS); do \
	  grep -q "^bit_errors = " $(BUILD)/top/$$bench/spec/$$bench/tt/post.log || \
	    { echo "top: the $$bench run gave no figures"; exit 1; }; \
	done

# calibrated and held-code 3.3 V slew spread over the corners, outside CI
spread: all $(HOLD_SO)
	$(PYTHON) -m pislew.spread --jobs 4 --hold $(HOLD_N) $(HOLD_P) --table doc/spread.md

# both supply crossings of both modes at every corner, outside CI
crossings: all
	$(PYTHON) -m pislew.crossings --jobs 4 --table doc/crossings.md

# PRBS-7 records through the pad model at the five corners, outside CI
records: all
	$(PYTHON) -m pislew.records --table doc/records.md --plot doc/records_eye.png

# datasheet curves from the last sign-off run in build/signoff/pislew, make spread's table,
# make records' model runs and the VDDIO detector's start-up at the five corners
datasheet: all
	for corner in tt ss_hot ss_cold ff_cold ff_hot; do \
	  signoff sim signoff/pislew.toml bias33 --corner $$corner --out $(BUILD)/datasheet/$$corner > /dev/null || exit 1; \
	done
	$(PYTHON) -m pislew.datasheet_plots --signoff $(BUILD)/signoff/pislew/spec --spread doc/spread.md \
	  --models $(BUILD)/records --bias $(BUILD)/datasheet --out doc

# large-signal delay tables of the stage and pre-drivers at the five corners, and the slew-table plot
tables:
	$(PYTHON) -m pislew.tables --out $(BUILD)/tables --plot doc/slew_table.png

# output stage layout, drawn by one gdstk script; its extracted netlist with the parallel
# fingers merged is the one the whole-circuit runs take
layout:
	$(PYTHON) layout/output_stage.py --out $(BUILD)/gds/output_stage.gds
	signoff extract signoff/parts/extract_stage.toml output_stage > $(BUILD)/gds/extract.log 2>&1 || \
	  { tail -20 $(BUILD)/gds/extract.log; exit 1; }
	$(PYTHON) -m pislew.parallel $(BUILD)/extracted/output_stage.spice --out $(BUILD)/extracted/output_stage_merged.spice

# the logic through the stock OpenROAD flow on sky130_fd_sc_hd, into build/flow
flow:
	bash flow/run.sh

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
