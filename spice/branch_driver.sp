* gate driver of a trimmed branch, true and complement, for its eight switch pairs

.subckt pamlad_branch_driver VDD VSS in high low
* input stages; each device is eight of pamlad_driver's, with the junctions of eight separate devices
mna a in VSS VSS sg13_lv_nmos w=4u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.44u ps=13.44u
mpa a in VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8 ad=2.72p as=2.72p pd=21.44u ps=21.44u
mnb b a VSS VSS sg13_lv_nmos w=4u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.44u ps=13.44u
mpb b a VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8 ad=2.72p as=2.72p pd=21.44u ps=21.44u

* output stages; pull-down stronger than pull-up so that a switch turns off before its partner turns on
mnh high a VSS VSS sg13_lv_nmos w=32u l=0.13u ng=32 ad=6.08p as=8.8p pd=44.16u ps=56.32u
mph high a VDD VDD sg13_lv_pmos w=32u l=0.13u ng=32 ad=6.08p as=8.8p pd=44.16u ps=56.32u
mnl low b VSS VSS sg13_lv_nmos w=16u l=0.13u ng=16 ad=3.04p as=5.44p pd=22.08u ps=34.88u
mpl low b VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16 ad=3.04p as=5.44p pd=22.08u ps=34.88u

* wire load to eight switch pairs' gates
cwh high VSS 80f
cwl low VSS 80f
.ends pamlad_branch_driver
