# loop logic: the d_cosim image and the Icarus unit benches

IVERILOG ?= iverilog
VVP ?= vvp
RTL_FLAGS = -g2012 -Wall -Wno-sensitivity-entire-vector -Wno-timescale -I tests/rtl

RTL_LOOP = rtl/pundex_reset_sync.sv rtl/pundex_integ.sv rtl/pundex_sdm.sv
RTL_TESTS = pundex_integ pundex_sdm pundex_crossing

.PHONY: rtl rtl-cosim rtl-test

# what the benches need
rtl: rtl-cosim

# the d_cosim image that benches/cosim_tb.sp and the loop decks load
rtl-cosim: build/rtl/pundex_loop_cosim.vvp

build/rtl/pundex_loop_cosim.vvp: $(RTL_LOOP) benches/pundex_loop_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s pundex_loop_cosim -o $@ $^

build/rtl/pundex_integ_tb.vvp: rtl/pundex_reset_sync.sv rtl/pundex_integ.sv tests/rtl/pundex_integ_tb.sv
build/rtl/pundex_sdm_tb.vvp: rtl/pundex_reset_sync.sv rtl/pundex_sdm.sv tests/rtl/pundex_sdm_tb.sv
build/rtl/pundex_crossing_tb.vvp: $(RTL_LOOP) tests/rtl/pundex_crossing_tb.sv

build/rtl/%_tb.vvp: tests/rtl/pundex_check.svh
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s $*_tb -o $@ $(filter %.sv,$^)

# each bench prints "N passed, M failed" and stops with exit 1 on a failure
rtl-test: $(RTL_TESTS:%=build/rtl/%_tb.vvp)
	@status=0; for t in $(RTL_TESTS); do \
	  echo "== $$t"; $(VVP) -N build/rtl/$${t}_tb.vvp || status=1; \
	done; exit $$status
