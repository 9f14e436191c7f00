pamlad comparator trip point after auto-zero

.param trial=0
.csparam lsb={(vrefh-vrefl)/1024}
.csparam half={vdd/2}

vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5

* 50 mV above the reference before the sample, the trial one clock after release
.param level={(vrefh+vrefl)/2}
vn10 n10_source 0 pwl(0 {level+0.05} 1u {level+0.05} 1.0001u {level} 3.5u {level} 3.5001u {level+trial})
xladder n10_source n10 0 rppd w=2u l=61.5u b=0
cn10 n10 0 200f
xbuffer vdd 0 n10 out out ibuf pamlad_buffer
cout out 0 2p
xbias vdd 0 en ibuf icmp pamlad_bias

* enable, 24 clocks of auto-zero, a release clock, then 3 settling clocks and the strobe
* in the second half of the decision clock
ven en_source 0 pulse(0 {vdd} 0.2u 100p 100p 10u 20u)
ren en_source en 1k
vaz az_source 0 pulse(0 {vdd} 1u 100p 100p 2.4u 20u)
raz az_source az 1k
vstrobe strobe_source 0 pulse(0 {vdd} 3.85u 100p 100p 0.05u 20u)
rstrobe strobe_source strobe 1k
xcomparator vdd 0 n10 vrefl icmp en az strobe cmp pamlad_comparator
ccmp cmp 0 5f
vrefl_source refl 0 {vrefl}
rrefl refl vrefl 1

.control
set num_threads=1
save v(cmp)

* bisection over the trial input, 2 LSB either side, ten steps to 0.004 LSB
setplot const
let low = -2*lsb
let high = 2*lsb
repeat 10
  setplot const
  let middle = (low + high)/2
  alterparam trial = $&middle
  reset
  tran 2n 3.9u 0 2n
  meas tran decision find v(cmp) at=3.898u
  set decided = $&decision
  destroy all
  setplot const
  let decided = $decided
  if decided > half
    let high = middle
  else
    let low = middle
  end
end

let offset_lsb = (low + high)/2/lsb
let offset_low_lsb = -offset_lsb
echo "offset_lsb = $&offset_lsb"
echo "offset_low_lsb = $&offset_low_lsb"
.endc
.end
