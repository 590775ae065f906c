# ----------------------------------------------------------------------------
# Makefile
# Fresh-machine entry points: sample and test
# ----------------------------------------------------------------------------
BUILD      ?= build/tree
JOBS       ?= $(shell nproc)
RUN        ?= runs/sample.toml
RUNNAME    := $(basename $(notdir $(RUN)))
SIGNOFFS   ?= signoff/sample_hd.toml signoff/sample_hdll.toml signoff/sample_hd_extracted.toml
EXTRACT    ?= signoff/sample_hd_extracted.toml
EXTRACTED  ?= sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1
SAMPLE     ?= sample

export CCACHE_DIR     ?= $(CURDIR)/build/ccache
export CCACHE_BASEDIR := $(CURDIR)

.PHONY: all build extracted sample unit checks signoff test clean

all: build

# Configure once, then build every target
build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

# Magic-extracted hd netlists, written by sign-off into build/extracted
extracted:
	signoff extract $(EXTRACT) $(EXTRACTED)

# Characterise the CI sample
sample: build extracted
	$(BUILD)/tavlo run $(RUN)

# Unit tests under ctest
unit: build
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

# The project's own checks on the sample, with the paths check's error histogram
checks: $(SAMPLE)
	@status=0; \
	$(BUILD)/tavlo check mapping $(RUN) || status=1; \
	$(BUILD)/tavlo check paths $(RUN) || status=1; \
	$(BUILD)/tavlo check margins $(RUN) || status=1; \
	$(BUILD)/tavlo check levels $(RUN) || status=1; \
	$(BUILD)/tavlo check chain $(RUN) || status=1; \
	$(BUILD)/tavlo check capacitance $(RUN) || status=1; \
	$(BUILD)/tavlo check energy $(RUN) || status=1; \
	$(BUILD)/tavlo check models $(RUN) || status=1; \
	$(BUILD)/tavlo check power $(RUN) || status=1; \
	$(BUILD)/tavlo check step $(RUN) || status=1; \
	$(BUILD)/tavlo check remcirc $(RUN) || status=1; \
	$(BUILD)/tavlo check cycle $(RUN) || status=1; \
	$(BUILD)/tavlo check replay $(RUN) || status=1; \
	mkdir -p build/$(RUNNAME)/plots; \
	scripts/error_histogram.py build/$(RUNNAME)/checks/paths.csv --bound 10 \
	  --out build/$(RUNNAME)/plots/paths.png || status=1; \
	scripts/energy_supply.py build/$(RUNNAME) --out build/$(RUNNAME)/plots/energy_supply.png || status=1; \
	exit $$status

# Sign-off of every sample configuration. Only a last line that begins SIGNOFF PASS is signed off.
signoff: $(SAMPLE)
	@status=0; for config in $(SIGNOFFS); do \
	  log=build/$$(basename $$config .toml).signoff.txt; \
	  echo "== signoff run $$config"; \
	  signoff run $$config > $$log 2>&1; code=$$?; \
	  cat $$log; \
	  case "$$(tail -n 1 $$log)" in "SIGNOFF PASS"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; exit $$status

# Every step runs even when an earlier one fails, and any failure fails the whole. The sample is
# characterised once, so its report is that of the run that simulated.
test:
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory sample || status=1; \
	$(MAKE) --no-print-directory checks SAMPLE= || status=1; \
	$(MAKE) --no-print-directory signoff SAMPLE= || status=1; \
	exit $$status

clean:
	rm -rf build
