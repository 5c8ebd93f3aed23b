# the logic: the d_cosim image, the Icarus unit benches, the reset test and a synthesis check

IVERILOG ?= iverilog
VVP ?= vvp
RTL_FLAGS = -g2012 -Wall -Wno-sensitivity-entire-vector -Wno-timescale -I tests/rtl

RTL_LOOP = rtl/pundex_reset_sync.sv rtl/pundex_sync.sv rtl/pundex_integ.sv rtl/pundex_sdm.sv rtl/pundex_lockdet.sv \
	rtl/pundex_loop_control.sv
RTL_LOGIC = rtl/pundex_reset_sync.sv rtl/pundex_sync.sv rtl/pundex_integ.sv rtl/pundex_sdm.sv \
	rtl/pundex_lor.sv rtl/pundex_lockdet.sv rtl/pundex_band.sv rtl/pundex_seq.sv \
	rtl/pundex_loop_control.sv rtl/pundex_regs.sv rtl/pundex_logic.sv
RTL_TESTS = pundex_integ pundex_sdm pundex_crossing pundex_lor pundex_band pundex_lockdet \
	pundex_loop_control pundex_regs pundex_logic

.PHONY: rtl rtl-cosim rtl-test rtl-reset rtl-synth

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
build/rtl/pundex_lor_tb.vvp: rtl/pundex_sync.sv rtl/pundex_lor.sv tests/rtl/pundex_lor_tb.sv
build/rtl/pundex_band_tb.vvp: rtl/pundex_sync.sv rtl/pundex_band.sv tests/rtl/pundex_band_tb.sv
build/rtl/pundex_lockdet_tb.vvp: rtl/pundex_sync.sv rtl/pundex_lockdet.sv tests/rtl/pundex_lockdet_tb.sv
build/rtl/pundex_loop_control_tb.vvp: rtl/pundex_sync.sv rtl/pundex_loop_control.sv tests/rtl/pundex_loop_control_tb.sv
build/rtl/pundex_regs_tb.vvp: rtl/pundex_reset_sync.sv rtl/pundex_sync.sv rtl/pundex_regs.sv tests/rtl/pundex_regs_tb.sv
build/rtl/pundex_logic_tb.vvp: $(RTL_LOGIC) tests/rtl/pundex_logic_tb.sv

build/rtl/%_tb.vvp: tests/rtl/pundex_check.svh
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s $*_tb -o $@ $(filter %.sv,$^)

# each bench prints "N passed, M failed" and stops with exit 1 on a failure
rtl-test: $(RTL_TESTS:%=build/rtl/%_tb.vvp)
	@status=0; for t in $(RTL_TESTS); do \
	  echo "== $$t"; $(VVP) -N build/rtl/$${t}_tb.vvp || status=1; \
	done; exit $$status

# the reset test as signoff runs it: prints unknown_outputs
rtl-reset:
	$(PYTHON) benches/logic_reset.py

# the logic must synthesise with no latch
rtl-synth: $(RTL_LOGIC)
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang $(RTL_LOGIC) --top pundex_logic; synth -top pundex_logic; select -assert-none t:\$$*latch* t:\$$_DLATCH*; check -assert; stat"
