# Golvec

Golvec is a direct-digitizing biopotential readout channel for wearable EMG and neural
recording, on IHP SG13G2 at 1.2 V. It is a first-order continuous-time delta-sigma modulator
whose loop filter is a passive integrator at a pseudo virtual ground followed by a VCO
integrator. Loop gain holds the oscillators' input near the pseudo virtual ground, so the
oscillators see only the loop residue and not the whole input. The channel converts a
400 mVpp differential input at a 2.56 MHz clock into a 16-bit thermometer code; a sinc3
decimator by 64 (rtl/decim.sv) delivers 40 kS/s.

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

The VCO integrator core (both rings and the transconductor with its replica) is drawn by
layout/vcoint.py and passes the kit's DRC deck and LVS in `signoff run signoff/vcoint.toml`
(28,372 µm², doc/vcoint_layout.png). Every bench that instantiates the core runs on its
extracted netlist (capacitance only), and the other blocks run on their schematics. The figures
below come from the clean-clone `.ci/run` of commit a7e51cc, except the dac and replica rows at
ss_cold, whose operating point failed there and which were rerun with corner-aware nodesets
(`signoff sim` of each bench). Corners are described in doc/corners.rst, with each block's
figures at the crossed corners.

The whole-loop rows have no figure inside CI, where each whole-loop run gets 0.1 minute of the
200-minute CPU budget against the 90 to 160 CPU minutes of a complete dc run. Run inside
signoff on the extracted core with the kit as installed and a 150-minute time-out (`make
whole`), the step deck at tt completed with a PVG swing of 16.7 mV (limit 30 mV, 3637 CPU s).
The other runs stopped with 'timestep too small': at tt the dc decks at the release edge or up
to 68 clocks after it, at ss_cold in the supply ramp or with the reset held, and at ff_hot with
the reset held or at the release edge (signoff/pending gives each row's stop). Diagnostic runs,
which never stand for a row, complete with gate tunnelling off and 1 fF from every node to
ground on the schematic core: the dc errors at −0.8, 0 and +0.8 FS were 0.000, 0.003 and
0.000 FS at tt, 0.006, 0.000 and 0.006 FS at ss_cold and 0.000 at ff_hot, and the supply power
31.1, 23.5 and 43.5 µW (`make diag RUNS="dc_n08 dc_0 dc_p08" CSHUNT=1e-15` on commits e88e591
and 293ebcf, design note, whole-loop diagnostics).

Each input's impedance is R_in, 300 kΩ rppd per side, into the pseudo virtual ground, which the
loop holds at the input common mode, so a source resistance R_src per side lowers the gain by
R_src/(R_in + R_src). The DC-code, step, ramp and power figures are for a source of 100 Ω per
side, as the dc, step and ramp decks drive it; the noise bench drives the same.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Input-referred noise, 1 Hz to 5 kHz (estimate from .noise) | ≤ 16 µVrms | 13.0 | 13.4 | not required | noise |
| Bias start-up, settling of I_ref, ibias and vbn, worse of a 1 µs and a 100 µs supply ramp | ≤ 10 µs | 5.35 | 6.49 | 4.84 | startup |
| Bias loop phase margin | ≥ 60° | 77.2 | 75.6 | 78.9 | bias_loop |
| Transconductor replica loop phase margin | ≥ 60° | 76.7 | 76.6 | 77.0 | replica |
| Ring f0, extracted core | | 3.035 MHz | 2.682 MHz | 3.368 MHz | vcoint |
| Distance of f0 from k·fs/8 | ≥ 50 kHz | 154.7 | 122.0 | 151.8 | ring, vcoint |
| K_s at the input common mode of 0.58, 0.60, 0.62 V | 15 to 35 MHz/V | 25.2, 25.3, 25.1 | 25.6, 26.1, 26.2 | 24.3, 24.2, 23.7 | ring |
| DAC full-scale balance, source to sink, of the mean unit current | ±0.5 % | +0.13 % | +0.01 % | −0.05 % | dac |
| DAC switch charge per transition, off and on, units driven by their XOR cells | ±0.13 fC | −0.025, +0.002 | −0.018, +0.013 | −0.016, −0.003 | dac |
| Summed on and off switch charge (stretch, aim 0.05 % of I_u·Ts) | ±0.0065 fC | −0.023 | −0.012 | −0.019 | dac |
| Untrimmed input offset sigma, 20 mismatch samples (stretch) | ≤ 1 mV | 0.64 | | | offset |
| Quantizer clocks with a wrong code, stand-in phases | 0 | 0 | 0 | 0 | quant |
| Clocks where the slip guard's own outputs force wrongly, stand-in phases | 0 | 0 | 0 | 0 | quant |
| Forced clocks at a guard re-arm in lock, D = 1, 8, 15 | 0 | 0 | 0 | 0 | rearm |
| Release to the nearest detector edge at a re-arm | ≥ 10 ns | 36.8 | 37.1 | 37.2 | rearm |
| Wrong codes and forced clocks on the real rings, leads of 1.5, 8, 14.5 stages | 0 | 0, 0, 0 | 0, 0, stopped | 0, 0, 0 | qring |
| Mean DC code error at −0.8, 0, +0.8 FS | ≤ 0.01 FS | pending | pending | pending | dc |
| PVG swing for a full-scale step | ≤ 30 mV | 16.7 outside CI | pending | pending | step |
| Ramp INL of 32-clock means | ≤ 0.02 FS | pending | | | ramp |
| Supply power | ≤ 200 µW | pending | pending | pending | dc |
| Decimator mismatches against its bit-exact reference, 8192 model-loop clocks | 0 | 0 | | | decim |
| Unknown output bits after reset, Icarus | 0 | 0 | | | decim |
| SNDR, SFDR, DR, model agreement | | no figure: the model bench is not in the configuration yet | | | |
| Decimator slack and routing | | no figure: the flow bench is not in the configuration yet | | | |

The decimator (rtl/decim.sv) counts the ones of d[15:0] and runs three 23-bit integrators
and three combs, with a one-clock valid pulse every 64 clocks. Its `decim` bench drives it
from the Python sampled loop (a tone, ±1.5 FS overloads and a full-scale step) under Verilator
against the bit-exact reference in golvec/decim.py, and resets it in Icarus. The
stock OpenROAD flow (`make flow`) routes it with no detailed-routing violation in 275 CPU s,
but the flow bench does not yet read the slack correctly. The real-number model
(model/golvec.sv, built by golvec/model.py) agrees with the Python sampled loop clock for clock
with ideal parameters (tests/test_model.py). The block characterization that feeds it at each
corner (golvec/characterize.py) has not yet completed a run, so the model rows have no figure.

The qring bench drives the quantizer from the extracted vcoint and the bias block, open loop,
with the guard's forces connected and the whole-loop tolerances. In the clean-clone CI run of
commit 25a9868 ngspice stopped it at ss_cold with a lead of 14.5 stages ('timestep too small'
1.31 µs after the release), so that case has no figure and stands pending; every other case
had no wrong code and no forced clock. The quantizer and re-arm benches drive
stand-in phases with 6 to 8 ns edges. In the whole loop the guard needs tighter simulator
tolerances than ngspice's defaults, which the whole-loop decks and the qring bench set: at the
defaults its latches flipped within single time steps and it forced in lock (Design failures,
section "Whole channel with the guard connected").

The Python sampled-loop calculation (model figures, from `make loop`) gives 60.8° of phase
margin at the nominal point and 54.1° over K_s ±40 % and R, C ±10 %, a full-scale step peak of
16 to 18 mV at the PVG and recovery from a 1.5 FS overload within 21 clocks. With the guard,
beat locks started from fs/K_s and 2fs/K_s on C_f settle to the right code, which they do not
without it, and a re-arm in lock at D = 1, 8 or 15 forces no clock at any instant.

## Use

Set-up and the main job (every signoff configuration, whole):

    make run

Set-up and the tests (Python tests, then `signoff run` on every configuration in signoff/,
then the pending list):

    make test

Both commands make a Python virtual environment in build/venv and install numpy and pytest
into it from PyPI, so they work with a stock Debian python3 (Debian's python3-venv is needed,
and `.ci/run` installs it when it is missing). They also need ngspice, the IHP SG13G2 PDK
under `$PDK_ROOT` and the `signoff` command, which are part of the machine image. `signoff` is
the project's sign-off tool, and only its last line `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, with its
reason.

While designing, one bench at one corner:

    signoff sim signoff/golvec.toml dc --corner tt --at vin_fs=0.8

All of `make test` must fit 200 CPU minutes, so that CI finishes within its 120 minutes on two
cores. `.ci/run` prints its wall and CPU time at the end: 140.9 CPU minutes and 25 minutes of
wall time for a clean clone of commit ec8e73a on eight cores, after the qring bench was cut to
8 held clocks after the move (380 to 556 CPU s a run in place of about 1000). `make test` also runs
the SAFF divergence reproducer twelve times (tests/test_divergence.py) and fails the day that
ngspice no longer stops in all of them, because the whole-loop rows stand pending on that
fault.

Longer runs, whose results are recorded in doc/design.rst and doc/failures.rst:

| Command | What it runs |
|---|---|
| `make layout` | draws the VCO integrator core into build/layout/vcoint.gds (also run by `make run` and `make test`) |
| `make plots` | the layout picture doc/vcoint_layout.png, made from that GDS by layout/plot.py |
| `make crossed` | each block's shortest bench at the crossed corners of corners/crossed.toml (doc/corners.rst) |
| `make whole` | the dc decks at −0.8, 0 and +0.8 FS and the step deck at `CORNER` inside signoff, on the extracted core with the kit as installed and a 150-minute time-out (runs/whole.toml) |
| `make loop` | sampled-loop calculation: phase margin, step swing, overload, beat locks and the re-arm sweep over K_s ±40 % and R, C ±10 % |
| `make repro` | the twelve reproducer runs with the kit as installed and with gate tunnelling off |
| `make full` | the complete dc (three levels), step and ramp decks at `CORNER` (default tt), run by ngspice directly on the schematic core with the kit as installed and no time-out; `RUNS` picks decks |
| `make diag` | the same decks with gate tunnelling off, as diagnostics that never stand for a row; `RUNS` also takes `qring_1.5`, `qring_8` and `qring_14.5` |
| `make diag CSHUNT=1e-15` | the same with 1 fF more from every node to ground (ngspice's cshunt), with which the dc and step diagnostic runs complete |
| `make overload` | the 1.5 FS overload deck, with gate tunnelling off (not yet run to its end: about 3 CPU hours) |
| `make beat` | the dc deck at 0 FS started from a beat lock, fs/K_s put on C_f after the release, with and without the guard's forces, with gate tunnelling off (not yet run to its end: about 4 CPU hours each) |

The copy of the kit's MOS library with gate tunnelling off is made in build/ from `$PDK_ROOT`
at run time and differs from the kit only in swigate.
