* pamlad logic bench: the RTL through d_cosim with the ladder and comparator models

.param vdd=1.2 vrefh=0.30 vrefl=0.10 tclock=100n
.csparam threshold={vdd/2}

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefh_source refh 0 {vrefh}
rrefh refh vrefh 1
vrefl_source refl 0 {vrefl}
rrefl refl vrefl 1

nladder vdd 0 vrefh vrefl n10
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 term
+ t8_0 t8_1 t8_2 t8_3 t8_4 h8
+ t9_0 t9_1 t9_2 t9_3 t9_4 h9
+ t10_0 t10_1 t10_2 t10_3 t10_4 h10
+ ladder

* the model benches' comparator, noiseless; disturbance adds to its input at the decisions
ncomparator vdd 0 n10 0 disturbance cmp_en az strobe cmp comparator
.model comparator pamlad_comparator
rdisturbance disturbance_source disturbance 1k
ccmp cmp 0 5f

vclock clock_source 0 pulse(0 {vdd} {tclock/2} 100p 100p {tclock/2-100p} {tclock})
rclock clock_source clk 100
rreset reset_source rst_n 1k

acodes [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] codes
.model codes d_source input_file="codes.txt"

* logic: one input vector and one output vector, both msb first. done is not in
* the output vector, so the checks see it through the code register.
ainputs [cmp rst_n clk] [d_cmp d_rst_n d_clk] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp d_rst_n d_clk]
+ [d_strobe d_az d_cmp_en d_h10 d_h9 d_h8 d_t10_4 d_t10_3 d_t10_2 d_t10_1 d_t10_0 d_t9_4 d_t9_3 d_t9_2 d_t9_1 d_t9_0
+ d_t8_4 d_t8_3 d_t8_2 d_t8_1 d_t8_0 d_term d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1] logic_model
.model logic_model d_cosim simulation="$ROOT/build/cosim/pamlad_cosim.so"

* an unknown output leaves its line at half the supply, which the checks count as a failure
aoutputs [d_strobe d_az d_cmp_en d_h10 d_h9 d_h8 d_t10_4 d_t10_3 d_t10_2 d_t10_1 d_t10_0 d_t9_4 d_t9_3 d_t9_2 d_t9_1 d_t9_0
+ d_t8_4 d_t8_3 d_t8_2 d_t8_1 d_t8_0 d_term d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1]
+ [l_strobe l_az l_cmp_en l_h10 l_h9 l_h8 l_t10_4 l_t10_3 l_t10_2 l_t10_1 l_t10_0 l_t9_4 l_t9_3 l_t9_2 l_t9_1 l_t9_0
+ l_t8_4 l_t8_3 l_t8_2 l_t8_1 l_t8_0 l_term l_b10 l_b9 l_b8 l_b7 l_b6 l_b5 l_b4 l_b3 l_b2 l_b1] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output resistance of the logic's drivers
rstrobe l_strobe strobe 200
raz l_az az 200
rcmp_en l_cmp_en cmp_en 200
rh10 l_h10 h10 200
rh9 l_h9 h9 200
rh8 l_h8 h8 200
rt10_4 l_t10_4 t10_4 200
rt10_3 l_t10_3 t10_3 200
rt10_2 l_t10_2 t10_2 200
rt10_1 l_t10_1 t10_1 200
rt10_0 l_t10_0 t10_0 200
rt9_4 l_t9_4 t9_4 200
rt9_3 l_t9_3 t9_3 200
rt9_2 l_t9_2 t9_2 200
rt9_1 l_t9_1 t9_1 200
rt9_0 l_t9_0 t9_0 200
rt8_4 l_t8_4 t8_4 200
rt8_3 l_t8_3 t8_3 200
rt8_2 l_t8_2 t8_2 200
rt8_1 l_t8_1 t8_1 200
rt8_0 l_t8_0 t8_0 200
rterm l_term term 200
rb10 l_b10 b10 200
rb9 l_b9 b9 200
rb8 l_b8 b8 200
rb7 l_b7 b7 200
rb6 l_b6 b6 200
rb5 l_b5 b5 200
rb4 l_b4 b4 200
rb3 l_b3 b3 200
rb2 l_b2 b2 200
rb1 l_b1 b1 200

.control
pre_osdi $ROOT/build/model/pamlad_ladder.osdi
pre_osdi $ROOT/build/model/pamlad_comparator.osdi
set num_threads=1

save v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(term)
+ v(t8_0) v(t8_1) v(t8_2) v(t8_3) v(t8_4) v(t9_0) v(t9_1) v(t9_2) v(t9_3) v(t9_4)
+ v(t10_0) v(t10_1) v(t10_2) v(t10_3) v(t10_4) v(h8) v(h9) v(h10)
+ v(cmp_en) v(az) v(strobe) v(cmp) v(n10)
tran 1n $&tstop 0 5n

set wr_singlescale
set wr_vecnames
wrdata logic.dat v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(term)
+ v(t8_0) v(t8_1) v(t8_2) v(t8_3) v(t8_4) v(t9_0) v(t9_1) v(t9_2) v(t9_3) v(t9_4)
+ v(t10_0) v(t10_1) v(t10_2) v(t10_3) v(t10_4) v(h8) v(h9) v(h10)
+ v(cmp_en) v(az) v(strobe) v(cmp) v(n10)
.endc
.end
