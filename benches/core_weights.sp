pamlad core alone, carry errors at trim code 16

* KLU, because on the extracted core the default solver's factor takes two thirds of a run
.option klu

.csparam lsb={(vrefh - vrefl) / 1024}

vrefh vrefh_source 0 {vrefh}
rrefh vrefh_source VREFH 1
vrefl vrefl_source 0 {vrefl}
rrefl vrefl_source VREFL 1

* each gate through a driver's output resistance
vb1 b1_source 0 0
rb1 b1_source b1 1k
vb1b b1b_source 0 {vdd}
rb1b b1b_source b1b 1k
vb2 b2_source 0 0
rb2 b2_source b2 1k
vb2b b2b_source 0 {vdd}
rb2b b2b_source b2b 1k
vb3 b3_source 0 0
rb3 b3_source b3 1k
vb3b b3b_source 0 {vdd}
rb3b b3b_source b3b 1k
vb4 b4_source 0 0
rb4 b4_source b4 1k
vb4b b4b_source 0 {vdd}
rb4b b4b_source b4b 1k
vb5 b5_source 0 0
rb5 b5_source b5 1k
vb5b b5b_source 0 {vdd}
rb5b b5b_source b5b 1k
vb6 b6_source 0 0
rb6 b6_source b6 1k
vb6b b6b_source 0 {vdd}
rb6b b6b_source b6b 1k
vb7 b7_source 0 0
rb7 b7_source b7 1k
vb7b b7b_source 0 {vdd}
rb7b b7b_source b7b 1k
vb8 b8_source 0 0
rb8 b8_source b8 1k
vb8b b8b_source 0 {vdd}
rb8b b8b_source b8b 1k
vb9 b9_source 0 0
rb9 b9_source b9 1k
vb9b b9b_source 0 {vdd}
rb9b b9b_source b9b 1k
vb10 b10_source 0 0
rb10 b10_source b10 1k
vb10b b10b_source 0 {vdd}
rb10b b10b_source b10b 1k
vterm term_source 0 0
rterm term_source term 1k
vtermb termb_source 0 {vdd}
rtermb termb_source termb 1k
vt8_0 t8_0_source 0 0
rt8_0 t8_0_source t8_0 1k
vt8_0b t8_0b_source 0 {vdd}
rt8_0b t8_0b_source t8_0b 1k
vt8_1 t8_1_source 0 0
rt8_1 t8_1_source t8_1 1k
vt8_1b t8_1b_source 0 {vdd}
rt8_1b t8_1b_source t8_1b 1k
vt8_2 t8_2_source 0 0
rt8_2 t8_2_source t8_2 1k
vt8_2b t8_2b_source 0 {vdd}
rt8_2b t8_2b_source t8_2b 1k
vt8_3 t8_3_source 0 0
rt8_3 t8_3_source t8_3 1k
vt8_3b t8_3b_source 0 {vdd}
rt8_3b t8_3b_source t8_3b 1k
vt8_4 t8_4_source 0 0
rt8_4 t8_4_source t8_4 1k
vt8_4b t8_4b_source 0 {vdd}
rt8_4b t8_4b_source t8_4b 1k
vh8 h8_source 0 0
rh8 h8_source h8 1k
vh8b h8b_source 0 {vdd}
rh8b h8b_source h8b 1k
vt9_0 t9_0_source 0 0
rt9_0 t9_0_source t9_0 1k
vt9_0b t9_0b_source 0 {vdd}
rt9_0b t9_0b_source t9_0b 1k
vt9_1 t9_1_source 0 0
rt9_1 t9_1_source t9_1 1k
vt9_1b t9_1b_source 0 {vdd}
rt9_1b t9_1b_source t9_1b 1k
vt9_2 t9_2_source 0 0
rt9_2 t9_2_source t9_2 1k
vt9_2b t9_2b_source 0 {vdd}
rt9_2b t9_2b_source t9_2b 1k
vt9_3 t9_3_source 0 0
rt9_3 t9_3_source t9_3 1k
vt9_3b t9_3b_source 0 {vdd}
rt9_3b t9_3b_source t9_3b 1k
vt9_4 t9_4_source 0 0
rt9_4 t9_4_source t9_4 1k
vt9_4b t9_4b_source 0 {vdd}
rt9_4b t9_4b_source t9_4b 1k
vh9 h9_source 0 0
rh9 h9_source h9 1k
vh9b h9b_source 0 {vdd}
rh9b h9b_source h9b 1k
vt10_0 t10_0_source 0 0
rt10_0 t10_0_source t10_0 1k
vt10_0b t10_0b_source 0 {vdd}
rt10_0b t10_0b_source t10_0b 1k
vt10_1 t10_1_source 0 0
rt10_1 t10_1_source t10_1 1k
vt10_1b t10_1b_source 0 {vdd}
rt10_1b t10_1b_source t10_1b 1k
vt10_2 t10_2_source 0 0
rt10_2 t10_2_source t10_2 1k
vt10_2b t10_2b_source 0 {vdd}
rt10_2b t10_2b_source t10_2b 1k
vt10_3 t10_3_source 0 0
rt10_3 t10_3_source t10_3 1k
vt10_3b t10_3b_source 0 {vdd}
rt10_3b t10_3b_source t10_3b 1k
vt10_4 t10_4_source 0 0
rt10_4 t10_4_source t10_4 1k
vt10_4b t10_4b_source 0 {vdd}
rt10_4b t10_4b_source t10_4b 1k
vh10 h10_source 0 0
rh10 h10_source h10 1k
vh10b h10b_source 0 {vdd}
rh10b h10b_source h10b 1k

* the buffer's input gate and the comparator's open sampling switch draw no dc current
xcore VREFH VREFL n10 0
+ b1 b1b b2 b2b b3 b3b b4 b4b b5 b5b b6 b6b b7 b7b b8 b8b b9 b9b b10 b10b term termb
+ t8_0 t8_0b t8_1 t8_1b t8_2 t8_2b t8_3 t8_3b t8_4 t8_4b h8 h8b
+ t9_0 t9_0b t9_1 t9_1b t9_2 t9_2b t9_3 t9_3b t9_4 t9_4b h9 h9b
+ t10_0 t10_0b t10_1 t10_1b t10_2 t10_2b t10_3 t10_3b t10_4 t10_4b h10 h10b
+ pamlad_core

.control
set num_threads=1
set numdgt=10
setplot const
let high = @vb1b[dc]

* trims at code 16, halves in operation
foreach k 8 9 10
  alter vt{$k}_4 dc = $&high
  alter vt{$k}_4b dc = 0
  alter vh$k dc = $&high
  alter vh{$k}b dc = 0
end

* code 0, then each carry: the bit alone, and all lower bits with the termination
let volts = vector(21) * 0 - 1
let slot = 0
foreach code 0 1 0 2 1 4 3 8 7 16 15 32 31 64 63 128 127 256 255 512 511
  setplot const
  let termination = high * (slot gt 0) * (slot % 2 eq 0)
  let other = high - termination
  alter vterm dc = $&termination
  alter vtermb dc = $&other
  foreach i 1 2 3 4 5 6 7 8 9 10
    let level = floor($code / 2^($i - 1)) - 2 * floor($code / 2^$i)
    let on = high * level
    let off = high - on
    alter vb$i dc = $&on
    alter vb{$i}b dc = $&off
  end
  let here = -1
  op
  let here = v(n10)
  set solved = "$curplot"
  setplot const
  let volts[slot] = {$solved}.here
  let slot = slot + 1
end

* an operating point that failed keeps -1
setplot const
if vecmin(volts) le 0
  echo "carry check failed: an operating point did not converge"
  quit 1
end

let carry = vector(10) * 0
let index = 0
while index lt 10
  let carry[index] = (volts[2 * index + 1] - volts[2 * index + 2]) / lsb
  let index = index + 1
end
print carry
let worst = vecmax(abs(carry))
echo "carry_err_lsb = $&worst"
.endc

.end
