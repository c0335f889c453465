#!/usr/bin/env bash
# logic: the Funnel-Tank logic's bench (rtl/), from the project's root or anywhere.
#   1. Verilator lint of the RTL (all warnings): a warning stops the bench.
#   2. Icarus reset test (tests/logic/reset_tb.sv), twice: default registers through BIAS_WAIT,
#      the level-control trim and the search; and the pipeline stage through HOLD and the loop
#      after it. Output bits of ft_logic ever X or Z after the release of rst_n are added up.
#   3. Directed self-checking tests in Icarus: tests/logic/pi_tb.sv (filter, gears, sigma-delta,
#      level control, against a reference model of the filter) and tests/logic/seq_tb.sv
#      (sequencer, search, lock detector, band walk, STEP_CAL, registers, with the loop open).
#   4. The closed-loop cases (benches/logic_cocotb/cases.py): cocotb drives the RTL in Icarus
#      around the loop model's plant (ftpll/model.py), cycle by cycle, seeded, on the registers'
#      reset values; one case runs the model's twin of the logic beside the RTL and compares
#      their codes every cycle.
# stdout holds only the figures:
#   reset_unknowns = N      output bits ever unknown after reset
#   failures = N            failed directed checks plus failed closed-loop cases
#   directed_failures = N, cocotb_cases = N, cocotb_failures = N, logic_cpu_s = N
# A failed case is listed by name on stderr and in build/logic/cases.txt. Logs go to build/logic/.
# Exits non-zero when a tool fails or a count can't be read.
set -uo pipefail
cd "$(dirname "$0")/.." || exit 1
out=build/logic
mkdir -p "$out" || exit 1
src=(rtl/ft_pkg.sv rtl/ft_regs.sv rtl/ft_sd1.sv rtl/ft_pi.sv rtl/ft_alc.sv rtl/ft_freqcnt.sv
     rtl/ft_bandsearch.sv rtl/ft_lockdet.sv rtl/ft_seq.sv rtl/ft_logic.sv)

stop() { echo "logic bench stopped: $*" >&2; exit 1; }

verilator --lint-only -Wall --top-module ft_logic_ng "${src[@]}" rtl/ft_logic_ng.sv \
  > "$out/lint.log" 2>&1 || stop "Verilator lint failed, see $out/lint.log"

# run_tb TOP LOG [iverilog options...]: compile and run one bench, log in $out/LOG.log
run_tb() {
  local top=$1 log=$2
  shift 2
  iverilog -g2012 "$@" -o "$out/$log.vvp" "${src[@]}" "tests/logic/$top.sv" \
    > "$out/$log.log" 2>&1 || stop "iverilog failed on $top, see $out/$log.log"
  vvp -n "$out/$log.vvp" >> "$out/$log.log" 2>&1 || stop "vvp failed on $top, see $out/$log.log"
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

run_tb pi_tb pi_tb
n3=$(count DIRECTED_FAILURES pi_tb) || exit 1
count DIRECTED_CHECKS pi_tb > /dev/null || exit 1
run_tb seq_tb seq_tb
n4=$(count DIRECTED_FAILURES seq_tb) || exit 1
count DIRECTED_CHECKS seq_tb > /dev/null || exit 1

python3 benches/logic_cocotb/run.py > "$out/cases.txt" 2> "$out/cocotb_run.log" \
  || stop "the closed-loop cases did not run, see $out/cocotb_run.log and $out/cocotb/cases.log"
ncase=$(sed -n 's/^cocotb_cases = \([0-9][0-9]*\)$/\1/p' "$out/cases.txt")
nfail=$(sed -n 's/^cocotb_failures = \([0-9][0-9]*\)$/\1/p' "$out/cases.txt")
[ -n "$ncase" ] && [ -n "$nfail" ] || stop "no case counts in $out/cases.txt"
grep '^case .* FAIL$' "$out/cases.txt" >&2 || true
for t in pi_tb seq_tb; do grep '^FAIL' "$out/$t.log" | sed "s/^/$t: /" >&2 || true; done

# CPU time of the bench's children (the tools), from the shell's own accounting
times > "$out/times.txt"          # in the shell itself: a pipeline's subshell has no children
cpu=$(tail -1 "$out/times.txt" | awk '{ n = 0; for (i = 1; i <= 2; i++) { split($i, a, "m"); n += a[1] * 60 + a[2] } printf "%.1f", n }')
[ -n "$cpu" ] || stop "no CPU time in $out/times.txt"

echo "reset_unknowns = $((n1 + n2))"
echo "failures = $((n3 + n4 + nfail))"
echo "directed_failures = $((n3 + n4))"
echo "cocotb_cases = $ncase"
echo "cocotb_failures = $nfail"
echo "logic_cpu_s = $cpu"
