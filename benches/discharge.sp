* discharge bench

.param rail={vdd}
.include tb/tav_core.spice

* sample 3.3 V, then convert down to V_end
VSTORE vstore_src 0 pwl 0 0 10n {3.3 + 0}
VSEL select_src 0 pwl 0 0 15n 0 15.2n {rail}
VSS_ ss_src 0 pwl 0 0 40n 0 40.2n {rail} 420n {rail} 420.2n 0
VSC sc_src 0 0
VCONV conv_src 0 pwl 0 0 440n 0 440.2n {rail}
* run the loop alone first, so VDDA is up and a few reference-only ticks have passed, then
* restart it just after CONV
* If CONV rose while a step was under way, that step would end with a reference-only tick, which
* reads as a loss. The controller raises CONV at a tick, which the deck cannot do.
VRUN run_src 0 pwl 0 0 330n 0 330.2n {rail} 430n {rail} 430.2n 0 460n 0 460.2n {rail}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vddl) v(run) v(conv) v(samp_cal) v(samp_store) v(tick) v(win) v(xdut.vs)
* run through a slow 3.3 V conversion (134 steps of up to 24 ns) and limit the step to 0.2 ns
* With free steps the typical run stopped with a time step too small after its loss, with VS
* near 1.2 V.
* End the run 2 ns after the first tick that WIN loses once the loop has restarted at 460 ns,
* so no time goes to steps after the loss. A run that ngspice ends early is written as it is
* and fails in tavcodes.
stop when time > 460n when v(tick) > 0.6 when v(win) < 0.6
tran 0.5n 3.8u 0 0.2n
let last = length(time) - 1
if v(tick)[last] > 0.6 and v(win)[last] < 0.6
  delete all
  let ended = time[last] + 2n
  stop when time > $&ended
  resume
  delete all
end
let vs = v(xdut.vs)
wrdata discharge.dat v(vddl) v(run) v(conv) v(samp_cal) v(samp_store) v(tick) v(win) vs
.endc
.end
