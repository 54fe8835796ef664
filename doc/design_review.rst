Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and read only
the requirements and the plan. F1 to F12 are their findings, and the plan was changed to the fix
given. R1 to R3 are cases from a second reading of the plan, taken up with the first whole channel;
each was worked against the circuits as built. A run named below exists unless the entry says that it
does not yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - R_TERM at the far end of a 5 ohm line carries 11 mA along it, so the far cell reads 0.6 V
       as 0.55 V (24 LSB low).
     - R_TERM sits at the pin (ten 500 ohm res_high_po in parallel); the met5 line carries only the
       cells' sampling current.
     - Bench bandwidth prints ``near_dc_gain`` and ``far_dc_gain`` at every corner.
   * - F2
     - serious
     - With mismatch, 16 pedestals of about 4 mV sigma stay in the codes and a fit with one common
       offset misses the 1 LSB row, while the sine rows run without mismatch.
     - The readout subtracts each cell's pedestal, taken from a baseline capture that the channel
       bench makes before the sine.
     - Project row ``sine_capture_mismatch``: the channel bench on three mismatch seeds at tt against
       the 1 LSB limit, met with the time-base calibration of V1 below (0.69 to 0.80 LSB).
   * - F3
     - serious
     - A sample below the ramp start has its comparator high at release; an edge-clocked register
       sees no edge and reads 255.
     - A cell whose synchronised comparator is high when counting starts (or at the end of a
       conversion without a captured edge) reads 0; one that never fires reads 255.
     - RTL testbench cases for a cell below the ramp start and one above its top. A transistor
       capture with VIN below VRAMP0 does not exist yet.
   * - F4
     - serious
     - A trigger just after re-arm starts the ramp high, so low cells pre-trip and the rest read low.
     - The ramp is held in reset at least 32 cycles before every conversion, first to VSS and then to
       VRAMP0; the VRAMP0 path is about 130 ohm with the pin's 20 ohm.
     - Bench ramp prints ``reset_settle_ns``; project row ``ramp_release`` holds the ramp level at
       the release of the second of two events back to back (channel bench); RTL testbench case
       ``ramp_reset_32_cycles_before_conversion``.
   * - F5
     - moderate
     - A stop edge that leaves at a clock edge moves the window by 4 to 8 ns against TRIGGER.
     - TRIGGER clocks a kit flip-flop (on transistors in the channel) whose output drops the
       delay-line input through a NOR gate; only a synchronised copy reaches the sequencer.
     - The channel bench samples through this latch. The logic bench's sweep of the TRIGGER phase
       does not exist yet.
   * - F6
     - moderate
     - With the bias dead every code is 255, the search keeps every bit and CAL_DONE still rises.
     - CAL_DONE only when the last pair brackets 16 x TARGET and neither of the pair's conversions
       holds a code of 0 or 255; otherwise CAL_FAIL and a retry after a fresh bias wait.
     - RTL testbench cases ``all_codes_255_fail``, ``all_codes_0_fail`` and
       ``retry_after_bias_wait``; the planted fault that removes the start-up devices fails
       ``bias_startup``.
   * - F7
     - serious
     - At ss_hot the switch resistance doubles over the input range and the input-dependent
       sampling delay reaches 78 ps, a residual of about 2.7 LSB.
     - Line TG of NMOS 14 um and PMOS 4 um, Cs of 60 fF, skewed local drivers; the aperture budget is
       15 ps at tt and 35 ps at every corner.
     - Bench bandwidth prints ``aperture_spread_ps`` at every corner; rows ``sine_capture`` and
       ``sine_capture_typical``.
   * - F8
     - serious
     - Per-cell synchronisers and registers at 250 MHz draw about 1.2 mA, which the analog budget
       left out.
     - Each cell's register is clocked by its own comparator; clock gates stop the search, readout
       and synchroniser registers when idle, which leaves 42 flip-flops on the free-running clock.
     - Bench power prints the analog channel on transistors and the synthesised logic from per-cell
       transistor energies, and their sum.
   * - F9
     - serious
     - The CI estimate left out the fault phase and undercounted the transistors; CI could take 55
       to 120 minutes.
     - Channel runs use KLU, a 4 ns largest step and a digital clock source for the logic; the only
       circuit fault aims at the start-up bench.
     - The wall time of the whole sign-off run is recorded in the README. The model agreement bench
       does not exist yet.
   * - F10
     - serious
     - At ss_cold the PMOS pair with a threshold near -0.9 V leaves the tail 0.12 V at a 0.6 V input,
       and any L of 0.25 um or more cuts it off.
     - Pair at L = 0.15 um with each well on the common source, a W = 36 um weak-inversion tail, and
       a folded first stage so the pair drains sit low.
     - Channel bench at ss_cold (the sine reaches 0.57 V); the comparator delay at 0.6 V and ss_cold
       was 10.3 ns in a block run. The agreement bench does not exist yet.
   * - F11
     - moderate
     - With the slope 2% slow, 0.6 V maps to code 252 and some cells never fire.
     - VRAMP0 = 0.07 V and about 2.2 mV a code, so 0.1 to 0.6 V maps to codes 14 to 241.
     - The model's full-scale and INL runs with the trim one step off do not exist yet.
   * - F12
     - moderate
     - A fired comparator changes its ramp-side load by 3 to 6 fF, so 15 early firings move a late
       code by 1.2 LSB with a 15 pF ramp capacitor.
     - Cramp is 51 pF of MIM; the pair is W = 16 um, whose load change was measured at 3.7 to 6.3 fF
       over the corners.
     - The comparator's load change was measured in a block run. The model or agreement run with 15
       early cells does not exist yet.
   * - R1
     - serious
     - After the one-point calibration, a mean pedestal of -40 mV turns into an 8% slope error and a
       9% gain error over 0.1 to 0.6 V, and a 0.1 V input reads 0; the full-scale error taken at
       0.6 V hides it.
     - Dummy switches on Cs (NMOS at 0.4 of the switch width, PMOS at half) bring the mean pedestal
       to -6 to -18 mV at tt. The correction of TARGET by a second reference level and the
       full-scale error taken on the code span from 0.1 to 0.6 V belong to the logic and the model,
       which do not have them yet; both stand in the pending list.
     - Project row ``sine_amplitude`` holds the fitted amplitude to the applied one within 5%.
   * - R2
     - serious
     - A trigger just after re-arming, or one still high from the last event, gives a pulse too
       short to travel the line; the old samples leave with VALID.
     - The sequencer raises the line first and arms the latch only after the synchronised last tap
       has been high for 4 cycles; the latch is edge-triggered, so a TRIGGER already high is ignored.
     - RTL testbench cases for a trigger before arming and one already high at arming; the channel
       bench sends a 40 ns trigger train across the re-arm and takes the event that follows it.
   * - R3
     - serious
     - The fit leaves amplitude, offset and step free, so a dead channel (all codes 255) or a 20%
       gain error fits with a small residual.
     - The sine covers 0.13 to 0.57 V, and project rows hold the fitted values to the applied ones.
     - Project rows ``sine_amplitude`` (5%), ``sine_offset`` (8 LSB), ``sine_step`` (5%) and
       ``calibration_done`` at every corner.

Review of the first whole channel, and of the plan's change
-----------------------------------------------------------

V1 to V7 were found by a review of the first whole channel, W1 to W5 by the review of the plan's
change that brought the drawn array and the two-point calibration, and X1 by the review of the drawn
array. Figures are from the whole sign-off
run that the README records unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - Every copy made with m shares one mismatch draw in ngspice, so the delay line, the ramp and the
       bias carried about twice their true mismatch; and the capture under mismatch missed 1 LSB.
     - Every matched device is a separate instance (delay line 340, ramp 282, bias 69 transistors).
       The channel bench prints the fixed pattern of the tap times and of the sampling instants
       apart; the readout measures each cell's sampling-time offset from two events of a 500 MHz
       sine 90 degrees apart and the fitter uses them.
     - Project row ``sine_capture_mismatch`` (channel bench, three seeds at tt): met, 0.69 to 0.80 LSB
       (1.18 to 1.99 LSB without the correction); the taps scatter by 11.0 to 20.5 ps rms and the
       sampling instants by 12.0 to 21.0 ps, and the measured offsets lie within 2.4 to 3.0 ps of the
       probed instants. The bench prints ``tap_pattern_ps``, ``instant_pattern_ps``,
       ``timebase_pattern_ps`` and ``timebase_against_instants_ps``; tests of the time base in
       ``tests/test_timebase.py``.
   * - V2
     - serious
     - One-point calibration turns common offsets into a slope error of up to 3.8%.
     - Two-point calibration: each trial of the search converts VCAL and VCAL/4 from an on-chip
       res_high_po divider, and the summed code difference of the 16 cells is compared with SPAN.
     - Model rows ``full_scale_error`` and ``inl`` at every corner; the channel bench's
       ``sine_amplitude`` row on transistors, and the crossing that it missed before (5.24 % at ff,
       1.98 V, 0 C with passives high) now at 4.34 % (crossings run after the change).
   * - V3
     - moderate
     - The far-cell bandwidth was taken at one input level.
     - The worst of 0.1, 0.35 and 0.6 V at the pin.
     - Bench bandwidth prints ``far_cell_100mv_mhz``, ``far_cell_350mv_mhz``, ``far_cell_600mv_mhz``
       and the worst, ``far_cell_mhz``: worst 1224 MHz at ss_hot with the array extracted with
       capacitance only, and 1168 MHz at ss_hot with resistance, in the array's configuration.
   * - V4
     - moderate
     - The ramp's noise term was typed in, and the noise after subtraction held only for an averaged
       pedestal table.
     - The noise bench simulates the ramp's current and reset noise with the bias and ramp blocks;
       the readout's pedestal table averages 64 events by default, and the bench adds that table's
       own noise and prints ``pedestal_events``.
     - Bench noise: 0.80 to 0.87 mV rms over the corners, of which the ramp's term is 0.24 mV at tt.
       Tests of ``pedestal_table`` in ``tests/test_readout.py``.
   * - V5
     - moderate
     - The logic's supply current comes from an estimator written in the project.
     - OpenSTA's report_power on the flow's routed netlist, with the activity of a gate-level run of
       one sampling and conversion event; the estimator is retired.
     - Power bench at tt, ``logic_current_ma``: 1.23 of 1.66 mA in the clean-clone ``.ci/run`` of
       2026-12-21 at commit 41b310d.
   * - V6
     - minor
     - R_TERM spans 42.6 to 58.0 ohm over the corners.
     - None yet: ``termination_trim`` stands in the pending list.
     - The channel bench prints ``termination_ohm``: 42.6 to 58.0 ohm over the corners.
   * - V7
     - minor
     - The pedestal bench printed only the total spread.
     - The bench prints ``comparator_sigma_mv`` and ``switch_sigma_mv``. The comparator part
       dominates; one attempt at the 4 mV stretch (a wider signal-side pair) is recorded in the
       design notes and was not kept.
     - Bench pedestal, 40 seeds at tt and 1.62 V: comparator part 5.03 mV and switch part 0.78 mV of a
       5.65 mV spread (means over the seeds).
   * - W1
     - serious
     - The VCAL/4 tap settles too slowly on the calibration bus at ss_hot, so the difference reads low
       and the slope ends up to 2.8 % low.
     - The level switches at the finish of the preceding conversion, with the calibration gates
       closed at the same edge, and the cells and bus settle for at least 32 cycles (39 in the
       logic as built); four units of about 0.4 kohm give the tap that settles the cells' bus
       reservoirs, 240 uA from VCAL at ss_hot; SPAN is given to 1/16 of a code.
     - Row ``reference_settling`` at ss_hot: 0.007 LSB against 0.1 LSB (reference bench, array on the
       bus). The logic bench checks 32 cycles of closed gates on a steady bus before each calibration
       conversion. The channel bench prints the trim found on transistors.
   * - W2
     - serious
     - A search that ends on its last two trials fails half of all results.
     - The search ends on the last kept trim R and R + 1; only TRIM 0 needs its own trial, when no bit
       was kept, since the last cleared trial is R + 1. The bracket and the 0 or 255 tests apply to that
       pair only.
     - Logic bench cases for results 0, 1, 12, 15, 16, 31 and beyond both ends, and a first trial that
       clips at 255; the planted logic fault that drops the TRIM 0 trial fails four of them.
   * - W3
     - serious
     - With capacitance-only extraction, R_TERM drawn at the far end passes every check.
     - The array's own configuration extracts with resistance and holds the far cell's DC level at
       0.6 V to the near cell's within 0.18 % (half an LSB), at tt, ss_hot and ff_cold.
     - Row ``far_cell_dc_gain`` of the array's configuration: at most 8e-8 % at the three corners. Its
       planted fault moves R_TERM to the far end in ``layout/array.tcl`` and fails that row with 3.5
       to 4.4 %.
   * - W4
     - serious
     - The sign-off's CPU time and wall time grow past the budget.
     - The pedestal runs sweep only a window around the trips; the channel bench's control search
       starts from a narrow bracket, its pedestal event follows the slowest calibration closely, its
       time-base events run only in the mismatch samples, and ngspice bypasses the devices that do not
       move; the calibration gates close at each finish, so the bus settles through the readout; the
       model and agreement benches at one corner share one characterisation, whose static trips are
       swept through a 4.5 mV window, and one control search; the block benches keep their operating
       points and skip the runs that no row reads; the configurations run at the same time.
     - ``.ci/run`` on a clean clone of 2026-12-21 at commit 41b310d, the three configurations at once:
       60.0 minutes of wall time and 300 CPU-minutes, over the budget, with the flow, the model fault
       and the agreement bench in it (65.2 minutes and 341 CPU-minutes before, without the flow and
       the model fault); it stands in the pending list as ``run_time``, and the README records it.
   * - W5
     - moderate
     - With VRAMP0 at 0.07 V and a mean pedestal of -18 mV, a low cell reads 0 at 0.1 V.
     - VRAMP0 is set from the pedestal as measured: the codes sit 13 to 17 mV above the input at tt, the
       other sign than the plan's estimate, so VRAMP0 is 0.085 V, about 14 spare codes at each end.
     - Model ``inl`` over 0.1 to 0.6 V at every corner; the agreement bench's second event, which
       prints ``below_ramp_code_max``, the largest code of the cells below VRAMP0 (0 expected).
   * - X1
     - serious
     - Calibration gates all open on one bus: after calibration the line converted 4 to 6 % low; far
       cells read VCAL/4 as 0.
     - 1 pF bus reservoir and 2.9 pF supply decap per cell.
     - Rows ``calibrated_full_scale``, ``calibration_above_ramp``.
