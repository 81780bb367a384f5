# Prelume: benches, logic and sign-off

CONFIG  := signoff/prelume.toml
CORNER  ?= tt
BENCHES := presel psrr ripple power startup rate_switch offset

.PHONY: all test unit signoff pending flow burst overload stability plots convergence crossings eye $(BENCHES)

all: cosim

include mk/logic.mk
include mk/layout.mk

# one bench at one corner
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

stability:
	signoff sim $(CONFIG) stability --corner $(CORNER) --at rate=0,1

burst overload: cosim layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# every check: the measurement scripts, then the sign-off of each configuration, whose logic bench runs `make logic`
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: cosim layout
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "== signoff run $$config"; signoff run $$config; done

pending:
	@cat signoff/pending

# correlator through the stock OpenROAD flow into build/flow, with its slack, power and DRC figures
flow:
	bash flow/run.sh

# The targets below stay out of CI; their results are recorded in doc/design_notes.md.

# detector step with the burst's transient settings against a 2 ps step ceiling, tt
convergence: layout
	signoff sim mk/convergence.toml convergence --corner tt --samples 0 -j 1 --out build/convergence
	python3 scripts/convergence.py build/convergence/spec/convergence/tt/run.log

# DOUT delays against the carrier for 10110 at one level and rate (make eye CORNER=ss_cold DBM=-20 RATE=1)
DBM  ?= -42
RATE ?= 1
eye: layout
	signoff sim mk/eye.toml eye --corner $(CORNER) --at dbm=$(DBM) --at rate=$(RATE) --samples 0 -j 1 \
	    --out build/eye/$(CORNER)_$(DBM)_$(RATE)

# shortest bench of each block at the corner crossings, four runs at a time
crossings: cosim layout
	bash mk/crossings.sh

# datasheet plots from the last whole sign-off run
plots:
	python3 scripts/plots.py --runs build/signoff/prelume/spec --out doc
