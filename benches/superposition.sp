pamlad ladder superposition of single-bit weights

* KLU, because on the extracted core the default solver's factor takes two thirds of a run
.option klu

.csparam lsb={(vrefh - vrefl) / 1024}

vdd vdd_source 0 {vdd}
rvdd vdd_source VDD 0.5
vrefh vrefh_source 0 {vrefh}
rrefh vrefh_source VREFH 1
vrefl vrefl_source 0 {vrefl}
rrefl vrefl_source VREFL 1

* logic outputs through a cell's output resistance
vb1 b1_source 0 0
rb1 b1_source b1 1k
vb2 b2_source 0 0
rb2 b2_source b2 1k
vb3 b3_source 0 0
rb3 b3_source b3 1k
vb4 b4_source 0 0
rb4 b4_source b4 1k
vb5 b5_source 0 0
rb5 b5_source b5 1k
vb6 b6_source 0 0
rb6 b6_source b6 1k
vb7 b7_source 0 0
rb7 b7_source b7 1k
vb8 b8_source 0 0
rb8 b8_source b8 1k
vb9 b9_source 0 0
rb9 b9_source b9 1k
vb10 b10_source 0 0
rb10 b10_source b10 1k
vterm term_source 0 0
rterm term_source term 1k
vt8_0 t8_0_source 0 0
rt8_0 t8_0_source t8_0 1k
vt8_1 t8_1_source 0 0
rt8_1 t8_1_source t8_1 1k
vt8_2 t8_2_source 0 0
rt8_2 t8_2_source t8_2 1k
vt8_3 t8_3_source 0 0
rt8_3 t8_3_source t8_3 1k
vt8_4 t8_4_source 0 0
rt8_4 t8_4_source t8_4 1k
vh8 h8_source 0 0
rh8 h8_source h8 1k
vt9_0 t9_0_source 0 0
rt9_0 t9_0_source t9_0 1k
vt9_1 t9_1_source 0 0
rt9_1 t9_1_source t9_1 1k
vt9_2 t9_2_source 0 0
rt9_2 t9_2_source t9_2 1k
vt9_3 t9_3_source 0 0
rt9_3 t9_3_source t9_3 1k
vt9_4 t9_4_source 0 0
rt9_4 t9_4_source t9_4 1k
vh9 h9_source 0 0
rh9 h9_source h9 1k
vt10_0 t10_0_source 0 0
rt10_0 t10_0_source t10_0 1k
vt10_1 t10_1_source 0 0
rt10_1 t10_1_source t10_1 1k
vt10_2 t10_2_source 0 0
rt10_2 t10_2_source t10_2 1k
vt10_3 t10_3_source 0 0
rt10_3 t10_3_source t10_3 1k
vt10_4 t10_4_source 0 0
rt10_4 t10_4_source t10_4 1k
vh10 h10_source 0 0
rh10 h10_source h10 1k

.include spice/pamlad.sp
xdut VDD 0 VREFH VREFL n10
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 term
+ t8_0 t8_1 t8_2 t8_3 t8_4 h8
+ t9_0 t9_1 t9_2 t9_3 t9_4 h9
+ t10_0 t10_1 t10_2 t10_3 t10_4 h10
+ pamlad_ladder

.control
set num_threads=1
set numdgt=10
setplot const
let high = @vdd[dc]

* trims at code 16, halves in operation
foreach k 8 9 10
  alter vt{$k}_4 dc = $&high
  alter vh$k dc = $&high
end

* the references' 1 ohm source moves with the total ladder current, which no
* sum of single-bit weights can follow, so the ladder's own switch effect is
* judged with the sources at 1 mohm and the 1 ohm figure is reported beside it
foreach source 1m 1
  setplot const
  alter rrefh = $source
  alter rrefl = $source

  * code 0, each bit alone, then 511 and 1023
  let volts = vector(13) * 0 - 1
  let slot = 0
  foreach code 0 1 2 4 8 16 32 64 128 256 512 511 1023
    setplot const
    foreach i 1 2 3 4 5 6 7 8 9 10
      let level = high * (floor($code / 2^($i - 1)) - 2 * floor($code / 2^$i))
      alter vb$i dc = $&level
    end
    let here = -1
    op
    let here = v(n10)
    set solved = "$curplot"
    setplot const
    let volts[slot] = {$solved}.here
    let slot = slot + 1
  end

  * a code whose operating point failed keeps -1
  setplot const
  if vecmin(volts) le 0
    echo "superposition check failed: an operating point did not converge"
    quit 1
  end

  * code 512 is b10 alone, so only 511 and 1023 can miss
  let weights = volts[1,10] - volts[0]
  let error511 = abs(volts[11] - volts[0] - mean(weights[0,8]) * 9) / lsb
  let error1023 = abs(volts[12] - volts[0] - mean(weights) * 10) / lsb
  let worst = vecmax(error511 + (error1023 - error511) * (error1023 gt error511))
  echo "references through $source ohm: code 511 misses by $&error511 LSB, code 1023 by $&error1023 LSB"
  if $source eq 1
    echo "superposition_source_lsb = $&worst"
  else
    echo "superposition_err_lsb = $&worst"
  end
end
.endc

.end
