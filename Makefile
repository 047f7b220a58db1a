# KEITRIMMIXER
CONFIG := signoff/keitrimmixer.toml
CORNER ?= tt
SAMPLE ?= 1
PYTHON ?= python3

.PHONY: setup typical trim floor selfmix convergence samples test check clean

include sizing/Makefile.inc

# SET-UP
setup: build/.setup

# ktm runs from the project's root as python3 -m ktm.NAME, so only its imports are installed
build/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy
	mkdir -p build && touch $@

# MAIN JOB: gain, IIP2 and IIP3 at tt, from the schematic
typical: setup
	signoff sim $(CONFIG) gain --corner tt --out build/typical/gain
	signoff sim $(CONFIG) twotone --corner tt --out build/typical/twotone

# TRIM FIT AT ONE CORNER AND MISMATCH SAMPLE
trim: setup
	$(PYTHON) -m ktm.trim --deck benches/twotone.sp --corner $(CORNER) --sample $(SAMPLE)

# RECORDED DESIGN RUNS, OUTSIDE CI
# floor: no mismatch and no C_k, so the trimmed and out-of-phase figures are the bench's own floor
floor: setup
	$(PYTHON) -m ktm.trim --deck benches/twotone.sp --corner tt --nominal --set ck=0

# selfmix: no mismatch with C_k, so the fit shows the self-mixing term alone
selfmix: setup
	$(PYTHON) -m ktm.trim --deck benches/twotone.sp --corner tt --nominal --out build/trim/tt_nominal_ck

# convergence: base, half step with reltol 1e-5, and a second window, at one sample and code
CODE ?= 0
convergence: setup
	$(PYTHON) -m ktm.converge --deck benches/twotone.sp --corner $(CORNER) --sample $(SAMPLE) --code $(CODE)

# samples: the trim over mismatch samples 1 to SAMPLES at one corner, one log per sample
SAMPLES ?= 20
samples: setup
	mkdir -p build/samples
	for n in $$(seq 1 $(SAMPLES)); do \
	  $(PYTHON) -m ktm.trim --deck benches/twotone.sp --corner $(CORNER) --sample $$n \
	    > build/samples/$(CORNER)_$$n.log 2>&1 || { echo "sample $$n failed, see build/samples/$(CORNER)_$$n.log"; exit 1; }; \
	done
	grep -H "iip2_untrimmed_dbm\|^code\|iip2_trimmed_dbm" build/samples/$(CORNER)_*.log

# TESTS
test: setup gmid
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
check: setup
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
