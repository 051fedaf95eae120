* back-feed between the storage node and the calibration input

* supplies ramped from zero, logic rail dropped to 0 V for the last part
VDD12 vdd12 0 pwl(0 0 100n {vdd} 10.2u {vdd} 10.4u 0)
VST store_src 0 pwl(0 0 100n {1.6 + 0} 5.0u {1.6 + 0} 5.1u {2.3 + 0} 10.0u {2.3 + 0} 10.1u {1.6 + 0})
RST store_src vstore 1k
VCL cal_src 0 pwl(0 0 100n {vcal})
RCL cal_src vcal 1k

* sample controls and SELECT through kit buffers
* SELECT rises 20 ns before each sample and falls 1 us after it ends, as the sequencer drives it.
VSS_DRV store_drive 0 pwl(0 0 3.0u 0 3.0002u {vdd} 3.32u {vdd} 3.3202u 0 8.0u 0 8.0002u {vdd} 8.32u {vdd} 8.3202u 0)
VSC_DRV cal_drive 0 pwl(0 0 1.0u 0 1.0002u {vdd} 1.32u {vdd} 1.3202u 0 6.0u 0 6.0002u {vdd} 6.32u {vdd} 6.3202u 0)
VSL_DRV select_drive 0 pwl(0 0 0.98u 0 0.9802u {vdd} 2.32u {vdd} 2.3202u 0 2.98u 0 2.9802u {vdd} 4.32u {vdd} 4.3202u 0
+ 5.98u 0 5.9802u {vdd} 7.32u {vdd} 7.3202u 0 7.98u 0 7.9802u {vdd} 9.32u {vdd} 9.3202u 0)
RSS_DRV store_drive store_a 1k
RSC_DRV cal_drive cal_a 1k
RSL_DRV select_drive select_a 1k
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
save i(VST) i(VCL) v(vmax) v(vs)
* run 100 us past the drop of VDD12 with steps of at most 10 ns
* Without VDD12 the shifters hold and tie each switch gate to its own source, so Cs, sampled at
* 2.3 V, drains into the 1.6 V storage node for tens of microseconds (127 nA at tt 1 us after the
* drop). That charge is no current between the sources, so the unpowered windows wait for it.
tran 2n 110u 0 10n

* average current into each source's pin, late in each sample and settled after it
* Each window starts at 1 A, so a measure that fails counts as back-feed.
foreach name st_cal_on_16 st_cal_off_16 cl_st_on_16 cl_st_off_16 st_st_off_16 st_cal_on_23 st_cal_off_23 cl_st_on_23 cl_st_off_23 st_st_off_23 st_unpowered cl_unpowered
  let $name = 1
end
meas tran st_cal_on_16 avg i(VST) from=1.25u to=1.31u
meas tran st_cal_off_16 avg i(VST) from=2.5u to=2.95u
meas tran cl_st_on_16 avg i(VCL) from=3.25u to=3.31u
meas tran cl_st_off_16 avg i(VCL) from=4.5u to=4.95u
meas tran st_st_off_16 avg i(VST) from=4.5u to=4.95u
meas tran st_cal_on_23 avg i(VST) from=6.25u to=6.31u
meas tran st_cal_off_23 avg i(VST) from=7.5u to=7.95u
meas tran cl_st_on_23 avg i(VCL) from=8.25u to=8.31u
meas tran cl_st_off_23 avg i(VCL) from=9.5u to=9.95u
meas tran st_st_off_23 avg i(VST) from=9.5u to=9.95u
meas tran st_unpowered avg i(VST) from=100u to=110u
meas tran cl_unpowered avg i(VCL) from=100u to=110u

* largest current flowing back into either pin, none counts as zero
let windows = vector(12)
let windows[0] = st_cal_on_16
let windows[1] = st_cal_off_16
let windows[2] = cl_st_on_16
let windows[3] = cl_st_off_16
let windows[4] = st_st_off_16
let windows[5] = st_cal_on_23
let windows[6] = st_cal_off_23
let windows[7] = cl_st_on_23
let windows[8] = cl_st_off_23
let windows[9] = st_st_off_23
let windows[10] = st_unpowered
let windows[11] = cl_unpowered
let i_back_na = 1e9*max(maximum(windows), 0)
print i_back_na

* switch state in the unpowered part
meas tran vs_unpowered find v(vs) at=110u
meas tran vmax_unpowered find v(vmax) at=110u
.endc

.end
