# hazeldcasar
#   make adc          the main job: the eight static inputs converted at tt_27c_1v20 (transistors and the
#                     d_cosim logic), after the production trim; codes, energy and power printed
#   make test         what CI runs: unit tests of the project's measurements, the logic tests, and
#                     `signoff run` whole on each configuration in signoff/
#   make setup        installs what the project uses and is missing (apt: make patch g++; pip: pytest)
#   make cosim        the conversion logic as a d_cosim library: build/cosim/sar_ctrl_cosim.so
#   make test-logic   the Icarus benches of the conversion logic (self-checking bench, reset test), and
#                     the synthesised enables checked to be flop outputs
#   make trim-30      the trim search on 30 fixed-seed samples at each corner, recorded in build/records
#   make weight-seeds the weight bench (benches/comparator.sp) on the eight seeds at tt_27c_1v20 and
#                     ss_0c_1v14, recorded
#   make trim-held    held-code runs: an offset imposed near each end of the range, trimmed at 1.2 V,
#                     measured at 1.14 V and 1.26 V (nominal part, 27 C), recorded
#   make comp-noise   the comparator's .noise estimate at tt_27c_1v20 and ff_105c_1v26, recorded
#   make flow         rtl/sar_ctrl.sv through the kit's stock OpenROAD flow, figures in build/flow
#   make model-records the model's DNL and INL (ramp, 32 conversions a code) and SNDR over the input
#                     frequency, with the parameters of MODEL_CORNER (default ff_105c_1v26), recorded
#   make comp-noise-tran  the same noise by decision statistics in transient (about 15 min a corner),
#                     and the known-answer run with every noise source doubled, recorded
#   make energy-trim-check  adc at tt_27c_1v20 twice: with its held code (the code-0 energy plus the trim
#                     charge deck) and with the trim forced to TRIM_FORCE, inputs shifted by TRIM_SHIFT_MV
#                     so the codes stay; both energies and their difference, recorded
#   make datasheet-plots the datasheet's curves in doc/ from the runs named by CHARGES VALUES SPECTRUM
#                     LINEARITY (defaults: the last signoff run and make model-records)
#   make clean

ROOT     := $(CURDIR)
COSIM    := build/cosim
LOGIC    := build/logic
RTL      := rtl/sar_ctrl.sv
COSIM_SV := rtl/sar_ctrl_cosim.sv

AFE_TB   := tests/logic/sar_afe_ideal.sv

.PHONY: setup adc test test-unit cosim test-logic synth-enables clean trim-30 weight-seeds trim-held comp-noise \
        model-records comp-noise-tran energy-trim-check

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# ---- set-up ----------------------------------------------------------------------------------------
# Debian packages only where a command is missing; pytest and numpy from PyPI (the project imports them). ngspice,
# Verilator, Icarus, signoff and the kit stand on the machine and are checked, never installed here.
setup:
	@missing=""; for c in patch g++; do command -v $$c >/dev/null 2>&1 || missing="$$missing $$c"; done; \
	if [ -n "$$missing" ]; then apt-get update -qq && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; fi
	@python3 -c 'import pytest' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check pytest
	@python3 -c 'import numpy' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check numpy
	@for t in ngspice verilator iverilog yosys signoff; do command -v $$t >/dev/null 2>&1 || \
	    { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "the kit ihp-sg13g2 is missing under PDK_ROOT" >&2; exit 1; }

# ---- the main job ------------------------------------------------------------------------------------
adc: setup cosim layout
	signoff sim signoff/hazeldcasar.toml adc --corner tt_27c_1v20

# ---- tests ---------------------------------------------------------------------------------------------
test-unit: setup
	python3 -m pytest -q tests

# signoff exits 0 on SIGNOFF PASS and on SIGNOFF OPEN (every failure listed in signoff/pending).
test: setup cosim test-unit test-logic layout-rules
	signoff lock
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	for c in $(CONFIGS); do signoff run $$c || exit 1; done

# ---- d_cosim library ---------------------------------------------------------------------------
# ngspice's vlnggen script runs Verilator and links the shared library in the current folder,
# named after the first source that ends in .v (else ".so"): the wrapper is linked in as
# sar_ctrl_cosim.v (Verilator reads every source as SystemVerilog).
# The build stops unless Verilator declared the ports in the order that spice/sar_ctrl_cosim.spice
# assumes (one input vector, three output words; see rtl/sar_ctrl_cosim.sv).
cosim: $(COSIM)/sar_ctrl_cosim.so

$(COSIM)/sar_ctrl_cosim.so: $(COSIM_SV) $(RTL)
	rm -rf $(COSIM)/sar_ctrl_cosim_obj_dir $@
	mkdir -p $(COSIM)
	ln -sf $(ROOT)/$(COSIM_SV) $(COSIM)/sar_ctrl_cosim.v
	cd $(COSIM) && ngspice vlnggen -- -Wall --top-module sar_ctrl_cosim \
	    sar_ctrl_cosim.v $(ROOT)/$(RTL)
	printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(8,in_vec,2,0)' \
	    > $(COSIM)/ports.expected
	printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(,out_a,26,0)' \
	    'VL_DATA(,out_b,23,0)' 'VL_DATA(,out_c,18,0)' >> $(COSIM)/ports.expected
	cat $(COSIM)/sar_ctrl_cosim_obj_dir/inputs.h $(COSIM)/sar_ctrl_cosim_obj_dir/outputs.h \
	    | diff $(COSIM)/ports.expected -
	test -f $@

# ---- Icarus benches ------------------------------------------------------------------------------
# benches/logic.py builds and runs the self-checking bench and the reset test around the front end
# it names, and prints failures and x_outputs (the logic bench of signoff/hazeldcasar.toml).
# synth-enables: Yosys must map every S/H driver enable straight to a flop output.
test-logic: synth-enables
	mkdir -p $(LOGIC)
	python3 benches/logic.py > $(LOGIC)/figures.txt; rc=$$?; cat $(LOGIC)/figures.txt; test $$rc -eq 0
	grep -qx 'failures = 0' $(LOGIC)/figures.txt
	grep -qx 'x_outputs = 0' $(LOGIC)/figures.txt
	iverilog -g2012 -Wall -o $(LOGIC)/tb_afe_model tests/logic/tb_afe_model.sv rtl/sar_afe_model.sv $(AFE_TB) $(RTL)
	vvp -n $(LOGIC)/tb_afe_model +afe_params=tests/cases/afe_ideal.par > $(LOGIC)/tb_afe_model.log; rc=$$?; \
	    tail -n 3 $(LOGIC)/tb_afe_model.log; test $$rc -eq 0
	grep -qx 'failures = 0' $(LOGIC)/tb_afe_model.log
	@# a parameter file that is missing, garbled, repeats, lacks or adds a name must stop the model
	@for f in none afe_garbled afe_twice afe_missing afe_unknown; do \
	    if vvp -n $(LOGIC)/tb_afe_model +afe_params=tests/cases/$$f.par > $(LOGIC)/afe_$$f.log 2>&1; then \
	        echo "the model ran with tests/cases/$$f.par" >&2; exit 1; fi; \
	    grep -q 'sar_afe_model:' $(LOGIC)/afe_$$f.log || { echo "no model error for $$f" >&2; exit 1; }; done

synth-enables:
	mkdir -p $(LOGIC)
	yosys -q -l $(LOGIC)/synth_enables.log -p 'read_slang $(RTL) --top sar_ctrl; script tests/logic/enables_from_flops.ys'

# ---- comparator records ------------------------------------------------------------------------------
# Two ngspice processes at a time (-j 2). Each run's log, table and values go to build/records.
RECORDS := build/records
CORNERS := tt_27c_1v20 ss_0c_1v14 ff_105c_1v26

trim-30: setup
	mkdir -p $(RECORDS)
	for c in $(CORNERS); do \
	    signoff sim signoff/hazeldcasar.toml trim --corner $$c --samples 30 -j 2 \
	        --out build/trim30_$$c > $(RECORDS)/trim30_$$c.log 2>&1 || exit 1; \
	    cp build/trim30_$$c/spec/values.csv $(RECORDS)/trim30_$$c.csv || exit 1; done

WEIGHT_CORNERS := tt_27c_1v20 ss_0c_1v14

weight-seeds: setup
	mkdir -p $(RECORDS)
	for c in $(WEIGHT_CORNERS); do \
	    signoff sim benches/comp.toml comparator --corner $$c --samples 8 -j 2 \
	        --out build/weight_$$c > $(RECORDS)/weight_$$c.log 2>&1 || exit 1; \
	    cp build/weight_$$c/spec/values.csv $(RECORDS)/weight_$$c.csv || exit 1; done

# vmo = +-0.6 V on the Main bottoms (8 of 256 units) imposes about -+16.8 mV on the part, near each
# end of the +-18 mV range
trim-held: setup
	mkdir -p $(RECORDS)
	for v in 1.14 1.26; do for m in 0.6 -0.6; do \
	    signoff sim signoff/hazeldcasar.toml trim --corner tt_27c_1v20 --samples 0 -j 1 \
	        --at vdd=$$v --at vmo=$$m --out build/held_$${v}_$$m \
	        > $(RECORDS)/held_$${v}_$$m.log 2>&1 || exit 1; done; done

comp-noise: setup
	mkdir -p $(RECORDS)
	signoff sim benches/comp.toml comp_noise --corner tt_27c_1v20,ff_105c_1v26 -j 2 \
	    --out build/noise > $(RECORDS)/noise.log 2>&1

# The two runs must give the same codes, and the forced run's e_ref_pj must match the held run's
# e_ref_worst_trim_pj within 2 fJ. signoff sim exits non-zero on any missed row (the stretch rows among
# them), so the figures in the two logs decide.
TRIM_FORCE    ?= 31
TRIM_SHIFT_MV ?= 0
energy-trim-check: setup cosim layout
	mkdir -p $(RECORDS)
	signoff sim signoff/hazeldcasar.toml adc --corner tt_27c_1v20 --out build/etrim_held \
	    > $(RECORDS)/etrim_held.log 2>&1 & \
	signoff sim signoff/hazeldcasar.toml adc --corner tt_27c_1v20 --at trim_force=$(TRIM_FORCE) \
	    --at shift_mv=$(TRIM_SHIFT_MV) --out build/etrim_forced > $(RECORDS)/etrim_forced.log 2>&1; \
	wait $$!; true
	@for r in held forced; do printf '%s: ' $$r; grep -o ' code_[1-8]=[0-9]*' $(RECORDS)/etrim_$$r.log | \
	    tr '\n' ' '; echo; done | tee $(RECORDS)/etrim_codes.txt
	@h=$$(grep -o ' code_[1-8]=[0-9]*' $(RECORDS)/etrim_held.log | tr '\n' ' '); \
	f=$$(grep -o ' code_[1-8]=[0-9]*' $(RECORDS)/etrim_forced.log | tr '\n' ' '); \
	test -n "$$h" && test "$$h" = "$$f" || { echo "the forced run's codes differ: shift the inputs" >&2; exit 1; }
	@w=$$(grep -o 'e_ref_worst_trim_pj=[-0-9.e]*' $(RECORDS)/etrim_held.log | cut -d= -f2); \
	f=$$(grep -o ' e_ref_pj=[-0-9.e]*' $(RECORDS)/etrim_forced.log | cut -d= -f2); \
	test -n "$$w" && test -n "$$f" || { echo "a figure is missing" >&2; exit 1; }; \
	awk -v w=$$w -v f=$$f 'BEGIN { d = (f - w) * 1000; \
	    printf "held e_ref_worst_trim_pj %s, forced e_ref_pj %s, difference %.2f fJ\n", w, f, d; \
	    exit (d > 2 || d < -2) }' | tee $(RECORDS)/etrim_diff.txt

MODEL_CORNER ?= ff_105c_1v26
model-records: setup layout
	mkdir -p $(RECORDS)
	signoff sim signoff/hazeldcasar.toml model --corner $(MODEL_CORNER) --out build/model_$(MODEL_CORNER) \
	    > $(RECORDS)/model_$(MODEL_CORNER).log 2>&1 || exit 1
	python3 model/records.py build/model_$(MODEL_CORNER)/spec/model/$(MODEL_CORNER)/afe.par \
	    build/model_records_$(MODEL_CORNER) > $(RECORDS)/model_records_$(MODEL_CORNER).log 2>&1; rc=$$?; \
	    for f in linearity sndr_freq; do cp build/model_records_$(MODEL_CORNER)/$$f.txt \
	        $(RECORDS)/model_$(MODEL_CORNER)_$$f.txt 2>/dev/null; done; cat $(RECORDS)/model_records_$(MODEL_CORNER).log; test $$rc -eq 0

comp-noise-tran: setup
	mkdir -p $(RECORDS)
	signoff sim benches/comp.toml comp_noise_tran --corner tt_27c_1v20,ff_105c_1v26 -j 2 \
	    --out build/noise_tran > $(RECORDS)/noise_tran.log 2>&1
	signoff sim benches/comp.toml comp_noise_tran --corner tt_27c_1v20 --at nsc=2 \
	    --out build/noise_tran2 > $(RECORDS)/noise_tran_doubled.log 2>&1

CHARGES   ?= build/signoff/hazeldcasar/spec/adc/tt_27c_1v20/charges.txt
VALUES    ?= build/signoff/hazeldcasar/spec/values.csv
SPECTRUM  ?= build/signoff/hazeldcasar/spec/model/$(MODEL_CORNER)/spectrum.txt
LINEARITY ?= build/model_records_$(MODEL_CORNER)/linearity.txt

.PHONY: datasheet-plots
datasheet-plots:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 doc/plots.py --charges $(CHARGES) --values $(VALUES) --spectrum $(SPECTRUM) \
	    --linearity $(LINEARITY) --corner $(MODEL_CORNER)

clean:
	rm -rf $(COSIM) $(LOGIC) build/flow

# ---- the drawn array -------------------------------------------------------------------------------
# layout/sar_cdac.py runs in the Python that has the klayout module ($PYTHON_EXE) and writes the GDS.
.PHONY: layout layout-rules layout-png
PYTHON_EXE ?= python3

layout: build/layout/sar_cdac.gds

build/layout/sar_cdac.gds: layout/sar_cdac.py
	$(PYTHON_EXE) layout/sar_cdac.py $@

# LU.b and the wide-metal spacing rules measured by the project's own script on the drawn array
layout-rules: build/layout/sar_cdac.gds
	$(PYTHON_EXE) layout/rules.py build/layout/sar_cdac.gds

# the picture in doc/, from the drawn array
layout-png: build/layout/sar_cdac.gds
	$(PYTHON_EXE) layout/png.py build/layout/sar_cdac.gds doc/sar_cdac_layout.png

# ---- the logic through the stock OpenROAD flow ---------------------------------------------------------
.PHONY: flow

flow:
	sh flow/run.sh
