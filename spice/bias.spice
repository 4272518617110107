.subckt bias vref vbp vbpc vbn vbnc ibias vdd vss
* junction areas are left unset on purpose so the PDK applies its own pre-layout estimate

* AMPLIFIER
* The amplifier also supplies the gate leakage of every PMOS on vbp (roughly 0.35 nA per DAC source at ff_hot),
* which appears as input offset, so the pair current is not made smaller than about 2 I_ref.
* A folded cascode is used because vbp sits up to 0.7 V at 1.32 V, above the drain range of a PMOS pair whose
* gates are at 0.32 V.
xmt tail vbp vdd vdd sg13_lv_pmos w=4u l=12.5u       ; about 2 I_ref, short because its ratio need not be exact
xm1 f1 vref tail tail sg13_lv_pmos w=8u l=2u         ; PMOS pair in weak inversion for the 0.32 V input
xm2 f2 x tail tail sg13_lv_pmos w=8u l=2u            ; bulk on the common source keeps the tail out of triode at 1.08 V
xmf1 f1 vbn vss vss sg13_lv_nmos w=1u l=10u          ; fold sinks, about 1.4 I_ref each
xmf2 f2 vbn vss vss sg13_lv_nmos w=1u l=10u
xmc1 vbp vbnc f1 vss sg13_lv_nmos w=2u l=1u          ; fold cascodes share the DAC sink cascode bias
xmc2 amn vbnc f2 vss sg13_lv_nmos w=2u l=1u
xml1 vbp amn vdd vdd sg13_lv_pmos w=1u l=4u          ; mirror load, diode on the sense side
xml2 amn amn vdd vdd sg13_lv_pmos w=1u l=4u

* COMPENSATION
* The drain transcapacitance of the long PMOS sources feeds vbp forward to x and gives a right-half-plane
* zero near 500 kHz, so the dominant pole at vbp is made large enough to cross over near 200 kHz.
xcc vbp vdd cap_cmim w=81.6u l=81.6u                 ; 10 pF

* REFERENCE BRANCH
xm0 c0 vbp vdd vdd sg13_lv_pmos w=0.5u l=50u m=16     ; 16 copies of the DAC source
xm0c x vbpc c0 vdd sg13_lv_pmos w=2u l=1u m=16       ; 16 copies of the DAC cascode
xrb1 x rbm vss rppd w=0.5u l=590.5u b=0              ; same segment as R_in, so I_ref tracks the input resistors
xrb2 rbm vss vss rppd w=0.5u l=590.5u b=0

* NMOS SINK BIAS
* The sink reference carries the full I_ref because gate leakage of every sink on vbn is drawn from it.
* At ff_hot this leakage is roughly 0.15 nA per sink.
xmq c1 vbp vdd vdd sg13_lv_pmos w=0.5u l=50u m=16     ; I_ref, 16 copies of the DAC source
xmqc vbn vbpc c1 vdd sg13_lv_pmos w=2u l=1u m=16
xmnc vbn vbnc c2 vss sg13_lv_nmos w=1u l=1u m=16     ; low-voltage cascode diode, 16 copies of the DAC sink
xmns c2 vbn vss vss sg13_lv_nmos w=0.3u l=90u m=16

* CASCODE BIAS
xmpf vbnc vbp vdd vdd sg13_lv_pmos w=0.5u l=40u      ; feeds about 1.5 I_u
xmbn vbnc vbnc vss vss sg13_lv_nmos w=0.3u l=90u     ; sink geometry, so vbnc tracks vbn
xmnf vbpc vbn vss vss sg13_lv_nmos w=0.5u l=75u      ; feeds about 2 I_u
xmbp vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=50u     ; source geometry, so vbpc tracks vbp

* VCO BIAS OUTPUT
xmib cb vbp vdd vdd sg13_lv_pmos w=10u l=25u         ; 2 I_ref into the NMOS diode of the transconductor, half the DAC length
xmibc ibias vbpc cb vdd sg13_lv_pmos w=4u l=1u

* START-UP
* The pull-up is kept weak so the sense device wins as soon as vbn reaches about 0.3 V.
xsup st vss vdd vdd sg13_lv_pmos w=0.15u l=50u       ; weak pull-up, about 0.1 uA
xsdn st vbn vss vss sg13_lv_nmos w=2u l=0.5u         ; releases the start-up once the sink bias is alive
xskk vbp st vss vss sg13_lv_nmos w=0.3u l=1u         ; pulls vbp down while the loop is dead
xskc vbpc st vss vss sg13_lv_nmos w=0.3u l=1u        ; vbpc is fed from vbn, so it needs its own kick
.ends bias
