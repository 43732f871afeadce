SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CORNER ?= tt
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test pytest signoff pending modulator bench layout rtl dwa_sim dwa_flow dc_inputs overload overload_reference crossings ota_mismatch clean

all: modulator

# Main job: the channel at one corner with the DWA in the loop and the model beside it, printing
# mean code error, power and the model's gap (61 to 66 CPU minutes a corner on one thread, in a whole run)
modulator: layout rtl
	$(SIGNOFF) sim signoff/dsm.toml modulator --corner $(CORNER) -j 1

# One bench at one corner while designing (make bench BENCH=ota1_loop CORNER=ss_cold)
bench: layout rtl
	$(SIGNOFF) sim signoff/dsm.toml $(BENCH) --corner $(CORNER) -j 1

# DWA logic: self-checking bench and reset test in Icarus, and the stock OpenROAD flow
dwa_sim:
	SIGNOFF_DIR=build/dwa_sim bash scripts/dwa_sim.sh

dwa_flow:
	bash scripts/dwa_flow.sh

# RECORDS OUTSIDE CI
# Each writes its reports under build/records, and the Records note in doc/ keeps the figures.
CROSSINGS := ff_low_hot,ss_high_cold,ff_low_cold,ss_low_cold_bcs,ff_high_hot_wcs

dc_inputs: layout rtl
	$(SIGNOFF) sim signoff/dsm.toml modulator --corner tt --at vin=-0.3,0.05,0.3 -j 3 --out build/records/dc_inputs

overload: layout rtl
	$(SIGNOFF) sim signoff/dsm.toml overload --corner $(CORNER) -j 1 --out build/records/overload_$(CORNER)

# The path gains are fitted on the reference alone, because a clipped integrator is no linear loop.
overload_reference: layout rtl
	$(SIGNOFF) sim signoff/dsm.toml overload --corner $(CORNER) --at overload_v=0 -j 1 --out build/records/overload_reference_$(CORNER)
	python3 scripts/path_gains.py build/records/overload_reference_$(CORNER)/spec/overload/$(CORNER)_overload_v_0.0/states.txt

crossings: layout rtl
	$(SIGNOFF) sim signoff/records/crossings.toml quantizer comparator_offset --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/records/crossings_quantizer
	$(SIGNOFF) sim signoff/records/crossings.toml modulator --corner ff_low_hot,ss_high_cold -j 2 --out build/records/crossings_modulator

# The amplifier rows carry no samples, so the per-sample figures are read from each run's log.
ota_mismatch: layout rtl
	$(SIGNOFF) sim signoff/dsm.toml ota1_loop ota2_loop --corner ss_cold,ff_hot --samples 30 -j $(JOBS) --out build/records/ota_mismatch

# The DWA compiled for ngspice's d_cosim, which the channel deck loads through $ROOT
rtl: build/dwa_cosim.vvp

build/dwa_cosim.vvp: rtl/dwa_cosim.sv rtl/dwa.sv
	@mkdir -p build
	iverilog -g2012 -o $@ -s dwa_cosim rtl/dwa_cosim.sv rtl/dwa.sv

# Drawn leaves of the quantizer, into build/gds
layout:
	$(PYTHON_EXE) layout/flash.py

# The open items are printed whatever the verdict, and a failed sign-off still fails the target.
test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	python3 -m pytest -q tests

# The drawn leaves' configurations and the crossing rows run beside the modulator's at low priority, so they take the
# cores that its long channel runs leave idle near the end. Three jobs let the crossings' three quantizer runs go
# together; with two, the third started only at minute 102 and ended the run at minute 128, and with three they ended
# at minute 83 of 91 (Records, sections Clean-clone sign-off run of commits 80713d2 and 8eb8cb5). Each log is printed
# once all have ended.
LEAF_CONFIGS := $(filter-out signoff/dsm.toml,$(CONFIGS))

signoff: layout rtl
	@mkdir -p build/logs; status=0; \
	for config in $(LEAF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( nice -n 10 $(SIGNOFF) run $$config -j 3 > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	$(SIGNOFF) run signoff/dsm.toml -j $(JOBS) || status=1; \
	wait; \
	for config in $(LEAF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "$$config: sign-off did not pass"; status=1; }; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build
