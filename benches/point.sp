* point bench

.param rail={vdd}
.include tb/tav_core.spice

VSTORE vstore_src 0 pwl 0 0 10n {3.0 + 0}

* select, sample and convert the calibration input, then the storage node
* VS settles to 0.1 mV within 80 ns at typical, so 150 ns samples are enough. SELECT falls at the
* end of each conversion and rises 20 ns before the next sample, as the sequencer drives it.
* At typical the codes are 72 and 95 at 11 ns a step, and each window holds about 16 percent
* more ticks than its code needs, so a mismatch sample whose code moves by 15 percent still ends inside it.
VSEL select_src 0 pwl 0 0 60n 0 60.2n {rail} 1232n {rail} 1232.2n 0 1240n 0 1240.2n {rail}
VSC sc_src 0 pwl 0 0 80n 0 80.2n {rail} 230n {rail} 230.2n 0
VSS_ ss_src 0 pwl 0 0 1260n 0 1260.2n {rail} 1410n {rail} 1410.2n 0
VCONV conv_src 0 pwl 0 0 250n 0 250.2n {rail} 1230n {rail} 1230.2n 0 1430n 0 1430.2n {rail}
VRUN run_src 0 pwl 0 0 270n 0 270.2n {rail} 1210n {rail} 1210.2n 0 1450n 0 1450.2n {rail}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vddl) v(run) v(conv) v(samp_cal) v(samp_store) v(tick) v(win) v(xdut.vs)
tran 0.5n 2.68u
let vs = v(xdut.vs)
wrdata point.dat v(vddl) v(run) v(conv) v(samp_cal) v(samp_store) v(tick) v(win) vs
.endc
.end
