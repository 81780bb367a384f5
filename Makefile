# Prelume: benches, logic and sign-off

CONFIG  := signoff/prelume.toml
comma   := ,
CORNER  ?= tt
BENCHES := presel psrr ripple power startup startup_rest offset

.PHONY: all test unit signoff pending flow burst overload rate_switch stability plots convergence crossings eye frame burst125k $(BENCHES)

all: cosim

include mk/logic.mk
include mk/layout.mk
include mk/model.mk

# one bench at one corner
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

stability:
	signoff sim $(CONFIG) stability --corner $(CORNER) --at rate=0,1

burst overload rate_switch: cosim layout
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

# detector step with the burst's transient settings against a 2 ps step ceiling, at each locked corner
CONVERGENCE_CORNERS := tt,ss_cold,ff_hot

convergence: layout
	signoff sim mk/convergence.toml convergence --corner $(CONVERGENCE_CORNERS) \
	    --samples 0 -j 3 --out build/convergence
	python3 scripts/convergence.py $(foreach corner,$(subst $(comma), ,$(CONVERGENCE_CORNERS)),build/convergence/spec/convergence/$(corner)/run.log)

# DOUT delays against the carrier for 10110 at one level and rate (make eye CORNER=ss_cold DBM=-20 RATE=1)
DBM  ?= -42
RATE ?= 1
eye: layout
	signoff sim mk/eye.toml eye --corner $(CORNER) --at dbm=$(DBM) --at rate=$(RATE) --samples 0 -j 1 \
	    --out build/eye/$(CORNER)_$(DBM)_$(RATE)

# shortest bench of each block at the corner crossings, four runs at a time
crossings: cosim layout
	bash mk/crossings.sh

# a 12-bit frame at -40 dBm, tt, for the own address 0xA5 and for 0x21, two bits away, side by side;
# the frame_wake row of mk/frame.toml fails a run that wakes wrongly, and each log ends with the
# CPU time of its case from the shell's times
FRAME_CASES := own=165 other=33

frame: cosim layout
	@mkdir -p build/frame
	@for item in $(FRAME_CASES); do \
	    ( signoff sim mk/frame.toml frame --corner tt --at addr=$${item#*=} --samples 0 -j 1 \
	          --out build/frame/$${item%=*}; echo "exit status $$?"; times ) > build/frame/$${item%=*}.log 2>&1 & \
	done; wait
	@for item in $(FRAME_CASES); do cat build/frame/$${item%=*}.log; done
	@for item in $(FRAME_CASES); do grep -q '^exit status 0$$' build/frame/$${item%=*}.log || \
	    { echo "frame: the $${item%=*} case failed"; exit 1; }; done

# the burst at 125 kb/s, RATE = 0, tt, with the DOUT delays at that rate
burst125k: cosim layout
	signoff sim mk/burst125k.toml burst125k --corner tt --samples 0 -j 1 --out build/burst125k

# datasheet plots from the last whole sign-off run
plots:
	python3 scripts/plots.py --runs build/signoff/prelume/spec --out doc
