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
