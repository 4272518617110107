# Golvec

Golvec is a direct-digitizing biopotential readout channel for wearable EMG and neural
recording, on IHP SG13G2 at 1.2 V. It is a first-order continuous-time delta-sigma modulator
whose loop filter is a passive integrator at a pseudo virtual ground followed by a VCO
integrator. Loop gain holds the oscillators' input near the pseudo virtual ground, so the
oscillators see only the loop residue and not the whole input. The channel converts a
400 mVpp differential input at a 2.56 MHz clock into a 16-bit thermometer code; a sinc3
decimator by 64 (later work) delivers 40 kS/s.

```
vinp ──R_in──┬── pvgp ──► gm ──► ring P ──16 phase pairs──┐
             │                                            ├─► 32 SAFF ─► 16 XOR ─► d[15:0]
        R_zf + C_f                                        │      slip guard
             │                                            │
vinn ──R_in──┴── pvgn ──► gm ──► ring N ──16 phase pairs──┘
             ▲                                                     │
             └──────────── 16-unit complementary DAC ◄─────────────┘
                                  ▲
                     bias: vref forced across rppd R_bias
```

All blocks are hand-written SPICE on sg13_lv MOS, rppd and cap_cmim (spice/), one block a
file. The design note is doc/design.rst, the review findings are in doc/design_review.rst and
design failures in doc/failures.rst.

## Results

RESULTS_TABLE

## Use

Set-up and the main job (every signoff configuration, whole):

    make run

Set-up and the tests (Python tests, then `signoff run` on every configuration in signoff/,
then the pending list):

    make test

Both commands install the Python packages they need (numpy, pytest) from PyPI. They need
ngspice, the IHP SG13G2 PDK under `$PDK_ROOT` and the `signoff` command, which are part of
the machine image. `signoff` is the project's sign-off tool, and only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, with its reason.

While designing, one bench at one corner:

    signoff sim signoff/golvec.toml dc --corner tt --at vin_fs=0.8

`make loop` prints the sampled-loop calculation (phase margin, step swing, overload and
beat-lock recovery over K_s ±40 % and R, C ±10 %).
