* drift bench

.include tb/tav_whole.spice

* schedule
* Intervals are counted in loop steps at the longest step of any corner at each
* rail. The step is 13.1 ns at 1.08 V and 9.8 ns at 1.32 V at typical, 13.5 and
* 9.2 ns at slow, and 12.8 and 10.2 ns at fast. The calibration covers 84 wake,
* select, sample and hold ticks and its raw code, and each reading 3 synchronising
* ticks, 68 select, sample and hold ticks and its raw code. The codes are largest at
* fast (104 for the calibration at 1.08 V, 115 at 3.0 V and 91 for the
* recalibration at 1.32 V), where the schedule leaves about 6 percent to spare.
.param step_low=14.5n step_high=11n
.param move=100n settle=50n
.param moved={20n + 185*step_low}
.param read1={moved + move + settle}
.param read2={read1 + 185*step_high}
.csparam moved={moved}
.csparam high_from={moved + move}
.csparam stop={read2 + 340*step_high}

* fix the supply levels
* VDD12, the logic rail and EN are set in the control block below, because
* tav_whole.spice ramps them to {vdd} and this bench must move them after calibration.
.csparam rail_low={1.08 + 0}
.csparam rail_high={1.32 + 0}

* raise VCAL with the rails, hold the storage node at 3.0 V
VCAL vcal_src 0 pwl 0 0 10n {vcal}
VSTORE vstore_src 0 pwl 0 0 10n {3.0 + 0}

* raise RECAL between the two readings
VRECAL recal_src 0 pwl 0 0 {read2 - 50n} 0 {read2 - 49.8n} {1.32 + 0}

* request the stale reading, then the recalibrated one
VSTART start_src 0 pwl 0 0
+ {read1} 0 {read1 + 0.2n} {1.32 + 0} {read1 + 20n} {1.32 + 0} {read1 + 20.2n} 0
+ {read2} 0 {read2 + 0.2n} {1.32 + 0} {read2 + 20n} {1.32 + 0} {read2 + 20.2n} 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* ramp the rails to 1.08 V, enable, then move to 1.32 V after calibration
alter @vdd12[pwl] = [ 0 0 10n $&rail_low $&moved $&rail_low $&high_from $&rail_high ]
alter @vl[pwl] = [ 0 0 10n $&rail_low $&moved $&rail_low $&high_from $&rail_high ]
alter @ven[pwl] = [ 0 0 20n 0 20.2n $&rail_low $&moved $&rail_low $&high_from $&rail_high ]

save v(vddl) v(vdd12) v(vstore_src) v(en) v(start) v(recal) v(valid) v(under) v(ovf)
+ v(samp_cal) v(samp_store)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
* Start the record once the rails are up, because the logic outputs sit at half
* the rail while it ramps.
tran 0.5n $&stop 15n
wrdata drift.dat v(vddl) v(vdd12) v(vstore_src) v(en) v(start) v(recal) v(valid) v(under) v(ovf)
+ v(samp_cal) v(samp_store)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
.endc
.end
