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
R_bias = 2 R_in, I_u = vref/(32 R_in) and FS = 0.625 vref, and the clock period cancels.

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
     - 24.8 MHz/V (``ring`` bench, tt)
     - 33 MHz/V
     - phase margin (see below)
   * - f0
     - 3.05 MHz (``ring`` bench, tt)
     - 3 MHz
     - frac(f0/fs) = 0.19, at least 136 kHz from a multiple of fs/8 at every corner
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
     - 5
     - 4.2 µA per side from ibias, 80 µm/4 µm inputs in weak inversion, 2 R_s = 17.5 kΩ
   * - rings
     - ring
     - 136 each
     - f0 3.05 MHz, K_s 24.8 MHz/V, 8.5 µA for both rings and gm (``ring`` bench)
   * - quantizer
     - saff, xorf, pfd, guard, rstsync
     - 1062
     - 32 StrongARM flip-flops, 16 forced XORs, slip guard, 14.9 µA (``quant`` bench)
   * - DAC
     - dacunit
     - 10 each
     - I_u 33.3 nA, full-scale balance −0.02 %, switch charge 0.014 fC (``dac`` bench)
   * - bias
     - bias
     - 25
     - phase margin 67.7°, settles in 2.7 µs, ibias 1.05 µA (``bias_loop``, ``startup``)

The input-referred noise from .noise of the input network, the DAC units with their bias and
the transconductor is 13.3 µVrms at tt and 13.7 µVrms at ss_cold, from 1 Hz to 5 kHz
(``noise`` bench). R_in contributes 7.0 µVrms, the DAC units 9.7 µVrms and the transconductor
5.7 µVrms. This is an estimate: ngspice has no periodic noise analysis, so the clocked parts
are not in it, and ring frequency noise is not simulated.

Interfaces differ from the plan in two places. The input network has a vdd pin for its
transmission-gate reset switch. The quantizer has no db outputs and each DAC unit makes its
own complement, because ngspice 45 mishandles a subcircuit header of more than 99 ports on
one line, which the flattened sign-off deck produces.
