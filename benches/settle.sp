pamlad full-scale step of ladder and buffer, code 0 to 1023 and back

* KLU, because on the extracted core the default solver's factor takes two thirds of a run
.option klu

vdd vdd_source 0 {vdd}
rvdd vdd_source VDD 0.5
vbuffer vdd_source VDDB 0
rbuffer VDDB VDDA 0.5
vrefh vrefh_source 0 {vrefh}
rrefh vrefh_source VREFH 1
vrefl vrefl_source 0 {vrefl}
rrefl vrefl_source VREFL 1

* code bits: up at 1.2 us, down at 2.4 us
vcode code 0 pulse(0 {vdd} 1.2u 100p 100p 1.2u 10u)
rb1 code b1 1k
rb2 code b2 1k
rb3 code b3 1k
rb4 code b4 1k
rb5 code b5 1k
rb6 code b6 1k
rb7 code b7 1k
rb8 code b8 1k
rb9 code b9 1k
rb10 code b10 1k

* static controls: trims at 16, halves in operation, termination at VREFL
vlow low 0 0
vhigh high 0 {vdd}
rterm low term 1k
rt8_0 low t8_0 1k
rt8_1 low t8_1 1k
rt8_2 low t8_2 1k
rt8_3 low t8_3 1k
rt8_4 high t8_4 1k
rh8 high h8 1k
rt9_0 low t9_0 1k
rt9_1 low t9_1 1k
rt9_2 low t9_2 1k
rt9_3 low t9_3 1k
rt9_4 high t9_4 1k
rh9 high h9 1k
rt10_0 low t10_0 1k
rt10_1 low t10_1 1k
rt10_2 low t10_2 1k
rt10_3 low t10_3 1k
rt10_4 high t10_4 1k
rh10 high h10 1k

.include spice/pamlad.sp
xladder VDD 0 VREFH VREFL n10
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 term
+ t8_0 t8_1 t8_2 t8_3 t8_4 h8
+ t9_0 t9_1 t9_2 t9_3 t9_4 h9
+ t10_0 t10_1 t10_2 t10_3 t10_4 h10
+ pamlad_ladder

xbuffer VDDA 0 n10 out out ibuf pamlad_buffer
cload out 0 2p

* bias with the comparator branch off, its mirror input as the load
xbias VDD 0 cmp_en ibuf icmp pamlad_bias
vcmp_en cmp_en_source 0 0
rcmp_en cmp_en_source cmp_en 1k
xicmp icmp icmp VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=1.84p ad=1.04p ps=11.84u pd=5.52u

.control
set num_threads=1
save v(out) v(b10) i(vbuffer)
tran 0.2n 3.6u 0 0.5n

meas tran buffer_supply avg i(vbuffer) from=1.0u to=1.2u
let buffer_ua = buffer_supply * 1e6
echo "buffer_ua = $&buffer_ua"

set wr_singlescale
set wr_vecnames
wrdata settle.dat v(out) v(b10)
.endc
.end
