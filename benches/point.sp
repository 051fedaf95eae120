* point bench

.include ../cells/tav_top.spice

* feed the supplies
VDD12 vdd12 0 pwl 0 0 10n {vdd}
VL vddl 0 pwl 0 0 10n {vdd}
VSTORE vstore_src 0 pwl 0 0 10n {3.0 + 0}
RSTORE vstore_src vstore 1k

* bring VCAL up once VMAX has followed VSTORE
* The passive selector follows only a source that leads the other by a threshold, and 3.0 V
* leads 2.5 V by less, so raising both at once would leave VMAX short and the store switch leaking.
VCAL vcal_src 0 pwl 0 0 60n 0 70n {vcal}
RCAL vcal_src vcal 1k

* enable once the rails are up
VEN en_src 0 pwl 0 0 12n 0 12.2n {vdd}
REN en_src en_in 100
XBEN en en_in vddl 0 sg13g2_buf_1

* sample the calibration input, then the storage node
* VS settles to 0.1 mV within 80 ns at typical, so 150 ns samples are enough.
VSC sc_src 0 pwl 0 0 80n 0 80.2n {vdd} 230n {vdd} 230.2n 0
RSC sc_src sc_in 100
XBSC samp_cal sc_in vddl 0 sg13g2_buf_1
VSS_ ss_src 0 pwl 0 0 1250n 0 1250.2n {vdd} 1400n {vdd} 1400.2n 0
RSS ss_src ss_in 100
XBSS samp_store ss_in vddl 0 sg13g2_buf_1

* convert after each sample, stopping the loop before CONV falls
* At typical the codes are 72 and 95 at 11 ns a step, and each window holds about 16 percent
* more ticks than its code needs, so a mismatch sample whose code moves by 15 percent still ends inside it.
VCONV conv_src 0 pwl 0 0 250n 0 250.2n {vdd} 1230n {vdd} 1230.2n 0 1420n 0 1420.2n {vdd}
RCONV conv_src conv_in 100
XBCONV conv conv_in vddl 0 sg13g2_buf_1
VRUN run_src 0 pwl 0 0 270n 0 270.2n {vdd} 1210n {vdd} 1210.2n 0 1440n 0 1440.2n {vdd}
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
tran 0.5n 2.67u
let vs = v(xdut.vs)
wrdata point.dat v(vddl) v(run) v(conv) v(samp_cal) v(samp_store) v(tick) v(win) vs
.endc
.end
