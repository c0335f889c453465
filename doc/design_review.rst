Design review
=============

The plan was reviewed before any circuit by reviewers who had no part in it and read only the
requirements and the plan. Findings DR1-DR11 come from that round; R2-1 to R2-6 from a second
reading of the plan. Each row names the test or run that covers it; where that part is not built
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
     - ``dco`` bench (kfine_khz); the P window gate in ``cells/ft_top.spice``; the row bandwidth
       needs the model (pending), and a transistor run of the P step per pulse is pending (R2-4).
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
     - Not built yet (lock detector): pending.
   * - DR5
     - A 10 MHz error starting on the wrong side of the wrap takes 6.1 us in high gear: lock_time
       fails.
     - serious
     - ACQUIRE resets the dividers and releases them on a reference edge; gears on timers.
     - Not built yet: the dividers take a reset (``div_rst``) but the sequencer does not use it
       yet, and the model's lock-time sweep is pending.
   * - DR6
     - One count is 4.7 MHz; the target can land outside the fine range; drift pins the
       integrator.
     - serious
     - Fine range at least 2.5 band steps; final band from the settled integrator; band walk in
       TRACK.
     - Fine range in the ``dco`` bench (overlap_pct); band search and band walk not built yet:
       pending.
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
     - ``rtl/ft_pi.sv`` and the ``loop`` bench; rows agree_settle and agree_peak (model pending).
   * - DR10
     - One comparator can't tell that the swing left a window; ALC steps in TRACK make a tone
       and can fire loss of lock.
     - moderate
     - Windowed comparison (two references, selected by ``win``); ALC frozen after trim except
       windowed in TRACK; the dco bench prints df per tail step.
     - ``dco`` bench (swing_err_pct, df_per_tail_khz); ``rtl/ft_alc.sv``; the logic case of an
       ALC step in TRACK is pending with the logic bench.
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
     - Fixed in the netlist; the logic bench's case of a withheld ref_clk is pending with the
       logic bench.
   * - R2-2
     - A band or tail step in TRACK moves the frequency more than low gear can follow.
     - serious
     - Measure both steps at start-up from settled integrator values, subtract them at each step,
       then run medium gear for a timed interval.
     - Not built yet (band walk, ALC in TRACK with compensation): pending.
   * - R2-3
     - At about 3% frequency error the detector beats slowly enough that lock is held and loss
       never declared.
     - serious
     - Keep the frequency counter running in TRACK; lock needs the count within +-2 of 1024.
     - Not built yet (lock detector, counter): pending.
   * - R2-4
     - The P pulse is never measured on transistors; a gate of half width would halve the
       bandwidth unseen, and swapped pp/pn would pass.
     - serious
     - The P window is a whole quarter period (two divider stages, not a 600 MHz half period);
       a transistor run of the time shift per pulse for both signs feeds the model.
     - Window built in ``cells/ft_top.spice``. In the loop bench's typ run it lasts 1.37 ns and a
       0.23 ns runt follows at the divider edge (listed as p_window); the transistor run of the P
       step is pending.
   * - R2-5
     - Supply ripple reaches the switched capacitors through code drivers on vdd.
     - serious
     - The last driver of every band, fine, P and tail code is a kit cell on vdco inside ft_dco.
     - ``cells/ft_dco.spice``; the LDO-with-DCO deck that takes the DCO's deviation is pending.
   * - R2-6
     - A +-8% window with 3% comparator offset allows 11% swing error.
     - moderate
     - Window at +-6% (vsw_hi = 1.06, vsw_lo = 0.94 of the target).
     - ``cells/ft_bias.spice`` ladder and the ``dco`` bench's swing_err_pct; the swing at the
       window's edges with the offset applied is pending.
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
