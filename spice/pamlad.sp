* pamlad top: core and drivers, then buffer, comparator and bias

.subckt pamlad_ladder VDD VSS VREFH VREFL n10
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 term
+ t8_0 t8_1 t8_2 t8_3 t8_4 h8
+ t9_0 t9_1 t9_2 t9_3 t9_4 h9
+ t10_0 t10_1 t10_2 t10_3 t10_4 h10

xcore VREFH VREFL n10 VSS
+ g1 g1b g2 g2b g3 g3b g4 g4b g5 g5b g6 g6b g7 g7b g8 g8b g9 g9b g10 g10b gterm gtermb
+ g8_0 g8_0b g8_1 g8_1b g8_2 g8_2b g8_3 g8_3b g8_4 g8_4b gh8 gh8b
+ g9_0 g9_0b g9_1 g9_1b g9_2 g9_2b g9_3 g9_3b g9_4 g9_4b gh9 gh9b
+ g10_0 g10_0b g10_1 g10_1b g10_2 g10_2b g10_3 g10_3b g10_4 g10_4b gh10 gh10b
+ pamlad_core

* main bits and termination
xd1 VDD VSS b1 g1 g1b pamlad_driver
xd2 VDD VSS b2 g2 g2b pamlad_driver
xd3 VDD VSS b3 g3 g3b pamlad_driver
xd4 VDD VSS b4 g4 g4b pamlad_driver
xd5 VDD VSS b5 g5 g5b pamlad_driver
xd6 VDD VSS b6 g6 g6b pamlad_driver
xd7 VDD VSS b7 g7 g7b pamlad_driver
xdterm VDD VSS term gterm gtermb pamlad_driver

* trimmed bits drive eight switch pairs each
xd8 VDD VSS b8 g8 g8b pamlad_branch_driver
xd9 VDD VSS b9 g9 g9b pamlad_branch_driver
xd10 VDD VSS b10 g10 g10b pamlad_branch_driver

* trim codes and split halves
xd8_0 VDD VSS t8_0 g8_0 g8_0b pamlad_driver
xd8_1 VDD VSS t8_1 g8_1 g8_1b pamlad_driver
xd8_2 VDD VSS t8_2 g8_2 g8_2b pamlad_driver
xd8_3 VDD VSS t8_3 g8_3 g8_3b pamlad_driver
xd8_4 VDD VSS t8_4 g8_4 g8_4b pamlad_driver
xdh8 VDD VSS h8 gh8 gh8b pamlad_driver
xd9_0 VDD VSS t9_0 g9_0 g9_0b pamlad_driver
xd9_1 VDD VSS t9_1 g9_1 g9_1b pamlad_driver
xd9_2 VDD VSS t9_2 g9_2 g9_2b pamlad_driver
xd9_3 VDD VSS t9_3 g9_3 g9_3b pamlad_driver
xd9_4 VDD VSS t9_4 g9_4 g9_4b pamlad_driver
xdh9 VDD VSS h9 gh9 gh9b pamlad_driver
xd10_0 VDD VSS t10_0 g10_0 g10_0b pamlad_driver
xd10_1 VDD VSS t10_1 g10_1 g10_1b pamlad_driver
xd10_2 VDD VSS t10_2 g10_2 g10_2b pamlad_driver
xd10_3 VDD VSS t10_3 g10_3 g10_3b pamlad_driver
xd10_4 VDD VSS t10_4 g10_4 g10_4b pamlad_driver
xdh10 VDD VSS h10 gh10 gh10b pamlad_driver

.ends pamlad_ladder

.subckt pamlad VDD VSS VREFH VREFL OUT
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 term
+ t8_0 t8_1 t8_2 t8_3 t8_4 h8
+ t9_0 t9_1 t9_2 t9_3 t9_4 h9
+ t10_0 t10_1 t10_2 t10_3 t10_4 h10
+ cmp_en az strobe cmp

xladder VDD VSS VREFH VREFL n10
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 term
+ t8_0 t8_1 t8_2 t8_3 t8_4 h8
+ t9_0 t9_1 t9_2 t9_3 t9_4 h9
+ t10_0 t10_1 t10_2 t10_3 t10_4 h10
+ pamlad_ladder

xbuffer VDD VSS n10 OUT OUT ibuf pamlad_buffer
xcomparator VDD VSS n10 VREFL icmp cmp_en az strobe cmp pamlad_comparator
xbias VDD VSS cmp_en ibuf icmp pamlad_bias
.ends pamlad
