* front end through supply ramps with the logic in reset

.param store_end=3.3 store_start=1u cal_start=12u logic_on=0 ramp_on=1
.param ramp=10u

* supplies, each ramped from zero
VST store_src 0 pwl(0 0 {store_start} 0 {store_start + ramp} {ramp_on*store_end})
RST store_src vstore 1k
VCL cal_src 0 pwl(0 0 {cal_start} 0 {cal_start + ramp} {ramp_on*vcal})
RCL cal_src vcal 1k
VDD12 vdd12 0 pwl(0 0 30u 0 32u {logic_on*vdd} 40u {logic_on*vdd} 42u 0)

* sample controls held low through kit buffers
VDRV drive 0 0
RSS_DRV drive store_a 1k
RSC_DRV drive cal_a 1k
XBS samp_store store_a vdd12 0 sg13g2_buf_1
XBC samp_cal cal_a vdd12 0 sg13g2_buf_1

* front end
XSEL vstore vcal vmax 0 tav_maxsel
XLS samp_store gsn gsp vdd12 vmax 0 tav_lshift
XLC samp_cal gcn gcp vdd12 vmax 0 tav_lshift
XSAMP vstore vcal vs gsp gsn gcp gcn vmax 0 tav_sampler

* droop copy: 20 store samplings at 2.5 V, VS drained between them
VDST droop_store_src 0 {(1 - ramp_on)*(2.5 + 0)}
RDST droop_store_src droop_vstore 1k
VDCL droop_cal_src 0 {(1 - ramp_on)*vcal}
RDCL droop_cal_src droop_vcal 1k
VDDD droop_vdd12 0 {(1 - ramp_on)*vdd}
VDDRV droop_drive 0 pulse 0 {(1 - ramp_on)*vdd} 2u 200p 200p 320n 2.32u 20
RDSS droop_drive droop_store_a 1k
RDSC droop_vss_drive droop_cal_a 1k
VDSC droop_vss_drive 0 0
XDBS droop_store droop_store_a droop_vdd12 0 sg13g2_buf_1
XDBC droop_cal droop_cal_a droop_vdd12 0 sg13g2_buf_1
XDSEL droop_vstore droop_vcal droop_vmax 0 tav_maxsel
XDLS droop_store droop_gsn droop_gsp droop_vdd12 droop_vmax 0 tav_lshift
XDLC droop_cal droop_gcn droop_gcp droop_vdd12 droop_vmax 0 tav_lshift
XDSAMP droop_vstore droop_vcal droop_vs droop_gsp droop_gsn droop_gcp droop_gcn droop_vmax 0 tav_sampler
XDRES droop_vs 0 0 rppd w=0.5u l=577u  $ about 300 kOhm, a conversion's discharge

* start the droop copy with its rail settled at 2.5 V, because the cold operating point leaves it far lower
.ic v(droop_vmax)={(1 - ramp_on)*2.5}

.control
save v(vstore) v(vcal) v(vmax) v(vs)
set worst_short = -1e9
set worst_rate = 0

* cases: final storage level, first source, logic rail ramped last
compose store_ends values 1.6 3.0 3.3 1.6 3.0 3.3 3.3
compose store_starts values 1e-6 1e-6 1e-6 12e-6 12e-6 12e-6 1e-6
compose cal_starts values 12e-6 12e-6 12e-6 1e-6 1e-6 1e-6 12e-6
compose logic_ons values 0 0 0 0 0 0 1

let case = 0
while case < 7
  let se = store_ends[case]
  let ss = store_starts[case]
  let cs = cal_starts[case]
  let lo = logic_ons[case]
  alterparam store_end = $&se
  alterparam store_start = $&ss
  alterparam cal_start = $&cs
  alterparam logic_on = $&lo
  reset
  tran 20n 50u

  * measure the rail 20 us after the last ramp ends
  meas tran vmax_end find v(vmax) at=42u
  meas tran store_end_v find v(vstore) at=42u
  meas tran cal_end_v find v(vcal) at=42u
  let short = 1000*(max(store_end_v, cal_end_v) - vmax_end)
  if short > $worst_short
    set worst_short = "$&short"
  end
  set case_short = "$&short"

  * take the largest rise of VS over 1 us windows as switch current
  meas tran vs_peak max v(vs)
  set case_peak = "$&vs_peak"
  linearize v(vs)
  let vs_grid = v(vs)
  let k = 0
  let case_rate = 0
  while k < length(vs_grid) - 50
    let rate = abs(vs_grid[k + 50] - vs_grid[k])/1u
    if rate > case_rate
      let case_rate = rate
    end
    let k = k + 50
  end
  if case_rate > $worst_rate
    set worst_rate = "$&case_rate"
  end
  let i_switch_na = case_rate*6.2p*1e9
  echo "case $&case: store $&se V, logic rail $&lo, VMAX short $case_short mV, switch current $&i_switch_na nA, VS peak $case_peak V"
  let case = case + 1
end

* droop over 20 back-to-back store samplings
alterparam ramp_on = 0
reset
save v(droop_vmax) v(droop_vs)
tran 20n 49u
meas tran vmax_before find v(droop_vmax) at=1.9u
meas tran vmax_after find v(droop_vmax) at=48.4u
meas tran vs_sampled max v(droop_vs) from=46.2u to=46.4u
let vmax_droop_mv = 1000*(2.5 - vmax_after)
print vmax_droop_mv

* report the worst case
let vmax_short_mv = $worst_short
let i_switch_max_na = $worst_rate*6.2p*1e9
let switch_off = 1
if i_switch_max_na > 10
  let switch_off = 0
end
print vmax_short_mv
print i_switch_max_na
print switch_off
.endc

.end
