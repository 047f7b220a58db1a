# KEITRIMMIXER
CONFIG := signoff/keitrimmixer.toml
CORNER ?= tt
SAMPLE ?= 1
PYTHON ?= python3

.PHONY: setup typical trim floor selfmix convergence tonesoff samples crossings test check clean \
  model drain-term model-cases model-codes transistor-codes model-samples model-blocker model-yield model-fault quad-alone datasheet datasheet-check quadphase \
  logic flow cosim cosim-vvp

include sizing/Makefile.inc

# SET-UP
setup: build/.setup

# ktm runs from the project's root as python3 -m ktm.NAME, so only its imports are installed
build/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy gdstk matplotlib
	mkdir -p build && touch $@

# The benches run ktm_core from its reduced extraction
EXTRACTED := build/extracted/ktm_core_reduced.spice
$(EXTRACTED): layout/ktm_core.py layout/reduce.py $(wildcard blocks/*.spice)
	$(MAKE) extracted

# ktm_bias runs from Magic's netlist of its layout with the fingers merged and the dummies dropped
BIAS_EXTRACTED := build/extracted/ktm_bias_reduced.spice
$(BIAS_EXTRACTED): layout/ktm_bias.py layout/ktm_core.py layout/reduce.py blocks/ktm_bias.spice signoff/ktm_bias.toml
	$(MAKE) extracted-bias

# CORE: the ktm_core netlist of the standalone trim runs (CORE= for the schematic's blocks/ktm_core.spice)
CORE ?= $(EXTRACTED)
CORE_FLAG = $(if $(CORE),--core $(CORE))

# MAIN JOB: gain, IIP2 and IIP3 at tt, on the drawn core
typical: setup $(EXTRACTED) $(BIAS_EXTRACTED)
	signoff sim $(CONFIG) gain --corner tt --out build/typical/gain
	signoff sim $(CONFIG) twotone --corner tt --out build/typical/twotone

# TRIM FIT AT ONE CORNER AND MISMATCH SAMPLE
trim: setup $(EXTRACTED)
	$(PYTHON) -m ktm.trim --deck benches/twotone.sp --corner $(CORNER) --sample $(SAMPLE) $(CORE_FLAG)

# RECORDED DESIGN RUNS, OUTSIDE CI
# floor: no mismatch and no C_k, so the trimmed and out-of-phase figures are the bench's own floor
floor: setup $(EXTRACTED)
	$(PYTHON) -m ktm.trim --deck benches/twotone.sp --corner tt --nominal --set ck=0 $(CORE_FLAG)

# selfmix: no mismatch with C_k, so the fit shows the LO-leakage term alone; CROSSED=1 crosses C_k
CROSSED ?= 0
selfmix: setup $(EXTRACTED)
	$(PYTHON) -m ktm.trim --deck benches/twotone.sp --corner $(CORNER) --nominal --set ckx=$(CROSSED) \
	  --out build/trim/$(CORNER)_nominal_ck$(CROSSED) $(CORE_FLAG)

# tonesoff: the two-tone bench with its tones off at codes -16, 0 and +15 at tt, slow and fast, drawn core, so
# that the window reads the IF's settling tail alone, into doc/records/tonesoff_CORNER.csv
tonesoff: setup $(EXTRACTED)
	for corner in tt slow fast; do \
	  $(PYTHON) -m ktm.settling --corner $$corner --core $(EXTRACTED) --jobs 3 \
	    --out doc/records/tonesoff_$$corner.csv --run "$(RUN)" || exit 1; \
	done

# quadphase: the quad alone with the LO-frequency current at CS swept over its phase, at tt
quadphase: setup $(EXTRACTED) $(BIAS_EXTRACTED)
	signoff sim $(CONFIG) quad_leak --corner tt --samples 0 --at phl=0,30,60,90,120,150,180,210,240,270,300,330 \
	  -j $(JOBS) --out build/quadphase

# convergence: base, half step with reltol 1e-5, and a second window, at one sample and code
CODE ?= 0
convergence: setup $(EXTRACTED)
	$(PYTHON) -m ktm.converge --deck benches/twotone.sp --corner $(CORNER) --sample $(SAMPLE) --code $(CODE) \
	  $(CORE_FLAG)

# samples: the trim of samples 1 to SAMPLES at one corner on the drawn core, JOBS side by side, tabled in
# doc/samples_CORNER.md (CROSSED=1 crosses C_k, into doc/samples_CORNER_crossed.md)
SAMPLES ?= 20
JOBS ?= $(shell nproc)
samples: setup $(EXTRACTED)
	$(PYTHON) -m ktm.samples --deck benches/twotone.sp --corner $(CORNER) --samples $(SAMPLES) --jobs $(JOBS) \
	  $(CORE_FLAG) $(if $(filter 1,$(CROSSED)),--set ckx=1 --out doc/samples_$(CORNER)_crossed.md \
	  --work build/samples/$(CORNER)_crossed)

# crossings: gain, twotone and the mismatch-free trim at each crossing of benches/crossings.toml, and the
# slow trim with C_k crossed, the trims on the drawn core
crossings: setup $(EXTRACTED)
	$(PYTHON) -m ktm.crossings --deck benches/twotone.sp --config benches/crossings.toml --jobs $(JOBS) $(CORE_FLAG)

# VERILOG-A MODEL, RECORDED OUTSIDE CI
# model: the fit, its gain check and the null and residual beside the transistors' at the three corners, drawn core, into
# doc/records/model_fit_*.csv, then the model's IM2 phasors, nulls and residuals against the transistor records of
# make transistor-codes (and at tt the -40 and -20 dBm records), into doc/records/model_compare_*.csv
RUN ?= at commit $(shell git rev-parse --short HEAD 2>/dev/null)$(if $(shell git status --porcelain 2>/dev/null), with uncommitted changes)
DRAIN_TERMS := doc/records/drain_term_tt.csv doc/records/drain_term_slow.csv doc/records/drain_term_fast.csv
model: setup $(EXTRACTED) $(DRAIN_TERMS)
	for corner in tt slow fast; do \
	  $(PYTHON) -m ktm.model --corner $$corner --nominal --core $(EXTRACTED) \
	    --drain-term doc/records/drain_term_$$corner.csv \
	    --record doc/records/model_fit_$$corner.csv --run "$(RUN)" || exit 1; \
	done
	for corner in tt slow fast; do \
	  $(PYTHON) -m ktm.modelcompare --corner $$corner --core $(EXTRACTED) --jobs $(JOBS) \
	    --drain-term doc/records/drain_term_$$corner.csv \
	    --record doc/records/model_compare_$$corner.csv --run "$(RUN)" || exit 1; \
	done

# drain-term: the quad's fitted drain term on the quad-alone tone runs at two tone levels, at the three corners,
# drawn core, into doc/records/drain_term_*.csv; make model fits a missing record and keeps a committed one
drain-term: setup $(EXTRACTED)
	for corner in tt slow fast; do \
	  $(PYTHON) -m ktm.drainterm --corner $$corner --core $(EXTRACTED) --jobs $(QUAD_JOBS) \
	    --record doc/records/drain_term_$$corner.csv --run "$(RUN)" || exit 1; \
	done

doc/records/drain_term_%.csv:
	$(MAKE) setup $(EXTRACTED)
	$(PYTHON) -m ktm.drainterm --corner $* --core $(EXTRACTED) --jobs $(QUAD_JOBS) --record $@ --run "$(RUN)"

# model-cases: the tt model netlists, without mismatch and of sample 7, that tests/test_model_operating_point.py runs
MODEL_CASES := tests/cases/model_tt_nominal.spice tests/cases/model_tt_sample7.spice
model-cases: setup $(EXTRACTED) doc/records/drain_term_tt.csv
	$(PYTHON) -m ktm.model --corner tt --nominal --gain-only --core $(EXTRACTED) \
	  --drain-term doc/records/drain_term_tt.csv --out build/model/cases_nominal
	$(PYTHON) -m ktm.model --corner tt --sample 7 --gain-only --core $(EXTRACTED) \
	  --drain-term doc/records/drain_term_tt.csv --out build/model/cases_sample7
	(echo "* Generated by make model-cases (python3 -m ktm.model --corner tt --nominal, drawn core, drain term of" \
	  "doc/records/drain_term_tt.csv) $(RUN)"; cat build/model/cases_nominal/model.spice) > tests/cases/model_tt_nominal.spice
	(echo "* Generated by make model-cases (python3 -m ktm.model --corner tt --sample 7, drawn core, drain term of" \
	  "doc/records/drain_term_tt.csv) $(RUN)"; cat build/model/cases_sample7/model.spice) > tests/cases/model_tt_sample7.spice

# model-codes: the model's IIP2 at all 64 codes at tt and slow, drawn core, no mismatch
model-codes: setup $(EXTRACTED)
	for corner in tt slow; do \
	  $(PYTHON) -m ktm.modelrecords codes --corner $$corner --core $(EXTRACTED) --jobs $(JOBS) \
	    --out doc/records/model_codes_$$corner.csv --run "$(RUN)" || exit 1; \
	done

# transistor-codes: transistor two-tone runs at codes -32, -16, 0, +15 and +31 at tt, slow and fast, drawn core, no mismatch
transistor-codes: setup $(EXTRACTED)
	for corner in tt slow fast; do \
	  $(PYTHON) -m ktm.coderuns --corner $$corner --core $(EXTRACTED) --jobs $(JOBS) \
	    --out doc/records/transistor_codes_$$corner.csv --run "$(RUN)" || exit 1; \
	done

# model-samples: the model's trim of the samples of make samples, on the drawn core as those runs are
model-samples: setup $(EXTRACTED)
	$(PYTHON) -m ktm.modelrecords samples --corner tt --samples 20 --core $(EXTRACTED) --jobs $(JOBS) \
	  --out doc/records/model_samples_tt.csv --run "$(RUN)"
	$(PYTHON) -m ktm.modelrecords samples --corner slow --samples 10 --core $(EXTRACTED) --jobs $(JOBS) \
	  --out doc/records/model_samples_slow.csv --run "$(RUN)"

# model-blocker: IIP2 and IIP3 against tone power at the trimmed code, tt, drawn core
model-blocker: setup $(EXTRACTED)
	$(PYTHON) -m ktm.modelrecords blocker --corner tt --core $(EXTRACTED) --jobs $(JOBS) \
	  --out doc/records/model_blocker_tt.csv --run "$(RUN)"

# model-yield: the model's trim of samples 1 to 200 at tt and 1 to 100 at slow, drawn core, with the transistor
# trims of the three worst samples at each corner beside it
model-yield: setup $(EXTRACTED)
	$(PYTHON) -m ktm.modelrecords yield --corner tt --samples 200 --core $(EXTRACTED) --jobs $(JOBS) \
	  --out doc/records/model_yield_tt.csv --run "$(RUN)"
	$(PYTHON) -m ktm.modelrecords yield --corner slow --samples 100 --core $(EXTRACTED) --jobs $(JOBS) \
	  --out doc/records/model_yield_slow.csv --run "$(RUN)"

# model-fault: the model fitted on a copy with the planted GB-diode fault, to show what it moves
model-fault: setup $(EXTRACTED)
	rm -rf build/model_fault && mkdir -p build/model_fault/build
	git ls-files | tar -cf - -T - | tar -xf - -C build/model_fault
	cp -r build/extracted build/model_fault/build/
	cd build/model_fault && patch -p1 < tests/faults/gb_diode_fingers.patch && \
	  $(PYTHON) -m ktm.model --corner tt --nominal --core $(EXTRACTED) \
	    --record $(CURDIR)/doc/records/model_fault_tt.csv --run "$(RUN), gb_diode_fingers.patch applied"

# quad-alone: ktm_quad alone on the trim load, the transistor quad against the model quad of the same fit with its
# drain term, with the tones-off floor, at the three corners, drawn core, into doc/records/quad_alone_CORNER.csv
QUAD_JOBS ?= 2
quad-alone: setup $(EXTRACTED) $(DRAIN_TERMS)
	for corner in tt slow fast; do \
	  $(PYTHON) -m ktm.quadalone --compare --floor --corner $$corner --core $(EXTRACTED) --jobs $(QUAD_JOBS) \
	    --drain-term doc/records/drain_term_$$corner.csv \
	    --record doc/records/quad_alone_$$corner.csv --run "$(RUN)" || exit 1; \
	done

# TRIM REGISTER
# logic: the self-checking testbench and the reset test in Icarus, on the RTL and on yosys' gates
logic: setup
	$(PYTHON) -m ktm.logic

# flow: the stock OpenROAD flow on the register, then its slack at slow and fast (NUM_CORES, default 2)
flow: setup
	$(PYTHON) -m ktm.flow

# cosim: the register in Icarus loads a code into the mixer through d_cosim, at CORNER on the drawn core
COSIM_VVP := build/cosim/ktm_trim_reg.vvp
cosim-vvp: $(COSIM_VVP)
$(COSIM_VVP): rtl/ktm_trim_reg.sv benches/logic/ktm_trim_reg_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s ktm_trim_reg_cosim -o $@ $^

cosim: setup $(EXTRACTED) $(BIAS_EXTRACTED) $(COSIM_VVP)
	signoff sim $(CONFIG) cosim --corner $(CORNER) --samples 0 --out build/cosim_$(CORNER)

# TESTS
test: setup gmid
	$(PYTHON) -m pytest -q -rs tests

# DATASHEET
# datasheet-check rebuilds doc/datasheet.md aside and compares it with the committed file
datasheet: setup
	$(PYTHON) -m ktm.datasheet

datasheet-check: setup
	$(PYTHON) -m ktm.datasheet --check

# SIGN-OFF
check: setup $(EXTRACTED) $(BIAS_EXTRACTED) $(COSIM_VVP)
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# LAYOUT OF KTM_CORE
# The schematic copies drop the estimated wire loads (CW*), which the drawn wires replace.
.PHONY: layout layout-png extracted
layout: setup
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/ktm_core.py --out build/gds/ktm_core.gds
	mkdir -p build/layout/schematic
	for block in ktm_core ktm_gm ktm_quad ktm_load; do \
	  sed '/^CW/d' blocks/$$block.spice > build/layout/schematic/$$block.spice || exit 1; \
	done

# extracted: Magic's flat netlist, then fingers merged and small couplings lumped for the benches
extracted: layout $(BIAS_EXTRACTED)
	signoff extract signoff/ktm_core.toml
	$(PYTHON) layout/reduce.py build/extracted/ktm_core.spice build/extracted/ktm_core_reduced.spice

layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py \
	  -rd gds=build/gds/ktm_core.gds -rd png=doc/layout.png

# LAYOUT OF KTM_BIAS
.PHONY: layout-bias layout-bias-png extracted-bias
layout-bias: setup
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/ktm_bias.py --out build/gds/ktm_bias.gds

extracted-bias: layout-bias
	signoff extract signoff/ktm_bias.toml
	$(PYTHON) layout/reduce.py build/extracted/ktm_bias.spice $(BIAS_EXTRACTED)

layout-bias-png: layout-bias
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py \
	  -rd gds=build/gds/ktm_bias.gds -rd png=doc/bias_layout.png
