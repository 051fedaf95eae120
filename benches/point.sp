* point bench

.param rail={vdd}
.include tb/tav_core.spice

VSTORE vstore_src 0 pwl 0 0 10n {3.0 + 0}

* size the conversion windows
* At typical the loop steps at about 13 ns and the codes are 85 at 2.5 V and 108 at 3.0 V.
* Each window holds the first tick (40 ns after RUN), 20 percent more steps than its code at
* 13.05 ns and two steps to spare.
.param run_cal=220n window_cal=1400n window_store=1760n
.param cal_end={run_cal + window_cal}
.param store_run={cal_end + 240n}
.param stop_time={store_run + window_store}
.csparam run_cal={run_cal}
.csparam cal_end={cal_end}
.csparam stop_time={stop_time}

* select, sample and convert the calibration input, then the storage node
* VS settles to 0.02 mV of VCAL within a 100 ns sample, but only to 0.7 mV of VSTORE within
* 150 ns, so the store sample keeps its length. SELECT falls after each conversion and rises
* 20 ns before the next sample, as the sequencer drives it.
VSEL select_src 0 pwl 0 0 60n 0 60.2n {rail} {cal_end+22n} {rail} {cal_end+22.2n} 0 {cal_end+30n} 0
+ {cal_end+30.2n} {rail}
VSC sc_src 0 pwl 0 0 80n 0 80.2n {rail} 180n {rail} 180.2n 0
VSS_ ss_src 0 pwl 0 0 {cal_end+50n} 0 {cal_end+50.2n} {rail} {cal_end+200n} {rail} {cal_end+200.2n} 0
VCONV conv_src 0 pwl 0 0 200n 0 200.2n {rail} {cal_end+20n} {rail} {cal_end+20.2n} 0 {cal_end+220n} 0
+ {cal_end+220.2n} {rail}
* The loop first runs alone from 90 ns, so VDDA is up and a few reference-only ticks have passed
* before CONV. At each restart tav_pgate holds the loop until its delayed copy of RUN is up, so the
* first tick comes about 40 ns after RUN at tt.
VRUN run_src 0 pwl 0 0 90n 0 90.2n {rail} 190n {rail} 190.2n 0 {run_cal} 0 {run_cal+0.2n} {rail} {cal_end} {rail}
+ {cal_end+0.2n} 0 {store_run} 0 {store_run+0.2n} {rail}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vddl) v(run) v(conv) v(samp_cal) v(samp_store) v(tick) v(win) v(xdut.vs)

* stop at the first tick that WIN loses in the calibration window
stop when time > $&run_cal when time < $&cal_end when v(tick) > 0.6 when v(win) < 0.6
tran 0.5n $&stop_time
let last = length(time) - 1
let loss = time[last]

* end the calibration conversion 2 ns after its loss and move the store phase up
* The sources are altered from the stop on, with the same steps that the deck gives after
* cal_end, so a sample spends no time stepping past its code. A run whose loss falls outside
* the window, or that ngspice ends early, is written as it is and fails in tavcodes.
if loss < stop_time - 1n and v(tick)[last] > 0.6 and v(win)[last] < 0.6
  delete all
  let level = v(vddl)[last]
  let ended = loss + 2n
  let t1 = ended + 0.2n
  let t2 = ended + 20n
  let t3 = ended + 20.2n
  let t4 = ended + 22n
  let t5 = ended + 22.2n
  let t6 = ended + 30n
  let t7 = ended + 30.2n
  let t8 = ended + 50n
  let t9 = ended + 50.2n
  let t10 = ended + 200n
  let t11 = ended + 200.2n
  let t12 = ended + 220n
  let t13 = ended + 220.2n
  let t14 = ended + 240n
  let t15 = ended + 240.2n
  alter @vrun[pwl] = [ 0 $&level $&ended $&level $&t1 0 $&t14 0 $&t15 $&level ]
  alter @vconv[pwl] = [ 0 $&level $&t2 $&level $&t3 0 $&t12 0 $&t13 $&level ]
  alter @vsel[pwl] = [ 0 $&level $&t4 $&level $&t5 0 $&t6 0 $&t7 $&level ]
  alter @vss_[pwl] = [ 0 0 $&t8 0 $&t9 $&level $&t10 $&level $&t11 0 ]

  * stop 2 ns after the first tick that WIN loses in the store conversion
  stop when time > $&t14 when v(tick) > 0.6 when v(win) < 0.6
  resume
  let last = length(time) - 1
  let loss = time[last]
  delete all
  if loss < stop_time - 1n and v(tick)[last] > 0.6 and v(win)[last] < 0.6
    let ended = loss + 2n
    stop when time > $&ended
    resume
    delete all
  end
end

let vs = v(xdut.vs)
wrdata point.dat v(vddl) v(run) v(conv) v(samp_cal) v(samp_store) v(tick) v(win) vs
.endc
.end
