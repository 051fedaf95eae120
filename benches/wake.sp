* wake bench

.include tb/tav_whole.spice

* raise VCAL with the rails
VCAL vcal_src 0 pwl 0 0 10n {vcal}

* hold the storage node at 1.6 V through calibration
* The control section steps it to 3.3 V once the calibration sample has ended.
VSTORE vstore_src 0 pwl 0 0 10n 1.6

* hold RECAL low
VRECAL recal_src 0 0

* request the first reading with EN, as a user who wants a code at once would
* The controller holds the request through its wake and calibration.
VSTART start_src 0 pwl 0 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0

.control
* take the truncation error at trtol 4
* ngspice lowers trtol from 7 to 1 in a circuit with XSPICE instances unless xtrtol is set. At 4
* the slow wake took 0.66 of the CPU time of trtol 1, with its first code one step higher on an
* input that lies between two codes; at 7 it stopped with a time step too small at 2.27 us.
set xtrtol=4
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vddl) v(en) v(start) v(valid) v(samp_cal) v(samp_store) v(vstore_src) v(under) v(ovf)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
* stop where the calibration sample ends
* The record starts once the rails are up, because the logic outputs sit at half the rail
* while it ramps. A run that ngspice ends early is written as it is and fails in tavcodes.
stop when time > 30n when v(samp_cal) > 0.6
tran 0.5n 10u 15n
let last = length(time) - 1
if time[last] < 9.9u
  delete all
  stop when v(samp_cal) < 0.6
  resume
  delete all

  * step the storage node 2 ns later, then stop 20 ns after the first VALID
  let last = length(time) - 1
  if time[last] < 9.9u
    let t1 = time[last] + 2n
    let t2 = t1 + 20n
    alter @vstore[pwl] = [ 0 0 10n 1.6 $&t1 1.6 $&t2 3.3 ]
    stop when time > $&t2 when v(valid) > 0.6
    resume
    delete all
    let last = length(time) - 1
    if time[last] < 9.9u
      let ended = time[last] + 20n
      stop when time > $&ended
      resume
      delete all
    end
  end
end
wrdata wake.dat v(vddl) v(en) v(start) v(valid) v(samp_cal) v(samp_store) v(vstore_src) v(under) v(ovf)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
.endc
.end
