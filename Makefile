SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= python3
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/hibmon.toml
CASES := signoff/hibmon_cases.toml
DRAWN := ota sc_int1
CORNER ?= tt_1v80_27
CORNERS := tt_1v80_27 ss_1v62_m40 ff_1v98_85 ff_1v62_85
WORST ?= ff_1v62_85

# BENCH LISTS, READ FROM THE CONFIGURATIONS
benches = $(shell $(PYTHON) -m hibmon.benches $(1))
benches_without_corners = $(shell $(PYTHON) -m hibmon.benches $(1) --no-corners)

.PHONY: typ corner mc mc-zero crossings ota-op gds layout pictures mim-coupling rtl logic logic-cases flow testmode sndr plots test pytest signoff

# ONES COUNT AT THE TYPICAL CORNER
typ: gds
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) mod_dc --corner tt_1v80_27 --at xin=-0.5,0,0.5 | tee build/typ.txt
	@grep -o 'xin=[-0-9.]*: .*ones=[0-9]*' build/typ.txt | sed 's/: .*ones=/ ones = /'

# EVERY BENCH OF BOTH CONFIGURATIONS AT ONE CORNER
corner: gds rtl
	@mkdir -p build/corner/$(CORNER)
	for bench in $(filter-out mod_dc,$(call benches,$(CONFIG))); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --out build/corner/$(CORNER)/$$bench || exit 1; done
	for bench in $(call benches,$(CASES)); do \
		$(SIGNOFF) sim $(CASES) $$bench --corner $(CORNER) --out build/corner/$(CORNER)/cases_$$bench || exit 1; done
	$(SIGNOFF) sim $(CONFIG) mod_dc --corner $(CORNER) --at xin=-0.5,0,0.5 --out build/corner/$(CORNER)/mod_dc
	for bench in $(call benches_without_corners,$(CONFIG)); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --out build/corner/$$bench || exit 1; done

# MISMATCH SET
mc: gds
	$(SIGNOFF) sim $(CONFIG) ota_offset --corner tt_1v80_27 --samples 30

# ZERO CODE OVER EIGHT SEEDS, OUTSIDE CI
mc-zero: gds rtl
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) testmode_zero --corner tt_1v80_27 --samples 8 | tee build/mc_zero.txt

# CROSSING CORNERS, OUTSIDE CI
crossings: gds
	@mkdir -p build
	$(PYTHON) -m hibmon.crossings $(CASES) build/crossings.toml
	-$(SIGNOFF) run build/crossings.toml | tee build/crossings.txt

# OTA SATURATION VOLTAGES, SCHEMATIC ONLY
# Device parameters are not probed in an extracted netlist, so this bench lives in a configuration written into build/.
ota-op:
	@mkdir -p build
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "ota_op"\ndeck = "benches/ota_op.sp"\n'; } > build/ota_op.toml
	for corner in tt_1v80_27 ss_1v62_m40 ff_1v98_85 ff_1v62_85; do $(SIGNOFF) sim build/ota_op.toml ota_op --schematic --corner $$corner || exit 1; done

# LAYOUT
gds:
	@mkdir -p build/gds
	for cell in $(DRAWN); do $(MAGIC) layout/$$cell.tcl > build/gds/$$cell.log 2>&1 || { cat build/gds/$$cell.log; exit 1; }; test -s build/gds/$$cell.gds || exit 1; done

layout: gds
	$(SIGNOFF) run signoff/ota.toml
	$(SIGNOFF) run signoff/sc_int1.toml

# LAYOUT PICTURES FOR doc/
pictures: gds
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) scripts/layout_png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# MIM COUPLING ON LONE CAPACITORS
mim-coupling:
	@mkdir -p build/mim
	$(PYTHON) scripts/mim_coupling.py --dir build/mim > build/mim/coupling.txt
	@cat build/mim/coupling.txt

# CONTROLLER
rtl:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p "read_slang rtl/hibmon_ctrl.sv; synth -top hibmon_ctrl; check -assert"
	iverilog -g2012 -o build/rtl/hibmon_ctrl.vvp rtl/hibmon_ctrl.sv
	iverilog -g2012 -s hibmon_ctrl_cosim -o build/rtl/hibmon_ctrl_cosim.vvp rtl/hibmon_ctrl_cosim.sv rtl/hibmon_ctrl.sv

logic-cases:
	$(PYTHON) -m hibmon.logic_cases

logic: rtl
	$(PYTHON) -m hibmon.logic_sim --dir build/logic_sim

flow: rtl
	$(PYTHON) -m hibmon.logic_flow --dir build/logic_flow

# TEST MODE ON TRANSISTORS, THEN THE LOGIC BENCH
# The gain code runs here and not in CI, because CI passes 30 minutes without it.
testmode: gds rtl
	@mkdir -p build/testmode
	$(SIGNOFF) sim $(CONFIG) testmode_zero --out build/testmode/zero > build/testmode/zero.txt 2>&1 & zero=$$!; \
	$(SIGNOFF) run signoff/gain_code.toml > build/testmode/gain.txt 2>&1 & gain=$$!; \
	status=0; wait $$zero || status=1; wait $$gain || status=1; \
	cat build/testmode/zero.txt build/testmode/gain.txt; test $$status = 0
	$(PYTHON) -m hibmon.logic_sim --dir build/logic_sim
	@grep -H '\(word\|latch_ones\|gain_diff\)[a-z_]* = ' build/signoff/gain_code/spec/gain_code/*/command.log

# MODEL SNDR OVER A LONG RECORD
# The block simulations of model_sndr at every corner feed a record of 2^20 clocks.
sndr: gds
	$(SIGNOFF) sim $(CONFIG) model_sndr --out build/sndr
	$(PYTHON) -m hibmon.model_bench long $(foreach corner,$(CORNERS),build/sndr/spec/model_sndr/$(corner)/blocks/blocks.json) | tee build/sndr/long.txt

# DATASHEET PLOTS
plots: sndr
	$(SIGNOFF) sim $(CONFIG) ota_ac --corner $(WORST) --out build/plots/ota_ac
	$(SIGNOFF) sim $(CONFIG) int1_loop --corner $(WORST) --out build/plots/int1_loop
	PYTHONPATH=. $(PYTHON) scripts/plots.py --worst $(WORST) \
		--blocks $(foreach corner,$(CORNERS),build/sndr/spec/model_sndr/$(corner)/blocks/blocks.json) \
		--open-loop build/plots/ota_ac/spec/ota_ac/$(WORST)/ota_open_loop.txt \
		--loop build/plots/int1_loop/spec/int1_loop/$(WORST)/loop_p2_mid.txt | tee build/plots/plots.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds rtl
	$(SIGNOFF) run signoff/ota.toml
	$(SIGNOFF) run signoff/sc_int1.toml
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CASES)

test: pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending
