pamlad held reference at each auto-zero release, against a calibration with settled references

* KLU, because on the extracted core the default solver's factor takes two thirds of a run
.option klu

.include spice/pamlad.sp

.param tclock=100n tpause=3u twidth=3u
.param pause8={tclock} pause9={37*tclock+twidth+tpause} pause10={84*tclock+twidth+2*tpause}
.param treset={13.5u+twidth+3*tpause}
.csparam treset={treset} twidth={twidth} tstop={treset+twidth+12.1u} threshold={vdd/2}
.csparam pause8_middle={pause8+(twidth+tpause)/2}
.csparam pause9_middle={pause9+tpause/2} pause10_middle={pause10+tpause/2}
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
xcomparator vdd 0 n10 vrefl icmp cmp_en az strobe cmp pamlad_comparator
xbias vdd 0 cmp_en ibuf icmp pamlad_bias
ccmp cmp 0 5f

* The first calibration runs from the operating point with settled references. The
* comparator is disabled at the operating point and enabled by the first clock, so the
* clock is held low after that clock for twidth + tpause, which gives b8's reference
* the measured reset and a pause more. It is held low again for tpause after clocks 37
* and 84, in the middle of b9's and b10's reference phases. A reset of the datasheet's
* minimum width then starts the measured calibration with its normal phases.
vclock_start clock_start 0 pulse(0 {vdd} {tclock/2} 100p 100p {tclock/2-100p} {tclock} 1)
vclock_b8 clock_b8 clock_start pulse(0 {vdd} {pause8+twidth+tpause+tclock/2} 100p 100p {tclock/2-100p} {tclock} 36)
vclock_b9 clock_b9 clock_b8 pulse(0 {vdd} {pause9+tpause+tclock/2} 100p 100p {tclock/2-100p} {tclock} 47)
vclock_b10 clock_source clock_b9 pulse(0 {vdd} {pause10+tpause+tclock/2} 100p 100p {tclock/2-100p} {tclock})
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
save v(az) v(cmp_en) v(xcomparator.xcore.nb) v(xcomparator.xcore.g1)
+ v(t8_0) v(t8_1) v(t8_2) v(t8_3) v(t8_4) v(t9_0) v(t9_1) v(t9_2) v(t9_3) v(t9_4)
+ v(t10_0) v(t10_1) v(t10_2) v(t10_3) v(t10_4)
tran 5n $&tstop 0 5n

* A failed measure keeps its old value, so each one starts from a value that fails
* its check.
set failed = 0
let reset_start = treset

* auto-zero closed in every clock pause
foreach middle $&pause8_middle $&pause9_middle $&pause10_middle
  let az_level = -1
  meas tran az_level find v(az) at=$middle
  if az_level < threshold
    echo "auto-zero open in the clock pause at $middle s"
    set failed = 1
  end
end

* C_s voltage 50 ns after each release
let cs = v(xcomparator.xcore.nb) - v(xcomparator.xcore.g1)
let worst = 0
foreach branch 8 9 10
  let fall_count = $branch - 7
  set count = "$&fall_count"
  let first_release = -1
  let second_release = -1
  meas tran first_release when v(az)=threshold fall=$count
  meas tran second_release when v(az)=threshold fall=$count td=$&reset_start
  if first_release < 0 or first_release > reset_start or second_release < reset_start
    echo "release of b$branch not found in both calibrations"
    set failed = 1
  end
  let first_read = first_release + 50n
  let second_read = second_release + 50n
  let first_cs = 1e9
  let second_cs = 1e9
  meas tran first_cs find cs at=$&first_read
  meas tran second_cs find cs at=$&second_read
  if first_cs > 1e8 or second_cs > 1e8
    echo "C_s voltage at the release of b$branch not read"
    set failed = 1
  end
  let error = (second_cs - first_cs)/lsb
  echo "held_error_b{$branch}_lsb = $&error"
  if abs(error) > worst
    let worst = abs(error)
  end
end

* trim codes at the end of each calibration
let first_end = -1
let second_end = -1
meas tran first_end when v(cmp_en)=threshold fall=1
meas tran second_end when v(cmp_en)=threshold fall=1 td=$&reset_start
if first_end < 0 or first_end > reset_start or second_end < reset_start
  echo "end of a calibration not found"
  set failed = 1
end
let first_read = first_end + 100n
let second_read = second_end + 100n
set codes_differ = 0
foreach branch 8 9 10
  let first_code = 0
  let second_code = 0
  foreach bit 0 1 2 3 4
    let first_level = -1
    let second_level = -1
    meas tran first_level find v(t{$branch}_$bit) at=$&first_read
    meas tran second_level find v(t{$branch}_$bit) at=$&second_read
    if first_level < -0.5 or second_level < -0.5
      echo "trim bit t{$branch}_$bit not read"
      set failed = 1
    end
    if first_level > threshold
      let first_code = first_code + 2^$bit
    end
    if second_level > threshold
      let second_code = second_code + 2^$bit
    end
  end
  echo "trim{$branch}_first = $&first_code"
  echo "trim{$branch}_second = $&second_code"
  if first_code <> second_code
    set codes_differ = 1
  end
end

let width_us = 1e6*twidth
let enable_before = -1
meas tran enable_before find v(cmp_en) at=$&reset_start
if enable_before < -0.5
  echo "comparator enable not read before the reset"
  set failed = 1
end
let enabled_before_reset = enable_before gt threshold
echo "enabled_before_reset = $&enabled_before_reset"
echo "reset_width_us = $&width_us"
if $failed = 1
  echo "a check of the run failed, so the held error is void"
  let worst = 99
end
if $codes_differ = 1
  echo "the two calibrations found different trim codes, so the held error is void"
  let worst = 99
end
echo "held_error_lsb = $&worst"
.endc
.end
