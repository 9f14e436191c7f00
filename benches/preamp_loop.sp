pamlad comparator preamp stages in their auto-zero loops

vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5

* ladder node: one unit resistor from mid-scale, buffer load
vn10 n10_source 0 {(vrefh+vrefl)/2}
xladder n10_source n10 0 rppd w=2u l=61.5u b=0
cn10 n10 0 200f
xbuffer vdd 0 n10 out out ibuf pamlad_buffer
cout out 0 2p
vrefl_source refl 0 {vrefl}
rrefl refl vrefl 1

* enabled and auto-zeroing, latch idle
ven en_source 0 {vdd}
ren en_source en 1k
vaz az_source 0 {vdd}
raz az_source az 1k
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 1k
xbias vdd 0 en ibuf icmp pamlad_bias

* probed copy: series and shunt injection where each stage output meets its switch
xprobe vdd 0 n10 vrefl icmp en az strobe cmp o1 s1 o3 s3 r3 t3 o4 s4 r4 t4 pamlad_comparator_core
vdrive_o1 m_o1 o1 dc 0 ac 0
vload_o1 m_o1 s1 dc 0
iinject_o1 0 m_o1 dc 0 ac 0
vdrive_o3 m_o3 o3 dc 0 ac 0
vload_o3 m_o3 s3 dc 0
iinject_o3 0 m_o3 dc 0 ac 0
vdrive_r3 m_r3 r3 dc 0 ac 0
vload_r3 m_r3 t3 dc 0
iinject_r3 0 m_r3 dc 0 ac 0
vdrive_o4 m_o4 o4 dc 0 ac 0
vload_o4 m_o4 s4 dc 0
iinject_o4 0 m_o4 dc 0 ac 0
vdrive_r4 m_r4 r4 dc 0 ac 0
vload_r4 m_r4 t4 dc 0
iinject_r4 0 m_r4 dc 0 ac 0

* unbroken copy on the same bias, for the operating point check
xbias_check vdd 0 en ibuf_check icmp_check pamlad_bias
xbuffer_check vdd 0 n10 out_check out_check ibuf_check pamlad_buffer
cout_check out_check 0 2p
xcheck vdd 0 n10 vrefl icmp_check en az strobe cmp_check pamlad_comparator

.control
set num_threads=1
save v(o1) v(m_o1) v(o3) v(m_o3) v(r3) v(m_r3) v(o4) v(m_o4) v(r4) v(m_r4) v(xcheck.o1) v(xcheck.r4)
save i(vdrive_o1) i(vload_o1) i(vdrive_o3) i(vload_o3) i(vdrive_r3) i(vload_r3)
save i(vdrive_o4) i(vload_o4) i(vdrive_r4) i(vload_r4)

op
let o1_shift = abs(v(o1) - v(xcheck.o1))
let r4_shift = abs(v(r4) - v(xcheck.r4))
print o1_shift r4_shift

* Middlebrook double injection at each break. Stages 3 and 4 are driven on both sides in
* antiphase, because their common mode has no loop gain and only the differential loop
* can ring.
setplot const
let pm_worst = 360
foreach stage 1 3 4
  set node = o$stage
  set partner = r$stage
  alter vdrive_$node acmag=1
  if $stage > 1
    alter vdrive_$partner acmag=1
    alter vdrive_$partner acphase=180
  end
  ac dec 40 1k 10g
  let voltage_ratio = -v($node)/v(m_$node)
  set voltage_plot = $curplot
  alter vdrive_$node acmag=0
  alter iinject_$node acmag=1
  if $stage > 1
    alter vdrive_$partner acmag=0
    alter iinject_$partner acmag=1
    alter iinject_$partner acphase=180
  end
  ac dec 40 1k 10g
  alter iinject_$node acmag=0
  if $stage > 1
    alter iinject_$partner acmag=0
  end
  let current_ratio = i(vdrive_$node)/i(vload_$node)
  let tv = {$voltage_plot}.voltage_ratio
  let loop = (tv*current_ratio - 1)/(tv + current_ratio + 2)
  let magnitude = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac unity when magnitude=0 fall=1
  meas ac phase_at_unity find phase at=unity
  let gain_db = magnitude[0]
  let unity_mhz = unity/1e6
  let pm = 180 + phase_at_unity
  echo "stage{$stage}_gain_db = $&gain_db"
  echo "stage{$stage}_unity_mhz = $&unity_mhz"
  echo "stage{$stage}_pm_deg = $&pm"
  set pm_value = $&pm
  setplot const
  if $pm_value < pm_worst
    let pm_worst = $pm_value
  end
end
echo "pm_deg = $&pm_worst"
.endc
.end
