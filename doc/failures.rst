Design failures
===============

Each note gives what failed, its cause and the fix.

Up-shifter contention in the sensed chain
-----------------------------------------

The first sensed chain used a plain cross-coupled up-shifter (hv NMOS 1 um, hv PMOS 0.3/1.0 um).
Its charge per step grew from 14 fF to 19 fF per volt between 1.6 and 3.3 V, and with a shorter
PMOS it did not flip at all at 3.3 V, drawing static current. The cause is the pull-up that is still
on while the opposite pull-down acts. The fix is a pull-up stack in each branch that a later node of
the chain opens (n2 for node a, n1 for node b), so it is already off when the pull-down turns on.
A first version used the MIM node to open the stack on node a; node a then stalled half-way and a
crowbar path opened through the other branch, so the stack now waits for n2.

Keepers on slow nodes
---------------------

A keeper on node b whose gate came from the MIM node stayed on for the whole slow MIM edge and added
up to 7 fF per volt at 3.3 V. Node b is only dynamic while the clock is high, for a few
nanoseconds, so it has no keeper now, and the keeper on node a takes its gate from b.

V_end too high
--------------

With 1 um reference stages the reference chain took 2.3 ns, and the sensed chain lost at about
2.1 V. Stretching the stages to 1.5 um (4.5 ns) placed V_end at 1.46 V at typical in the race bench.

Passive selector in its dead band
---------------------------------

With VSTORE = VCAL = 2.5 V both selector devices sit at zero gate drive, and each reading takes
about 0.3 pC from VMAX that only subthreshold current returns. Twenty back-to-back readings sag
VMAX by 206 mV at typical (startup bench). A larger VMAX capacitor lowers the sag a reading but
lets VMAX lag a ramping source longer, which turns the switches on during start-up. This is still
open: the fix is an active selector.

WIN latch keeper at the slow corner
-----------------------------------

At ss, 1.08 V and -40 C the core read a raw code of 1 from 3.3 V. The sensed request was granted
first at every step, but the master node of the WIN latch in tav_mutex reached only 0.4 V. Its
keeper, at full rail, beat the transmission gate whose input (the filtered grant) sits near 0.9 V
at that corner. The keepers of the WIN master and slave latches and of the CONV latch in
tav_siggen are now clocked inverters, switched off while their latch is open, so no latch is
ratioed. A copy of the slow race deck with VMAX held at 2.5 V by a bench source (run outside the
project, because of the open selector fault below) then read WIN high at every tick of the
conversion. At typical the race bench moved from V_end 1.459 V and raw code 29 to 1.428 V and 32.

Operating point of the loop
---------------------------

The latches of the loop are bistable, so gmin and source stepping found no operating point and
ngspice fell back to a transient one, which gave NaN at ss and -40 C. The core benches now ramp
VDD12, the logic rail, VCAL and VSTORE from 0 V over 10 ns at time zero. The slow race then starts
from a trivial operating point with no stepping.

Passive selector with both sources ramping (open)
-------------------------------------------------

With VCAL and VSTORE ramping together at ss and -40 C, the difference of the two sources (0.7 V)
stays inside the selector pair's dead band. VMAX stopped at 1.47 V while VCAL was 2.30 V and
VSTORE 1.99 V, so both switch PMOS conducted from VCAL into VS and on into the storage node, and
the slow race stopped at 465 ns with "timestep too small ... trouble with node vcal". With VMAX
held by a bench source in a copy of the deck the run still stopped on the same node at 527 ns,
while the sampler and both shifters alone, at the same corner with VS pulled down in 14 mV steps,
ran clean. The device behind the stop is not found yet. The active selector of the plan is the
fix for the first part, and the slow rows stay pending until then. The same copy run with a 10 ps
maximum step passed 528 ns, so the stop is numerical and moves with the time step.

Co-simulation outputs at power-up
---------------------------------

In the first whole-circuit sweep VALID rose for a few nanoseconds while the rails ramped, because
the bridge outputs sit at half the rail until Icarus has evaluated its first events, and
tavcodes.py counted it as a reading of code 0. The logic is in reset while EN is low, so
tavcodes.py now counts only VALID rises while EN is high (test case sweep_reset_glitch), and the
benches start their record at 15 ns.

Time reversal in the co-simulation
----------------------------------

Every whole-circuit run printed a few "Error: time reversal ... in Icarus Shim VPI" lines. ngspice
had rejected a time step of tens of picoseconds after Icarus had already passed it, and the shim
reports any such step that exceeds one Verilog time precision. The logic now runs on a precision
of 100 ps, which is finer than any of its delays.

Whole-circuit simulation time
-----------------------------

The whole circuit at typical simulated at about 250 CPU-seconds a microsecond of active loop,
three times the core alone. Twenty kit buffers on the outputs that only the bench reads (CODE,
RAW and the flags) took a quarter of that (506 against 373 s for the first 2 us), so those
outputs now leave the bridge directly. The full sweep at typical still takes about 55 CPU-minutes.

Transient fallback in the remaining benches
-------------------------------------------

The CI run noted that wake, lshift and backfeed needed ngspice's transient fallback for their
operating point at slow, because their sources sat at full voltage at time zero. Every supply and
source of those benches now ramps from 0 V over 10 ns, the higher of VSTORE and VCAL first in the
whole-circuit benches, and the level shifter's edges are counted from 20 ns. Runs of lshift and
backfeed at tt, slow and fast, and the first 242 ns of sweep and wake at slow, then started from
a trivial operating point.

Mismatch samples stopping on node vstore
----------------------------------------

In the CI run, 11 of the 30 mismatch samples of the point bench stopped with "timestep too small
... trouble with node vstore" partway through the first conversion, while the other 19 read
-14.3 or -37.2 mV at 3.0 V. This is the same numerical stop as on node vcal at slow. Its device is
not found yet, so err_3v0_mismatch stays pending.

Time points of the whole circuit
--------------------------------

Copies of the first 0.3 us of the typical sweep took 2.4 times the time points of the same circuit
driven by plain sources (1880 against 765 points in 50 ns), and one static dac_bridge or adc_bridge
added to the plain copy was enough to bring the count back up. ngspice sets trtol to 1 instead of
7 whenever a deck holds XSPICE code models. `.option xtrtol=7` halved the CPU time of a typical
sweep with the same codes, but a fast sweep of a later version of the core then stopped at
3.92 us with "timestep too small", while copies ran past 4.3 us with trtol at 1 (539 s) and 3
(383 s). The whole-circuit benches keep ngspice's default until that stop is understood.

Numerical stop with long thin-oxide devices
-------------------------------------------

The "timestep too small ... trouble with node vcal" stops name the wrong node. With
``set ngdebug`` in a copy of a stopped run ngspice reports that vcal is NaN: one Newton step
leaves NaN in every node, and vcal is only the first node after the bench sources. In copies of a
race run with the reference stages lengthened, 1.5 and 1.6 um ran clean while 1.7 to 2 um stopped
between 477 and 517 ns, and switching off the gate current model of the lv devices in a private
copy of the models removed the stop. Thin-oxide devices longer than 1.6 um are therefore avoided
in the loop. A second stop with 1.5 um stages remains at slow; its device is not found.

Calibrated error at fast with tav_chains drawn
----------------------------------------------

A version of the core with the crowbar-free sensed chain, the active selector and tav_chains,
tav_mutex and tav_lshift extracted from their layouts read 3.3 V as 3.1986 V at fast in its CI
run (err_all 101.4 mV against 100 mV), with k at fast 9.2 percent above k_typ. The extracted
wiring and the MOS charge do not follow the cap corner while both MIM capacitors do, and the
layout had cut the MIM load to 19.8 fF to keep the LSB at 3.3 V under 30 mV. That version is
therefore not the design here. A larger MIM share of the step charge, with Cs raised to keep the
LSB, is the planned fix.
