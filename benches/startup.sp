* front end through supply ramps and repeated readings

.param store_end=3.3 store_start=1u cal_start=12u ramp=10u ramp_on=1 cal_on=1 logic_on=1 drop=44u
.param sampling=0

* supplies, each ramped from zero; the logic rail comes last and goes first
VST store_src 0 pwl(0 0 {store_start} 0 {store_start + ramp} {ramp_on*store_end})
RST store_src vstore 1k
VCL cal_src 0 pwl(0 0 {cal_start} 0 {cal_start + ramp} {ramp_on*cal_on*vcal})
RCL cal_src vcal 1k
* VDD12 ramps in 100 ns, because a 2 us ramp stopped the run with a time step too small where the
* hold-off latches clear.
VDD12 vdd12 0 pwl(0 0 36u 0 36.1u {ramp_on*logic_on*vdd} {drop} {ramp_on*logic_on*vdd} {drop + 0.1u} 0)

* sample controls and SELECT through kit buffers, low as the logic in reset drives them
* In the sampling case SELECT rises at 37 us and SAMP_STORE 20 ns later, and the logic keeps
* driving both while VDD12 falls under it.
VDRV drive 0 0
VSS_DRV store_drive 0 pwl(0 0 37.02u 0 37.0202u {sampling*vdd})
VSL_DRV select_drive 0 pwl(0 0 37u 0 37.0002u {sampling*vdd})
RSS_DRV store_drive store_a 1k
RSC_DRV drive cal_a 1k
RSEL_DRV select_drive select_a 1k
XBS samp_store store_a vdd12 0 sg13g2_buf_1
XBC samp_cal cal_a vdd12 0 sg13g2_buf_1
XBSEL select select_a vdd12 0 sg13g2_buf_1

* front end
XLSEL select selh selhb vdd12 vmax 0 tav_lshift
XSEL vstore vcal vmax selh selhb 0 tav_maxsel
XLS samp_store gsn gsp vdd12 vmax 0 tav_lshift
XLC samp_cal gcn gcp vdd12 vmax 0 tav_lshift
XSAMP vstore vcal vs gsp gsn gcp gcn vmax 0 tav_sampler

* droop copy: 20 store samplings at 2.5 V on both sources, VS drained between them
* SELECT rises 20 ns before each sample and falls 1.5 us after it ends, as the sequencer drives it.
VDST droop_store_src 0 pwl(0 0 100n {(1 - ramp_on)*(2.5 + 0)})
RDST droop_store_src droop_vstore 1k
VDCL droop_cal_src 0 pwl(0 0 100n {(1 - ramp_on)*vcal})
RDCL droop_cal_src droop_vcal 1k
VDDD droop_vdd12 0 pwl(0 0 100n {(1 - ramp_on)*vdd})
VDDRV droop_drive 0 pulse 0 {(1 - ramp_on)*vdd} 2u 200p 200p 320n 2.32u 20
VDSRV droop_select_drive 0 pulse 0 {(1 - ramp_on)*vdd} 1.98u 1n 1n 1.85u 2.32u 20
VDSC droop_vss_drive 0 0
RDSS droop_drive droop_store_a 1k
RDSC droop_vss_drive droop_cal_a 1k
RDSL droop_select_drive droop_select_a 1k
XDBS droop_store droop_store_a droop_vdd12 0 sg13g2_buf_1
XDBC droop_cal droop_cal_a droop_vdd12 0 sg13g2_buf_1
XDBSEL droop_select droop_select_a droop_vdd12 0 sg13g2_buf_1
XDLSEL droop_select droop_selh droop_selhb droop_vdd12 droop_vmax 0 tav_lshift
XDSEL droop_vstore droop_vcal droop_vmax droop_selh droop_selhb 0 tav_maxsel
XDLS droop_store droop_gsn droop_gsp droop_vdd12 droop_vmax 0 tav_lshift
XDLC droop_cal droop_gcn droop_gcp droop_vdd12 droop_vmax 0 tav_lshift
XDSAMP droop_vstore droop_vcal droop_vs droop_gsp droop_gsn droop_gcp droop_gcn droop_vmax 0 tav_sampler
XDRES droop_vs 0 0 rppd w=0.5u l=577u  $ about 300 kOhm, a conversion's discharge

.control
* print on the 20 ns grid, so 50 points make 1 us
option interp
set worst_short = -1e9
set worst_switch = 0

* cases: final storage level and the start of each source, in both orders and together
compose store_ends values 1.6 3.0 3.3 1.6 3.0 3.3 1.6 3.0
compose store_starts values 1e-6 1e-6 1e-6 12e-6 12e-6 12e-6 1e-6 1e-6
compose cal_starts values 12e-6 12e-6 12e-6 1e-6 1e-6 1e-6 1e-6 1e-6

let case = 0
while case < 8
  let se = store_ends[case]
  let ss = store_starts[case]
  let cs = cal_starts[case]
  alterparam store_end = $&se
  alterparam store_start = $&ss
  alterparam cal_start = $&cs
  reset
  save v(vstore) v(vcal) v(vmax) @n.xsamp.xm1.nsg13_hv_nmos[ids] @n.xsamp.xm2.nsg13_hv_pmos[ids] @n.xsamp.xm3.nsg13_hv_nmos[ids] @n.xsamp.xm4.nsg13_hv_pmos[ids]
  tran 20n 50u

  * measure the rail before the logic rail comes and after it has gone
  let short = -1e9
  foreach at 35e-6 50e-6
    let vmax_at = -1
    let store_at = -1
    let cal_at = -1
    meas tran vmax_at find v(vmax) at=$at
    meas tran store_at find v(vstore) at=$at
    meas tran cal_at find v(vcal) at=$at
    if vmax_at < 0 | store_at < 0 | cal_at < 0
      echo "error: a rail measure failed in case $&case"
      quit 1
    end
    let short = max(short, 1000*(max(store_at, cal_at) - vmax_at))
  end
  if short > $worst_short
    set worst_short = "$&short"
  end

  * average each switch's channel current over 1 us windows of 50 points
  let i_store = abs(@n.xsamp.xm1.nsg13_hv_nmos[ids]) + abs(@n.xsamp.xm2.nsg13_hv_pmos[ids])
  let i_cal = abs(@n.xsamp.xm3.nsg13_hv_nmos[ids]) + abs(@n.xsamp.xm4.nsg13_hv_pmos[ids])
  let q_store = integ(i_store)
  let q_cal = integ(i_cal)
  let last = length(q_store) - 1
  let i_store_na = 1e9*vecmax(q_store[50,last] - q_store[0,last - 50])/1u
  let i_cal_na = 1e9*vecmax(q_cal[50,last] - q_cal[0,last - 50])/1u
  let i_case_na = max(i_store_na, i_cal_na)
  if i_case_na > $worst_switch
    set worst_switch = "$&i_case_na"
  end
  echo "case $&case: store $&se V, store start $&ss s, cal start $&cs s: VMAX short $&short mV, store switch $&i_store_na nA, cal switch $&i_cal_na nA"
  let case = case + 1
end

* droop over 20 back-to-back store samplings
alterparam ramp_on = 0
reset
save v(droop_vmax) v(droop_vs) v(xdsel.gs) v(xdsel.gc)
* limit the step, because the third SELECT edge stopped the run at slow with a time step too small
tran 20n 49u 0 5n
if time[length(time) - 1] < 48.9u
  echo "error: the droop run stopped early"
  quit 1
end

* take the sag outside the sampling windows, from 50 ns after each sample to the next one
let phase = time - 2u - 2.32u*floor((time - 2u)/2.32u)
let held = (time gt 2.37u) * (phase gt 0.37u)
let vmax_held = v(droop_vmax) + 10*(1 - held)
let vmax_droop_mv = 1000*(2.5 - vecmin(vmax_held))
let sampling = (time gt 2u) * (phase lt 0.37u)
let vmax_sampling = v(droop_vmax) + 10*(1 - sampling)
let vmax_sample_dip_mv = 1000*(2.5 - vecmin(vmax_sampling))

* time with both parallel devices on
let half = 0.5*v(droop_vmax)
let both_on = (v(xdsel.gs) lt half) * (v(xdsel.gc) lt half)
let overlap = integ(both_on)
let parallel_overlap_ns = 1e9*overlap[length(overlap) - 1]

* the last sample's level
let vs_last = vecmax(v(droop_vs)*(time gt 46.2u)*(time lt 46.4u))
print vmax_droop_mv vmax_sample_dip_mv parallel_overlap_ns vs_last

* slow cold starts without VDD12: one source after the other, or the storage node alone
* Nothing switches, so the step grows with the ramp. While the shifters hold, the comparison latch
* of tav_maxsel floats and flips where the storage node passes VCAL. Steps of a thousandth of the
* ramp stopped that flip with a time step too small, and on the 1 s ramp at fast every step tried
* did, so the 1 s ramps keep the storage node above VCAL.
alterparam ramp_on = 1
alterparam logic_on = 0
setplot const
compose slow_ramps values 1e-3 1e-3 1 1
compose slow_cal values 1 0 1 0
compose slow_cal_starts values 0 0 1 0
compose slow_store_starts values 1 0 0 0
let slow = 0
while slow < 4
  let slow_ramp = slow_ramps[slow]
  let slow_cal_on = slow_cal[slow]
  let slow_cal_start = slow_ramp*slow_cal_starts[slow]
  let slow_store_start = slow_ramp*slow_store_starts[slow]
  alterparam ramp = $&slow_ramp
  alterparam cal_on = $&slow_cal_on
  alterparam cal_start = $&slow_cal_start
  alterparam store_start = $&slow_store_start
  alterparam store_end = 3.3
  reset
  save v(vstore) v(vcal) v(vmax) @n.xsamp.xm1.nsg13_hv_nmos[ids] @n.xsamp.xm2.nsg13_hv_pmos[ids] @n.xsamp.xm3.nsg13_hv_nmos[ids] @n.xsamp.xm4.nsg13_hv_pmos[ids]
  let slow_stop = 2.5*slow_ramp
  let slow_step = slow_ramp/5000
  tran $&slow_step $&slow_stop 0 $&slow_step
  if time[length(time) - 1] < 0.999*slow_stop
    echo "error: the slow case $&slow stopped early"
    quit 1
  end

  * the largest switch current anywhere on the ramp, and the rail at the end
  let i_store = abs(@n.xsamp.xm1.nsg13_hv_nmos[ids]) + abs(@n.xsamp.xm2.nsg13_hv_pmos[ids])
  let i_cal = abs(@n.xsamp.xm3.nsg13_hv_nmos[ids]) + abs(@n.xsamp.xm4.nsg13_hv_pmos[ids])
  let i_store_na = 1e9*vecmax(i_store)
  let i_cal_na = 1e9*vecmax(i_cal)
  let i_case_na = max(i_store_na, i_cal_na)
  if i_case_na > $worst_switch
    set worst_switch = "$&i_case_na"
  end
  let last = length(time) - 1
  let short = 1000*(max(v(vstore)[last], v(vcal)[last]) - v(vmax)[last])
  echo "slow case $&slow: ramp $&slow_ramp s, VCAL from $&slow_cal_start s (on $&slow_cal_on), storage node from $&slow_store_start s: VMAX short $&short mV, store switch $&i_store_na nA, cal switch $&i_cal_na nA"
  let slow = slow + 1
end

* VDD12 lost in the middle of a store sample, storage node at 2.0 V and VCAL at 2.5 V
* VS then sits below VCAL, so any current through a switch after the drop comes from one source
* into the other. With VS above a source, the hold lets Cs drain into that source instead.
alterparam logic_on = 1
alterparam ramp = 10u
alterparam cal_on = 1
alterparam store_start = 1u
alterparam cal_start = 12u
alterparam store_end = 2.0
alterparam sampling = 1
alterparam drop = 37.2u
reset
save v(vstore) v(vcal) v(vmax) v(vs) v(gsn) v(gsp) v(selh) v(selhb) @n.xsamp.xm1.nsg13_hv_nmos[ids] @n.xsamp.xm2.nsg13_hv_pmos[ids] @n.xsamp.xm3.nsg13_hv_nmos[ids] @n.xsamp.xm4.nsg13_hv_pmos[ids]
tran 20n 50u
if time[length(time) - 1] < 49.9u
  echo "error: the sampling case stopped early"
  quit 1
end
let vs_sampled = -1
meas tran vs_sampled find v(vs) at=37.2u
if vs_sampled < 1.9
  echo "error: VS was not sampled before the drop"
  quit 1
end

* both outputs of the store and select shifters low again after the drop
let t_store_hold = -1
let t_select_hold = -1
meas tran t_store_hold when v(gsn)=0.2 fall=last
meas tran t_select_hold when v(selh)=0.2 fall=last
let last = length(time) - 1
let held = (t_store_hold gt 37.2u)*(t_select_hold gt 37.2u)*(v(gsp)[last] lt 0.2)*(v(selhb)[last] lt 0.2)
let t_rearm_ns = 1e9*(max(t_store_hold, t_select_hold) - 37.2u)

* average each switch's current over 1 us windows from 50 ns after the hold
let after = time gt (max(t_store_hold, t_select_hold) + 50n)
let i_store = after*(abs(@n.xsamp.xm1.nsg13_hv_nmos[ids]) + abs(@n.xsamp.xm2.nsg13_hv_pmos[ids]))
let i_cal = after*(abs(@n.xsamp.xm3.nsg13_hv_nmos[ids]) + abs(@n.xsamp.xm4.nsg13_hv_pmos[ids]))
let q_store = integ(i_store)
let q_cal = integ(i_cal)
let last = length(q_store) - 1
let i_store_na = 1e9*vecmax(q_store[50,last] - q_store[0,last - 50])/1u
let i_cal_na = 1e9*vecmax(q_cal[50,last] - q_cal[0,last - 50])/1u
let i_case_na = max(i_store_na, i_cal_na)
if i_case_na > $worst_switch
  set worst_switch = "$&i_case_na"
end
if held = 0
  set worst_switch = 1e9
  echo "sampling case: the shifters did not hold after the drop"
end
echo "sampling case: VS $&vs_sampled V at the drop, hold $&t_rearm_ns ns after it, store switch $&i_store_na nA, cal switch $&i_cal_na nA"

* report the worst case
let vmax_short_mv = $worst_short
let i_switch_max_na = $worst_switch
let switch_off = 1
if i_switch_max_na > 10
  let switch_off = 0
end
print vmax_short_mv
print i_switch_max_na
print switch_off
.endc

.end
