pamlad held reference at each auto-zero release, through the calibration sequence

* KLU, because on the extracted core the default solver's factor takes two thirds of a run
.option klu

.include spice/pamlad.sp

.param treset=13.5u twidth=3u
.csparam treset={treset} twidth={twidth} threshold={vdd/2}
.csparam lsb={(vrefh-vrefl)/1024}

* supply already up, references through their source resistance
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefh_source refh 0 {vrefh}
rrefh refh vrefh 1
vrefl_source refl 0 {vrefl}
rrefl refl vrefl 1

xladder vdd 0 vrefh vrefl n10
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 term
+ t8_0 t8_1 t8_2 t8_3 t8_4 h8
+ t9_0 t9_1 t9_2 t9_3 t9_4 h9
+ t10_0 t10_1 t10_2 t10_3 t10_4 h10
+ pamlad_ladder
xbuffer vdd 0 n10 out out ibuf pamlad_buffer
cout out 0 2p
xcomparator vdd 0 n10 icmp cmp_en az strobe cmp pamlad_comparator
xbias vdd 0 cmp_en ibuf icmp pamlad_bias
ccmp cmp 0 5f

* The logic calibrates once from the operating point and switches the comparator off.
* A reset of the datasheet's minimum width then starts a new calibration, which is the
* one measured.
vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p {50n-100p} 100n)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 {vdd} {treset} {vdd} {treset+100p} 0 {treset+twidth} 0 {treset+twidth+100p} {vdd})
rreset reset_source rst_n 1k

* code input held at zero
vcode code_source 0 0
rcode code_source code 1k

* logic: one input vector and one output vector, both msb first
ainputs [code code code code code code code code code code cmp rst_n clk]
+ [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp d_rst_n d_clk] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp d_rst_n d_clk]
+ [d_strobe d_az d_cmp_en d_h10 d_h9 d_h8 d_t10_4 d_t10_3 d_t10_2 d_t10_1 d_t10_0 d_t9_4 d_t9_3 d_t9_2 d_t9_1 d_t9_0
+ d_t8_4 d_t8_3 d_t8_2 d_t8_1 d_t8_0 d_term d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1] logic_model
.model logic_model d_cosim simulation="$ROOT/build/cosim/pamlad_cosim.so"
aoutputs [d_strobe d_az d_cmp_en d_h10 d_h9 d_h8 d_t10_4 d_t10_3 d_t10_2 d_t10_1 d_t10_0 d_t9_4 d_t9_3 d_t9_2 d_t9_1 d_t9_0
+ d_t8_4 d_t8_3 d_t8_2 d_t8_1 d_t8_0 d_term d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1]
+ [l_strobe l_az l_cmp_en l_h10 l_h9 l_h8 l_t10_4 l_t10_3 l_t10_2 l_t10_1 l_t10_0 l_t9_4 l_t9_3 l_t9_2 l_t9_1 l_t9_0
+ l_t8_4 l_t8_3 l_t8_2 l_t8_1 l_t8_0 l_term l_b10 l_b9 l_b8 l_b7 l_b6 l_b5 l_b4 l_b3 l_b2 l_b1] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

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
set num_threads=1
save v(n10) v(az) v(cmp_en)
tran 5n 26.4u 0 5n

* The charge current into C_s still flows at release and pulls n10 below the settled
* reference. Once C_s floats, n10 returns to that reference within the release clock,
* so the return is the error held on C_s.
let reset_start = treset
meas tran enable_before find v(cmp_en) at=$&reset_start
meas tran release1 when v(az)=threshold fall=1 td=$&reset_start
meas tran release2 when v(az)=threshold fall=2 td=$&reset_start
meas tran release3 when v(az)=threshold fall=3 td=$&reset_start
let worst = 0
foreach branch 8 9 10
  let release = release1
  if $branch = 9
    let release = release2
  end
  if $branch = 10
    let release = release3
  end
  let before = release - 1n
  let after = release + 95n
  meas tran n10_before find v(n10) at=$&before
  meas tran n10_after find v(n10) at=$&after
  let error = abs(n10_after - n10_before)/lsb
  echo "held_error_b{$branch}_lsb = $&error"
  if error > worst
    let worst = error
  end
end
let width_us = 1e6*twidth
let enabled_before_reset = enable_before gt threshold
echo "enabled_before_reset = $&enabled_before_reset"
echo "reset_width_us = $&width_us"
echo "held_error_lsb = $&worst"
.endc
.end
