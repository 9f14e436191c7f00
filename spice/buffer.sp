.subckt pamlad_buffer VDD VSS inp inn out ibias

* bias input and pmos sources
* unit 8u/2u at 5 uA, wide for a low saturation voltage
xmd ibias ibias VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=1.84p ad=1.04p ps=11.84u pd=5.52u
* 10 uA tail, about 130 mV above saturation at 0.30 V in, 1.08 V, -40 C
xmt tail ibias VDD VDD sg13_lv_pmos w=16u l=2u ng=4 as=3.04p ad=1.84p ps=19.88u pd=9.84u
xmsa vcn ibias VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=1.84p ad=1.04p ps=11.84u pd=5.52u
* 4x, 20 uA pull-up for slewing the 2 pF load
xmlo out ibias VDD VDD sg13_lv_pmos w=32u l=2u ng=8 as=5.68p ad=4.48p ps=39.36u pd=27.2u

* cascode gates
* about 39 kOhm, holds the folding nodes near 0.2 V
xra vcn vbn VSS rppd w=0.5u l=75u b=0
* half the current density of the folding sinks
xmna vbn vbn VSS VSS sg13_lv_nmos w=16u l=4u ng=2 as=3.04p ad=1.84p ps=19.88u pd=9.84u
xmpb vpb vpb VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=1.84p ad=1.04p ps=11.84u pd=5.52u
* about 16 kOhm, so stage1 may reach 0.8 V at ss; the load mirror then sits 30 to 68 mV
* below saturation, which costs first-stage gain but not the endpoint row
xrb vpb vcp VSS rppd w=0.5u l=30u b=0
xmnb vcp vbn VSS VSS sg13_lv_nmos w=16u l=4u ng=2 as=3.04p ad=1.84p ps=19.88u pd=9.84u

* input pair
* weak inversion, about 115 uS each
xm1a folda inn tail VDD sg13_lv_pmos w=40u l=1u ng=8 as=7.6p ad=6.4p ps=49.52u pd=41.6u
xm1b foldb inp tail VDD sg13_lv_pmos w=40u l=1u ng=8 as=7.6p ad=6.4p ps=49.52u pd=41.6u

* folding sinks and cascodes
* 10 uA each, long and wide to stay saturated at 0.2 V when hot
xm2a folda vbn VSS VSS sg13_lv_nmos w=32u l=4u ng=4 as=6.08p ad=4.48p ps=39.76u pd=27.2u
xm2b foldb vbn VSS VSS sg13_lv_nmos w=32u l=4u ng=4 as=6.08p ad=4.48p ps=39.76u pd=27.2u
* 5 uA, weak inversion for gain with 0.2 V across
xm3a mirror vcn folda VSS sg13_lv_nmos w=16u l=2u ng=2 as=3.04p ad=1.84p ps=19.88u pd=9.84u
xm3b stage1 vcn foldb VSS sg13_lv_nmos w=16u l=2u ng=2 as=3.04p ad=1.84p ps=19.88u pd=9.84u

* cascoded load mirror
xm4a pa mirror VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=1.84p ad=1.04p ps=11.84u pd=5.52u
xm4b pb mirror VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=1.84p ad=1.04p ps=11.84u pd=5.52u
xm5a mirror vcp pa VDD sg13_lv_pmos w=8u l=1u ng=2 as=1.84p ad=1.04p ps=11.84u pd=5.52u
xm5b stage1 vcp pb VDD sg13_lv_pmos w=8u l=1u ng=2 as=1.84p ad=1.04p ps=11.84u pd=5.52u

* level shift to the output gate
* The follower lifts stage1 one gate-source voltage above the output gate. Without it
* stage1 sits near 0.19 V at ff_1v32_85 and the nmos cascodes have no headroom.
xmf VDD stage1 drive VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfs drive vbn VSS VSS sg13_lv_nmos w=16u l=4u ng=2 as=3.04p ad=1.84p ps=19.88u pd=9.84u

* output stage and compensation
* weak inversion, about 17 dB at 0.10 V out and 85 C
xmo out drive VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=7.6p ad=6.4p ps=49.52u pd=41.6u
* about 11 kOhm, zero below the output pole
xrz stage1 zero VSS rppd w=1u l=44u b=0
* about 1.2 pF for 10 MHz at slow and hot
xcc zero out cap_cmim w=28u l=28u

* wire loads
cw1 tail VSS 3f
cw2 folda VSS 3f
cw3 foldb VSS 3f
cw4 mirror VSS 3f
cw5 stage1 VSS 3f
cw6 drive VSS 3f
cw7 zero VSS 2f
cw8 out VSS 5f

.ends pamlad_buffer
