Golvec design note
==================

Golvec is a first-order continuous-time delta-sigma modulator for biopotential signals. The
input resistors turn each input into a current at its pseudo virtual ground (PVG). The
16-unit complementary DAC returns an equal average current, so the differential PVG voltage
carries only the loop residue. A floating cap_cmim C_f in series with the rppd zero resistor
R_zf integrates that residue and adds the zero that keeps the two-integrator loop stable. A
source-degenerated transconductor drives two 16-stage current-starved rings whose phase
difference is sampled by 32 sense-amplifier flip-flops and 16 XORs into the thermometer code
d[15:0]. Each XOR drives one DAC unit, and the run of ones rotates by frac(f0/fs) of a turn
every clock, so unit mismatch is scrambled.

This note records the values as built and the reasons where they differ from the starting
values of the plan. Figures name the bench and corner that made them. All are schematic figures
from ``make test`` in a clean clone of the same circuits, unless a note names another run.

Loop
----

Full scale is ±200 mV differential and maps to D = 8 ± 5, so y = (D − 8)/5 in FS. With
R_bias = 2 R_in, I_u = vref/(32 R_in) and FS = 0.625 vref, and the clock period cancels. The
input impedance is R_in, 300 kΩ per side into the PVG, which the loop holds at the input common
mode, so a source resistance R_src per side lowers the gain by R_src/(R_in + R_src). The
DC-code, step, ramp and power figures are for a source of 100 Ω per side, as the dc, step and
ramp decks drive it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - As built
     - Plan
     - Reason
   * - R_in
     - 300 kΩ rppd per side
     - 300 kΩ
     - 7 µVrms of thermal noise
   * - R_zf
     - 24 kΩ rppd, split into two 12 kΩ halves
     - 24 kΩ
     - 16 mV jump at the PVG for a full-scale step
   * - C_f
     - 120 pF cap_cmim, two banks of 60 pF in opposite orientation
     - 33 pF
     - phase margin (see below)
   * - K_s
     - 24.5 MHz/V (``ring`` bench, tt)
     - 33 MHz/V
     - phase margin (see below)
   * - f0
     - 3.05 MHz (``ring`` bench, tt)
     - 3 MHz
     - frac(f0/fs) = 0.19, clear of the 50 kHz stall margin at tt, ss_cold and ff_hot, but
       within 5.3 and 19.3 kHz of a stall with ss MOS at 1.32 V and 70 °C and with ff MOS at
       1.08 V and 70 °C (Golvec corners, Crossed corners)
   * - I_u
     - 33.3 nA (``dac`` bench, tt)
     - 33 nA
     - FS at D = 8 ± 5
   * - k1, k2
     - 0.068, 0.50
     - 0.31, 0.63
     - 60.8° at the nominal point

The plan's k1 and k2 gave 36° of phase margin in the sampled-loop calculation
(``golvec/loop.py``), because the zero at 1/(R_zh C_h) sat near crossover, where the half
clock of delay of the NRZ DAC already costs about 20°. R_zh cannot grow, because it sets the
step jump, so C_h had to grow. With C_f = 120 pF and K_s near 25 MHz/V the margin is 60.8° at
the nominal point and 54.1° at the worst corner of K_s ±40 % and R, C ±10 %. The same
calculation shows the full-scale step peaking at 16 to 18 mV at the PVG, recovery from a
1.5 FS overload within 21 clocks and beat locks from 70 and 160 mV on C_f ending in a code
range of 7 to 9, over the whole spread (``make loop``). The cost is about 80,000 µm² of MIM.

Ring phase and reset
--------------------

Stage k of a ring takes the pair of stage k − 1 and inverts it; stage 0 takes stage 15
crossed. While rst is high, ring P holds stage 8 low and ring N holds stage 0 low. The frozen
patterns give exactly 8 ones on the XORs, and at the release ring P leads ring N by a quarter
turn, in the stable half of the XOR detector. The plan named stage 0 of P and stage 8 of N,
which starts the rings in the unstable half with our stage numbering. Both rings carry both
hold switches, so their loading is equal. The slip guard taps stage 8 of each ring, so that
the first edges after the release pair correctly in both phase detectors:

* PFD1 compares P rising with N rising and forces all bits to 0 while N leads.
* PFD2 compares P falling with N rising and forces all bits to 1 while P leads by more than
  half a turn.

Transconductor
--------------

Each half of the transconductor is an 80 µm/4 µm NMOS in eight fingers whose gate is its PVG
node and whose drain is its ring's low rail. Its source returns through its own rppd R_s
(8.75 kΩ) to one shared node, so each half responds to its own PVG alone. A replica half with
the same device and R_s has its gate on the vcm pin, which the bench drives at the 0.6 V input
common mode. Its drain is loaded by a PMOS diode that sits near the running ring rail, because
the input devices gain about 6 % of current per 100 mV of drain voltage. A quarter of the
replica current is mirrored out of the ibias pin, into which the bias block sources 2 I_ref,
and the ibias node drives the sink of the shared node until both currents are equal. The ibias
pin is therefore a high-impedance node (0.45 V at tt) and must carry no other load.

The halves run at 0.998 to 1.003 times the replica current over the corners, and the replica
loop has 76.3° to 76.8° of phase margin at 1.1 to 1.3 MHz (``replica`` bench). Each half
carries the replica current only while its PVG equals vcm, so the ``ring`` bench also moves the
input common mode by ±20 mV against vcm. K_s stays within 22.5 to 26.8 MHz/V there, while f0
moves by about 24 MHz/V of common mode, from 2.56 to 3.53 MHz at tt. Note that the 72 to
105 kHz by which f0 clears the 50 kHz stall margin at the sign-off corners (122.0 to 154.7 kHz
from a stall, README, Results) is used up by 3.0 to 4.4 mV of offset between the PVG common
mode and vcm, so the electrode common mode must be held that close to vcm.

Bias
----

An amplifier forces vref across R_bias, two R_in segments in series, and every current the
block hands to another block is a count of the DAC unit's own source stack and cascode. ibias
is 32 copies, 2 I_ref, so it follows I_ref at every corner (1.064, 0.974 and 1.171 µA at tt,
ss_cold and ff_hot in the ``ring`` bench). The sink reference runs at 2 I_ref through 32 copies
of the sink stack.

Every sink stack on vbn draws gate tunnelling current from the sink reference, 0.16 % of I_ref
at ss_cold and 1.5 % at ff_hot, which would leave the sinks behind the sources. A leakage
return, an NMOS gate of 25 µm² over a channel held at vbn, injects a current of the same
mechanism, so it follows the sinks over process and temperature. The full-scale balance of
the DAC then reads +0.13, +0.01 and −0.05 % of the mean unit current at tt, ss_cold and ff_hot
(``dac`` bench).

The start-up pulls vbp and vbpc down and lifts vbn while the loop is dead. It is released by a
one-segment copy of the source on vbp, not by vbn, so it holds until vbp is near its operating
point, and its kicks are driven through two inverters so they are fully off afterwards. The
leakage return is held off until that release, because its current alone would otherwise start
the block at ff_hot and hide a dead start-up. I_ref, ibias and vbn settle within 1 % in
5.33, 6.47 and 4.84 µs after the end of a 1 µs supply ramp at tt, ss_cold and ff_hot, and in
1.4 to 2.6 µs after a 100 µs ramp (``startup`` bench). The bias loop has 75.6° to 78.9° of
phase margin (``bias_loop`` bench). The whole-loop decks hold the reset for 28 clocks, so the
core is released at 11.5 µs, 4 µs after the slowest settling.

Slip guard
----------

The guard taps stage 8 of each ring. The first detector compares P rising with N rising and
forces all bits to 0 while N leads. The second compares P rising with N falling (the rising
complement of N) and forces all bits to 1 while P leads by more than half a turn. A catch latch
per detector records any excursion within the clock period. When the forced level flips, or
both catches are set, nothing is forced and both detectors are re-armed. After a re-arm, and
after the reset, both detectors are held in reset until stage 12 of ring N rises, 1/8 turn
after its tap.

The loop calculation shows why the second detector must compare the rising edges of P and of
the complement of N. With that pairing a release 1/8 turn after N's tap lies between the last
edge that the detector saw and the next one that it must pair, at every lock from D = 1 to 15.
With P falling against N rising, as in the first cut, the release mis-pairs for every lead
below 3/8 turn and the guard forces in lock. The re-arm sweep over a whole clock at D = 1, 8
and 15 gives no forced clock with the 1/8-turn release, against up to 36 with an immediate
clear (``make loop``).

Each tap reaches the detectors through a converter with PMOS inputs, because the ring's low
rail never turns an NMOS off: the tap and its complement each drive a PMOS, off while its phase
is at VDD, into one side of an NMOS mirror, and the mirror output drives a pair of inverters.
A converter so draws about 1.2 µA at tt, from whichever phase is low. The
mirror devices are 2 µm long, against the drain-voltage dependence of a short mirror at
ss_cold. Stage 12 of ring N has its own converter for the hold release, and ring P's stage 12
carries the same gate load. The flip-flops of the guard and of the reset synchronizer have
keepers of 1.5 µm length. The ``quant`` bench gives no wrong code and no wrong force at tt,
ss_cold and ff_hot, and the ``rearm`` bench no forced clock at leads of 1, 8 and 15 stages, with
36.8, 37.1 and 37.2 ns between the release and the nearest detector edge (``signoff sim`` of
each bench). Both benches drive stand-in phases, so the ``qring`` bench drives the quantizer
from vcoint and the bias block, open loop, at the whole-loop tolerances. One clock of PVG
difference a quarter clock after the release moves the lead from 8 stages to 1.5 or 14.5, and
the clocks from the release on are judged against the code read from the ring waveforms at
each sampling instant. On the extracted core, in the clean-clone CI run of commit 25a9868 with
16 held clocks after the move, it gave no wrong code and no forced clock at every corner and
lead except ss_cold at 14.5 stages, where ngspice stopped 1.31 µs after the release. A running
clock costs about 50 CPU s there, so the bench now holds 8 clocks after the move, in which the
sampled position steps through 0.38 turn of the rings at ss_cold and 2.5 turns at ff_hot. The
case at 14.5 stages at tt then took 380 CPU s in place of 1009 and again gave no wrong code and
no forced clock (``signoff sim signoff/golvec.toml qring --corner tt --at lead=14.5``). In the
whole loop at ngspice's default tolerances the guard's latches flipped
within single time steps with no input near a threshold, and it forced in lock; the whole-loop
decks therefore set reltol = 1e-4 and vntol = 1e-5 (see the design failures), with which it
stays silent in lock.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - MOS
     - Figures at tt
   * - input network
     - pvg
     - 4
     - R_in 300 kΩ, R_zf 2 × 12 kΩ, C_f 2 × 60 pF, transmission-gate reset
   * - transconductor
     - gm
     - 8
     - pseudo-differential halves of 80 µm/4 µm in eight fingers, R_s = 8.75 kΩ each, replica
       half on vcm, replica loop margin 76.5° (``replica`` bench)
   * - rings
     - ring
     - 136 each
     - 1.08 µm devices, f0 3.035 MHz and 154.7 kHz from the nearest stall on the extracted
       core (``vcoint`` bench), K_s near 25 MHz/V (``ring`` bench)
   * - quantizer
     - saff, xorf, pfd, guard, rstsync
     - 1068
     - 32 StrongARM flip-flops with side and tail precharge and a ratioed output latch, 16
       forced XORs, slip guard with PMOS-input tap converters (``quant``, ``rearm``)
   * - DAC
     - dacunit
     - 22 each
     - I_u 33.2 nA, full-scale balance +0.13 %, switch charge −0.014 and −0.004 fC, sources of
       five and sinks of nine 10 µm segments (``dac`` bench)
   * - bias
     - bias
     - 84
     - phase margin 77.2°, I_ref, ibias and vbn settle in 5.3 µs after the 1 µs ramp, ibias
       1.064 µA, every long device a stack of 10 µm segments (``bias_loop``, ``startup``,
       ``dac``)

The input-referred noise from .noise of the input network, the DAC units with their bias and
the transconductor is 13.0 µVrms at tt and 13.4 µVrms at ss_cold, from 1 Hz to 5 kHz
(``noise`` bench). R_in contributes 7.0 µVrms, the DAC units 9.9 µVrms and the transconductor
4.6 µVrms. This is an estimate: ngspice has no periodic noise analysis, so the clocked parts
are not in it, and ring frequency noise is not simulated.

Interfaces differ from the plan in three places. The channel and the core have a vcm pin for
the transconductor replica, driven from the bench's 0.6 V input common mode. The input network
has a vdd pin for its transmission-gate reset switch. The quantizer has no db outputs and each DAC unit makes its
own complement, because ngspice 45 mishandles a subcircuit header of more than 99 ports on
one line, which the flattened sign-off deck produces.

Layout
------

The VCO integrator core (cell vcoint: both rings and the transconductor with its replica) is
drawn by layout/vcoint.py, a klayout.db script that places the kit's PCells one at a time and
writes build/layout/vcoint.gds. The rings are one cell placed twice, side by side in one
orientation, each in its own substrate guard ring with one n-well and a 1 µm ntap row. Each
ring array has a dummy stage at both ends whose devices are shorted to their rail. The stages
are interleaved (0, 15, 1, 14, ...), so no connection spans more than two stages and no wire
runs back along the array. All ph tracks lie below all phb tracks, with an empty track between
the two halves of the ring, which keeps the coupling between the two nets of one stage near
1.4 fF.

The transconductor sits below the rings. The input pair and the replica are split into four
20 µm/4 µm units each, in two rows (ABCCBA over CABBAC) with dummies at the row ends, so the
three share one centroid, inside their own guard ring. The two R_s and the replica resistor are
interleaved between dummy resistors (dummy, R_s P, replica, R_s N, dummy) in a second guard
ring. Every port of vcoint is labelled on Metal2 in the top cell, and the phase pins lie on the
ring tracks, so the route to the quantizer is still an estimate (2 fF a phase, in
spice/golvec.spice and the benches).

.. image:: vcoint_layout.png

The core is 28,372 µm² (bounding box), passes the kit's KLayout DRC deck with no violation, and
matches its schematic in LVS (283 devices, 71 ports), all in ``signoff run
signoff/vcoint.toml``. Extraction (capacitance only) adds 8.8 to 14 fF to each phase net and
about 45 fF to each ring rail against the 2 fF and 5 fF that the schematic had estimated. The
ring devices were shortened from 1.155 to 1.08 µm to bring f0 back between the stalls (design
failures). Every bench that instantiates vcoint in ``signoff run signoff/golvec.toml`` runs on
the extracted core.

Mismatch
--------

The ``offset`` bench is one mismatch sample a run, with the kit's mismatch models and a fixed
seed. It holds 16 DAC units, each its own instance, at the operating point, and runs the
transconductor and both rings, open loop, for about two ring periods after the release. At DC
each R_in carries its side's DAC current and the rings in lock hold fP − fN + K_s ΔV_pvg at
zero on average. At zero input every unit is on for half of the clocks, because the run of ones
rotates, so its source and sink errors reach both PVG nodes alike and set gain but no offset.
The offset that the channel reads is therefore (fP − fN)/K_s, which holds the pair, its
resistors and the rings.

Over its 20 seeds at tt ``signoff run`` finds an offset sigma of 0.64 mV (stretch row
offset_sigma, limit 1 mV). In a separate set of 20 seeds run by ngspice directly the sigma was
0.59 mV, the transconductor pair alone 0.61 mV, and the unit current errors had a sigma of
0.98 %. Three
seeds with only resistor mismatch gave pair offsets of −0.34, 0.05 and −0.69 mV, so the R_s
pair is a large share. The per-unit errors of the first five seeds, in % of the mean unit
current (du0 to du15), are kept for the model:

.. list-table::
   :header-rows: 1

   * - Seed
     - du0 to du15 (%)
   * - 1
     - −0.182 −0.041 0.402 −0.448 0.065 −0.840 −0.450 2.351 −0.326 0.357 −1.611 −1.122 −0.592
       0.825 0.407 1.460
   * - 2
     - −0.910 −0.288 0.662 0.122 −0.991 1.101 −0.568 1.666 −0.064 −0.438 0.694 0.448 0.753
       1.890 −0.147 0.158
   * - 3
     - 0.052 1.329 −2.529 −0.252 −2.047 −0.452 0.854 −0.777 −2.595 −0.999 −0.621 0.313 −0.667
       −0.622 −0.264 −0.910
   * - 4
     - −0.788 0.104 −0.097 −0.149 −1.354 −0.228 −1.596 −0.827 −1.308 −0.439 −1.091 0.776 −1.021
       −1.297 −1.009 −0.320
   * - 5
     - −1.280 2.990 −0.108 −1.316 −1.736 0.216 −0.077 −0.200 −2.314 0.487 0.283 −0.421 0.269
       −0.513 0.428 −0.096

These seeds come from that direct set, which used the run deck of the bench with the kit's
mismatch sections. The
bias block's replica stacks are written with m, which shares one width draw among the copies.
That moves the common unit current and the source-to-sink balance of all units alike, and not
the offset. The mismatch bench runs the core on its schematic, because it reads the two ring
rails through ammeters.

The DAC bench drives every unit from its own XOR cell, as in the channel. The on and off charge
of one transition sum to −0.023, −0.012 and −0.019 fC at tt, ss_cold and ff_hot, 0.10 to
0.18 % of I_u·Ts against an aim of 0.05 % (stretch row dac_switch_charge_sum). It comes from
the unit's own complement, whose lag makes one of the two edges break-before-make at the four
switches. The model is to carry each unit's summed charge, so that SFDR shows its effect.

Whole-loop diagnostics
----------------------

ngspice 45 with the kit's PSP 103.6 stopped every whole-loop run a few clocks after the reset
release at its default tolerances. At the tolerances that the slip guard needs a complete dc
run takes 75 to 80 CPU minutes, and inside CI each whole-loop run gets one minute of the
200-minute budget, so the whole-loop rows have no figure yet. Run to their end with the kit
as installed, the dc decks also stop with 'timestep too small' (see the last item below).
``make full`` runs the
decks to their end with the kit as installed, and ``make diag`` runs them on a copy of the
kit's MOS library that differs only in its gate-tunnelling switch. The figures of ``make
diag`` are diagnostics of the circuit's function. They are not simulations of the kit and never
stand for a row.

* First cut, dc at tt and +0.8 FS with the guard's forces tied inactive: 96 clocks completed,
  codes 8, 10, 11, 11, 12, 12 after the release and a 64-clock mean error of +0.006 FS, with
  the differential PVG between −1.8 and +7.1 mV. 70 CPU minutes.
* First cut at ff_hot and −0.8 FS, 22 clocks with a supply source for every block: 276 µA in
  all, 257 µA of it in the guard's tap converters.
* First-cut quantizer, bias and DAC with the pseudo-differential transconductor, dc at tt and
  +0.8 FS with the first-cut guard active: 96 clocks completed in 3547 CPU seconds (300 time
  points a clock, 6.8 Newton iterations a point). The mean error was 0.52 FS, because that
  guard forced falsely, and the supply power over the window read 106 µW.
* Second cut (``make diag`` at tt): dc at −0.8, 0 and +0.8 FS stopped with 'timestep too
  small' 1, 3 and 2 clocks after the release, also with gate tunnelling off. The codes up to
  the stop followed the input (8, 10, 11, 12, 11 at +0.8 FS in an earlier build of the same
  cut). The step and ramp decks were not run on the second cut.
* Channel with the SAFF precharge and the guard's forces tied, at ngspice's default
  tolerances (``make diag CSHUNT=1e-15`` at tt, commit a6ca344): the 96-clock dc decks completed with mean codes of −0.797, −0.003
  and +0.803 FS at −0.8, 0 and +0.8 FS, an error of 0.003 FS at each level (the limit is
  0.01 FS). The codes ran 8, 6, 5, 4, 4 and 8, 10, 11, 12, 12 after the release and stayed
  within 3 to 5, 7 to 9 and 11 to 13 in the 64-clock windows; the differential PVG stayed
  within ±1.9 mV. Supply power 30.1, 30.9 and 30.1 µW. 6277, 6272 and 6112 CPU s, with about
  320 time points a clock and 5.8 Newton iterations a point, while a clean-clone ``make test``
  shared the cores.
* Channel with the SAFF precharge and the guard fixes, with its forces connected, at the
  default tolerances (``make diag CSHUNT=1e-15`` at tt, that is with 1 fF more from every node
  to ground): the 96-clock dc
  decks completed, with mean code errors of 0.47, 0.038 and 0.54 FS at −0.8, 0 and +0.8 FS,
  because the guard forced a code of 0 or 16 in 8, 7 and 14 of the 64 clocks. Supply power
  30.3, 30.4 and 30.0 µW; 4708, 4798 and 4800 CPU s. The step deck completed: the
  differential PVG peaked at +23.3 mV (−2.9 mV the other way) after the step, and the codes
  settled at 13 and 14 for +FS, in 2582 CPU s. The ramp deck stopped at 25.5 µs. A 48-clock
  dc deck at 0 FS saved the guard's outputs: it forced in clocks 1, 4 and 15 after the
  release while in lock at D = 8, and with the forces tied the same deck gave 8 in 28 of the 32
  clocks and 7 or 9 in the others.
* Channel as committed, with the guard's forces connected and the whole-loop decks at reltol
  = 1e-4 and vntol = 1e-5 (``make diag CSHUNT=1e-15`` at tt): the 96-clock dc decks completed
  with mean codes of −0.797, −0.003 and +0.797 FS at −0.8, 0 and +0.8 FS, an error of
  0.003 FS at each level, and no forced clock. The codes ran 8, 6, 5, 5, 4 and 8, 10, 11, 11,
  12 after the release and stayed within 3 to 5, 7 to 9 and 11 to 13 in the windows, with the
  differential PVG within −1.84 and +1.89 mV there. Supply power 29.7, 29.8 and 29.8 µW.
  9548, 9674 and 9239 CPU s (about 1030 time points a clock, 3.7 Newton iterations a point).
  The step deck completed: the differential PVG peaked at +16.8 mV (−1.8 mV the other way)
  and the codes went from 2 and 3 to 13 to 15, in 5091 CPU s. The ramp, overload and
  beat-lock decks were not run to their ends at these tolerances: the overload and both
  beat-lock runs were stopped after 56 to 76 CPU minutes, when it was clear that they would
  need 3 to 4 CPU hours each.
* Channel with the bias by count, the new start-up and leakage return and the reset held for 28
  clocks, the guard's forces connected, at reltol = 1e-4 and vntol = 1e-5 (``make diag
  RUNS="dc_n08 dc_0 dc_p08" CSHUNT=1e-15`` at tt, commit e88e591): the dc decks completed 80
  clocks after the release with mean codes of −0.800, +0.003 and +0.800 FS at −0.8, 0 and
  +0.8 FS, errors of 0.000, 0.003 and 0.000 FS, and no code of 0 or 16 in the windows. The codes
  ran 8, 6, 5, 3 and 8, 10, 11, 13 after the release and stayed within 3 to 5, 7 to 9 and 11 to
  13 in the windows, with the differential PVG within −1.83 and +2.05 mV there. Supply power
  31.0, 31.1 and 31.1 µW. 4606, 4730 and 4514 CPU s (3.7 Newton iterations a point), with the
  three runs sharing eight cores with block benches.
* Kit as installed (gate tunnelling on, no added capacitance), the sign-off dc deck at tt and
  0 FS run by ngspice directly without a time-out: 50 clocks after the release, codes of 7 to 9
  with a mean of 0.000 FS over clocks 16 to 49 and the differential PVG within ±1.84 mV there,
  supply power 29.1 µW from 12.3 to 25.4 µs; then the run stopped with 'timestep too small' at
  25.44 µs, after 12191 CPU s. The window is 34 clocks, not the row's 64, so it is no dc
  figure.
* Kit as installed with the reset held for 28 clocks (``make full`` at each corner on the
  netlists of commit ccce8e5): at tt the dc decks at −0.8, 0 and +0.8 FS, the step and the
  ramp stopped with 'timestep too small' at 11.52 µs, the clock edge that releases the core,
  after 248 to 318 CPU s. The tt deck at 0 FS with gate tunnelling off and no added
  capacitance stopped at the same edge. At ss_cold the dc decks at −0.8 and +0.8 FS and the
  step stopped at 8.40 µs while the reset was held, and the 0 FS deck 12 clocks after the
  release with codes of 7 to 9. At ff_hot the −0.8 FS deck stopped at 0.309 µs in the supply
  ramp, and the 0 and +0.8 FS decks and the step went past the release and had not stopped
  after 55, 55 and 44 CPU minutes, when they were ended.
* Diagnostics at the other corners (``make diag RUNS="dc_n08 dc_0 dc_p08" CSHUNT=1e-15`` at
  ss_cold and ff_hot, commit 293ebcf, schematic core before it was drawn): every dc deck
  completed 80 clocks after the release. At ss_cold the errors were 0.006, 0.000 and 0.006 FS at
  −0.8, 0 and +0.8 FS and the supply power 23.5 µW, in 8035 to 8185 CPU s. At ff_hot the errors
  were 0.000 at each level and the supply power 43.2 to 43.5 µW, in 8535 to 8567 CPU s. The six
  runs shared eight cores with block benches and the layout work.
* Kit as installed on the extracted core, inside signoff with a 150-minute time-out (the
  dcfull, stepfull and rampfull benches of runs/whole.toml, ``make whole``): the step deck at tt
  completed with a peak differential PVG swing of 16.7 mV for the full-scale step (limit
  30 mV), in 3637 CPU s. This is the first whole-loop figure with the kit as installed, but
  inside CI the run meets its time-out. Every other run stopped with 'timestep too
  small': at tt the 0 FS deck at the release edge (11.52 µs, 393 CPU s) and the −0.8 FS deck
  4.5 µs after it (1352 CPU s); at ss_cold the −0.8 and 0 FS decks in the supply ramp (0.64 and
  0.58 µs) and the +0.8 FS deck and the step at 9.57 µs with the reset held; at ff_hot the dc
  decks at 8.01 to 10.35 µs with the reset held and the step at the release edge. At tt the
  +0.8 FS deck stopped 68 of its 80 clocks after the release (38.23 µs, 5812 CPU s), and the
  ramp had not stopped after 23 CPU minutes when it was ended.
