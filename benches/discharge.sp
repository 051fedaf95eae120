* discharge bench

.include ../cells/tav_top.spice

* ramp the supplies from zero, so the loop starts from a trivial operating point
VDD12 vdd12 0 pwl 0 0 10n {vdd}
VL vddl 0 pwl 0 0 10n {vdd}
VCAL vcal_src 0 pwl 0 0 10n {vcal}
RCAL vcal_src vcal 1k
VSTORE vstore_src 0 pwl 0 0 10n {3.3 + 0}
RSTORE vstore_src vstore 1k

* drive the controls through kit buffers
VEN en_src 0 pwl 0 0 12n 0 12.2n {vdd}
REN en_src en_in 100
XBEN en en_in vddl 0 sg13g2_buf_1
VSS_ ss_src 0 pwl 0 0 20n 0 20.2n {vdd} 420n {vdd} 420.2n 0
RSS ss_src ss_in 100
XBSS samp_store ss_in vddl 0 sg13g2_buf_1
VSC sc_src 0 0
RSC sc_src sc_in 100
XBSC samp_cal sc_in vddl 0 sg13g2_buf_1
VCONV conv_src 0 pwl 0 0 440n 0 440.2n {vdd}
RCONV conv_src conv_in 100
XBCONV conv conv_in vddl 0 sg13g2_buf_1
VRUN run_src 0 pwl 0 0 460n 0 460.2n {vdd}
RRUN run_src run_in 100
XBRUN run run_in vddl 0 sg13g2_buf_1

* converter, loaded by the logic's input buffers
XDUT vstore vcal vdd12 0 en run conv samp_store samp_cal tick win tav_top
XBTICK tick_l tick vddl 0 sg13g2_buf_1
XBWIN win_l win vddl 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vddl) v(run) v(conv) v(samp_cal) v(samp_store) v(tick) v(win) v(xdut.vs)
tran 0.5n 2.6u
let vs = v(xdut.vs)
wrdata discharge.dat v(vddl) v(run) v(conv) v(samp_cal) v(samp_store) v(tick) v(win) vs
.endc
.end
