# Correlator: self-checking bench in Verilator, Icarus benches and the d_cosim build

IVERILOG   ?= iverilog
VVP        ?= vvp
VERILATOR  ?= verilator
NGSPICE    ?= ngspice
LOGIC_DIR  := build/logic
COSIM_DIR  := build/cosim
LOGIC_RTL  := rtl/correlator.sv
SPICEINIT  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

VERILATED  := $(LOGIC_DIR)/verilator/correlator_tb

.PHONY: logic logic-icarus logic-sweep cosim cosim-smoke

$(LOGIC_DIR) $(COSIM_DIR) $(COSIM_DIR)/smoke:
	mkdir -p $@

$(LOGIC_DIR)/correlator_tb.vvp: $(LOGIC_RTL) tb/correlator_tb.sv | $(LOGIC_DIR)
	$(IVERILOG) -g2012 -o $@ $^

$(LOGIC_DIR)/correlator_reset_tb.vvp: $(LOGIC_RTL) tb/correlator_reset_tb.sv | $(LOGIC_DIR)
	$(IVERILOG) -g2012 -o $@ $^

# Verilator runs the bench's delayed DOUT assignments as blocking ones (INITIALDLY). No DOUT edge of any case falls
# on a rising clock edge, so the order cannot change what the nodes sample.
VERILATOR_FLAGS := --binary -j 1 --quiet -Wno-WIDTHEXPAND -Wno-ZERODLY -Wno-INITIALDLY --top-module correlator_tb

$(VERILATED): $(LOGIC_RTL) tb/correlator_tb.sv | $(LOGIC_DIR)
	@$(VERILATOR) $(VERILATOR_FLAGS) --Mdir $(LOGIC_DIR)/verilator -o correlator_tb $^ \
	    > $(LOGIC_DIR)/verilator.log 2>&1 || { tail -n 40 $(LOGIC_DIR)/verilator.log; echo "verilator build failed"; exit 1; }

# Both rates run side by side, and their counts are added. A run that ends without its count fails the target.
# The arguments are the simulator command, the plusargs at 1 Mb/s and at 125 kb/s, and the name of the logs.
define run_bench
	@$(1) +rate=1 $(2) > $(LOGIC_DIR)/$(4)_rate1.log 2>&1 & \
	 $(1) +rate=0 $(3) > $(LOGIC_DIR)/$(4)_rate0.log 2>&1 & \
	 wait
	@grep -h '^FAIL' $(LOGIC_DIR)/$(4)_rate1.log $(LOGIC_DIR)/$(4)_rate0.log || true
	@grep -h '^cases run' $(LOGIC_DIR)/$(4)_rate1.log $(LOGIC_DIR)/$(4)_rate0.log
	@awk '/^failures = / { total += $$3; runs++ } \
	     END { if (runs != 2) { print "bench did not finish at both rates"; exit 1 } print "failures = " total }' \
	     $(LOGIC_DIR)/$(4)_rate1.log $(LOGIC_DIR)/$(4)_rate0.log
endef

# DOUT delays on the chain, in bit periods: rises 0.03 to 0.15 and falls 0.23 to 0.74 from the overload and
# eye runs at 1 Mb/s, -42 dBm to the -20 dBm maximum; the longest fall is the converged overload run at
# ss_cold. At 125 kb/s the eye runs at ss_cold and ff_hot give rises from 0.011 and falls from 0.022 bit
# (ff_hot, -20 dBm), so that rate draws from the lower bounds up to the same upper ones. Each pulse of the
# drawn cases takes its own.
DELAYS       := +rise_low=0.03 +rise_high=0.15 +fall_low=0.23 +fall_high=0.74
DELAYS_RATE0 := +rise_low=0.01 +rise_high=0.15 +fall_low=0.02 +fall_high=0.74

# cases at 1 Mb/s and at 125 kb/s
BENCH_RATE1 := +sweep=32 +pairs=32 +drawn=64 $(DELAYS)
BENCH_RATE0 := +sweep=8 +pairs=8 +drawn=8 $(DELAYS_RATE0)
SWEEP_RATE1 := +sweep=256 +pairs=1024 +drawn=1024 $(DELAYS)
SWEEP_RATE0 := +sweep=256 +pairs=128 +drawn=128 $(DELAYS_RATE0)

# self-checking bench in Verilator, reset test in Icarus for its unknown outputs
logic: $(VERILATED) $(LOGIC_DIR)/correlator_reset_tb.vvp
	$(call run_bench,$(VERILATED),$(BENCH_RATE1),$(BENCH_RATE0),bench)
	@$(VVP) -n $(LOGIC_DIR)/correlator_reset_tb.vvp > $(LOGIC_DIR)/reset.log 2>&1
	@grep '^unknown output' $(LOGIC_DIR)/reset.log || true
	@grep '^unknown_outputs = ' $(LOGIC_DIR)/reset.log || { echo "reset test did not finish"; exit 1; }

# the same cases in Icarus, to compare the two simulators
logic-icarus: $(LOGIC_DIR)/correlator_tb.vvp
	$(call run_bench,$(VVP) -n $(LOGIC_DIR)/correlator_tb.vvp,$(BENCH_RATE1),$(BENCH_RATE0),icarus)

# every address to every node at both rates, and a larger sample of back-to-back pairs
logic-sweep: $(VERILATED)
	$(call run_bench,$(VERILATED),$(SWEEP_RATE1),$(SWEEP_RATE0),sweep)

# d_cosim with Icarus loads the compiled design by path, from the folder that ngspice runs in.
cosim: $(COSIM_DIR)/correlator.vvp

$(COSIM_DIR)/correlator.vvp: $(LOGIC_RTL) | $(COSIM_DIR)
	$(IVERILOG) -g2012 -o $@ $<

cosim-smoke: $(COSIM_DIR)/correlator.vvp | $(COSIM_DIR)/smoke
	cp $(SPICEINIT) $(COSIM_DIR)/smoke/.spiceinit
	cd $(COSIM_DIR)/smoke && PDK=ihp-sg13g2 $(NGSPICE) -b ../../../tests/cases/cosim_smoke.sp > smoke.log 2>&1
	@grep -E '^(wake_us|wake_before_frame|wake_end|strobes) +=' $(COSIM_DIR)/smoke/smoke.log
