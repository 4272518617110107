Design review findings
======================

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases by
hand and with a sampled-loop calculation of the plan's own equations, and the plan was changed
for every finding. No limit was eased. The table keeps each failing case, its severity, the fix
and the run that covers it in this project. A run named as later work is not built yet. The
whole-loop benches (``dc``, ``step``, ``ramp``) exist, but their runs still stop early, so the
rows they carry stand in ``signoff/pending`` with the reason.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A -FS to +FS step drives the phase difference past the XOR fold, the rings slip and the
       PVG reaches 70 to 140 mV. A beat of exactly k·fs between the rings is invisible to the
       sampled XORs and holds false locks.
     - blocks pvg_swing, the DC rows, ramp and agreement
     - Slip guard in the quantizer: two tri-state phase detectors on the stage-8 taps force
       all 16 DAC bits to 0 or 1 while the phase difference lies outside 0 to π. The loop
       calculation carries the same guard.
     - ``step`` bench at every corner (pvg_swing), ``quant`` bench (forcing in both
       directions), ``tests/test_loop.py`` (beat lock broken only with the guard), overload and
       beat-lock runs of the loop calculation (``make loop``). The whole-loop overload and
       beat-lock benches are later work.
   * - R2
     - With k2 = 0.625 and k1 = 0.308 the margin after the hold is 36° and a step overshoots
       by 43 %.
     - degrades every transient row
     - C_f raised from 33 pF to 120 pF and K_s set near 25 MHz/V, which gives k1 = 0.068,
       k2 = 0.50 and 60.8° at the nominal point, 54.1° at the worst of K_s ±40 % and
       R, C ±10 %.
     - ``tests/test_loop.py`` (margin of the chosen loop), ``make loop``. The model's step over
       corners is later work.
   * - R3
     - Power-up falls inside the 80-clock DC window and leaves the input across C_f, which is
       already a slip state.
     - blocks dc_code_n08 and dc_code_p08
     - rst_n shorts C_f, holds the code at 8 and freezes the rings a quarter turn apart. The
       whole-loop benches start from the operating point with rst_n low and count from the
       synchronous release.
     - ``dc``, ``step`` and ``ramp`` benches, ``startup`` bench (bias settles in 10 µs)
   * - R4
     - The common-mode state of a 16-stage pseudo-differential ring is a DC solution and can be
       stable, so a symmetric schematic never oscillates.
     - blocks every whole-loop row
     - The reset holds one stage of each ring low. Cross-couplers are sized so that the
       common-mode state is unstable.
     - ``ring`` bench at every corner (sym_start, held_code)
   * - R5
     - With the transconductor current set by V_GS, f0 moves from 1.7 to 6.0 MHz over corners
       and K_s falls short of the plan.
     - degrades loop margin and the offset stretch row
     - Each side's DC current is set from ibias through split tail sinks, so f0 tracks vref/R.
     - ``ring`` bench at every corner (f0_mhz, ks_mhz_v)
   * - R6
     - One 80-clock DC run takes 19 to 33 minutes and the 272-clock ramp hits the bench
       time-out.
     - blocks ramp by time-out
     - The ramp is 128 clocks, the SAFF is lean and f0 stays near 3 MHz. Each whole-loop
       bench sets ``minutes`` and prints its simulation seconds.
     - ``dc``, ``step`` and ``ramp`` benches (sim_seconds)
   * - R7
     - The 64-clock mean depends on the start phase, so model and transistor runs from
       different starts can differ by more than the 0.005 FS agreement limit.
     - can block agreement
     - Every whole-loop run starts from the reset. The model is to start from the transistor
       run's state at release.
     - ``dc`` bench. The agreement row needs the model and is later work.
   * - R8
     - Near f0 = 3.20, 3.52 and 3.84 MHz the active DAC units stop rotating and unit mismatch
       turns into distortion.
     - degrades sfdr margin
     - Each corner's f0 is checked against these points.
     - ``ring`` bench (f0_mhz row). The f0 sweep of the model is later work.
   * - R9
     - With FS at D = 8 ± 6.4 the saturated DAC returns too little current and a step passes a
       whole turn.
     - blocks pvg_swing and overload recovery
     - FS maps to D = 8 ± 5.
     - ``step`` bench, ``make loop`` (overload recovery within 21 clocks over the spread)
   * - R10
     - After an excursion of more than a turn a tri-state detector pairs the wrong edges and
       the loop sits in a 0/16 limit cycle with a correct-looking mean.
     - blocks beat-lock recovery
     - Both detectors are reset when the forced level flips or both catches are set.
     - ``quant`` bench, ``tests/test_loop.py``, ``make loop`` (code range over the last 64
       clocks). The whole-loop beat-lock bench is later work.
