.subckt bias vref vbp vbpc vbn vbnc ibias vdd vss
* junction areas are left unset on purpose so the PDK applies its own pre-layout estimate

* AMPLIFIER
* The amplifier also supplies the gate leakage of every PMOS on vbp (roughly 0.1 nA per DAC source stack at
* ff_hot), which appears as input offset, so the pair current is not made smaller than about 1.5 I_ref.
* A folded cascode is used because vbp sits up to 0.8 V at 1.32 V, above the drain range of a PMOS pair whose
* gates are at 0.32 V.
xmt1 tail1 vbp vdd vdd sg13_lv_pmos w=4u l=6.25u    ; about 1.6 I_ref from 12.5 um in two segments, short because its ratio need not be exact
xmt2 tail vbp tail1 vdd sg13_lv_pmos w=4u l=6.25u
xm1 f1 vref tail tail sg13_lv_pmos w=8u l=2u         ; PMOS pair in weak inversion for the 0.32 V input
xm2 f2 x tail tail sg13_lv_pmos w=8u l=2u            ; bulk on the common source keeps the tail out of triode at 1.08 V
xmf1 f1 vbn vss vss sg13_lv_nmos w=0.8u l=10u        ; fold sinks, about 1.4 I_ref each
xmf2 f2 vbn vss vss sg13_lv_nmos w=0.8u l=10u
xmc1 vbp vbnc f1 vss sg13_lv_nmos w=2u l=1u          ; fold cascodes share the DAC sink cascode bias
xmc2 amn vbnc f2 vss sg13_lv_nmos w=2u l=1u
xml1 vbp amn vdd vdd sg13_lv_pmos w=1u l=4u          ; mirror load, diode on the sense side
xml2 amn amn vdd vdd sg13_lv_pmos w=1u l=4u

* COMPENSATION
* The drain transcapacitance of the long PMOS sources feeds vbp forward to x and gives a right-half-plane
* zero near 500 kHz, so the dominant pole at vbp is made large enough to cross over between 100 and 135 kHz.
xcc vbp vdd cap_cmim w=81.6u l=81.6u                 ; 10 pF

* REFERENCE BRANCH
* Every replica stack is the DAC unit's own stack, segment for segment, so that the PDK's
* L dependence cancels in the ratio.
xm01 c01 vbp vdd vdd sg13_lv_pmos w=0.5u l=10u m=16  ; 16 copies of the DAC source stack
xm02 c02 vbp c01 vdd sg13_lv_pmos w=0.5u l=10u m=16
xm03 c03 vbp c02 vdd sg13_lv_pmos w=0.5u l=10u m=16
xm04 c04 vbp c03 vdd sg13_lv_pmos w=0.5u l=10u m=16
xm05 c0 vbp c04 vdd sg13_lv_pmos w=0.5u l=10u m=16
xm0c x vbpc c0 vdd sg13_lv_pmos w=2u l=1u m=16       ; 16 copies of the DAC cascode
xrb1 x rbm vss rppd w=0.5u l=590.5u b=0              ; same segment as R_in, so I_ref tracks the input resistors
xrb2 rbm vss vss rppd w=0.5u l=590.5u b=0

* NMOS SINK BIAS
* The sink reference runs at 2 I_ref, so the gate leakage of the DAC sinks on vbn is a smaller share of
* its current and vbn settles sooner after start-up.
xmq1 c11 vbp vdd vdd sg13_lv_pmos w=0.5u l=10u m=32  ; 2 I_ref, 32 copies of the DAC source stack
xmq2 c12 vbp c11 vdd sg13_lv_pmos w=0.5u l=10u m=32
xmq3 c13 vbp c12 vdd sg13_lv_pmos w=0.5u l=10u m=32
xmq4 c14 vbp c13 vdd sg13_lv_pmos w=0.5u l=10u m=32
xmq5 c1 vbp c14 vdd sg13_lv_pmos w=0.5u l=10u m=32
xmqc vbn vbpc c1 vdd sg13_lv_pmos w=2u l=1u m=32
xmnc vbn vbnc c2 vss sg13_lv_nmos w=1u l=1u m=32     ; low-voltage cascode diode, 32 copies of the DAC sink
xmns1 c2 vbn c21 vss sg13_lv_nmos w=0.3u l=10u m=32  ; 32 copies of the DAC sink stack
xmns2 c21 vbn c22 vss sg13_lv_nmos w=0.3u l=10u m=32
xmns3 c22 vbn c23 vss sg13_lv_nmos w=0.3u l=10u m=32
xmns4 c23 vbn c24 vss sg13_lv_nmos w=0.3u l=10u m=32
xmns5 c24 vbn c25 vss sg13_lv_nmos w=0.3u l=10u m=32
xmns6 c25 vbn c26 vss sg13_lv_nmos w=0.3u l=10u m=32
xmns7 c26 vbn c27 vss sg13_lv_nmos w=0.3u l=10u m=32
xmns8 c27 vbn c28 vss sg13_lv_nmos w=0.3u l=10u m=32
xmns9 c28 vbn vss vss sg13_lv_nmos w=0.3u l=10u m=32

* LEAKAGE RETURN
* Every sink stack on vbn draws gate tunnelling current from the sink reference, which leaves the
* sinks behind the sources by up to 1.5 % at ff_hot and by a tenth of that at ss_cold. xmlk returns
* that current by the same mechanism, an NMOS gate over a channel at vbn, so it follows the sinks
* over process and temperature. Its gate is held low until the start-up releases, because at ff_hot
* its current alone would start the block and hide a dead start-up. Note that the gate capacitance
* couples vdd onto vbn by a few %.
xmlk vbn lkg vbn vss sg13_lv_nmos w=5u l=5u          ; 25 um2, about 0.1 % of the sink reference current at tt and 1 % at ff_hot

* CASCODE BIAS
* Both cascode biases are fed at four units so that they recover within a few us after the kicks.
xmpf1 f31 vbp vdd vdd sg13_lv_pmos w=0.5u l=10u m=4  ; feeds about 5 I_u, four of the five source segments
xmpf2 f32 vbp f31 vdd sg13_lv_pmos w=0.5u l=10u m=4
xmpf3 f33 vbp f32 vdd sg13_lv_pmos w=0.5u l=10u m=4
xmpf4 f34 vbp f33 vdd sg13_lv_pmos w=0.5u l=10u m=4
xmsc vbnc vbpc f34 vdd sg13_lv_pmos w=3.6u l=1u ng=12 m=4 ; cascode of the vbnc feed
xmbn1 vbnc vbnc b41 vss sg13_lv_nmos w=0.3u l=10u m=4  ; four sink stacks, so vbnc tracks vbn
xmbn2 b41 vbnc b42 vss sg13_lv_nmos w=0.3u l=10u m=4
xmbn3 b42 vbnc b43 vss sg13_lv_nmos w=0.3u l=10u m=4
xmbn4 b43 vbnc b44 vss sg13_lv_nmos w=0.3u l=10u m=4
xmbn5 b44 vbnc b45 vss sg13_lv_nmos w=0.3u l=10u m=4
xmbn6 b45 vbnc b46 vss sg13_lv_nmos w=0.3u l=10u m=4
xmbn7 b46 vbnc b47 vss sg13_lv_nmos w=0.3u l=10u m=4
xmbn8 b47 vbnc b48 vss sg13_lv_nmos w=0.3u l=10u m=4
xmbn9 b48 vbnc vss vss sg13_lv_nmos w=0.3u l=10u m=4
xmnf1 vbpc vbn f51 vss sg13_lv_nmos w=0.6u l=10u m=4  ; feeds 8 I_u, four sink stacks at twice the width
xmnf2 f51 vbn f52 vss sg13_lv_nmos w=0.6u l=10u m=4
xmnf3 f52 vbn f53 vss sg13_lv_nmos w=0.6u l=10u m=4
xmnf4 f53 vbn f54 vss sg13_lv_nmos w=0.6u l=10u m=4
xmnf5 f54 vbn f55 vss sg13_lv_nmos w=0.6u l=10u m=4
xmnf6 f55 vbn f56 vss sg13_lv_nmos w=0.6u l=10u m=4
xmnf7 f56 vbn f57 vss sg13_lv_nmos w=0.6u l=10u m=4
xmnf8 f57 vbn f58 vss sg13_lv_nmos w=0.6u l=10u m=4
xmnf9 f58 vbn vss vss sg13_lv_nmos w=0.6u l=10u m=4
xmbp1 b61 vbpc vdd vdd sg13_lv_pmos w=0.5u l=10u m=4  ; four source stacks, so vbpc tracks vbp
xmbp2 b62 vbpc b61 vdd sg13_lv_pmos w=0.5u l=10u m=4
xmbp3 b63 vbpc b62 vdd sg13_lv_pmos w=0.5u l=10u m=4
xmbp4 b64 vbpc b63 vdd sg13_lv_pmos w=0.5u l=10u m=4
xmbp5 vbpc vbpc b64 vdd sg13_lv_pmos w=0.5u l=10u m=4

* VCO BIAS OUTPUT
* ibias is 2 I_ref as 32 copies of the DAC source stack and cascode, so it follows I_ref at every corner.
xmib1 cb1 vbp vdd vdd sg13_lv_pmos w=0.5u l=10u m=32  ; 32 copies of the DAC source stack
xmib2 cb2 vbp cb1 vdd sg13_lv_pmos w=0.5u l=10u m=32
xmib3 cb3 vbp cb2 vdd sg13_lv_pmos w=0.5u l=10u m=32
xmib4 cb4 vbp cb3 vdd sg13_lv_pmos w=0.5u l=10u m=32
xmib5 cb vbp cb4 vdd sg13_lv_pmos w=0.5u l=10u m=32
xmibc ibias vbpc cb vdd sg13_lv_pmos w=2u l=1u m=32  ; 32 copies of the DAC cascode

* START-UP
* The start-up is released by a copy of the source current, not by vbn, so it holds until vbp is
* near its operating point. vbn is lifted meanwhile, because its gate load would otherwise be charged
* by the small early current alone. The kicks are driven through two inverters, so after the release
* they are fully off even though st itself rests some tens of mV above vss.
xsup1 st1 vss vdd vdd sg13_lv_pmos w=0.15u l=10u    ; weak pull-up, about 0.1 uA from 50 um in five segments
xsup2 st2 vss st1 vdd sg13_lv_pmos w=0.15u l=10u
xsup3 st3 vss st2 vdd sg13_lv_pmos w=0.15u l=10u
xsup4 st4 vss st3 vdd sg13_lv_pmos w=0.15u l=10u
xsup5 st vss st4 vdd sg13_lv_pmos w=0.15u l=10u
xsps sd vbp vdd vdd sg13_lv_pmos w=0.5u l=10u       ; sense copy, one segment of the source stack so it follows vbp without the stack's lag
xsdd sd sd vss vss sg13_lv_nmos w=0.3u l=2u          ; sense diode, small so sd follows within a few ns
xsdn st sd vss vss sg13_lv_nmos w=0.3u l=2.5u        ; 0.8 of the sense current, so the release comes near 90 % of the running current
xsip stb st vdd vdd sg13_lv_pmos w=0.15u l=1u       ; long inverters, little crossing current while st moves
xsin stb st vss vss sg13_lv_nmos w=0.15u l=1u
xskp kick stb vdd vdd sg13_lv_pmos w=0.3u l=0.5u     ; second inverter, drives the three kick gates
xskm kick stb vss vss sg13_lv_nmos w=0.15u l=0.5u    ; of equal strength with the 0.3 um PMOS
xskk vbp kick vss vss sg13_lv_nmos w=0.3u l=1u       ; pulls vbp down while the loop is dead
xskc vbpc kick vss vss sg13_lv_nmos w=0.3u l=1u      ; vbpc is fed from vbn, so it needs its own kick
xskn vdd kick vbn vss sg13_lv_nmos w=0.3u l=1u       ; lifts vbn while the loop is dead
xslp lkg kick vdd vdd sg13_lv_pmos w=0.3u l=0.5u     ; holds the leakage return off until the release
xsln lkg kick vss vss sg13_lv_nmos w=0.15u l=0.5u    ; the PMOS also carries the injector's gate current
.ends bias
