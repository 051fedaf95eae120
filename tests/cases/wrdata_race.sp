* wrdata format check

* logic rail and core controls
VDDL vddl 0 1.2
VRUN run 0 PULSE(0 1.2 10n 50p 50p 400n 1u)
VCONV conv 0 PULSE(0 1.2 50n 50p 50p 200n 1u)
VCAL samp_cal 0 0
VSTORE samp_store 0 0

* ticks every 5 ns, WIN low after the 18th
VTICK tick 0 PULSE(0 1.2 52.5n 50p 50p 2n 5n)
VWIN win 0 PULSE(0 1.2 40n 50p 50p 100n 1u)

* sampled node decaying with a 100 ns time constant
BVS vs 0 V = 1.8 * exp(-time / 100n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.02n 300n 0 0.2n
wrdata race.dat v(vddl) v(run) v(conv) v(samp_cal) v(samp_store) v(tick) v(win) v(vs)
.endc
.end
