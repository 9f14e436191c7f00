.subckt pamlad_comparator_core VDD VSS in vrefl ibias cmp_en az strobe cmp o1 s1 o3 s3 r3 t3 o4 s4 r4 t4

* enable buffers
xenbp enb cmp_en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenbn enb cmp_en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenp en enb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xenn en enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias input, 5 uA into a long diode; pulled to VDD while disabled so every mirror is off
xmb ibias ibias VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpu ibias en VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwib ibias VSS 20f

* input switch, wide for about 50 ohm; 22 pF sampling capacitor in four plates, bottom on n10
xsin nb en in VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.08p ad=3.4p ps=26.04u pd=21.36u
xcs1 g1 nb cap_cmim w=60.55u l=60.55u
xcs2 g1 nb cap_cmim w=60.55u l=60.55u
xcs3 g1 nb cap_cmim w=60.55u l=60.55u
xcs4 g1 nb cap_cmim w=60.55u l=60.55u
cwnb nb VSS 80f

* While disabled the bottom plate sits on VREFL, so the off input switch has no drain
* voltage against n10 and draws nothing from it, and the top plate sits on VSS.
xdnb nb enb vrefl VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo1 o1 enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stage 1 has a resistor load, so no mirrored bias noise reaches o1. Its gain is 9 to 11,
* set by the load against xm1's own output resistance. About 75 uA in one wide device
* keeps 1/gm near 650 ohm for the reference-phase time constant. After release o1 follows
* VDD at about 0.6 and r1 at 0.05, so a VDD step moves the trip point (supply_step).
xpe1 vl1 enb VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=4.08p ad=3.4p ps=26.04u pd=21.36u
xl1 vl1 o1 VSS rppd w=1u l=47u b=0
xm1 o1 g1 VSS VSS sg13_lv_nmos w=192u l=2u ng=24 as=34.68p ad=32.64p ps=218.7u pd=208.1u
xco1 o1 VSS cap_cmim w=62u l=62u
cwg1 g1 VSS 20f
cwo1 o1 VSS 10f
cwl1 vl1 VSS 10f

* stage 1 auto-zero switch and half-size dummy
xs1 s1 a1 g1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd1 g1 a1b g1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Other side of stage 2: a 1/16 copy of stage 1 with its input on its output, so r1
* sits at the level that o1 takes in auto-zero and follows it over supply and corner.
* It is driven, not sampled, and its noise reaches the input divided by stage 1's gain.
xpe1r vl1r enb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl1r vl1r r1 VSS rppd w=1u l=112u b=7
xm1r r1 r1 VSS VSS sg13_lv_nmos w=12u l=2u ng=2 as=2.72p ad=2.04p ps=17.36u pd=12.68u
xcr1 r1 VSS cap_cmim w=51.6u l=51.6u
cwr1 r1 VSS 5f
cwl1r vl1r VSS 5f

* stage tails, 20 uA for stage 2 and 10 uA each for stages 3 and 4
xt2a tail2 ibias VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt2b tail2 ibias VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt2c tail2 ibias VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt2d tail2 ibias VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt3a tail3 ibias VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt3b tail3 ibias VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt4a tail4 ibias VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xt4b tail4 ibias VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwt2 tail2 VSS 5f
cwt3 tail3 VSS 5f
cwt4 tail4 VSS 5f

* Stage 2 takes o1 against r1 directly, so no sampled charge sits ahead of it. Its pmos
* pair has resistor loads, which limit the swing to the tail current times the load, so
* no device leaves saturation. Its output offset is stored on the stage 3 capacitors.
xm2 o2 o1 tail2 VDD sg13_lv_pmos w=64u l=1u ng=16 as=10.88p ad=11.56p ps=76.08u pd=82.72u
xm2r r2 r1 tail2 VDD sg13_lv_pmos w=64u l=1u ng=16 as=10.88p ad=11.56p ps=76.08u pd=82.72u
xl2 o2 VSS VSS rppd w=0.5u l=67u b=0
xl2r r2 VSS VSS rppd w=0.5u l=67u b=0
xco2 o2 VSS cap_cmim w=12.9u l=12.9u
xco2r r2 VSS cap_cmim w=12.9u l=12.9u
cwo2 o2 VSS 5f
cwr2 r2 VSS 5f

* Stages 3 and 4 as stage 2 at half the current, each auto-zeroed with its inputs on its
* own outputs through 0.5 um switches that leak little. Stage 4 stores what stage 3
* holds, so only stage 4's residual and the latch offset remain, divided by the gain of
* all four stages.
xc3 g3 o2 cap_cmim w=25.82u l=25.82u
xc3r g3r r2 cap_cmim w=25.82u l=25.82u
xm3 o3 g3 tail3 VDD sg13_lv_pmos w=24u l=1u ng=6 as=4.08p ad=4.76p ps=29.36u pd=34.02u
xm3r r3 g3r tail3 VDD sg13_lv_pmos w=24u l=1u ng=6 as=4.08p ad=4.76p ps=29.36u pd=34.02u
xl3 o3 VSS VSS rppd w=0.5u l=67u b=1
xl3r r3 VSS VSS rppd w=0.5u l=67u b=1
xco3 o3 VSS cap_cmim w=9.13u l=9.13u
xco3r r3 VSS cap_cmim w=9.13u l=9.13u
cwg3 g3 VSS 5f
cwg3r g3r VSS 5f
cwo3 o3 VSS 5f
cwr3 r3 VSS 5f
xs3 s3 a1 g3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3 g3 a1b g3 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3r t3 a1 g3r VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3r g3r a1b g3r VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xc4 g4 o3 cap_cmim w=25.82u l=25.82u
xc4r g4r r3 cap_cmim w=25.82u l=25.82u
xm4 o4 g4 tail4 VDD sg13_lv_pmos w=24u l=1u ng=6 as=4.08p ad=4.76p ps=29.36u pd=34.02u
xm4r r4 g4r tail4 VDD sg13_lv_pmos w=24u l=1u ng=6 as=4.08p ad=4.76p ps=29.36u pd=34.02u
xl4 o4 VSS VSS rppd w=0.5u l=67u b=1
xl4r r4 VSS VSS rppd w=0.5u l=67u b=1
xco4 o4 VSS cap_cmim w=14.1u l=14.1u
xco4r r4 VSS cap_cmim w=14.1u l=14.1u
cwg4 g4 VSS 5f
cwg4r g4r VSS 5f
cwo4 o4 VSS 5f
cwr4 r4 VSS 5f

xs4 s4 a1 g4 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd4 g4 a1b g4 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4r t4 a1 g4r VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd4r g4r a1b g4r VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The latch kickback pulls o4 and r4 down together when it resets. A fully steered
* output that went below VSS would turn on its auto-zero switch and move the stored
* level, so the antiparallel diodes keep the low output of stages 3 and 4 off VSS and
* the 0.3 pF loads on o4 and r4 keep the kick small.
xk3a o3 o3 r3 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk3b r3 r3 o3 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk4a o4 o4 r4 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk4b r4 r4 o4 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Every stage is released at once. Stages 3 and 4 then hold the chain's offset as it
* stood with stage 1 still closed, and stage 1's injection is left to its dummy.
* The switches are also closed while disabled, so no storage node floats.
xazbp1 azm az VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xazbp2 azb enb azm VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xazbn1 azb az VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xazbn2 azb enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa1p a1 azb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xa1n a1 azb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1bp a1b a1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xa1bn a1b a1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwa1 a1 VSS 10f
cwa1b a1b VSS 10f

* strobe gated by enable
xsbp1 sb strobe VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbp2 sb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbn1 sb strobe sbm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbn2 sbm en VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* strongarm latch: pmos inputs for the low common mode, inputs and cross-coupled pairs
* long against offset; four inverting stages ahead, so the signal side drives the first input
xlt tail sb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xli1 p1 o4 tail VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=22.12u pd=17.36u
xli2 p2 r4 tail VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=22.12u pd=17.36u
xlp1 q1 q2 p1 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlp2 q2 q1 p2 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xln1 q1 q2 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln2 q2 q1 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrq1 q1 sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrq2 q2 sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp1 p1 sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp2 p2 sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwp1 p1 VSS 2f
cwp2 p2 VSS 2f
cwq1 q1 VSS 2f
cwq2 q2 VSS 2f

* output latch, q2 sets and q1 or disable clears
xqp1 qm1 q1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqp2 qm2 enb qm1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqp3 q qb qm2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqn1 q q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqn2 q enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqn3 q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp1 qbm q2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp2 qb q qbm VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn1 qb q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbn2 qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output driver
xob1p cmpb q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xob1n cmpb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xob2p cmp cmpb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xob2n cmp cmpb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends pamlad_comparator_core

.subckt pamlad_comparator VDD VSS in vrefl ibias cmp_en az strobe cmp
xcore VDD VSS in vrefl ibias cmp_en az strobe cmp o1 o1 o3 o3 r3 r3 o4 o4 r4 r4 pamlad_comparator_core
.ends pamlad_comparator
