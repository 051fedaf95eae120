* wake bench

.include tb/tav_whole.spice

* raise VCAL with the rails
VCAL vcal_src 0 pwl 0 0 10n {vcal}

* hold the storage node low through calibration, then step it up
VSTORE vstore_src 0 pwl 0 0 10n 1.6 3u 1.6 3.02u {3.3 + 0}

* hold RECAL low
VRECAL recal_src 0 0

* request the first reading
VSTART start_src 0 pwl 0 0 4u 0 4.0002u {vdd} 4.02u {vdd} 4.0202u 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vddl) v(en) v(start) v(valid) v(samp_cal) v(samp_store) v(vstore_src) v(under) v(ovf)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
* Start the record once the rails are up, because the logic outputs sit at half
* the rail while it ramps.
tran 0.5n 10u 15n
wrdata wake.dat v(vddl) v(en) v(start) v(valid) v(samp_cal) v(samp_store) v(vstore_src) v(under) v(ovf)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
.endc
.end
