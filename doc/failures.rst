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

DAC
---

* **Switch charge of 0.19 fC per transition, 1.5 % of I_u·Ts.** The PMOS and NMOS switches on
  each PVG node were driven by the same phase, so their charge added. All four switches are now
  PMOS, with the sink switches on the opposite phase, so the charge on each PVG node cancels
  (0.005 fC at tt in the ``dac`` bench).
