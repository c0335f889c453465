Design review
=============

The plan was reviewed before any circuit by reviewers who had no part in it and read only the
requirements and the plan. Findings DR1-DR11 come from that round; R2-1 to R2-6 from a second
reading of the plan; R4-1 to R4-8 from a review after the first loop had locked on transistors. Each row names the test or run that covers it; where that part is not built
yet, the row says so and ``signoff/pending`` lists the part.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - DR1
     - Slow corner with the 30 mV supply sine: a pass device sized for 140 mV at 8 mA drops out,
       PSRR collapses and the clock path gives 3-9 ps pp against 2 ps.
     - serious
     - Pass devices sized for at most 50 mV at 8 mA at ss/125 C; vref trimmed to 1%; PSRR at
       least 30 dB at 1.11 V in; two LDO instances, each with its real load.
     - ``ldo`` bench at every corner (vout_v, psrr_db for A and B), with the real loads: ft_top at
       its operating point (the PSRR is small-signal, the oscillator not switching). PSRR is 13-24 dB
       at 1-10 MHz, below the 30 dB target (listed in ``signoff/pending``); the LDO-with-DCO
       transient deck and row dj_supply need the model (pending).
   * - DR2
     - A 100 kHz fine step is below the kit's smallest switched MOS step and gives 5.9 MHz of
       bandwidth in low gear.
     - serious
     - Fine LSB at the kit's smallest practical step; the low-gear proportional step is one fine
       LSB applied for a quarter reference period through a P unit, gated by the divider.
     - ``dco`` bench (kfine_khz); the P window in ``cells/ft_retime.spice`` and the P-unit gates
       in ``cells/ft_top.spice``; the ``model`` bench measures the P step per pulse on transistors
       and prints the low gear's bandwidth (row bandwidth at every corner).
   * - DR3
     - From 20 ps, low gear needs about 108 cycles, high gear holds 5-14 ps pp, a lock-gated shift
       needs 256 cycles.
     - serious
     - Three gears on register timers, never on lock; presets found in the loop deck itself.
     - ``loop`` bench (rows lock_typ, lock_typ_hold; lock_corners and lock_corners_hold at every
       corner): ACQUIRE 10 cycles (Kp 8, Ki 1/4 LSB), SETTLE 24 (Kp 3, Ki 1/4), TRACK (P unit,
       Ki 1/64). The gains were chosen with a noiseless bang-bang recurrence (latency as the logic
       has it, fine gain +-25%, preset error +-2 LSB, detector offset +-1.5 ps), which reproduced
       the transistor run's phase trajectory to about 1 ps; the model's own sweep is pending.
   * - DR4
     - The noiseless limit cycle toggles 11-13 times in 64 cycles: lock at 24 toggles never
       asserts; loss at 8 fires after a 200 kHz step.
     - serious
     - Lock by sign balance and a steady integrator, loss by a run of equal signs or a code at a
       rail, ignored after steps; thresholds in registers.
     - ``rtl/ft_lockdet.sv`` (thresholds in ``ft_regs``); logic bench cases
       step_200k_no_false_loss, ref_jump_3pct and cycle_slip.
   * - DR5
     - A 10 MHz error starting on the wrong side of the wrap takes 6.1 us in high gear: lock_time
       fails.
     - serious
     - ACQUIRE resets the dividers and releases them on a reference edge; gears on timers.
     - ``rtl/ft_seq.sv`` (ACQUIRE holds ``div_rst`` and releases it on a reference edge; the
       retimer is reset with the dividers); the ``model`` bench's lock_us sweep (row lock_time)
       starts from that release as the ``model`` bench measures it.
   * - DR6
     - One count is 4.7 MHz; the target can land outside the fine range; drift pins the
       integrator.
     - serious
     - Fine range at least 2.5 band steps; final band from the settled integrator; band walk in
       TRACK.
     - Fine range in the ``dco`` bench (overlap_pct); ``rtl/ft_bandsearch.sv`` and the band walk in
       ``rtl/ft_pi.sv``; logic bench cases count_error_plus, count_error_minus,
       settled_check_reacquires, band_walk_track_fast and drift_ramp_temperature.
   * - DR7
     - At slow the CML /2 swing never turns the first TSPC's clocked NMOS off.
     - serious
     - ft_c2c between the CML /2 and the TSPC chain. The plan also put it inside ft_buf; the
       buffer now needs no CML stage (R3-1).
     - ``div`` bench (hand runs and ``signoff sim`` at every corner: 6.2 GHz divided by 32 at
       slow); the ``loop`` bench. At ss/-40 C/0.95 V (a crossing, hand run) the first TSPC reaches
       only 2.9 GHz: 4.8 GHz divides, 6.2 GHz does not (listed in ``signoff/pending``).
   * - DR8
     - Two closed-loop runs a corner cost 180 of 200 CPU-minutes.
     - moderate
     - One closed-loop run a corner; band edges in one transient a band; CPU budget per bench.
     - The ``loop`` bench prints its CPU time (loop_cpu_min); README and the datasheet record it
       and the whole CI's time.
   * - DR9
     - The detector decides 0.06-1 ns after ref_clk; capturing on the next rising edge through
       the clock tree makes the latency flip between 1 and 2.
     - moderate
     - The logic captures ``early`` on ref_clk's falling edge: fixed latency.
     - ``rtl/ft_pi.sv`` and the ``loop`` bench; rows agree_settle and agree_peak (the loop bench
       runs the model from its own start).
   * - DR10
     - One comparator can't tell that the swing left a window; ALC steps in TRACK make a tone
       and can fire loss of lock.
     - moderate
     - Windowed comparison (two references, selected by ``win``); ALC frozen after trim except
       windowed in TRACK; the dco bench prints df per tail step.
     - ``dco`` bench (swing_err_pct, df_per_tail_khz); ``rtl/ft_alc.sv``; logic bench case
       alc_step_track_fast.
   * - DR11
     - The trapezoidal rule shifts a simulated LC oscillator by -(wh)^2/12; presets found at
       another step miss.
     - moderate
     - DCO frequencies at a step of at most T/200; the loop bench finds its presets in the loop
       deck at the loop's own step.
     - ``dco`` bench; ``loop`` bench.
   * - R2-1
     - Cold start deadlock: the logic's clock needs LDO B, ft_bias and the receiver, whose
       enables the plan left to the sequencer.
     - serious
     - ft_bias, LDO B and the receiver are enabled from vdd, never from a logic output
       (``cells/ft_top.spice``).
     - Fixed in the netlist; logic bench case ref_clock_withheld.
   * - R2-2
     - A band or tail step in TRACK moves the frequency more than low gear can follow.
     - serious
     - Measure both steps at start-up from settled integrator values, subtract them at each step,
       then run medium gear for a timed interval.
     - ``rtl/ft_pi.sv`` and ``rtl/ft_seq.sv`` (steps measured in STEP_CAL, R4-4); logic bench
       cases alc_step_track_fast and band_walk_track_fast with the fast corner's steps.
   * - R2-3
     - At about 3% frequency error the detector beats slowly enough that lock is held and loss
       never declared.
     - serious
     - Keep the frequency counter running in TRACK; lock needs the count within +-2 of 1024.
       Superseded by R4-2: lock and loss test for a slip over each 64-cycle window.
     - ``rtl/ft_lockdet.sv``; logic bench cases ref_jump_3pct and cycle_slip.
   * - R2-4
     - The P pulse is never measured on transistors; a gate of half width would halve the
       bandwidth unseen, and swapped pp/pn would pass.
     - serious
     - The P window is a whole quarter period (two divider stages, not a 600 MHz half period);
       a transistor run of the time shift per pulse for both signs feeds the model.
     - The window is ft_retime's flop W, buffered (no decode glitch): ``div`` bench (pwin_ns,
       pwin_runts at every corner). The ``model`` bench measures the P step per pulse for both
       signs on transistors (divider, window and DCO) and feeds the bandwidth from it; the planted
       fault p_window_phase (window buffer fed from the wrong divider phase) must fail row
       bandwidth. The first cut decoded the window from two ripple stages with kit AND gates and
       gave a short pulse and a runt (doc/failures.md).
   * - R2-5
     - Supply ripple reaches the switched capacitors through code drivers on vdd.
     - serious
     - The last driver of every band, fine, P and tail code is a kit cell on vdco inside ft_dco.
     - ``cells/ft_dco.spice``; the LDO-with-DCO deck that takes the DCO's deviation is pending.
   * - R2-6
     - A +-8% window with 3% comparator offset allows 11% swing error.
     - moderate
     - Window at +-6% (vsw_hi = 1.06, vsw_lo = 0.94 of the target).
     - ``cells/ft_bias.spice`` ladder; the ``dco`` bench's swing_err_pct (row swing) is the worse of
       the trimmed swings and the window's edges with the 3% offset budget applied, every corner.
   * - R3-1
     - (Architecture change, after the first cut.) A CML stage, ft_c2c and a taper of inverters
       could not carry 4.8 GHz to 200 fF on 1.0 V: each stage skewed the duty by 4-5% and the
       pulse died by the third stage at typ.
     - serious
     - ft_buf is six AC-coupled inverter stages, NMOS and PMOS gates biased apart, a twin of the
       first two on tb for a symmetric tank load, and a duty loop (OTA on the last NMOS gate's
       bias against 0.488 x vclk). Read against the plan's requirements: the tank load stays
       equal on ta and tb (12.5 fF each); the supply is still vclk; the duty loop's start-up
       (about 35 ns) is shorter than the loop's preset phase.
     - ``buffer`` bench, 16 mismatch samples at every corner (row duty). At slow clk_out swings
       0.08-0.85 V of a 0.95 V rail (not rail to rail), noted in the datasheet.
   * - R4-1
     - Slow corner, 30 mV sine on vdd: LDO B leaves several mV on vclk and the TSPC chain moved
       div_clk by -2.8 ps/mV, so the detector's inputs moved tens of ps apart and row dj_supply
       would fail many times over.
     - serious
     - ft_retime: div_clk's edge is c2's edge plus one flop (the TSPC chain's delay leaves the
       loop), every resampling flop with at least 30% of its period of setup and hold; the P
       window decoded from resampled phases. The model's dj_supply sums every path on vclk and
       vdco with its measured sensitivity and PSRR.
     - ``div`` bench (retimed edge's delay per mV of vclk, each flop's worst margin, window width
       and runts) at every corner; ``model`` bench dj_pp_ps at every corner. LDO B's PSRR (the
       LDO-with-DCO deck) is later work, listed in ``signoff/pending``.
   * - R4-2
     - Lock needed the 1024-cycle count within +-2: lock came at 6.8-13.7 us against 4 us, and a
       stale count could fire loss after the ignore period.
     - serious
     - Lock and loss test for a slip: divider edges minus reference edges over each 64-cycle
       window, restarted at the divider's release; the count serves the search only.
     - ``rtl/ft_lockdet.sv``; ``model`` bench lock_us (row lock_time); logic bench cases
       cold_start_lock, ref_jump_3pct and cycle_slip.
   * - R4-3
     - The supply budget wrote S_clk as divider minus receiver as if they cancelled; the two
       delays in fact moved in opposite directions with vclk and added.
     - serious
     - Budget with signs; both detector inputs end in matched cells on vclk (ft_refrx repeats the
       divided clock's first TSPC stage, set node, keeper and driver), so that their sensitivities
       cancel.
     - ``div`` and ``bbpd`` benches print each edge's signed delay per mV of vclk and their
       difference s_clk_ps_per_mv; the ``model`` bench takes them into dj_pp_ps.
   * - R4-4
     - Band walk and the ALC step in TRACK subtracted steps that a healthy start-up never
       measures; a stored typical value at the fast corner leaves a 10 LSB error and fires loss.
     - serious
     - STEP_CAL after SETTLE, loop closed in medium gear: a band trial that flips the band's
       lowest bit (so it never crosses a carry of the binary bank) and tail +-1, the settled
       integrator's differences stored; each walk refreshes the band step.
     - ``rtl/ft_seq.sv``; logic bench cases alc_step_track_fast and band_walk_track_fast (fast
       corner's steps); the ``model`` bench's lock_us includes STEP_CAL.
   * - R4-5
     - If the agreement's peak is the start error, model and transistors share it by
       construction and row agree_peak can't fail.
     - moderate
     - The peak is the overshoot: the largest error of opposite sign after the first zero
       crossing.
     - ``ftpll/agree.py`` and its tests; ``loop`` bench peak_err_pct.
   * - R4-6
     - The loop bench took 19-24 CPU-minutes a corner, half of it in preset runs, and the dco
       bench ran 72-78 transients a corner; with the model bench CI would pass 200 CPU-minutes
       and 30 minutes on 8 cores.
     - moderate
     - The specification's two-run loop bench: the closed loop on transistors for twelve cycles
       from presets that the deck's own stops find in HOLD, and the settling run with
       behavioural oscillator and dividers fitted to it; several bands a dco transient; every
       bench within half of its minutes on a machine half as fast; CI within 200 CPU-minutes and
       30 minutes on 8 cores.
     - CPU of each bench and of the whole CI in the datasheet and README.
   * - R4-7
     - Each bench ran ngspice its own way; one accepted an aborted transient's partial table and
       another stopped runs by seconds.
     - moderate
     - One runner for every bench (``ftpll/runner.py``): fails on a non-zero exit, an error or
       abort line, "timestep too small", a missing or short table; no limit in seconds.
     - ``tests/test_runner.py`` (garbled logs, truncated and missing tables, a real RC deck).
   * - R4-8
     - At slow, band 0 trimmed to the tail DAC's top code: no current to spare for the extracted
       tank's lower Rp.
     - moderate
     - At least 20% of the tail current to spare at band 0 at slow, kept after extraction.
     - ``dco`` bench: the trimmed code and spare current at each band it trims, every corner.
