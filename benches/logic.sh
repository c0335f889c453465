#!/usr/bin/env bash
# logic: tests of the Funnel-Tank logic (rtl/), from the project's root or anywhere.
#   1. Verilator lint of the RTL (all warnings): a warning stops the bench.
#   2. Icarus reset test (tests/logic/reset_tb.sv), twice: default parameters through ACQUIRE,
#      and the pipeline stage through HOLD. Output bits of ft_logic ever X or Z in 200 cycles
#      after the release of rst_n are added up.
#   3. Directed self-checking test (tests/logic/pi_tb.sv): gear timers, signs, sigma-delta mean,
#      level-control steps, alc_fail at both rails, against a reference model of the filter.
# stdout holds only the figures:
#   reset_unknowns = N
#   directed_failures = N
# Logs go to build/logic/. Exits non-zero when a tool fails or a count can't be read.
set -uo pipefail
cd "$(dirname "$0")/.." || exit 1
out=build/logic
mkdir -p "$out" || exit 1
src=(rtl/ft_pkg.sv rtl/ft_regs.sv rtl/ft_sd1.sv rtl/ft_pi.sv rtl/ft_alc.sv rtl/ft_freqcnt.sv
     rtl/ft_bandsearch.sv rtl/ft_lockdet.sv rtl/ft_seq.sv rtl/ft_logic.sv)

stop() { echo "logic bench stopped: $*" >&2; exit 1; }

verilator --lint-only -Wall --top-module ft_logic_ng "${src[@]}" rtl/ft_logic_ng.sv \
  > "$out/lint.log" 2>&1 || stop "Verilator lint failed, see $out/lint.log"

# run_tb NAME TOP LOG [iverilog options...]: compile and run one bench, log in $out/LOG
run_tb() {
  local top=$1 log=$2
  shift 2
  iverilog -g2012 "$@" -o "$out/$log.vvp" "${src[@]}" "tests/logic/$top.sv" \
    > "$out/$log.log" 2>&1 || stop "iverilog failed on $top, see $out/$log.log"
  timeout 600 vvp -n "$out/$log.vvp" >> "$out/$log.log" 2>&1 \
    || stop "vvp failed on $top, see $out/$log.log"
}

# count KEY LOG: the number on the line "KEY <n>" of the log, exactly one such line
count() {
  local lines
  lines=$(grep -E "^$1 [0-9]+$" "$out/$2.log" || true)
  [ "$(printf '%s' "$lines" | grep -c .)" = 1 ] || stop "no single '$1' line in $out/$2.log"
  echo "${lines#"$1 "}"
}

run_tb reset_tb reset_default -P reset_tb.PIPE=0 -P reset_tb.HOLD=0
n1=$(count RESET_UNKNOWNS reset_default) || exit 1
run_tb reset_tb reset_pipe_hold -P reset_tb.PIPE=1 -P reset_tb.HOLD=1
n2=$(count RESET_UNKNOWNS reset_pipe_hold) || exit 1
echo "reset_unknowns = $((n1 + n2))"

run_tb pi_tb pi_tb
n3=$(count DIRECTED_FAILURES pi_tb) || exit 1
count DIRECTED_CHECKS pi_tb > /dev/null || exit 1
run_tb seq_tb seq_tb
n4=$(count DIRECTED_FAILURES seq_tb) || exit 1
count DIRECTED_CHECKS seq_tb > /dev/null || exit 1
echo "directed_failures = $((n3 + n4))"
