# Funnel-Tank logic: Verilator model for ngspice's d_cosim, and the logic's tests.
# Included by the top Makefile, or run alone from the project's root:
#   make -f logic.mk verilate      build/logic/ft_logic_ng.so (about 10 s): the product's registers
#   make -f logic.mk verilate-loop build/logic/ft_logic_loop.so: the registers of the transistor
#                                  loop bench's near-lock start (LOGIC_LOOP_GPARAMS below)
#   make -f logic.mk verilate-lock build/logic/ft_logic_lock.so: the registers of the loop bench's
#                                  in-lock run (LOGIC_LOCK_GPARAMS below)
#   make -f logic.mk logic-lint    Verilator lint of the RTL, all warnings
#   make -f logic.mk logic-test    the logic bench (benches/logic.sh): lint, Icarus reset test,
#                                  directed tests, closed-loop cases around the loop model (cocotb)
#   make -f logic.mk logic-synth   Yosys reads and synthesises ft_logic (generic cells): no latch,
#                                  no error; cell counts in build/logic/yosys_stat.txt
#   make -f logic.mk cosim-check   the d_cosim check deck (benches/cosim_check.sp) on the near-lock
#                                  build that the loop deck runs
# The registers' reset values (ft_pkg's DEF_*, the wrapper's parameters of the same names as the
# loop model's REGISTERS) can be set at build time:
#   make -f logic.mk verilate LOGIC_GPARAMS="-GT_ACQ=8 -GT_SET=24" LOGIC_NAME=ft_logic_try
# The model is then built with those values baked in, as build/logic/$(LOGIC_NAME).so (default
# ft_logic_ng.so), and build/logic/$(LOGIC_NAME).gparams holds the flags (ftpll.model's
# registers_as_built reads them); the deck's .model line names the .so. One d_cosim instance per
# .so in a deck: the d_cosim shim keeps its output state in the library's static data.

LOGIC_DIR     := build/logic

# The transistor loop bench starts near lock in HOLD (presets, the divider 20 ps late) and runs
# about 45 cycles of closed loop; the product's high gear (KP_HIGH 28, 1 LSB a cycle for 130
# cycles) pulls in a divider release 0.35 ns off and would ring at +-15 ps there. These are the
# registers as the bench writes them for that start: a gentle high gear for 6 cycles and SETTLE
# up to cycle 30, so that the last ten of the bench's 40 cycles run in low gear (the P unit), and
# the hand-over to TRACK loads SETTLE's last 8 cycles' average. Chosen with the loop model over
# fine gain 0.85-1.08, -2.5..+2.5 LSB at the release (the slow corner's run started 2 LSB off),
# detector offset -1.8..0 ps, a code delay of 1.1-2.3 ns and a P step of half and one LSB over a
# quarter period: settles within 5 ps in 24 cycles at worst and holds within 2.3 ps. With SETTLE
# 18 cycles the slow corner's loop entered TRACK before its overshoot had recovered (the
# integrator's average 1.5 LSB high) and slewed 0.5 ps a cycle in low gear (loop bench, slow).
# KI values are in 2^-FRAC LSB: KI_HIGH 32 is 1/8 LSB a cycle at FRAC 8.
LOGIC_LOOP_GPARAMS := -GKP_HIGH=10 -GKI_HIGH=32 -GT_ACQ=6 -GT_SET=24 -GW_LOG2=3
# The loop bench's in-lock run on transistors starts in lock: at the divider's balance point, with
# the integrator preset (pre_fine and pre_frac) to the frequency that the deck's own stops
# measured, and must reach TRACK at once; the RTL has no HOLD-to-TRACK release, so HOLD releases
# to ACQUIRE with the shortest timers it allows (one cycle of high gear, one of medium). No
# integral gain in those two cycles: one cycle of high gear (1/8 LSB) and one of medium (3/16)
# moved the integrator up to 0.3 LSB off the preset, more than the P unit holds in TRACK. Their
# proportional terms stay (KP_HIGH 10, KP_MED at reset): the plant's fit of the fine LSB and the
# code's delay reads those two moves (without them the fine code never moves). SETTLE is shorter
# than its 2^W average, so TRACK keeps the running integrator: the preset.
LOGIC_LOCK_GPARAMS := -GKP_HIGH=10 -GKI_HIGH=0 -GKI_MED=0 -GT_ACQ=1 -GT_SET=1 -GW_LOG2=3
LOGIC_SRC     := rtl/ft_pkg.sv rtl/ft_regs.sv rtl/ft_sd1.sv rtl/ft_pi.sv rtl/ft_alc.sv \
                 rtl/ft_freqcnt.sv rtl/ft_bandsearch.sv rtl/ft_lockdet.sv rtl/ft_seq.sv \
                 rtl/ft_logic.sv rtl/ft_logic_ng.sv
LOGIC_GPARAMS ?=
LOGIC_NAME    ?= ft_logic_ng
LOGIC_SO      := $(LOGIC_DIR)/$(LOGIC_NAME).so
LOGIC_STAMP   := $(LOGIC_DIR)/$(LOGIC_NAME).gparams

.PHONY: verilate verilate-loop verilate-lock logic-lint logic-test logic-synth cosim-check

verilate: $(LOGIC_SO)

verilate-loop:
	$(MAKE) -f logic.mk verilate LOGIC_NAME=ft_logic_loop LOGIC_GPARAMS="$(LOGIC_LOOP_GPARAMS)"

verilate-lock:
	$(MAKE) -f logic.mk verilate LOGIC_NAME=ft_logic_lock LOGIC_GPARAMS="$(LOGIC_LOCK_GPARAMS)"

# vlnggen names its output after the first argument ending in ".v": a link with that name to the
# wrapper gives $(LOGIC_NAME).so (Verilator reads every file as SystemVerilog). The parameters are
# part of the recipe, so a change of LOGIC_GPARAMS is seen through the stamp file. vlnggen exits
# 0 even when Verilator or g++ fails: the test for the .so is the check.
$(LOGIC_STAMP): FORCE
	@mkdir -p $(@D)
	@echo '$(LOGIC_GPARAMS)' | cmp -s - $@ || echo '$(LOGIC_GPARAMS)' > $@

$(LOGIC_SO): $(LOGIC_SRC) $(LOGIC_STAMP)
	@mkdir -p $(LOGIC_DIR)
	rm -rf $(LOGIC_DIR)/$(LOGIC_NAME)_obj_dir $(LOGIC_SO)
	ln -sf ../../rtl/ft_logic_ng.sv $(LOGIC_DIR)/$(LOGIC_NAME).v
	cd $(LOGIC_DIR) && ngspice vlnggen -- --top-module ft_logic_ng -Wall -Wno-DECLFILENAME $(LOGIC_GPARAMS) \
	  $(addprefix ../../,$(filter-out rtl/ft_logic_ng.sv,$(LOGIC_SRC))) $(LOGIC_NAME).v \
	  > $(LOGIC_NAME).vlnggen.log 2>&1 || { tail -30 $(LOGIC_NAME).vlnggen.log; exit 1; }
	@test -f $(LOGIC_SO) || { echo "vlnggen made no $(LOGIC_SO): see $(LOGIC_DIR)/$(LOGIC_NAME).vlnggen.log"; exit 1; }

logic-lint:
	verilator --lint-only -Wall --top-module ft_logic_ng $(LOGIC_SRC)

logic-test:
	bash benches/logic.sh

# no latch of any kind may come out of synthesis, and the check pass must find no problem
YOSYS_SCRIPT := read_slang $(filter-out rtl/ft_logic_ng.sv,$(LOGIC_SRC)); synth -top ft_logic; \
  check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_*; \
  tee -o $(LOGIC_DIR)/yosys_stat.txt stat

logic-synth:
	@mkdir -p $(LOGIC_DIR)
	yosys -p '$(YOSYS_SCRIPT)' > $(LOGIC_DIR)/yosys.log 2>&1 || { tail -30 $(LOGIC_DIR)/yosys.log; exit 1; }
	@grep ' cells$$' $(LOGIC_DIR)/yosys_stat.txt

# the check deck names build/logic/ft_logic_loop.so (its expected codes are that build's)
cosim-check: verilate-loop
	ngspice -b benches/cosim_check.sp > $(LOGIC_DIR)/cosim_check.log 2>&1 || \
	  { tail -30 $(LOGIC_DIR)/cosim_check.log; exit 1; }
	grep '^cosim' $(LOGIC_DIR)/cosim_check.log
	grep -q '^cosim_failures = 0$$' $(LOGIC_DIR)/cosim_check.log

FORCE:
