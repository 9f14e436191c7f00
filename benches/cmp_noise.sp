pamlad comparator input noise, an estimate from .noise with the sampled terms

.include spice/pamlad.sp

vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vin in_source 0 dc {(vrefh+vrefl)/2} ac 1

* controls through their drivers' resistance
ven en_source 0 {vdd}
ren en_source en 1k
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 1k
vcompare compare_source 0 0
rcompare compare_source compare 1k
vzero zero_source 0 {vdd}
rzero zero_source zero 1k

* compare state, driven by the ladder's Thevenin unit
xladder_a in_source n10_a 0 rppd w=2u l=61.5u b=0
cn10_a n10_a 0 200f
xbias_a vdd 0 en ibuf_a icmp_a pamlad_bias
xbuffer_a vdd 0 n10_a out_a out_a ibuf_a pamlad_buffer
cout_a out_a 0 2p
xa vdd 0 n10_a refl icmp_a en compare strobe cmp_a pamlad_comparator

* auto-zero state, ladder unit again
xladder_c in_source n10_c 0 rppd w=2u l=61.5u b=0
cn10_c n10_c 0 200f
xbias_c vdd 0 en ibuf_c icmp_c pamlad_bias
xbuffer_c vdd 0 n10_c out_c out_c ibuf_c pamlad_buffer
cout_c out_c 0 2p
xc vdd 0 n10_c refl icmp_c en zero strobe cmp_c pamlad_comparator

* The floating storage nodes have no DC path once the switches open, and gate leakage
* charges them at 85 C. A 1 GH inductor from each to its auto-zero level sets the
* operating point and is open from 50 kHz up; with 22 pF on g1 a smaller one would
* close the loop inside the band.
lhold1_a xa.xcore.g1 xa.o1 1g
lhold3_a xa.xcore.g3 xa.o3 1g
lhold3r_a xa.xcore.g3r xa.r3 1g
lhold4_a xa.xcore.g4 xa.o4 1g
lhold4r_a xa.xcore.g4r xa.r4 1g

* Observers of what is frozen at release: the charge on C_s and, divided by the gain
* ahead of them in the compare state, the differences of the stage 3 and stage 4
* capacitors. They drive nothing in the comparator.
estage3 stage3 0 xc.xcore.o2 xc.xcore.g3 1
estage3r stage3r 0 xc.xcore.r2 xc.xcore.g3r 1
estage4 stage4 0 xc.o3 xc.xcore.g4 1
estage4r stage4r 0 xc.r3 xc.xcore.g4r 1
esample sample 0 xc.xcore.nb xc.xcore.g1 1
ethird third sample stage3 stage3r 1
eheld held third stage4 stage4r 1

* sampling capacitor alone, for kT/C at this corner
vcap cap_top 0 dc 0 ac 1
xcap1 cap_top 0 cap_cmim w=60.55u l=60.55u
xcap2 cap_top 0 cap_cmim w=60.55u l=60.55u
xcap3 cap_top 0 cap_cmim w=60.55u l=60.55u
xcap4 cap_top 0 cap_cmim w=60.55u l=60.55u

* ladder at codes 0 and 1023, trims at 16 and halves in operation, for the endpoint LSB.
* It joins the circuit only for its two operating points, because its extracted core
* made every noise frequency point more than ten times slower.
.param with_ladder=0
vrefh refh_source 0 {vrefh}
rrefh refh_source refh 1
vrefl refl_source 0 {vrefl}
rrefl refl_source refl 1
vcode code 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
.if (with_ladder == 1)
xlsb vdd 0 refh refl n10_l
+ code code code code code code code code code code low
+ low low low low high high
+ low low low low high high
+ low low low low high high
+ pamlad_ladder
.endif

.control
set num_threads=1

* stage gains in the compare state at 200 kHz, where every hold inductor is open
ac lin 1 200k 200k
let stage12 = real((v(xa.xcore.o2) - v(xa.xcore.r2))/v(xa.xcore.g1))
let stage123 = real((v(xa.o3) - v(xa.r3))/v(xa.xcore.g1))
let chain = abs((v(xa.o4) - v(xa.r4))/v(n10_a))
let cs_pf = 1e12*abs(i(vcap))/(2*pi*200e3)
let divide12 = 1/stage12
let divide123 = 1/stage123
set divide12_value = $&divide12
set divide123_value = $&divide123
alter estage3 gain = $divide12_value
alter estage3r gain = $divide12_value
alter estage4 gain = $divide123_value
alter estage4r gain = $divide123_value
echo "stage12_gain = $&stage12"
echo "stage123_gain = $&stage123"

* compare state, input-referred through the low-frequency gain; the auto-zero cycle
* removes drift slower than one search (about 3 us), so every integral starts at 50 kHz
noise v(xa.o4, xa.r4) vin dec 20 50k 1g 1
set compare_plot = $curplot
setplot previous
let gain = ac1.chain
let density = onoise_spectrum/gain
wrdata cmp_noise_spectrum.dat density
setplot $compare_plot

* the kit's resistor reports its noise in named parts
let ladder_out = sqrt(("onoise_total_n.xladder_a.nr1_body thermal noise")^2 + ("onoise_total_n.xladder_a.nr1_end 1 resistance thermal noise")^2 + ("onoise_total_n.xladder_a.nr1_end 2 resistance thermal noise")^2)
let decision_uv = 1e6*onoise_total/ac1.chain
let ladder_uv = 1e6*ladder_out/ac1.chain

* auto-zero state: everything frozen at release, kT/C included
noise v(held) vin dec 20 50k 1g
let held_uv = 1e6*onoise_total
set held_plot = $curplot

* endpoint LSB of the ladder
alterparam with_ladder=1
reset
op
let top = v(n10_l)
set top_value = $&top
alter vcode dc = 0
op
let bottom = v(n10_l)
let lsb_uv = 1e6*($top_value - bottom)/1023

let gain_db = db(ac1.chain)
let held = {$held_plot}.held_uv
let decision = {$compare_plot}.decision_uv
let ladder = {$compare_plot}.ladder_uv
let cs = ac1.cs_pf
echo "compare_gain_db = $&gain_db"
echo "held_uv $&held" > cmp_noise.dat
echo "decision_uv $&decision" >> cmp_noise.dat
echo "ladder_uv $&ladder" >> cmp_noise.dat
echo "lsb_uv $&lsb_uv" >> cmp_noise.dat
echo "cs_pf $&cs" >> cmp_noise.dat
.endc
.end
