Golvec corners
==============

The channel is signed off at three corners, which pair the MOS corner with the passive corner
and the supply and temperature that make it worst:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd, cap_cmim
   * - tt
     - tt
     - 1.20 V
     - 27 °C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - −10 °C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 70 °C
     - bcs

Every row of the specification holds at each of them in ``signoff run signoff/golvec.toml``,
or stands in signoff/pending with its reason. The figures of the locked corners are in the
README's results table.

Crossed corners
---------------

The specification's ranges also allow the crossings below. We run each block's shortest bench
at them once, outside CI, with ``make crossed`` (corners/crossed.toml). A block that misses a
row there is mended, or the case is listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - rppd, cap_cmim
   * - ss_hot_hv
     - ss
     - 1.32 V
     - 70 °C
     - typical
   * - ff_hot_lv
     - ff
     - 1.08 V
     - 70 °C
     - typical
   * - ff_wcs
     - ff
     - 1.32 V
     - 70 °C
     - wcs
   * - ss_bcs
     - ss
     - 1.08 V
     - −10 °C
     - bcs

The figures below come from ``make crossed``. The ring rows were run on the extracted core with
1.08 µm ring devices. The other benches ran on the schematic core, with 1.155 µm ring devices
and before the DAC bench drove its units from XOR cells, on commit 293ebcf with the crossed
corners added. Those benches do not depend on the ring length.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_hot_hv
     - ff_hot_lv
     - ff_wcs
     - ss_bcs
   * - f0 (ring), MHz
     -
     - 2.875
     - 3.181
     - 3.009
     - 3.118
   * - ring_stall (ring), kHz
     - ≥ 50
     - **5.3**
     - **19.3**
     - 129.5
     - 82.4
   * - ring_ks (ring), MHz/V at 0.58, 0.60, 0.62 V
     - 15 to 35
     - 21.8, 22.0, 21.9
     - 22.9, 23.0, 22.6
     - 22.2, 22.2, 21.8
     - 28.7, 29.6, 29.5
   * - ring_lead (ring), turn
     - 0.2 to 0.3
     - 0.252
     - 0.250
     - 0.252
     - 0.247
   * - ring_held_code, ring_symmetric_start (ring)
     - 8, 1
     - 8, 1
     - 8, 1
     - 8, 1
     - 8, 1
   * - quant_codes, quant_guard, quant_held_code (quant)
     - 0, 0, 8
     - 0, 0, 8
     - 0, 0, 8
     - 0, 0, 8
     - 0, 0, 8
   * - dac_balance (dac), %
     - ±0.5
     - +0.05
     - **+0.64**
     - **−0.53**
     - +0.05
   * - dac_switch_charge_off, _on (dac), fC
     - ±0.13
     - −0.012, −0.001
     - −0.014, −0.004
     - −0.001, −0.018
     - −0.030, +0.016
   * - dac_leakage (dac), %
     - ±1
     - +0.001
     - −0.011
     - −0.010
     - 0.000
   * - noise (noise), µVrms
     - ≤ 16
     - 13.6
     - 13.5
     - 14.4
     - 11.8
   * - bias_startup (startup), µs
     - ≤ 10
     - 6.3
     - 8.9
     - **8.3, never released**
     - 8.3
   * - bias_loop_pm (bias_loop), °
     - ≥ 60
     - 78.5
     - 78.9
     - **no crossover**
     - 75.7
   * - replica_pm (replica), °
     - ≥ 60
     - 76.8
     - 76.7
     - 76.9
     - 76.3

Three blocks miss a row at a crossing, and all three stand in signoff/pending:

* **Ring frequency against the rotation stalls.** Over the seven corners f0 spans 2.68 to
  3.37 MHz, more than two stall spacings of 320 kHz (fs/8), so wherever the ring is sized some
  crossing lands within 50 kHz of a stall. The locked corners clear it by 122 to 155 kHz. The
  mend needs f0 to follow fs, for example a ring bias that is trimmed or locked to the clock.
* **Bias start-up with ff MOS at 1.32 V and wcs resistors.** The start-up node rests at 0.46 V,
  the kicks stay partly on and the bias block draws 11.4 µA instead of about 5 µA. The settling
  time is met only because the block settles to that wrong state, and the bias loop then has
  −38 dB of gain, so the bias_loop bench finds no crossover. The weak pull-up grows with the
  supply and the ff PMOS while the sense current follows I_ref. Four attempts are recorded in
  the design failures.
* **DAC balance at the two ff crossings.** The leakage return on vbn has its gate at vdd, so its
  current follows the supply, while the sinks' gate tunnelling does not. With ff MOS at 1.08 V
  it returns too little (+0.64 %), and at ff_wcs the balance is −0.53 %, or −0.61 % once the
  start-up is released. Three attempts are recorded in the design failures.

The quantizer, the noise estimate and the transconductor's replica loop hold at every
crossing.
