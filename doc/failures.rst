Design failures
===============

Each note gives what failed, its cause and the fix. Figures name the bench and corner that
showed them.

Loop filter
-----------

* **36° of phase margin with C_f = 33 pF.** The sampled-loop calculation of the starting values
  (k2 = 0.66, k1 = 0.33 at K_s = 33 MHz/V) gave 36° at the nominal point and 27° at the worst
  of K_s ±40 % and R, C ±10 %. The zero at 1/(R_zh C_h) sat too close to crossover, where the
  half-clock delay of the NRZ DAC already costs 20°. R_zh is held at 12 kΩ by the step jump,
  so C_f was raised to 120 pF and K_s lowered to about 25 MHz/V: 60.8° nominal and 54.1° at the
  worst corner of the spread (``make loop``).

Bias
----

* **Bias stuck at zero after power-up.** vbpc was derived from vbn, and vbn needs the cascodes
  on, so each waited on the other. The start-up device now pulls vbpc down together with vbp.
* **Bias amplifier out of range at ff_hot.** vbp sits at 0.75 V there, above the drain range of
  a PMOS pair whose gates are at 0.32 V, so the loop lost control. The amplifier became a
  PMOS-input folded cascode.
* **NMOS sinks 4.8 % below the PMOS sources at ff_hot.** Gate leakage of the long sinks was
  drawn from a reference running at 4 I_u. The reference now runs at the full I_ref and the
  sinks were shrunk to 27 µm², which leaves 0.35 % (``dac`` bench, ff_hot).
* **Bias loop unstable, −27° of margin.** The drain-to-gate capacitance of the 100 µm long PMOS
  sources fed vbp straight into the amplifier input and made a right-half-plane zero near
  120 kHz. The sources were shortened to 50 µm, which moves the zero to about 500 kHz, and a
  10 pF cap_cmim compensates the loop (``bias_loop`` bench, 67.7° at tt).
* **Amplifier offset of −2.6 mV at ff_hot.** The amplifier supplied the PMOS gate leakage on
  vbp. Smaller source devices and about twice I_ref in the pair bring it to −0.6 mV at every
  corner.

* **DAC full-scale balance of +0.65 % at ff_hot after the stacks.** The sink is now nine 10 µm
  segments in series, which needs 20 mV more gate voltage than the single 90 µm device, and the
  gate leakage of the 32 stacks on vbn rose from 0.17 to 0.23 nA each. It is drawn from the
  sink reference, so the sinks fell 1.3 % behind the sources. A 1:11 splitter on the vbnc feed
  now sends about 0.1 I_u into vbn, which gives −0.32, −0.20 and +0.30 % at ss_cold, tt and
  ff_hot (``dac`` bench). The trim centres a leakage that moves with corner and temperature and
  does not cancel it.
* **Bias supply up from 3.74 to 4.14 µA at tt with the stacks.** The higher vbn pushed the
  10 µm fold sinks to 1.7 I_ref. They were narrowed from 1 µm to 0.8 µm, which gives 3.82 µA
  (``dac`` bench).
* **ibias of 1.042 µA at tt with the VCO bias output as two 8 µm/10 µm segments.** Widening them
  to 8.2 µm gives 1.067 µA.
* **Start-up row blind to the sink bias.** The ``startup`` bench judged only the reference
  current, while vbn of the first cut took 7.0 to 8.4 µs to settle. The row now also waits for
  vbn to come within 1 % of the sink current, which reads 7.0, 7.4 and 8.9 µs at tt, ss_cold
  and ff_hot.
* **Start-up over 10 µs at the 1 µs supply ramp.** The ``startup`` bench ramped the supply in
  10 µs while the channel ramps in 1 µs. With both ramps the old bias read 13.09 µs at tt and
  14.37 µs at ff_hot, vbn last. The start-up waited for vbn, a large gate load charged only by
  the copy current, while its kick pulled vbp to 0.24 V against 0.61 V, so I_ref overshot to
  about three times its value and the amplifier slewed its 10 pF back for about 8 µs. The
  release is now sensed on vbp by a one-segment copy of the source, the kicks are driven
  through two inverters so they are fully off after the release, vbn is lifted during the kick,
  the cascode feeds carry four units and the sink reference 2 I_ref. The worse of the two ramps
  reads 5.33, 6.47 and 4.84 µs at tt, ss_cold and ff_hot (``startup`` bench, commit e88e591).
* **Start-up attempts that failed on the way.** Lifting vbn with the old vbn-sensed release let
  it release at 0.19 V before the loop ran, and the bias crawled. A hysteretic second pull-up
  held a false state at ss_cold with about 1.6 I_ref, the kicks fighting the amplifier. A 3 pF
  compensation capacitor kept 72 to 77° of margin but was no faster, and the 100 µs ramp then
  stopped with 'timestep too small' at tt. A later release with hysteresis made the kick and
  sense loop chatter near its threshold, and the slow ramp stopped at ss_cold and ff_hot.
  Each was reverted.
* **DAC balance at half its figure.** The ``dac`` bench printed (I_source − I_sink)/(I_source +
  I_sink), half the mismatch that the row names. Relative to the mean unit current the 1:11
  leakage trim read −0.39, −0.64 and +0.59 % at tt, ss_cold and ff_hot. The gate tunnelling
  current of the sink stacks on vbn is 0.16 % of I_ref at ss_cold and 1.52 % at ff_hot, and a
  fixed trim can only centre it. The trim is replaced by a leakage return, an NMOS gate of
  25 µm² over a channel at vbn, whose tunnelling current follows that of the sinks over process
  and temperature. The balance now reads +0.13, +0.01 and −0.05 % (``dac`` bench, commit
  e88e591).
* **Leakage return hid the planted start-up fault.** With the kicks tied off, the current of
  the leakage return alone started the bias at ff_hot in 5.8 µs. Its gate is now held low
  until the start-up releases, and the fault reads 30 µs at every corner.
* **Failed operating point at ss_cold.** The ``dac`` bench's noise run and the ``bias_loop``
  bench start from a fresh operating point, which found the bias's dead state at ss_cold. Both
  benches now set a nodeset near the running state.

DAC
---

* **Switch charge of 0.19 fC per transition, 1.5 % of I_u·Ts.** The PMOS and NMOS switches on
  each PVG node were driven by the same phase, so their charge added. All four switches are now
  PMOS, with the sink switches on the opposite phase, so the charge on each PVG node cancels
  (0.014 fC at tt in the ``dac`` bench, with each unit making its own complement).

VCO integrator
--------------

* **f0 of 11.8 MHz with 1 µm/0.5 µm ring inverters.** The node capacitance was far too low for
  4 µA. The main inverters were lengthened to 1.16 µm with a 2:1 width ratio, and their gate
  area now sets f0 near 3 MHz without MIM capacitors.
* **Tail current 4.81 µA instead of 4.27 µA.** The 1 µm diode and the single 4 µm tails differed
  by narrow-width effect. The tails are now four fingers of the diode width, with L = 12 µm.
* **f0 on the 3.20 MHz rotation stall.** The ring was resized, and the ``ring`` bench now prints
  the distance from the nearest multiple of fs/8 (150 kHz at tt).
* **K_s of 17 MHz/V instead of 25 MHz/V.** The ring frequency goes as I^0.64, not I, because the
  swing grows with current, so K_s/f0 = 0.64/(V_Rs + I/g_m). The input pair became 40 µm/2 µm
  and 2 R_s was cut from 29 kΩ to 17.5 kΩ.
* **f0 of 2.59 MHz at ss_cold once ibias tracked the resistor corner.** That was 31 kHz from the
  2.56 MHz stall. The typical f0 was re-centred at 3.06 MHz.
* **Transconductor noise of 10 µVrms, 16.3 µVrms in all at ss_cold.** Flicker noise of the
  80 µm² input pair dominated. The pair was enlarged to 80 µm/4 µm at the same W/L, which keeps
  K_s and the operating point, and the total fell to 13.3 µVrms at tt and 13.7 µVrms at ss_cold
  (``noise`` bench).
* **First quarter turn after the release runs slow.** While held, the held stage fights its hold
  switch within the tail current, so the low rail sits 45 mV higher than when running. Both
  rings recover alike and the settled lead is 0.249 turn (``ring`` bench, tt), so this is left
  as it is.

* **Fully differential transconductor.** The first cut degenerated one pair with one R_s between
  the sources and two tail sinks, which rejects common mode. Each half now has its own R_s to a
  shared node, and a replica half with its gate on the vcm pin sets that node.
* **Replica out of saturation.** With the replica drain driving the 4 µm/2 µm sink of the shared
  node, the replica had 54 mV across it, the loop had 8.4 dB of gain and the halves ran at
  1.215 times the replica current (``replica`` bench, tt). A 1 µm/4 µm sink then lost its
  operating point at ss_cold for lack of headroom.
* **Half current following the ring rail.** With the replica drain on the sink gate the halves
  ran at 0.972, 1.034 and 1.089 times the replica current at ss_cold, tt and ff_hot, and f0 at tt
  sat 36 kHz from the 3.20 MHz stall (``ring`` bench). The input devices gain about 6 % of
  current per 100 mV of drain voltage, and the replica drain stayed near 0.65 V while the ring
  rail moved from 0.58 to 0.91 V. The replica drain is now loaded by a PMOS diode that sits
  near the running ring rail, and a quarter of the replica current is compared with ibias on the
  ibias pin, whose voltage drives the sink. The ratio is now 0.998 to 1.003.
* **f0 112 kHz from a stall at ff_hot.** The ring devices were scaled by 0.9957, which gives 146.6,
  137.4 and 134.6 kHz at tt, ss_cold and ff_hot (``ring`` bench).
* **Ring bench blind to the bias block's ibias error.** The bench fed ibias from an ideal source
  at 2 vref/R_bias. The bias block's own output, a pair whose width was set at tt, gave 4.5 %
  less at ff_hot, where f0 then read 3.243 MHz, 43 kHz from the 3.20 MHz stall. ibias is now 32
  copies of the DAC source stack, and the bench takes it from the bias block: 1.171 µA, f0
  3.327 MHz and 127 kHz from the stall at ff_hot (``ring`` bench).
* **No operating point at ss_cold on the new bias block.** The ring bench found no operating
  point at an input common mode of 0.58 V (gmin and source stepping failed), so no ring row was
  measured there. Nodesets near the running state on the bias nodes cure it, and f0 at 0.6 V is
  the same with and without them.

Quantizer
---------

* **Quantizer supply cut off in the sign-off deck.** The quantizer had 101 ports, and ngspice 45
  mishandles a subcircuit header of 100 or more ports on one line, which the flattened deck
  produces. Its devices connected to a node named ``{vdd}``. The db outputs were dropped and
  each DAC unit makes its own complement, which leaves 85 ports.
* **Latches flipped with no input change in the quantizer bench.** Smooth behavioural phase
  sources without breakpoints let 1 to 2 ns steps jump across edges. The stand-in phases are now
  pulse sources, whose edges are breakpoints.
* **Time step too small when a tap converter flips.** The converter nodes had almost no
  capacitance. Each carries a 2 fF estimated wire load.
* **Re-arm bench stopped at ss_cold after it was shortened.** Removing one held clock and
  moving the clock phase with it made ngspice stop with 'timestep too small' at 1.20 µs, about
  10 ns after a clock edge at a lead of 8 stages, which is the SAFF divergence of the whole loop.
  The bench now removes exactly one clock and keeps the clock phase, and reads 0 forced clocks
  and 37.1 ns at ss_cold (``rearm`` bench). A timing change only moves that divergence, so this
  passing run proves no cure.
* **Quantizer on real rings stops at two of the runs tried.** On the kit as installed the
  ``qring`` bench stopped with 'timestep too small' at ss_cold with a lead of 1.5 stages, at
  7.33 µs, 1.3 clocks after the release (trouble at ibias), and at tt with a lead of 14.5 stages
  at 14.18 µs, 0.3 µs before its end (trouble at vref). The ss_cold case with gate tunnelling off
  also stopped (7.87 µs, an inner node of a DAC source stack) and ran through with 1 fF from
  every node to ground: 0 wrong codes and 0 forced clocks at a lead of 1.44 stages. That run is a
  diagnostic and stands for no row. It was made on the bench's first cut, which held 16 clocks
  and drove the real DAC.
* **Quantizer on real rings, as committed, stops at ss_cold.** With 12 held clocks, the move a
  quarter clock after the release and a gate-load stand-in for the DAC (``qring`` bench, commit
  02facba), ngspice stopped at ss_cold with 'timestep too small' and trouble at vcm, the first
  node of the deck, at 9.02 µs with a lead of 1.5 stages and at 5.77 µs with a lead of 8, 3.75
  and 0.50 µs after the release. Every other corner and lead gave no wrong code and no forced
  clock. The two stopped runs with gate tunnelling off and nothing else changed ran through,
  with no wrong code and no forced clock at leads of 1.29 and 8.00 stages, and so did the same
  runs with 1 fF more from every node (``make diag RUNS="qring_1.5 qring_8" CORNER=ss_cold``,
  with and without ``CSHUNT=1e-15``). The stops are the SAFF divergence, and both rows stand
  pending with it.

Whole channel
-------------

* **No operating point for the whole channel.** With rst_n low the operating point failed after
  gmin and source stepping, with the latches and held rings together. The whole-loop benches
  now ramp the supply and the reference from 0 V in 1 µs with rst_n held low for 14 clocks,
  which also exercises the power-up that the reset must survive.
* **Slip guard forces the code right after the release.** In the whole loop at tt with
  vin = +0.8 FS the codes after the release were 8, 0, 15, 16, 12 instead of climbing from 8
  to about 12 (run with ngspice's default reltol of 1e-3). The guard trace shows PFD1 missing
  ring N's first rising edge while in its UP state, so it later sits in its DN-only state,
  sets catch_low and forces all bits to 0 while the loop is in lock. The quantizer bench shows
  the same at tt (6 clock errors, ``quant`` bench). With the forces tied inactive in a debug
  copy, the same loop gave 8, 11, 10, 11, 11, 12, 13, 13, 12, 12, 13, 11, which is what the
  loop calculation predicts. The cause is a race in the 9-NAND detector: its own reset pulse
  is about 0.4 ns long and clears both latches at once, and with both inputs low the detector
  has two wrong stable states. At reltol 1e-3 ngspice took one 380 ps step across the tap
  converter flip, the input edge and the whole reset, and landed in one of them. The tap
  converter output inverters were lengthened to 1.5 µm, so each detector edge spans a few
  hundred ps, and the ``quant`` bench now passes at tt and ss_cold. It still fails 3 clocks at
  ff_hot, where the guard forces 0 twice right after the release and once after a forced 16. The whole loop still lands
  in the other wrong state. Two further findings are open:

  - A detector whose reset_n is pulled up only once both latches have cleared, with a weak
    keeper (one MOS more per detector), passed the ``quant`` bench at tt in a trial copy, but
    the whole loop still forced false codes (8, 11, 13, 16, 15, 13, 12, 0, 16 at +0.8 FS). It
    is not in the design yet.
  - In the whole loop the force and restart flip-flops of the guard change state in the middle
    of a clock period, in step with the tap edges, although they should only change just after
    a rising clock edge. The cause is not found. The next run must save the flip-flop internal
    nodes.
* **Whole-loop runs stop with a time step too small.** After the release, ngspice stops with a
  time step of 6e-21 s, naming a different node each time (vref, vinp, pvgp). The attempts,
  all at tt with vin = +0.8 FS and the running clocks counted from the release:

  - reltol 1e-3 and 1e-4 with method=gear: stopped after 2 to 4 running clocks.
  - 1 pF, then 10 pF and 1 kΩ on the reference pin, and a 1 Ω reference source: stopped after
    3 to 5 clocks, so the named node is not the cause.
  - rshunt = 1e12, chgtol = 1e-13, gmin = 1e-10, trapezoidal integration, 1 fF on the DAC unit
    and SAFF internal nodes, and a 1 ns step limit: stopped after 1 to 6 clocks.
  - trtol = 1: ran 10.5 clocks without stopping, at 1.8 times the CPU time.
  - Guard forces tied inactive: ran 12 clocks, then stopped. With abstol = 1e-10 added it
    stopped after 5 clocks, and with itl4 = 50 added it stopped at exactly the same time.
  - With the forces tied inactive, cshunt of 0.1 fF and 1 fF on every node: stopped after 12
    and 14 clocks. KLU in place of the default sparse solver: stopped after 2 clocks.
  - Both phase detectors removed, in a debug copy: stopped after 6 clocks, at a rising clock
    edge, so the detectors are not the only cause. Most stops fall on a clock edge, where 32
    SAFFs regenerate and some sample a stage near its crossing.

  In the clean-clone ``make test`` every ``dc``, ``step`` and ``ramp`` run stopped the same
  way. At ss_cold they stopped during the supply ramp, before the release (0.47 to 0.61 µs).

  The longest run so far was the ``dc`` bench at ff_hot with vin = −0.8 FS in a clean-clone
  ``make test``: it stopped at 87.5 of 96 clocks. Between guard upsets in the first 9 clocks
  and after clock 62 it held D at 3 to 5, centred on 4, which is −0.8 FS. The supply power over
  its partial window read 354 µW at 1.32 V. That needs a look even though the power row is held
  at tt only, because the quantizer bench alone draws 35 µA at ff_hot.

  Open: the whole-loop rows stay in the pending list until a run finishes.

Second cut, whole channel
-------------------------

* **351 µW at ff_hot, 257 µW of it in the guard.** A diagnostic run of the first cut at ff_hot
  and −0.8 FS, with a supply source for every block, drew 276 µA in all: 260 µA in the
  quantizer, 257 µA of it in the guard, 10 µA in the core and 5.5 µA in the bias. The tap
  converters of the guard sense ring stage 8 with NMOS inputs, and the ring's low rail sits at
  0.87 V at ff_hot (0.55 V in the quantizer bench's stand-in phases), so both sides conducted
  all the time. The second cut's converters are latches pulled up by PMOS inputs, which are
  off at VDD, with pull-downs through an NMOS gated by the same tap.
* **Whole-loop divergence, measures tried in the second cut.** Each was judged on the dc bench
  at tt and +0.8 FS and, where it applies, on the twelve runs of the SAFF reproducer
  (``make repro``: three clock phases, both input polarities, one and eight flip-flops). The
  kit as installed stops in all twelve, and the copy with gate tunnelling off completes all
  twelve.

  1. Fast clock edges. A 100 ps pulse through 1 kΩ in place of the reproducer's slow edge
     completes all twelve reproducer runs, also with an input that crosses the other input
     slowly. The whole-loop benches already clock the channel that way, and the first cut
     still stopped at 6.97 µs, 3.8 clocks after the release, so the slow edge is only the
     reproducer's trigger.
  2. Breakpoints at 0 to 1.6 ns after every rising clock edge, from a dummy PWL source, which
     forces short steps while the SAFFs regenerate. The first cut then stopped at 8.06 µs
     instead of 6.97 µs. The stop only moved.
  3. The second cut itself, with the lean output latch, stacked bias and DAC devices and the
     pseudo-differential transconductor. It stops at 7.59 µs with the kit, 3.9 clocks after
     the release, and the step bench at ss_cold stops at 0.58 µs during the supply ramp. With
     reltol = 1e-4 and gate tunnelling off it ran 20 clocks before it stopped.

* **Whole-loop stops in the clean-clone** ``make test`` **of the second cut.** Every whole-loop
  run stopped with 'timestep too small': dc at tt at 7.40, 9.27 and 7.88 µs (+0.8, 0 and
  −0.8 FS), at ss_cold at 0.578 µs during the supply ramp, at ff_hot at 9.57 µs (±0.8 FS) and
  at 20.96 µs (0 FS, about 38 clocks after the release, the longest so far), step at 7.88,
  0.578 and 8.01 µs, ramp at 8.40 µs.
* **Guard silent at ss_cold.** In the ``quant`` bench with the forces active, the second-cut
  guard forced correctly at tt and ff_hot and never forced at ss_cold (4 clocks wrong). In the
  ``rearm`` bench at ss_cold the detectors are never released from their hold, and at tt and
  ff_hot the bench's measure of the last detector edge before a release finds none, so every
  run is void. The forces were tied inactive at the output gates until the guard passed.
  Fixed together: the mirror devices of the tap converters were lengthened from 0.5 to 2 µm
  and their bleed PMOS halved, with 10 fF on each mirror diode; the weak keeper NMOS of every
  flip-flop in the guard and the reset synchronizer was lengthened from 0.5 to 1.5 µm; the
  SAFF got precharge devices on its side and tail nodes; and the ``rearm`` bench takes the
  first tap edge from 250 ns before the release, less than one turn of its stand-in rings,
  where its measure of the last edge before the release had found none. The share of each
  change in the fix was not isolated. With the forces connected, the ``quant`` bench gives no
  wrong code and no wrong force at tt, ss_cold and ff_hot, and the ``rearm`` bench no forced
  clock at any of the three leads, with 36.8, 37.1 and 37.2 ns between release and the
  nearest detector edge (``signoff sim`` of each bench at each corner).
* **Second cut stops with gate tunnelling off.** Unlike the first cut, the second cut also
  stops in the diagnostic runs, 1 to 3 clocks after the release, with 'timestep too small' and
  no NaN under ``set ngdebug``. Swapping blocks back to the first cut, all at tt and +0.8 FS
  with gate tunnelling off and the first-cut quantizer: new bias and DAC stopped at 7.42 µs,
  new bias with the old DAC at 6.40 µs, old bias with the new DAC at 9.57 µs, and old bias and
  DAC with the new transconductor completed 80 clocks. The series stacks of the bias block and
  the DAC units bring the stop, and the bias nodes were still moving at the stop (in the run with
  the new bias and the old DAC, vbn read 0.51 V and fell by about 38 mV/µs). Open: the next step is to hold the reset until the stacked bias has
  settled (the ``startup`` bench gives 7.0 to 8.9 µs for vbn, against a release at 6.05 µs)
  and to find the node whose Newton update fails.
* **CPU.** The diagnostic run with the new transconductor and the first-cut quantizer, bias and
  DAC took 3547 CPU seconds for the 96-clock dc deck at tt: 28,792 time points (300 a clock)
  and 6.8 Newton iterations a point. That is twice the budget of 30 CPU minutes. The second-cut
  quantizer has 958 MOS against 1062, and the stacks add 239 MOS.

Whole channel with the guard connected
--------------------------------------

* **Stop during the held reset, gate tunnelling off.** To test whether the unsettled bias
  brings the stop, a diagnostic dc run at tt and +0.8 FS released the reset after 26 clocks
  instead of 14. It stopped at 9.57 µs, a rising clock edge 2 clocks before that release,
  with vbn still falling (0.451 V). So the stop needs neither a running loop nor a release.
  The same deck held in reset for 40 clocks, with the SAFF precharge below, completed.
* **Operating point.** With the second cut, the operating point with rst_n low and the clock
  low converges at tt and ss_cold after dynamic gmin stepping, but lands in a state with every
  output at 1.125 V at tt and 395 µA of supply current, which is latches left half way, and
  fails at ff_hot after gmin and source stepping. The benches keep the supply ramp.
* **Whole-loop divergence, measures tried on the channel with the guard connected.** The
  numbering continues the list of the second cut.

  4. Precharge of the SAFF side and tail nodes, which the earlier cuts left weakly driven, a
     threshold or more below VDD, while the clock is low. The reproducer's frozen first-cut SAFF with the three precharge devices
     added completed 7 of 12 runs with the kit (stops at 8.8 to 21.5 µs, each at the clock
     buffer node); frozen as it is, it stops in all 12. In the channel, the reset-held
     diagnostic deck above completed. With the kit, the ``dc`` bench at tt still stopped at
     6.62, 8.40 and 8.40 µs (−0.8, 0, +0.8 FS) with the forces tied, and at 6.24, 6.41 and
     6.25 µs with the forces connected, 0.2 to 0.4 µs after the release (``signoff sim``).
     The diagnostic runs after a release still stopped: 8.40 and 9.57 µs at −0.8 and 0 FS
     with the forces tied, 9.57 µs at +0.8 FS with them connected.
  5. cshunt = 1 fF, a capacitor from every node to ground, dc at tt and 0 FS. With the kit it
     stopped at 9.23 µs.
  6. Trapezoidal integration in place of gear, diagnostic run at tt and 0 FS: stopped at
     7.30 µs.
  7. reltol = 1e-4 and vntol = 1e-5, which the guard needs (note below), with the kit and
     without cshunt: the ``dc`` bench at 0 FS (``signoff sim``) had not finished after 60
     minutes at tt and after 30 minutes at ff_hot, and stopped at 0.62 µs at ss_cold, during
     the supply ramp ('timestep too small', trouble at vref). The same tt deck run by ngspice
     directly without a time-out ran 50 clocks after the release, with codes of 7 to 9 and the
     differential PVG within ±1.84 mV from the 16th clock on, and then stopped at 25.44 µs,
     again with 'timestep too small' and trouble at vref, after 12191 CPU s. It does not count
     as a cure: every corner still stops or runs out of time, and the twelve reproducer runs at
     these tolerances completed 2 of 12, stopping between 0.51 and 23.7 µs. In the clean-clone
     ``make test`` the dc runs stopped at 7.12 µs at tt and +0.8 FS and at 0.62, 0.61 and
     7.17 µs at ss_cold (0, +0.8, −0.8 FS), and the others ran into the 30-minute time-out
     (tt at −0.8 and 0 FS, ff_hot at all three levels); the step runs stopped at 7.34 and
     7.90 µs at ss_cold and ff_hot and ran out of time at tt; the ramp at tt ran into its 60-minute time-out.

  Two diagnostic runs at tt and 0 FS narrow the cause. With the four bias lines held by ideal
  sources at their settled values, the run still stopped at 7.18 µs, so the bias block is not
  needed for the stop. With cshunt = 1 fF and gate tunnelling off, the 24-clock deck completed
  in 650 CPU s with the stacked DAC units (5.2 Newton iterations a point) and in 455 CPU s with
  the first-cut single-device units (4.7), which lie outside the kit's fitted range and stay
  out of the design.
* **Whole-loop stops in the clean-clone** ``make test`` **with the SAFF precharge and the guard
  fixes (forces tied).** dc at tt at 7.06, 8.01 and 8.40 µs (−0.8, 0, +0.8 FS), 2.6 to 6
  clocks after the release; at ss_cold at 0.574, 0.599 and 0.574 µs, during the supply ramp;
  at ff_hot at 5.66, 8.18 and 5.66 µs, where 5.66 µs is the clock edge that first samples
  rst_n high, before the release. Step at 7.49, 0.574 and 8.01 µs, ramp at 7.97 µs.
* **Guard forces in lock in the whole loop.** With the forces connected, a 48-clock diagnostic
  dc run at tt and 0 FS (gate tunnelling off, 1 fF from every node to ground) gave the codes
  8, 0, 12, 9, 0, 14, 12, 9, 9, 8, 8, 8, 8, 7, 8, 16, 2, 3, 5, 8 after the release. The
  saved guard outputs show force_low in clocks 1 and 4 and force_high in clock 15, with the
  loop in lock at D = 8. The same run with the forces tied gave 8 in every clock but four
  (7, 9, 9, 7 from clock 18 on). The 96-clock runs with the forces connected had mean code
  errors of 0.038, 0.54 and 0.47 FS at 0, +0.8 and −0.8 FS, with a code of 0 or 16 in 7, 14
  and 8 clocks of the 64-clock window. The ``rearm`` bench, whose stand-in ring phases have 8 ns edges and the
  right low rail, does not show it. A 34-clock diagnostic deck with the guard's nodes saved
  (same settings, 1382 CPU s) shows where it goes wrong: the rings start a quarter turn apart
  (P's tap rises at 6.059 µs, N's at 6.185 µs, with a period near 0.46 µs while the bias
  still settles), ring N's stage 12 rises at 6.240 µs and the hold is released at 6.253 µs.
  The next tap edges are N falling (6.410 µs), P rising (6.528 µs) and N rising (6.672 µs), so
  detector 1 should show P ahead first. Instead its DN output asserts at 6.420 µs, as N's
  converter output falls, and force_low rises at the same instant. Detector 1 thus takes the
  falling edge of N as an N event right after a release: the case that the delayed complement
  of each input is meant to prevent, which the bench's 8 ns stand-in edges do not reach. The
  forces were tied inactive again and the guard stood in the pending list.

  *Cause: ngspice, not the guard.* A 20-clock deck of the same settings with the complements
  and the detectors' arm latches saved (338 CPU s) shows that nothing crossed a threshold: in
  the one time step from 6.4193 to 6.4206 µs, detector 1's arm latch, its DN, detector 2's DN,
  catch_low and force_low all went from 0 to about 1.16 V, while n_rise stood at 1.20 V, its
  complement at 0 V and n_fall had only reached 0.13 V. Each latch lands in its other stable
  state within a time step of about 1.3 ns, which the integration's error control accepts.
  Changes, each on an 18-clock deck at 0 FS with the forces connected:

  1. 10 fF on every internal node of both detectors in place of the 2 fF wire loads: the false
     event moved to 6.307 µs (both UP outputs and catch_high set before P's converter output
     fell) and the guard still forced.
  2. reltol = 3e-4: still forced (catch_low at 6.655 µs, force_high from the next edge).
  3. A 1 ns step limit at the default tolerances: still forced (catch_high at 6.538 µs).
  4. trtol = 1 at the default reltol: no false event in the 18 clocks, 435 CPU s.
  5. reltol = 1e-4 with vntol = 1e-5: no false event, and every detector edge follows its
     input edge (dn2 0.6 ns after n_fall rises, up1 0.4 ns after p_rise rises), in 462 CPU s,
     against 338 s for 20 clocks at the default tolerances.

  *Fix.* The whole-loop decks set reltol = 1e-4 and vntol = 1e-5 (channel.inc), and the
  forces drive the output gates again. With them the 96-clock dc decks at −0.8, 0 and
  +0.8 FS completed with no forced clock (no code of 0 or 16) and a mean code error of
  0.003 FS at each level, and the step deck with codes of 2 to 3 before the step and 13 to 15
  after it (``make diag CSHUNT=1e-15`` at tt, gate tunnelling off).
* **PVG reset switch outside the fitted range.** The PMOS of the reset switch across C_f was one
  20 µm finger, beyond the 10 µm per finger of the kit's fit, and the R14 repairs had missed it.
  A scan of every MOS line in spice/ found it; it is now two 10 µm fingers, and every other MOS
  lies within L ≤ 10 µm and W ≤ 10 µm per finger. The diagnostic runs in the note above were
  made with the two fingers.
* **Whole-loop figure script failed on a complete run.** The diagnostic dc runs that
  completed showed that ``rusage elapsed`` in the dc, step, ramp and overload decks prints
  nothing in ngspice 45, so ``golvec.measure`` stopped at its elapsed-time line and gave no
  figure although the trace was complete. Fixed: those decks call ``rusage all``, which prints
  the elapsed and transient analysis times, the iterations and the time points.
* **CPU, over the budget.** The 96-clock dc deck at
  tt with gate tunnelling off and 1 fF from every node to ground took 4798, 4800 and 4708 CPU s
  at 0, +0.8 and −0.8 FS with the guard connected, and 6272, 6112 and 6277 CPU s with its
  forces tied (while a clean-clone ``make test`` shared the cores), against the budget of
  1800 s. Held in reset the channel
  costs about 11 CPU s a clock (40 clocks in 426 s); running, about 50 s a clock. Attempts,
  each on the 24-clock deck at 0 FS (14 held, 10 running) unless named:

  1. The lean quantizer of the second cut (958 MOS against 1062). The SAFF precharge brings
     it back to 1068, and the channel has 1776 MOS.
  2. 1 fF from every node to ground: about 5.2 Newton iterations a point, against 9.5 to 11
     in the runs without it up to their stops.
  3. KLU in place of the default sparse solver: 508 CPU s against 650 s, but only 835 against
     885 CPU s for the ``quant`` bench at tt, so it is not adopted yet.

  4. Simulator tolerances, on the 24-clock deck at 0 FS with the forces tied and 1 fF from
     every node (five to eight runs sharing the cores): 489 CPU s at the defaults (4330 time
     points, 5.0 Newton iterations a point), 361 s with reltol = 2e-3, 459 s with a 20 ns
     step limit, 291 s with both and 275 s with reltol = 3e-3 and 20 ns. Rejected, because
     the guard needs the opposite (note above). With reltol = 1e-4 and vntol = 1e-5 the
     96-clock dc decks took 9239 to 9674 CPU s, five times the budget: about 1030 time points
     a clock on average (against 220 to 270 a running clock at the defaults) at 3.7 Newton
     iterations a point. The step deck (56 clocks) took 5091 CPU s. chgtol = 1e-16, as in the
     ``quant`` bench, also keeps the guard's latches right but costs more (650 against 462 CPU
     s on an 18-clock deck).

  The single-device DAC units of the first cut would save another 30 % (455 CPU s), but they lie
  outside the kit's fitted range. 83 % of the CPU time is the evaluation of the 1776 PSP
  devices (281 of 338 s on a 20-clock deck), so what is left is fewer devices or fewer time
  points, that is fewer ring transitions a clock: f0 is the remaining lever, and the budget
  stays unmet.


Review repairs, whole channel
-----------------------------

* **Stop at the release edge once the bias has settled.** With the reset held for 28 clocks,
  the sign-off dc decks at tt run with the kit as installed and no time-out (``make full``)
  stopped with 'timestep too small' at 11.52 µs at −0.8, 0 and +0.8 FS, exactly at the clock
  edge that releases the core, after about 250 CPU s. With 14 held clocks the same decks had
  run one to fifty clocks past the release. The 0 FS deck with gate tunnelling off and nothing
  else changed stopped at the same edge (trouble at vbp), while with 1 fF more from every node
  all three decks completed with errors of 0.000, 0.003 and 0.000 FS (``make diag``). So the
  stop is not the tunnelling overflow alone, and nodes with almost no capacitance take part.
  The step and ramp decks at tt stopped at the same edge. At ss_cold the dc decks at −0.8 and
  +0.8 FS and the step deck stopped at 8.40 µs, a clock edge while the reset is held, and the
  0 FS deck 12 clocks after the release, at 16.31 µs, with codes of 7 to 9 up to then. At
  ff_hot the −0.8 FS deck stopped at 0.309 µs in the supply ramp, where the run with gate
  tunnelling off went through. Open: the nodes that take part, and wire-load
  estimates on them in the schematic.
* **CI budget against the whole-loop runs.** All of CI must fit 200 CPU minutes to land on two
  cores. The qring bench takes about 124 of them, so each of the 13 whole-loop runs gets one
  minute, against the 75 to 80 CPU minutes that a complete dc run needs. Those rows stand
  pending with their CPU need and the stops above, and their complete runs are the ``make
  full`` and ``make diag`` targets. The clean-clone ``.ci/run`` of commit ccce8e5 printed
  180 CPU minutes and 29 minutes of wall time on eight cores, shared with up to six other runs.
* **Noise bench on a transient start at ss_cold.** With the second bias block that now feeds
  the transconductor copy without the DAC, the operating point failed gmin and source
  stepping at ss_cold and fell back to a transient start. Nodesets near the running state on
  both bias blocks cure it, and the figures are unchanged (13.35 µVrms at ss_cold, 12.98 µVrms
  at tt, ``noise`` bench).

Drawn core, mismatch and crossed corners
----------------------------------------

* **Ring frequency with the drawn wiring.** The first extraction of the drawn core put 8.8 to
  14 fF of wire on each phase net (mean 11 fF) against the 2 fF estimate, and 42 to 45 fF on
  the ring rails against 5 fF. f0 fell by 5.5 to 8 %, and its distance from the rotation stalls
  fell to 36.6 kHz at tt and 39.4 kHz at ss_cold (limit 50 kHz, ring bench on the extracted
  core). The ring devices were shortened from 1.155 to 1.08 µm at the same widths. On the
  extracted core with the drawn transconductor the distance is 154.7, 122.0 and 151.8 kHz at
  tt, ss_cold and ff_hot (f0 3.035, 2.682 and 3.368 MHz, ``vcoint`` bench in ``signoff run
  signoff/vcoint.toml``). Trials at 1.10 and 1.05 µm gave 77 kHz at ss_cold and 84 kHz at tt.
* **Phase-net coupling in the ring layout.** With ph and phb of one stage on adjacent tracks,
  the first layout coupled 4.4 fF between ph1 and phb1 and 10 to 19.5 fF on a phase. All ph
  tracks now lie below all phb tracks, an empty track separates the two halves of the ring,
  and the gate poly is narrowed in the track region: 1.4 fF between ph1 and phb1 and 8.8 to
  14 fF a phase.
* **First DRC passes of the core.** Off-grid gate centres for l = 1.155 µm, 0.14 µm pSD gaps
  between PMOS columns, gate contact pads under the Metal1 minimum area, notches at the guard
  ring corners, pSD of the substrate strips 0.27 µm from the NMOS gates of the transconductor
  (pSD.j, 14 cases), Metal2 pads of the via stacks under minimum area, and a via of the
  assembly overlapping one of the transconductor. Each was mended in the layout script, and
  the core passes the kit's deck with no violation.
* **No operating point in the mismatch bench.** With guesses for the bias outputs alone, gmin
  and source stepping failed. Guesses for the bias block's sense node and kick and for both
  rings' held patterns cure it. Gear integration at 3 to 5 ns steps put the ring frequency
  difference 0.5 to 3 kHz off a 1 ns run, so the bench uses the trapezoidal rule at 4 ns and
  averages 16 stages (within 0.1 to 0.45 kHz of the 1 ns run).
* **Summed DAC switch charge above its aim.** With every unit driven by its own XOR cell, the
  on and off charge of one transition sum to −0.023, −0.012 and −0.019 fC at tt, ss_cold and
  ff_hot, 0.10 to 0.18 % of I_u·Ts against an aim of 0.05 % (``dac`` bench). The unit makes its
  own complement, whose lag makes one edge break-before-make at the four switches, and the
  switch common nodes move 10 to 26 mV within 0.3 ns of each edge. Not mended yet. The stretch
  row dac_switch_charge_sum prints it, and the model is to carry it.
* **Bias start-up that never releases (crossed corner).** With ff MOS at 1.32 V and 70 °C and
  wcs resistors, the start-up node rests at 0.46 V, the kicks stay partly on, the bias block
  draws 11.4 µA instead of about 5 µA, and the bias loop has −38 dB of gain (``make crossed``).
  The weak pull-up grows with ff PMOS and supply, while the sense current follows I_ref, which
  wcs resistors make smaller. Attempt 1: xsdn doubled (w 0.6 µm, l 2 µm). The start-up then
  released at ff_wcs (settling 9.0 µs) but the settling grew to 10.5 µs at tt, 12.3 µs at
  ss_cold and 13.7 µs with ff MOS at 1.08 V (limit 10 µs), so it was reverted.
  Attempts 2 to 4 gave the start-up a hold that doubles the pull-down once it has released. The
  release threshold, measured at the running point, spreads from 48 % of the running current
  (ss MOS, 1.08 V, bcs resistors) to 108 % at ff_wcs, because the pull-up gives 80 nA at
  ss_cold, 93 nA at 1.08 V and 147 nA at 1.32 V with ff MOS while the sense current follows
  I_ref within 0.3 %. Attempt 2 (hold as a copy of xsdn, switched by stb) released at ff_wcs
  and met every corner from the 1 µs ramp, but ngspice stopped the 100 µs ramp at ff_wcs at
  45.9 µs. Attempt 3 (hold at 0.4 of xsdn) stopped the 100 µs ramp at ff_hot, and the bias loop
  found no operating point at ss_bcs. Attempt 4 (attempt 2 with wire estimates on the start-up
  nodes) settled in 10.75 µs at ss_cold and 10.06 µs at ss_bcs and stopped at 1.15 µs at tt.
  The hold is a latch that crosses its trip point slowly near 0.6 V in the slow ramp. None was
  kept. Still open: a release sensed on x against a fraction of vref, which does not depend on
  the pull-up's supply sensitivity.
* **DAC balance at the crossed corners.** +0.64 % with ff MOS at 1.08 V and −0.61 % at ff_wcs
  once its start-up is released (limit ±0.5 %, ``dac`` bench). The leakage return xmlk has its
  gate at vdd, so its current depends on the supply (2.95 nA at 1.08 V against 12.2 nA at
  1.32 V, ff, 70 °C), while the sinks' tunnelling does not. The return that would null the
  balance is 11.6 nA at ff_hot, 9.7 nA at ff_hot_lv, 8.4 nA at ff_wcs and 2.2 nA at tt, so no
  size with the gate at vdd meets both crossings, and the present size is the best compromise.
  Attempt 1: the gate on a three-diode node near 1 V fed from the kick inverter, eight times
  the area, balanced within −0.11 to +0.36 % at all seven corners at the operating point, but
  the bias settled in 14.7 µs at tt and 17.1 µs with ff MOS at 1.08 V, because the 2 pF gate
  charges from 165 nA. Attempt 2: the same fed from vdd, 14.5 and 16.7 µs. Attempt 3: the sink
  reference at 4 I_ref, +0.54 % at ff_hot_lv. None was kept. Still open: a return gate
  referenced to vss that is charged during the kick.
* **qring started from an operating point.** To save the held clocks' CPU time, the qring bench
  was started from the operating point with four held clocks in place of the supply ramp and
  twelve. On the extracted core the operating point failed at ss_cold (gmin and source
  stepping and the transient start all failed, with guesses for every bias node), so all three
  ss_cold cases gave no figure in CI. The bench was returned to the 1 µs supply ramp and twelve
  held clocks.
* **Operating points on the extracted core.** In CI the dac and replica benches found no
  operating point at ss_cold once the core was extracted, the dac bench with a fixed vbp guess
  of 0.6 V and the replica bench with none. Guesses that follow the supply (vbp at vdd − 0.62 V,
  vbpc at vdd − 0.72 V) cure both, with the figures at tt and ff_hot unchanged.

Decimator, model and characterization
-------------------------------------

* **Decimator bench stopped by Verilator.** The module had no timescale while the bench had one
  (TIMESCALEMOD), so the build failed. The bench is now built with ``--timescale 1ns/1ps``, and
  the 8192-clock bench gives no failure (``python3 -m golvec.decim bench``).
* **Planted comb fault read as a crash.** With the second comb subtracting the wrong delay, one
  delay register is unused, and ``-Wall`` made that warning fatal, so the fault run failed to
  build in place of failing the bench. The bench build now passes ``-Wno-fatal`` and the lint is
  a separate step. The fault is then caught with 18,541 mismatches.
* **Hold repair gave up in the flow.** Clock-tree synthesis stopped with RSZ-0060 after 325 hold
  buffers at −0.82 ns on every path, because the 1 ns clock uncertainty applied to hold as well.
  The uncertainty is now set for setup only, and the flow routes with no detailed-routing
  violation (``flow/run.sh``, 275 CPU s). The flow bench still reads OpenSTA's worst slack in
  the wrong unit and prints 0.0000 ns, so the flow rows stay open.
* **Spectrum fill where lobes overlap.** Left-out dc bins were refilled twice where the tone's
  and dc's lobes overlap, so a 60.0 dB test signal read 60.20 dB. Each bin is now filled once,
  and the test reads 60.0 within 0.05 dB.
* **Characterization impedances with the wrong sign.** R_zf and C_f read −24.0 kΩ and −120 pF
  from the test source's current direction. The admittance is now taken as 1/i(vtn), giving
  +24.0 kΩ and +120 pF at tt.
* **Ring frequency window too short.** The characterization's staircase left only 45 ns of
  counting window at its first level, and the frequency read raised. The first level now starts
  at 1.3 µs. The ring deck has not been rerun since, so the tables are still open.
