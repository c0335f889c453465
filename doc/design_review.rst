Design review
=============

The plan was reviewed before any circuit by reviewers who had no part in it and read only the
requirements and the plan. Findings DR1-DR11 come from that round; R2-1 to R2-6 from a second
reading of the plan; R4-1 to R4-8 from a review after the first loop had locked on transistors;
R5-1 to R5-16 from a review after the DCO was drawn (R5-12 to R5-16 from one more reading of the
plan revised after it); LB-1 from the logic bench on the extracted DCO's bands. Each row names
the test or run that covers it; where that part is not built yet, the row says so and
``signoff/pending`` lists the part.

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
   * - R5-1
     - The low gear did not hold lock: a P step of 0.028-0.049 ps against 0.1-0.3 LSB of drift left
       by the medium gear; the crossover was the integral path's (34-49 degrees, 5.5 dB), and TRACK
       made ten equal decisions in a row in the transistor runs.
     - serious
     - Differential P unit (one device a side for each sign) at 0.25 um: about 0.08 ps a request,
       pp and pn within 3%; the integrator's fraction at 8 bits, low-gear integral 1/256 LSB a
       cycle, so the P path sets the crossover; SETTLE's hand-over averaged over 64 cycles.
     - ``model`` bench: p_step_pos_ps and p_step_neg_ps from the block runs, pm_deg, peaking_db,
       handover_lsb, bw_mhz (row bandwidth) at every corner; ``loop`` bench: the longest run of
       equal decisions in TRACK for both runs (in_lock_track_*, settle_track_*) at every corner.
       TRACK does not yet toggle in the noiseless transistor runs (``signoff/pending``:
       track_toggle).
   * - R5-2
     - Row agree_* could not catch a wrong model: agree.py refits offset, LSB, delay and frequency
       from the settling run, whose DCO is fitted to the in-lock run.
     - serious
     - The loop bench makes its own block runs and feeds both the model and the settling run's
       behavioural DCO from them; nothing refitted from the run compared.
     - Not built yet (the loop bench still fits the settling run's plant to the in-lock run); rows
       agree_settle and agree_peak as they stand.
   * - R5-3
     - Row lock_corners_hold measured a drift: the in-lock run's TRACK started 0.24-0.55 LSB off.
     - serious
     - Partly built: the integrator preset to a sixteenth of an LSB (pre_frac) from the run's own
       count in HOLD, the lock build without integral gain in its one cycle each of high and medium
       gear. The closed loop still runs up to 0.7 LSB off the count at the same code (cause not
       found). Hold over the settling run's last ten cycles: not built yet.
     - ``loop`` bench in_lock_start_df_lsb (the count) and in_lock_fit_df_lsb (the closed loop's
       fit), the in-lock run's TRACK decisions; the hold's move to the settling run is later work.
   * - R5-4
     - Half-period logic paths from the falling-edge capture through the filter: about 9-10 ns at
       slow against 3.1 ns.
     - serious
     - Both next states from the rising-edge state, the captured bit picking one.
     - Not built yet; flow rows logic_setup_slow and logic_setup_fast (pending).
   * - R5-5
     - At the hot crossing the CML /2 does not divide; at the cold crossing the first TSPC stage
       stops between 5.0 and 5.4 GHz, the detector takes 2.03 ns for 1 ps, the swing reads 12%.
     - serious
     - CML bias against a replica of its load; TSPC and detector sized for the cold crossing; the
       crossings as rows.
     - Rows range, swing and divide at cold, hot, ss_bcs and ff_wcs (locked); the misses are on the
       pending list with their figures; the fixes are not built yet.
   * - R5-6
     - Row dj_supply at slow was blamed on LDO A and the pushing, but the model's own split is 2.26
       ps from vclk and 1.92 ps from vdco, magnitudes added without phases.
     - serious
     - A ripple deck on transistors with each path's amplitude and phase.
     - Not built yet; row dj_supply at slow is on the pending list.
   * - R5-7
     - The detector's balance point was +3.0 ps at slow (the logic's clock input missing from
       ft_top).
     - moderate
     - The logic's clock-tree root on ref_clk in ft_top and its twin on div_clk; the receiver's
       copies of q1 carry copies of q1's switching loads.
     - ``model`` bench bbpd_offset_ps (the balance point) at every corner, within +-1 ps; the
       agreement's phase from the balance point is later work (R5-2).
   * - R5-8
     - Calibration that never ends or ends wrong without a cause.
     - moderate
     - Time-outs into CAL_FAIL with a cause; STEP_CAL's trial towards the fine range's middle.
     - Not built yet.
   * - R5-9
     - Slips unseen for three windows after a step; a restart during the search dropped;
       count-error cases that cannot fail.
     - moderate
     - Slips counted in every window; restart clears the search; cases at the threshold.
     - Not built yet.
   * - R5-10
     - The P unit's sign was never shown on transistors, and a pp/pn swap in ft_top passed.
     - moderate
     - The model bench measures each request's step with its sign on transistors (each request's
       windows read on either P input), and a planted fault crosses the two P gates' outputs.
     - ``model`` bench p_step_pos_ps and p_step_neg_ps; fault ``tests/faults/pp_pn_swap.patch`` on
       row lock_time (the swapped low gear holds on its integral path in a limit cycle of several
       ps and locks after 4 us at slow in the model; its jitter reaches the 1.5 ps row). The loop
       bench still falls back to the unit's design step where the tank's count gives the wrong
       sign (never in these runs), so it does not show a swap by itself.
   * - R5-11
     - The lock-time row said 'search included'.
     - minor
     - Datasheet: lock from a preset band; the cold start as its own figure.
     - Datasheet wording; the cold-start model figure is not built yet.
   * - R5-12
     - A P-step floor of 0.08 ps gives too little bandwidth at slow and holds only 0.23 LSB.
     - serious
     - Planned: 0.11-0.14 ps for each sign. Built: about 0.08 ps (0.072-0.086 over the corners),
       since 0.11-0.14 ps put the model's -3 dB bandwidth at 6.3 and 8.2 MHz at typ and fast
       against the 2-5 MHz row (the plan's formula gives the crossover, not the -3 dB point); the
       hand-over is held within 0.1 LSB instead, and the integral halved for the margin.
     - ``model`` bench bw_mhz, pm_deg, peaking_db, handover_lsb; ``loop`` bench equal-decision
       runs; doc/failures.md (Low gear at the redrawn P unit).
   * - R5-13
     - Both next states from the rising edge still leave a 9-10 ns path at slow.
     - serious
     - The pipeline stage inside the path.
     - Not built yet; flow rows (pending).
   * - R5-14
     - LDO B at 30 dB still leaves the buffer at 0.33 ps pp; the vdco path 1.1-1.5 ps.
     - serious
     - Buffer <= 0.025 ps/mV or LDO B >= 36 dB; DCO path <= 0.8 ps pp.
     - Not built yet; row dj_supply (pending at slow).
   * - R5-15
     - Ten in-lock cycles started off the balance point show one P sign, and nothing compares step
       sizes.
     - serious
     - The in-lock run starts in lock (R5-3); the fixed pattern of pp, pn and fine steps compared
       with the block runs is later work.
     - ``loop`` bench in-lock TRACK decisions; the pattern is not built yet.
   * - R5-16
     - Passives paired with transistors of the same corner only; the CML latch's gain is lowest at
       ss with bcs resistors.
     - serious
     - Passive crossings ss_bcs and ff_wcs as corners holding the DCO's and divider's rows.
     - Rows range_*_passives, swing_passives, divide_passives (locked); their misses are on the
       pending list.
   * - LB-1
     - A walk across a bank carry moved the integrator by bit 0's step, tens of LSB off: lock
       lost.
     - serious
     - A step per carry length, measured by its first walk, which opens in high gear.
     - Logic bench carry-walk cases.
