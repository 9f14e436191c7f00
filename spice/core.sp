* pamlad core: main R-2R ladder, termination and three trimmed branches

.subckt pamlad_unit a b VSS
* one unit R of about 8 kOhm; 2 um wide for 0.15 % sheet mismatch
xr a b VSS rppd w=2u l=61.6u b=0
.ends pamlad_unit

.subckt pamlad_leg a b VSS
x1 a mid VSS pamlad_unit
x2 mid b VSS pamlad_unit
.ends pamlad_leg

.subckt pamlad_pair out high low gate_high gate_low VSS
* high side 2x wider than low side so that the on-resistances differ by under 5 ohm
* at every corner (9.3 and 11.5 ohm at tt; about 19 and 15 at ss_1v08_m40, 7 and 11 at ff_1v32_85)
mhigh out gate_high high VSS sg13_lv_nmos w=128u l=0.13u ng=32
+ ad=24.32p as=25.52p pd=140.16u ps=148.76u
mlow out gate_low low VSS sg13_lv_nmos w=64u l=0.13u ng=16
+ ad=12.16p as=13.36p pd=70.08u ps=78.68u
.ends pamlad_pair

* lower five sections of a calibration ladder, coded legs and split termination
.subckt pamlad_cal_coded top s VREFL t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b half halfb VSS
xfixed1 c1 fa VSS pamlad_unit
xfixed2 fa fb VSS pamlad_unit
xfixed3 fb fc VSS pamlad_unit
xfixed4 fc VREFL VSS pamlad_unit
xsplit1 c1 ha VSS pamlad_unit
xsplit2 ha hb VSS pamlad_unit
xsplit3 hb hc VSS pamlad_unit
xsplit4 hc hend VSS pamlad_unit
xhalf hend s VREFL half halfb VSS pamlad_pair

xleg0 c1 e0 VSS pamlad_leg
xpair0 e0 s VREFL t0 t0b VSS pamlad_pair
xseries1 c1 c2 VSS pamlad_unit
xleg1 c2 e1 VSS pamlad_leg
xpair1 e1 s VREFL t1 t1b VSS pamlad_pair
xseries2 c2 c3 VSS pamlad_unit
xleg2 c3 e2 VSS pamlad_leg
xpair2 e2 s VREFL t2 t2b VSS pamlad_pair
xseries3 c3 c4 VSS pamlad_unit
xleg3 c4 e3 VSS pamlad_leg
xpair3 e3 s VREFL t3 t3b VSS pamlad_pair
xseries4 c4 top VSS pamlad_unit
xleg4 top e4 VSS pamlad_leg
xpair4 e4 s VREFL t4 t4b VSS pamlad_pair

.ends pamlad_cal_coded

* one upper section, leg tied to the local source node
.subckt pamlad_cal_upper below above s VSS
xseries below above VSS pamlad_unit
xleg above s VSS pamlad_leg
.ends pamlad_cal_upper

* the local source node: eight pairs in parallel, because the coded legs draw a
* code-dependent current from it. A single pair's 10 to 19 ohm bends the trim steps,
* and four still leave 0.05 LSB of superposition error at ff and b10's split
* shift at 0.196 LSB at ss.
.subckt pamlad_source s VREFH VREFL bit bitb VSS
xp1 s VREFH VREFL bit bitb VSS pamlad_pair
xp2 s VREFH VREFL bit bitb VSS pamlad_pair
xp3 s VREFH VREFL bit bitb VSS pamlad_pair
xp4 s VREFH VREFL bit bitb VSS pamlad_pair
xp5 s VREFH VREFL bit bitb VSS pamlad_pair
xp6 s VREFH VREFL bit bitb VSS pamlad_pair
xp7 s VREFH VREFL bit bitb VSS pamlad_pair
xp8 s VREFH VREFL bit bitb VSS pamlad_pair
.ends pamlad_source

.subckt pamlad_core VREFH VREFL n10 VSS
+ b1 b1b b2 b2b b3 b3b b4 b4b b5 b5b b6 b6b b7 b7b b8 b8b b9 b9b b10 b10b term termb
+ t8_0 t8_0b t8_1 t8_1b t8_2 t8_2b t8_3 t8_3b t8_4 t8_4b h8 h8b
+ t9_0 t9_0b t9_1 t9_1b t9_2 t9_2b t9_3 t9_3b t9_4 t9_4b h9 h9b
+ t10_0 t10_0b t10_1 t10_1b t10_2 t10_2b t10_3 t10_3b t10_4 t10_4b h10 h10b

* termination, one LSB while the reference is sampled
xterm n1 tend VSS pamlad_leg
xpterm tend VREFH VREFL term termb VSS pamlad_pair

* main ladder b1 to b7
xleg1 n1 l1 VSS pamlad_leg
xp1 l1 VREFH VREFL b1 b1b VSS pamlad_pair
xr1 n1 n2 VSS pamlad_unit
xleg2 n2 l2 VSS pamlad_leg
xp2 l2 VREFH VREFL b2 b2b VSS pamlad_pair
xr2 n2 n3 VSS pamlad_unit
xleg3 n3 l3 VSS pamlad_leg
xp3 l3 VREFH VREFL b3 b3b VSS pamlad_pair
xr3 n3 n4 VSS pamlad_unit
xleg4 n4 l4 VSS pamlad_leg
xp4 l4 VREFH VREFL b4 b4b VSS pamlad_pair
xr4 n4 n5 VSS pamlad_unit
xleg5 n5 l5 VSS pamlad_leg
xp5 l5 VREFH VREFL b5 b5b VSS pamlad_pair
xr5 n5 n6 VSS pamlad_unit
xleg6 n6 l6 VSS pamlad_leg
xp6 l6 VREFH VREFL b6 b6b VSS pamlad_pair
xr6 n6 n7 VSS pamlad_unit
xleg7 n7 l7 VSS pamlad_leg
xp7 l7 VREFH VREFL b7 b7b VSS pamlad_pair
xr7 n7 n8 VSS pamlad_unit

* b8, 8-section calibration ladder
xs8 s8 VREFH VREFL b8 b8b VSS pamlad_source
xcal8 c8_5 s8 VREFL t8_0 t8_0b t8_1 t8_1b t8_2 t8_2b t8_3 t8_3b t8_4 t8_4b h8 h8b VSS pamlad_cal_coded
xup8_6 c8_5 c8_6 s8 VSS pamlad_cal_upper
xup8_7 c8_6 c8_7 s8 VSS pamlad_cal_upper
xup8_8 c8_7 c8_8 s8 VSS pamlad_cal_upper
* r_a solved on the whole ladder for zero carry at trim 16 (0.8787 R)
xra8 c8_8 n8 VSS rppd w=2u l=54.10u b=0
xr8 n8 n9 VSS pamlad_unit

* b9, 9-section calibration ladder
xs9 s9 VREFH VREFL b9 b9b VSS pamlad_source
xcal9 c9_5 s9 VREFL t9_0 t9_0b t9_1 t9_1b t9_2 t9_2b t9_3 t9_3b t9_4 t9_4b h9 h9b VSS pamlad_cal_coded
xup9_6 c9_5 c9_6 s9 VSS pamlad_cal_upper
xup9_7 c9_6 c9_7 s9 VSS pamlad_cal_upper
xup9_8 c9_7 c9_8 s9 VSS pamlad_cal_upper
xup9_9 c9_8 c9_9 s9 VSS pamlad_cal_upper
* 0.9704 R
xra9 c9_9 n9 VSS rppd w=2u l=59.77u b=0
xr9 n9 n10 VSS pamlad_unit

* b10, 10-section calibration ladder
xs10 s10 VREFH VREFL b10 b10b VSS pamlad_source
xcal10 c10_5 s10 VREFL t10_0 t10_0b t10_1 t10_1b t10_2 t10_2b t10_3 t10_3b t10_4 t10_4b h10 h10b VSS pamlad_cal_coded
xup10_6 c10_5 c10_6 s10 VSS pamlad_cal_upper
xup10_7 c10_6 c10_7 s10 VSS pamlad_cal_upper
xup10_8 c10_7 c10_8 s10 VSS pamlad_cal_upper
xup10_9 c10_8 c10_9 s10 VSS pamlad_cal_upper
xup10_10 c10_9 c10_10 s10 VSS pamlad_cal_upper
* 1.0165 R, one unit and a little more
xra10 c10_10 n10 VSS rppd w=2u l=62.62u b=0

.ends pamlad_core
