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

k slope with VS in the sensed chain
-----------------------------------

The first sensed chain drew a fraction k of Cs that rose 18 percent from 1.6 to 3.3 V at typical
(0.00721 to 0.00854). The stages after the MIM node were inverters, and the slow MIM edge kept
both of their devices on, so their crossover charge grew with VS. The keeper on node a fought the
clock pull-down at full strength and put 5 fF of gate on node b. The MOS load was more than half
of the step charge, and the charge per volt of an hv gate rises about 16 percent from 1.6 to
3.3 V (switched charge table).

Every stage on VS is now released by an earlier node and disabled by a later one. The MIM node
(24.6 fF) discharges through a switch on b, a footer on CLKS and a limiter whose gate is on VS,
which sets the delay, and SENSE finishes the discharge. SENSE rises through a pull-up that node a
shuts before the MIM node rises again. The keeper on node a has its gate on CLKS, so it is weak
while the clock pulls a down. In a one-step study of the chain the current that flows from VS to
VSS through a whole stage is 0.8 percent of the step charge at 3.3 V at typical, 1.1 percent at
slow and 1.0 percent at fast.

`signoff sim signoff/tavsense.toml discharge --corner tt` then gave the figures below (225
CPU-seconds), and the race bench gave V_end = 1.421 V.

======  =======  =======  =======  =======  =======  =======  =========
corner  k_1v6    k_2v0    k_2v5    k_3v0    k_3v3    k_fit    lsb_3v3
======  =======  =======  =======  =======  =======  =======  =========
tt      0.00693  0.00697  0.00698  0.00700  0.00702  0.00698  23.2 mV
======  =======  =======  =======  =======  =======  =======  =========

The discharge runs at fast (1.10 us) and slow (1.69 us) stop with "timestep too small ... trouble
with node vcal", the open numerical stop of the sampler. Intermediate versions of the chain stopped
the typical run the same way at different times, and one lost its operating point when the limiter
and the feedback path shared a footer node.
