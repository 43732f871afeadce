SIGNOFF ?= signoff
CORNER ?= tt
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test pytest signoff pending modulator bench overload clean

all: modulator

# Main job: the channel at one corner, printing mean code and power
modulator:
	$(SIGNOFF) sim signoff/dsm.toml modulator --corner $(CORNER) -j 1

# One bench at one corner while designing (make bench BENCH=ota1_loop CORNER=ss_cold)
bench:
	$(SIGNOFF) sim signoff/dsm.toml $(BENCH) --corner $(CORNER) -j 1

# Records too long for CI
overload:
	$(SIGNOFF) sim signoff/dsm.toml overload --corner $(CORNER) -j 1

# The open items are printed whatever the verdict, and a failed sign-off still fails the target.
test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build
