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

Every figure below is a schematic figure from the `signoff run` of `make test` in a clean
clone, from the named bench (no layout exists yet). The whole-loop figures are not available yet: those runs stop
early, and the rows stand in signoff/pending with the reason.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Input-referred noise, 1 Hz to 5 kHz (estimate from .noise) | ≤ 16 µVrms | 13.3 | 13.7 | not required | noise |
| Bias start-up, settling after the supply ramp | ≤ 10 µs | 2.7 | 3.7 | 3.4 | startup |
| Bias loop phase margin | ≥ 60° | 67.7 | 65.9 | 70.2 | bias_loop |
| Ring f0 | distance from k·fs/8 ≥ 50 kHz | 3.05 MHz | 2.70 MHz | 3.37 MHz | ring |
| K_s | 15 to 35 MHz/V | 24.8 | 26.1 | 23.3 | ring |
| DAC full-scale balance | ±0.5 % | −0.02 % | −0.16 % | 0.35 % | dac |
| Quantizer clocks with a wrong code or force | 0 | 0 | 0 | 3 (pending) | quant |
| Mean DC code error at −0.8, 0, +0.8 FS | ≤ 0.01 FS | pending | pending | pending | dc |
| PVG swing for a full-scale step | ≤ 30 mV | pending | pending | pending | step |
| Ramp INL of 32-clock means | ≤ 0.02 FS | pending | | | ramp |
| Supply power | ≤ 200 µW | pending | | | dc |
| SNDR, SFDR, DR, model agreement | | model not built | | | |

The Python sampled-loop calculation (model figures, from `make loop`) gives 60.8° of phase
margin at the nominal point and 54.1° over K_s ±40 % and R, C ±10 %, a full-scale step peak of
16 to 18 mV at the PVG, recovery from a 1.5 FS overload within 21 clocks and beat locks from
70 and 160 mV on C_f ending in a code range of 7 to 9.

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

`make test` took about 31 minutes on 8 cores in a clean clone (SIGNOFF OPEN). Most of it is
the quantizer bench at three corners (about 17 minutes each) and the whole-loop runs, which at
present stop early.

`make loop` prints the sampled-loop calculation (phase margin, step swing, overload and
beat-lock recovery over K_s ±40 % and R, C ±10 %).
