pamlad comparator memory from a large trial to small ones

.param lsb={(vrefh-vrefl)/1024}
.param first=8
.param small=0.1
.csparam half={vdd/2}
.csparam first_trial={first}
.csparam small_trial={small}

vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vcomparator comparator_source 0 {vdd}
rcomparator comparator_source vdd_comparator 0.5

* Two references, each followed by a large trial and three small ones of alternating sign.
* The first small trial always has the sign opposite to the large one, and the last is
* strobed on three clocks in a row as the fifth trial is.
.param level={(vrefh+vrefl)/2}
vn10 n10_source 0 pwl(0 {level+0.05} 1u {level+0.05} 1.0001u {level}
+ 3.5u {level} 3.5001u {level+first*lsb}
+ 3.9u {level+first*lsb} 3.9001u {level-small*lsb}
+ 4.3u {level-small*lsb} 4.3001u {level+small*lsb}
+ 4.7u {level+small*lsb} 4.7001u {level-small*lsb}
+ 5.3u {level-small*lsb} 5.3001u {level}
+ 7.7u {level} 7.7001u {level-first*lsb}
+ 8.1u {level-first*lsb} 8.1001u {level+small*lsb}
+ 8.5u {level+small*lsb} 8.5001u {level-small*lsb}
+ 8.9u {level-small*lsb} 8.9001u {level+small*lsb})
xladder n10_source n10 0 rppd w=2u l=61.5u b=0
cn10 n10 0 200f
xbuffer vdd 0 n10 out out ibuf pamlad_buffer
cout out 0 2p
xbias vdd 0 en ibuf icmp pamlad_bias

* 24 clocks of auto-zero, one release clock, then 3 settling clocks and a decision clock
* for each trial; the strobe is high in the second half of the decision clock
ven en_source 0 pwl(0 0 0.2u 0 0.2001u {vdd} 9.6u {vdd} 9.6001u 0)
ren en_source en 1k
vaz az_source 0 pwl(0 0 1u 0 1.0001u {vdd} 3.4u {vdd} 3.4001u 0
+ 5.3u 0 5.3001u {vdd} 7.6u {vdd} 7.6001u 0)
raz az_source az 1k
vstrobe strobe_source 0 pwl(0 0
+ 3.85u 0 3.8501u {vdd} 3.9u {vdd} 3.9001u 0
+ 4.25u 0 4.2501u {vdd} 4.3u {vdd} 4.3001u 0
+ 4.65u 0 4.6501u {vdd} 4.7u {vdd} 4.7001u 0
+ 5.05u 0 5.0501u {vdd} 5.1u {vdd} 5.1001u 0
+ 5.15u 0 5.1501u {vdd} 5.2u {vdd} 5.2001u 0
+ 5.25u 0 5.2501u {vdd} 5.3u {vdd} 5.3001u 0
+ 8.05u 0 8.0501u {vdd} 8.1u {vdd} 8.1001u 0
+ 8.45u 0 8.4501u {vdd} 8.5u {vdd} 8.5001u 0
+ 8.85u 0 8.8501u {vdd} 8.9u {vdd} 8.9001u 0
+ 9.25u 0 9.2501u {vdd} 9.3u {vdd} 9.3001u 0
+ 9.35u 0 9.3501u {vdd} 9.4u {vdd} 9.4001u 0
+ 9.45u 0 9.4501u {vdd} 9.5u {vdd} 9.5001u 0)
rstrobe strobe_source strobe 1k
xcomparator vdd_comparator 0 n10 vrefl icmp en az strobe cmp pamlad_comparator
ccmp cmp 0 5f
vrefl_source refl 0 {vrefl}
rrefl refl vrefl 1

.control
set num_threads=1
save v(cmp) i(vcomparator)
tran 1n 10.5u 0 1n

* decision read just before the clock edge that ends each strobe, high for a positive trial
compose wanted values 1 0 1 0 0 0 0 1 0 1 1 1
let errors = 0
let checked = 0
foreach read 3.898u 4.298u 4.698u 5.098u 5.198u 5.298u 8.098u 8.498u 8.898u 9.298u 9.398u 9.498u
  meas tran decision find v(cmp) at=$read
  let high = decision gt half
  if high <> wanted[checked]
    let errors = errors + 1
  end
  let checked = checked + 1
end

* supply current of the comparator alone, enabled over both searches and then disabled
meas tran enabled_current avg i(vcomparator) from=3.4u to=9.5u
meas tran disabled_current avg i(vcomparator) from=10u to=10.5u
let enabled_ua = -1e6*enabled_current
let disabled_ua = -1e6*disabled_current

echo "memory_checked = $&checked"
echo "memory_errors = $&errors"
echo "memory_first_lsb = $&first_trial"
echo "memory_overdrive_lsb = $&small_trial"
echo "comparator_enabled_ua = $&enabled_ua"
echo "comparator_disabled_ua = $&disabled_ua"
.endc
.end
