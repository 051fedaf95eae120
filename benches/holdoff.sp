* front end through a slow cold start without the logic rail

* ramp the calibration input, then the storage node, each over 100 ms
VST store_src 0 pwl(0 0 100m 0 200m {3.3 + 0})
RST store_src vstore 1k
VCL cal_src 0 pwl(0 0 100m {vcal})
RCL cal_src vcal 1k
VDD12 vdd12 0 0

* sample controls and SELECT held low through kit buffers on the absent rail
VDRV drive 0 0
RSS_DRV drive store_a 1k
RSC_DRV drive cal_a 1k
RSEL_DRV drive select_a 1k
XBS samp_store store_a vdd12 0 sg13g2_buf_1
XBC samp_cal cal_a vdd12 0 sg13g2_buf_1
XBSEL select select_a vdd12 0 sg13g2_buf_1

* front end
XLSEL select selh selhb vdd12 vmax 0 tav_lshift
XSEL vstore vcal vmax selh selhb 0 tav_maxsel
XLS samp_store gsn gsp vdd12 vmax 0 tav_lshift
XLC samp_cal gcn gcp vdd12 vmax 0 tav_lshift
XSAMP vstore vcal vs gsp gsn gcp gcn vmax 0 tav_sampler

.control
save v(vstore) v(vcal) v(vmax) v(vs) v(gsn) v(gsp) v(gcn) v(gcp) @n.xsamp.xm1.nsg13_hv_nmos[ids] @n.xsamp.xm2.nsg13_hv_pmos[ids] @n.xsamp.xm3.nsg13_hv_nmos[ids] @n.xsamp.xm4.nsg13_hv_pmos[ids]

* limit the step to 5 us
* While the shifters hold, the comparison latch of tav_maxsel and its gating stacks float, and the
* latch flips after the storage node passes VCAL. With 0.1 ms steps the nominal run stopped there
* with a time step too small, and with 20 us steps two of 30 mismatch samples at fast did.
tran 0.5m 250m 0 5u
if time[length(time) - 1] < 249.9m
  echo "error: the slow ramp stopped early"
  quit 1
end

* largest channel current of either switch
let i_store = abs(@n.xsamp.xm1.nsg13_hv_nmos[ids]) + abs(@n.xsamp.xm2.nsg13_hv_pmos[ids])
let i_cal = abs(@n.xsamp.xm3.nsg13_hv_nmos[ids]) + abs(@n.xsamp.xm4.nsg13_hv_pmos[ids])
let i_store_na = 1e9*vecmax(i_store)
let i_cal_na = 1e9*vecmax(i_cal)
let i_slow_switch_na = max(i_store_na, i_cal_na)
let slow_off = 1
if i_slow_switch_na > 10
  let slow_off = 0
end

* the levels at the end
let last = length(time) - 1
let vmax_end = v(vmax)[last]
let vs_end = v(vs)[last]
let gsn_end = v(gsn)[last]
let gsp_end = v(gsp)[last]
let gcn_end = v(gcn)[last]
let gcp_end = v(gcp)[last]
print vmax_end vs_end gsn_end gsp_end gcn_end gcp_end
print i_store_na i_cal_na
print i_slow_switch_na
print slow_off
.endc

.end
