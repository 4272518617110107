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

Second round
------------

The first transistor cut was run and read as netlists, and the revised plan was read again.
Each finding below was worked into the circuits of the second cut. Cases C1 to C3 come from a
separate reading of the plan against the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - ngspice stops the whole loop a few clocks after the release. The solution turns to NaN at
       clock events of the SAFF array, because Newton iterates of kilovolts overflow the PSP
       gate-tunnelling current, and it stays NaN at every step size. One SAFF with its clock
       buffer and a slow clock edge reproduces it.
     - blocks every whole-loop row
     - A simulator fault, not the circuit. Circuit and bench measures are tried and recorded.
       Until one holds on the reproducer and on every whole-loop bench at three corners, the
       whole-loop rows stand pending with a 'tool:' reason, and runs with gate tunnelling off
       are kept as diagnostics.
     - ``tests/test_divergence.py`` (twelve reproducer runs must still stop), ``make repro``,
       ``make diag``, the whole-loop benches in every ``signoff run``
   * - R12
     - With the guard active, the codes after the release at +0.8 FS jump between 0 and 16,
       because detectors cleared at an arbitrary instant land in the wrong state.
     - blocks dc, step and ramp rows
     - Detectors held in reset until 1/8 turn after a rising edge of ring N's tap (R15).
     - ``rearm`` bench, re-arm sweep of the loop calculation (``make loop``,
       ``tests/test_loop.py``)
   * - R13
     - The transconductor was a fully differential pair, not the pseudo-differential one that
       the specification names.
     - requirement 1(b)
     - Each half has its own R_s to a shared node, which a replica half holds.
     - ``ring`` bench (input common mode moved ±20 mV), ``replica`` bench
   * - R14
     - Several devices lay beyond the fitted PSP range (L up to 10 µm, W up to 10 µm per
       finger).
     - every figure that these devices set
     - Series stacks of at most 10 µm and fingers of at most 10 µm, with the bias replicas
       copying the DAC stacks segment for segment.
     - ``dac``, ``bias_loop``, ``startup``, ``noise`` and ``ring`` benches rerun on the new
       devices
   * - R15
     - A detector released on ring N's tap edge races the flip-flop that the same edge
       clocks, and a captured edge repeats at every re-arm.
     - blocks the dc rows and pvg_swing where it captures
     - Release from ring N's stage four stages after the tap, 1/8 turn after its edge. The
       loop calculation also showed that this release needs the second detector to compare P
       rising with N falling. With P falling against N rising it mis-pairs after every
       release and forces in lock.
     - ``rearm`` bench (release-to-edge spacing), ``tests/test_loop.py``
   * - R16
     - The replica's gate must sit at the PVG common mode, and VDD/2 misses it by 60 mV at
       ss_cold and ff_hot.
     - moves K_s out of the loop calculation's range
     - The replica gate is a vcm pin driven from the bench's 0.6 V.
     - ``ring`` bench at every corner with the input common mode at 0.58 and 0.62 V
       (rows ring_ks_cm_low, ring_ks_cm_high)
   * - R17
     - With stacks the channel grows to about 1770 MOS and a dc run would take over an hour, so
       the ramp would exceed CI's limit.
     - breaks the CI budget
     - A lean quantizer, a budget of 30 CPU minutes for a dc run at typical, and each
       whole-loop bench printing its CPU seconds.
     - ``cpu_seconds`` of the ``dc``, ``step`` and ``ramp`` benches, ``make diag``
   * - R18
     - A remedy for R11 judged on one corner and a few reproducer runs could be called a cure
       without covering the corners and the netlist.
     - could hide the whole-loop rows
     - A remedy counts only when every whole-loop bench completes inside signoff at three
       corners, once more with the clock phase shifted, and the twelve reproducer runs pass.
     - the whole-loop benches in every ``signoff run``, ``make repro``
   * - R19
     - A beat lock sits at k·fs/K_s of PVG offset, which the guard must break.
     - R1's false locks go unverified
     - The loop calculation starts from fs/K_s and 2fs/K_s on C_f, with and without the guard.
     - ``make loop``, ``tests/test_loop.py`` (beat locks held without the guard and broken
       with it). The transistor beat-lock run is later work.
   * - C1
     - A detector reset at an arbitrary instant forces a loop that is in lock, for about half
       of all reset instants.
     - blocks the dc rows
     - As R12 and R15. The loop calculation sweeps the re-arm instant over a clock at D = 1, 8
       and 15 and finds no forced clock with the 1/8-turn release, against up to 36 with an
       immediate clear.
     - ``tests/test_loop.py``, ``make loop``, ``rearm`` bench (no forced clock at tt, ss_cold
       and ff_hot), ``make diag`` (whole loop in lock, forces connected). Its forcing in lock in
       earlier whole-loop runs came from ngspice's default tolerances (see the design failures).
   * - C2
     - A switching error within the plan's 0.13 fC per transition changes the DAC error by about
       0.004 FS between zero input and the −1 dBFS peaks, where fewer units switch each clock.
       That is a second harmonic near −52 dB, which a model with static unit errors and the DC
       rows both miss.
     - hides an SFDR failure
     - The DAC bench drives every unit from its own XOR cell at each corner and prints the sum of
       the on and off charge per transition. A stretch row holds it to 0.05 % of I_u·Ts. The sum
       is 0.10 to 0.18 % of I_u·Ts, set by the unit's own complement, whose lag makes one edge
       break-before-make at the four switches. The model is to carry each unit's summed charge.
     - ``dac`` bench at every corner (q_switch_sum_fc, stretch row dac_switch_charge_sum), the
       model's sfdr row (later work)
   * - C3
     - A current source below each R_s fixes the drain current, so K_s is near zero, while one
       shared tail source makes the pair fully differential.
     - requirement 1(b), K_s
     - Both R_s return to one low-impedance node set by the replica half.
     - ``ring`` bench (ks_mhz_v), ``replica`` bench

Third round
-----------

The second cut was read as netlists and benches, and the doubtful cases were rerun as short
block simulations. Each finding below was worked into the circuits, benches and CI of the
present cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R20
     - The ``ring`` bench fed ibias from an ideal source. The bias block's own output, a pair
       whose width was set at tt, gave 4.5 % less at ff_hot, where f0 then sat 43 kHz from the
       3.20 MHz stall.
     - a met row fails in the channel
     - ibias is 32 copies of the DAC source stack and cascode, 2 I_ref by count. The ``ring``,
       ``replica``, ``noise``, ``dac``, ``startup`` and ``bias_loop`` benches take their bias
       from the bias block.
     - ``ring`` bench at every corner on the bias block (ring_stall and the K_s rows)
   * - R21
     - With the channel's 1 µs supply ramp the bias took 12.1 µs at tt and 13.2 µs at ff_hot
       to settle, and the core was released near 6.1 µs on a moving bias.
     - a met row fails at the fast ramp, the dc rows start on a moving bias
     - The start-up is sensed on vbp and drives its kicks through inverters. The ``startup``
       bench runs a 1 µs and a 100 µs ramp and reports the worse. The whole-loop decks hold
       the reset for 28 clocks, 3.5 µs past the slowest settling.
     - ``startup`` bench at every corner (bias_startup), the planted start-up fault,
       ``benches/channel.inc``
   * - R22
     - 'tool:' reasons of the power and ramp rows rested on the project's own time-outs.
     - pending reasons not shown true
     - A 'tool:' reason names a stop seen on that row's own deck and corner. A run that ends in
       its time-out is written as its CPU need against the time allowed.
     - ``signoff/pending``, against the runs of each whole-loop deck at each corner
   * - R23
     - CI took 330 CPU minutes, which does not fit CI's 120 minutes on two cores.
     - blocks every landing on a small machine
     - The quantizer and re-arm benches are cut to their cases, and the whole-loop benches'
       time-outs come from a CI budget of 200 CPU minutes. Their complete runs are the ``make
       full`` and ``make diag`` targets. ``.ci/run`` prints its wall and CPU time.
     - ``.ci/run`` on a clean clone
   * - R24
     - The quantizer benches drive the phases from pulse sources, and the guard's forcing seen
       in the channel never showed there.
     - the guard rows can pass while the guard forces in the channel
     - A bench on vcoint and the bias block drives the quantizer open loop at D near 1, 8 and
       15 with the forces connected.
     - ``qring`` bench at every corner (rows qring_codes, qring_forced)
   * - R25
     - The DAC balance figure was half the mismatch that its row names, so −0.32 and +0.30 %
       were really −0.64 and +0.60 %.
     - a project row passed at half its limit
     - The figure is the mismatch relative to the mean unit current. The fixed leakage trim on
       vbn is replaced by a leakage return that follows the sinks' gate tunnelling.
     - ``dac`` bench at every corner (dac_balance)
   * - R26
     - pip refused to install into a stock, externally managed Python, so neither README
       command ran with only the system's paths.
     - the README commands fail on a fresh machine
     - The Makefile makes a virtual environment in build/, and ``.ci/run`` installs Debian's
       python3-venv when it is missing.
     - ``.ci/run`` on a clean clone
