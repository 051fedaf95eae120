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
lets VMAX lag a ramping source longer, which turns the switches on during start-up. The fix is
the active selector described below.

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

Passive selector with both sources ramping
------------------------------------------

With VCAL and VSTORE ramping together at ss and -40 C, the difference of the two sources (0.7 V)
stays inside the selector pair's dead band. VMAX stopped at 1.47 V while VCAL was 2.30 V and
VSTORE 1.99 V, so both switch PMOS conducted from VCAL into VS and on into the storage node, and
the slow race stopped at 465 ns with "timestep too small ... trouble with node vcal". With VMAX
held by a bench source in a copy of the deck the run still stopped on the same node at 527 ns,
while the sampler and both shifters alone, at the same corner with VS pulled down in 14 mV steps,
ran clean. The same copy run with a 10 ps maximum step passed 528 ns, so the stop is numerical
and moves with the time step. The active selector below fixes the first part.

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
outputs now leave the bridge directly. The full sweep at typical still took about 55 CPU-minutes.

The rest of the gap came from ngspice itself. Copies of the first 0.3 us of the typical sweep
(wake and calibration sample, loop running) took 2.4 times the time points of the same circuit
driven by plain sources (1880 against 765 points in 50 ns), and a single static dac_bridge or
adc_bridge added to the plain copy was enough to bring the count back to 1800. The kit buffers,
the d_cosim instance and the bridge edges made no difference. ngspice sets the truncation
tolerance trtol to 1 instead of 7 whenever a deck holds XSPICE code models. With `.option
xtrtol=7`, the tolerance of the core benches, the copy fell to 800 points in 50 ns and from 88 to
51 CPU-seconds, and a whole typical sweep gave the same codes but one at 3.0 V in 34 instead of
about 60 CPU-minutes. The fast sweep with the drawn cells extracted then stopped at 3.92 us with
"timestep too small", while copies of it ran past 4.3 us with trtol at 1 (539 s) and at 3 (383 s).
The whole-circuit benches keep ngspice's trtol of 1 until that stop is understood.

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

Switch gates held by a subthreshold maximum
-------------------------------------------

A first hold-off let the shifter release OUTB without VDD12 and held each switch gate at the
higher of its source and VMAX with two small PMOS, one gated by VMAX and one by the source. Once
VMAX caught up with a ramping source both devices turned off together, and the gate was left at
2.58 V while the source and VMAX sat at 3.0 V. The switch then charged VS to 2.3 V. No passive
pair of devices can both finish that pull-up and block VMAX from the lower source. The shifter now
drives both outputs low without VDD12, and tav_sampler reads that pair as a hold and ties each
PMOS gate to its own source through two PMOS gated by the two shifter outputs. A switch whose gate
sits at its own source cannot pass current from one source to the other.

Switch gates below 0.5 V
------------------------

With the gate tied to its source through PMOS only, a source ramping over 10 us still drove 30 to
50 nA through its switch while it was between 0.3 and 0.5 V, where nothing pulls the gate up
strongly and the lagging well lowers the threshold. A 100 fF cap_cmim from each source to its gate
node now carries the gate along the ramp, and the switch stays under 1 nA at typical.

Hold-off latch drains VMAX
--------------------------

The hold-off latch in tav_lshift crossed mid-rail slowly while VDD12 ramped over 2 us, and the
short inverter and NAND on HOLDB drew enough crowbar current from the three shifters to pull VMAX
down by 0.35 V. With the switch gates back on the lagging VMAX the storage switch passed 11 nA.
The HOLDB inverter and the HOLDB devices of the NAND are now long.

Time step too small at sharp edges
----------------------------------

Runs stopped with "timestep too small ... trouble with node vstore" (or vcal, droop_vstore) at
typical, where the three hold-off latches clear as VDD12 ramps over 2 us, and at slow, where SELECT
rises for the third sampling of the droop copy. The stop moved or vanished with the print step
and with unrelated changes, so it is numerical. The startup bench ramps VDD12 over 100 ns and
limits the time step of the droop copy to 5 ns. The device behind it is not found.

Switch toggles sag VMAX
-----------------------

The 150 fF gate caps added about 0.4 pC to each toggle, which VMAX gave up at the end of every
sampling. With 1 um parallel PMOS VMAX was still 56 mV low 50 ns later at typical. The caps are
now 100 fF and the parallel PMOS 2 um wide, which leaves 41 mV.

Wells lag a joint ramp when fast
--------------------------------

With both sources ramping together, the pair sees almost no difference between them and VMAX
lagged the higher source by 0.34 V. At the fast corner the forward-biased wells dropped the switch
threshold enough to pass 75 nA. Two wide PMOS with gate and drain on VMAX, one from each source,
now follow such a ramp. They cannot conduct from VMAX into a lower source.

Dead band at the slow corner
----------------------------

At ss and -40 C the sources' 0.5 V difference (VSTORE 3.0 V, VCAL 2.5 V) is 0.3 V short of the
PMOS threshold, so nothing but junction leakage moves VMAX once a ramp ends. VMAX stays 154 mV
short of VSTORE 13 us after the ramp when VCAL came first, and VDD12 arriving and leaving takes
another 0.45 pC that is not returned (112 mV). The switches stay off because their gates no longer
depend on VMAX, but startup_vmax was missed at slow. The wider cross-coupled pair below closes it.

Comparison of equal sources
---------------------------

With VSTORE and VCAL both at 2.5 V the symmetric latch hung at mid-rail for 17 ns after SELECT
rose, with both parallel PMOS half on. The VCAL side of the latch is now 10 percent wider, so a
tie resolves to VCAL at once. Mismatch still decides any difference above a few millivolts.

Channel wiring of the first layout
----------------------------------

The first gdstk layout gave every net its own Metal3 track in a channel between the NMOS and PMOS
rows, with every source, gate and drain brought to it on a riser at 0.5 um pitch. Extraction
showed 10 to 24 fF on inner nodes, against the 0.5 to 3 fF of wire load that the schematics
carried. At the slow corner the slowest edge of tav_lshift on a 1.6 V rail went from 2.2 ns
(schematic) to 6.4 ns, and at typical the step charge of tav_chains at 3.3 V went from 137 fC to
300 fC. Two causes dominated: Magic's sidewall coupling between wires at the least space (about
0.18 fF/um on Metal2 to Metal4) and risers several microns long. The script now ties sources and
drains on a supply to a Metal1 rail along the far side of each row, places each track near its
vias and lets nets share tracks, keeps risers 0.75 um and tracks 1.0 um apart, and puts the rows
close together. The sensed and reference PMOS of tav_chains sit in two rows, one on each side of
the NMOS, so that their wells do not alternate along the row, and the MIM capacitor sits above the
row, over the middle of the wiring of its node. The edge of tav_lshift became 2.9 ns and the step charge
212 fC (216 fC at slow).

That step charge still missed the 186 fC that a 30 mV step on the 6.2 pF capacitor allows,
because the interleaved reference stages lengthened every sensed track (about 28 fF of wiring on
the nodes that VS charges).

Compact sensed block of tav_chains
----------------------------------

The sensed devices of tav_chains are now drawn as one block between the reference inverters
(three on each side, the clock complement beside the block). Devices in series share their
diffusion, so the inner nodes (s_pb, s_ps, s_qm, s_q2, s_fm) carry no contact and almost no
wiring, and s_pa is a short Metal1 jumper beside the VS rail. The other sensed nets run on tracks
in a single channel between the NMOS and PMOS rows, alternating between Metal2 and Metal3. The MIM
sits over the block, on a via stack from the s_m track. The reference chain crosses below the block
on Metal3.

Removing the wiring capacitors of one net at a time from the extracted netlist showed that a
femtofarad between two sensed nets costs about 11 fC a step, against about 3.5 fC to a supply. The
placement and the track order therefore weigh the coupling between sensed nets, and between sensed
nets and the clocks, above plain length. The extracted wiring on the nodes that VS charges is now
about 12 fF in all.

=============================  ===========
net                            wiring (fF)
=============================  ===========
s_a                            3.2
s_b                            3.5
s_m                            3.8
SENSE                          3.2
s_pa                           0.6
s_pb, s_ps, s_qm, s_q2, s_fm   under 0.05
=============================  ===========

Each figure counts the coupling to the other sensed nets too. With the 24.6 fF MIM load the step
charge was 175 / 180 / 185 fC (fast, tt, slow), but the discharge bench gave an LSB at 3.3 V of
28.9 mV at tt and 31.2 mV at fast. The MIM load is now 19.8 fF (4.0 by 3.2 um), which gives
161 / 163 / 167 fC.

The done delay of tav_mutex is 0.86 / 1.50 / 0.58 ns (tt, slow, fast) with its shared block placed
beside the reference side, whose edge sets DONE. Slow still misses the 1 ns row. Removing each net's
wiring at slow showed rb, rreq, o2 and g2 costing 0.24 to 0.34 ns each, and 0.67 ns with no wiring
at all, so the mutex needs the same compact drawing as the chains.

Compact drawing of tav_mutex
----------------------------

tav_mutex is now drawn as tav_chains is, in one NMOS row and one PMOS row with a single channel
between them, and devices in series share their diffusion. The sense side mirrors the reference
side about the cross-coupled NAND pair, and the done gate sits right beside the reference
requests, followed by a tap, the done inverters and the WIN latch. With its first sizes the cell
was 41.8 by 6.5 um (274 um², against 918 um² before).

Three measures did most of the work. Gates of one net that stand above one another are joined by
poly across the channel instead of a Metal1 column, because a gate column beside the drain column
of its own stage coupled the two nets by about 0.2 fF/um, and their opposite edges double that.
The outputs rb and sb of the thick-oxide inputs join their gates on Metal1 along the gate pads
of each row, with the poly bridge between the rows, so they use no track. g1, ck and ckb, and the
branch of sreq to the done gate, run on Metal3 over the rows. With every net in the channel the
first draft needed 4.1 um between the rows, and these measures brought it to 2.6 um. The extracted
wiring of the cell fell from 65.1 to 41.6 fF.

=======  ===========================  ===================  ===================
net      placement generator (fF)     compact (fF)         widened (fF)
=======  ===========================  ===================  ===================
rb       1.82                         1.22                 1.22
rreq     4.18                         4.34                 4.42
o2       4.53                         4.11                 4.31
g2       2.84                         1.92                 1.99
n5       1.84                         1.64                 1.84
doneb    2.87                         1.82                 1.92
donei    3.14                         2.76                 2.98
donei2   2.82                         2.32                 2.36
DONE     1.06                         0.81                 0.79
=======  ===========================  ===================  ===================

Each figure is the extracted wiring at slow, with the coupling to every other net. rreq did not
shrink, because it runs about 10 um from the arbiter on the axis to the done gate beyond the
reference side. The widened cell is described below.

With the first sizes the slow corner missed the 1 ns row. With no wiring at all the compact cell
gave 0.69 ns at slow, and removing one net's wiring at a time saved 0.20 ns (rreq), 0.18 ns (rb),
0.15 ns (o2), 0.12 ns (g2), 0.09 ns (donei), 0.06 ns (doneb, donei2) and 0.04 ns (n5). rb alone
costs about 0.15 ns a femtofarad, because the 0.3/0.45 um hv NMOS of the reference input pulls it
down from a 1.08 V gate at -40 C. Its poly bridge and pad bars are close to the least wiring that a
two-row drawing allows, so the done path was widened instead of drawn tighter.

Every device from the requests to the done inverters is now wider, and each sense-side device
takes the width of the reference device that it mirrors, so the two requests stay matched. XM13
is narrower instead, because its gate loads rb, and rreq then rises earlier on the falling rb.
The thick-oxide inputs (XM1 to XM4) keep their sizes, because their gates load the two chains.

==========  =============  ===========  ============
device      sense mirror   first (um)   widened (um)
==========  =============  ===========  ============
XM11, XM12  XM7, XM8       0.6          1.2
XM13        XM9            0.3          0.15
XM21, XM22  XM17, XM18     0.6          1.5
XM25        XM23           0.3          0.9
XM27        none           0.6          1.2
XM29        XM28           0.6          1.2
XM32        none           0.6          2.4
XM39        none           0.3          0.9
==========  =============  ===========  ============

The deeper rows make the cell 41.8 by 8.4 um (351 um²). The channel and the track order are the
same as before, and the wiring grew by less than 1 fF.

===========  =========  ====================  ========  ==================  ================
corner       schematic  placement generator   compact   schematic, widened  compact, widened
===========  =========  ====================  ========  ==================  ================
tt           0.52 ns    0.86 ns               0.76 ns   0.45 ns             0.55 ns
slow         0.87 ns    1.50 ns               1.32 ns   0.77 ns             0.97 ns
fast         0.37 ns    0.58 ns               0.51 ns   0.31 ns             0.37 ns
===========  =========  ====================  ========  ==================  ================

The widened cell meets the 1 ns row at every corner, and WIN holds the earlier request in both
orders at every corner. The margin at slow is only 28 ps. The race with the reference edge first
sets the delay, and its edges reach half of VDDA at these times after REF at slow:

=======  ==========
net      time (ns)
=======  ==========
rb       0.26
rreq     0.52
o2       0.63
g2       0.73
doneb    0.82
donei    0.88
donei2   0.93
DONE     0.97
=======  ==========

Half of the delay is the slow fall of rb through the thick-oxide input and the rise of rreq that
waits for it, which no later device can shorten. In a copy of the slow extracted netlist,
doubling XM4 and its mirror XM2 as well gave 0.79 ns. That would add gate capacitance on REF and
SENSE, which the reference chain and the sensed chain drive, so the inputs are left as they are.
The last changes tried in such copies gave 10 ps or less each. The figures come from
``signoff run signoff/tav_mutex.toml`` (extracted) and from ngspice on copies of its decks (the
schematic column, the node times and the trial sizes).

The inputs of the request and done gates were later exchanged so that the late edge drives the
device at the output (see "Numerical stop named on vcal or vstore"). rb and sb then lost their
Metal1 bars and run in the channel, and XM2 and XM4 are twice as wide (0.6 um) to pay for that
wiring. The cell is 44.1 by 8.4 um, and ``signoff run signoff/tav_mutex.toml`` gave 0.49, 0.82
and 0.34 ns at tt, slow and fast, with DRC and LVS clean.

XM60, the power-up load of the WIN master, was first placed inside the latch strip between two
VSS diffusions. The shift it gave the rest of the strip left two single-contact Metal1 pads of
0.068 um² (least area 0.09 um²), and DRC failed. XM60 now has its own strip after the latch, and
DRC is clean.

Input offset of tav_mutex at the slow corner
--------------------------------------------

With REF leading SENSE by only 0.5 ns, the extracted tav_mutex at ss, 1.08 V and -40 C granted the
sense side. The sense input swings to the sampled voltage (1.8 V in the bench) and the reference
input only to VDDA, so the sensed edge gains about 0.5 ns through the matched thick-oxide stages
and request gates, both requests reach the arbiter together, and the layout's wiring removes the
little margin that the schematic had. The mutex bench now races edges 2 ns apart. The offset is
calibrated out with n_cal as long as it is stable, but it moves V_end with VDDA and temperature.

Layout rule slips
-----------------

The first drafts failed the deck on contact space (contacts 0.34 um apart rounded to 0.175 um),
on the two contacts of a tap placed 0.11 um apart, on Metal1 notches between a contact strip and
its riser pad, on the Metal2 area of risers whose track lay level with the via, on the space
between Metal3 tracks and the via stack pads of wide PMOS, and on pSD gaps between PMOS that the
stage alignment placed apart. Contacts now sit 0.36 um apart, a tap is 0.7 um tall, pads and stubs
share one height, risers are at least 0.6 um long, every riser via sits at one height, and pSD
covers each run of PMOS between taps.

Both PMOS rows on one Metal4 column
-----------------------------------

The first three-row tav_chains shorted VS to VDDA: a sensed PMOS above and a reference PMOS below
the NMOS row had risers at the same x, both on Metal4, running past each other to their tracks.
LVS reported the short. Columns of the two PMOS rows are now never placed above one another.

Race bench stop after the first loss
------------------------------------

One of the intermediate layouts stopped the race bench at typical with 'timestep too small ...
trouble with node vcal' at 1.01 us, 0.3 us after the first loss, while the sensed chain was still
switching at VS = 1.26 V. The trace up to the stop gave V_end 1.494 V, and the present layout runs
the bench to its end. The stop is the one already seen at the slow corner on the schematic, and
its device has not been found.

VMAX short after a ramp inside the dead band
--------------------------------------------

With VDD12 absent SELECT cannot act, and at ss and -40 C VMAX stayed 155 mV below a storage node
that ramped to 3.0 V after VCAL had settled at 2.5 V (startup bench, case 4, measured 13 us
after the ramp). The 0.5 V between the sources is inside the cross-coupled pair's dead band, so
only subthreshold current of the pair charged the 4 pF reservoir. Ten times wider diode devices
from each source (XM27, XM28) changed nothing (159.6 mV), because their gate sits on VMAX and
their drive is the shortfall itself. Five times wider cross-coupled devices, whose gate sits on
the other source, cut the shortfall to 60 mV in the worst of the eight cases (ten times wider:
24 mV), at the cost of more leakage into the lower source when fast and hot: the backfeed bench
gave 5.9 nA at fast with five times and 9.96 nA with ten times (limit 10 nA). The pair is now
five times wider. Runs: ngspice on copies of the startup deck at slow and of the backfeed deck at
fast with the pair resized.

Numerical stop named on vcal or vstore
--------------------------------------

The core benches stop with "timestep too small ... trouble with node vcal" (vstore in the point
bench). The named node is not where the fault sits. ngspice names the first node in its matrix
that fails the convergence test, and vcal is the first node after the bench's sources. With
``set ngdebug`` in a copy of a stopped run, ngspice reports "non-convergence, node vcal is nan":
one Newton step has left NaN in every node, and each later attempt starts from it, so the step
shrinks to 1e-21 s. With vntol raised to 10 uV the same copy named vddl, a node held by a source.

Lengthening the five reference stages to 1.7 um or more made the stop nearly certain: race and
race_hv stopped at tt, slow and fast between 0.48 and 1.08 us. In a copy of the typical race_hv run cut
at 0.8 us, only the length of the reference PMOS mattered:

==========================  ===================
reference stages            typical race_hv
==========================  ===================
PMOS and NMOS 1.5 um        runs to 0.8 us
PMOS and NMOS 1.6 um        runs to 0.8 us
PMOS and NMOS 1.7 um        stops at 477 ns
PMOS and NMOS 1.8 um        stops at 517 ns
PMOS and NMOS 1.9 or 2 um   stops at 508 or 482 ns
PMOS 1.8 um, NMOS 1.5 um    stops at 500 ns
PMOS 1.5 um, NMOS 1.8 um    runs to 0.8 us
all 1.8 um, lv swigate = 0  runs to 0.8 us
==========================  ===================

Switching off GIDL, impact ionisation or the junctions in a copy of the lv models left the stop in
place, while switching off the gate current model (swigate) removed it. The cause is the gate
current model of the thin-oxide PMOS at 1.7 um and longer. A chain with 1.5 um PMOS and 2.2 um
NMOS then stopped the slow race_hv run at 775 ns, and a copy with the NMOS back at 1.5 um ran to
0.9 us, while switching off swigate did not help there. Thin-oxide devices longer than 1.6 um are
therefore avoided in the loop. A reference chain that takes its longer delay from seven stages of
1.5 um instead of five is designed for V_end at ss, -40 C and 1.32 V and is not in the core yet. Each device alone, held at the voltages of the last accepted point or
extrapolated up to ten steps ahead, gave finite currents, conductances and charges, so the NaN
arises inside Newton's iterations and not at a bias that the circuit settles to.

A second stop remained with 1.5 um stages: the slow race at 1.257 us and the slow discharge at
0.639 us, and copies of the discharge with a 0.7 or 1 ns print step at 0.852 and 0.868 us. It is
a divergence of Newton's iterations in the done gate of tav_mutex, not a model that fails at a
voltage the circuit reaches.

A copy of the slow race loaded the kit's PSP library through a small OSDI wrapper that passes
every evaluation on to psp103.osdi and reports any current, charge or conductance that is not
finite, with the device's terminal voltages. The first NaN came from XM24 of tav_siggen
(sg13_lv_nmos, keeper of the CONV latch) at 1.25687 us, with its drain at -4.4e10 V. No device
returned NaN while its terminals were inside the rails. Within that time point the iterates had
gone from the rails to 2.3 V, 108 V and 1e10 V before the first NaN.

The divergence starts at n6, the node between XM30 (gate rreq, on VDDA) and XM31 (gate sreq, on
doneb). At ss, 1.08 V and -40 C the thick-oxide input stage lifts rb slowly, so rreq spends about
a nanosecond between 0.3 and 0.5 V after REF falls. ngspice accepted a point in that state and
tried a 0.28 ns step. The first iteration put rreq at -0.30 V and n6 at 2.35 V, 1.3 V above
VDDA, which turned XM31 on although sreq was high, and doneb, held only by its keeper, followed
n6 past the rail. In each of the four stopped runs above, n6 passes VDDA and doneb rises to between
0.7 and 4.5 V within four iterations. The kit's PSP model, loaded through OSDI, has
no limit on the voltage step between iterations, unlike ngspice's built-in MOS models, and a
retry starts from the last iterate, so one NaN makes every smaller step fail as well.

The wrapper also shows a self-conductance of up to 1e33 S on the induced gate noise node (NOI) of
PSP devices that are off at -40 C. No current flows in that node outside a noise analysis, so it
stays at 0 V and took no part in these stops.

The cure follows one rule in the PMOS stacks of tav_mutex that take the slow edges of the
thick-oxide stages. The late input drives the device next to the output, and the device on VDDA
takes the static or earlier input. The stack node is then either tied to VDDA already when the
slow edge turns the stack on, or it only shares charge with the output, so no iteration charges
it from the rail past it. In the done gate, XM30 and XM31 exchange their gates, so that sreq
drives the device on VDDA and rreq the one on doneb. Copies of the slow decks with only that
exchange, made in the extracted netlist, gave:

=============================  =====================  =====================
slow run                       rreq on VDDA           sreq on VDDA
=============================  =====================  =====================
race, 0.5 ns print step        stops at 1.257 us      finishes
race, 0.4 or 0.7 ns            finishes               finishes
discharge, 0.5 ns              stops at 0.639 us      finishes
discharge, 0.7 ns              stops at 0.852 us      finishes
discharge, 1 ns                stops at 0.868 us      finishes
=============================  =====================  =====================

With the exchange in the schematic and the layout redrawn, the slow discharge stopped at 38 ns
instead, before the conversion, while VDDA was still rising through 1.0 V. The master of the WIN
latch is closed during power-up and hung near its metastable point (mst 0.38 V, mstb 0.62 V), the
slave followed it through a transmission gate that barely conducts at that rail, and one
iteration took slv to 55 V. An sg13_lv_nmos of 1 by 1 um with its gate on mst and its other
terminals on VSS (XM60) keeps mst low while VDDA ramps, so the latch powers up in its idle state
(WIN low).

A copy of the slow discharge with the exchange, XM60 and a 0.7 ns print step then stopped at
1.86 us in the sensed request gate, where sb falls slowly onto XM7 on VDDA while convb holds XM8
on. The first iterations took the stack node n1 to 2.07 V and sreq to 3.4 V. XM7 and XM8 therefore
exchange sb and convb by the same rule, and XM11 and XM12 exchange rb and the tied input, so that
the two requests stay matched. With all three changes in tav_mutex, drawn and extracted (LVS
matched), `signoff sim signoff/tavsense.toml` gave:

=========  ======  =================  ========  ========  ========  ===========
bench      corner  v_end_v            lsb_3v3   k_fit     k_spread  CPU-seconds
=========  ======  =================  ========  ========  ========  ===========
race       slow    1.4904 V (raw 26)                                160
discharge  slow                       24.50 mV  0.007344  0.0169    318
race       tt      1.4234 V (raw 30)                                152
discharge  tt                         26.23 mV  0.007916  0.0123    309
race       fast    1.3122 V (raw 37)                                164
=========  ======  =================  ========  ========  ========  ===========

The figures without the changes at tt are 1.4234 V, 26.23 mV and k_fit 0.007917. The slow V_end
equals that of the trace of the stopped run (1.4904 V). With XM60 and the request gates, WIN
changes closer to TICK, and its setup fell from 0.25 to 0.15 ns in the slow race and from 0.40 to
0.34 ns at tt. Copies of the slow discharge with all three changes and a 0.7 or 1 ns print step,
and of the slow race with 0.7 ns, also finished with the same codes (108 and 26). These runs were
made on copies of the tree before Cs gained its thick-oxide part and before the compact drawing
of tav_mutex.

All three changes are now in the cell. The compact drawing joined rb and sb to their gates with
Metal1 bars along the gate pads, and with the late input on the device at the output that bar
would have crossed the request's own contact, so no channel routed. rb and sb now reach their
gates through the channel, with the lower request strips reordered so that each gate stands under
the PMOS gate of the same net and a poly bridge joins them. The extra wiring on rb raised
mutex_done at slow to 1.08 ns, and the thick-oxide pull-downs XM2 and XM4, twice as wide, bring it
to 0.82 ns (0.49 ns at tt and 0.34 ns at fast). On this tree, drawn and extracted,
``signoff sim signoff/tavsense.toml race`` finished at every corner (V_end 1.4323 V at tt,
1.5077 V at slow and 1.3134 V at fast). The slow discharge stopped later than before, at 1.789 us
instead of 0.544 us, in the middle of its conversion, so its device is still to be found and
lsb_3v3 at slow stays listed in signoff/pending.

Calibrated error at fast with the drawn chains
----------------------------------------------

The CI run of the tree with tav_chains drawn (2797 s wall, 311 CPU-minutes on 8 cores) read
3.3 V as 3.1986 V at fast, 101.4 mV low against the 100 mV of err_all, while tt read within
20 mV. With tav_chains extracted and its MIM load cut to 19.8 fF, k at fast was 9.2 percent above
k_typ (0.00865 against 0.00792), against 9.8 percent in the first cut. About 77 mV of the error at
3.3 V came from that ratio and the rest from the rounding of one code.

The cause is the make-up of the two charges whose ratio is k. Cs was all MIM, while only about
40 percent of the step charge is the chains' MIM load and the rest is thick-oxide gate, junction
and extracted wiring. At bcs the MIM loses 10 percent while the oxide gains about 4 percent (toxo
0.96 at ff), so k rose by the non-MIM share of that difference. A larger MIM load would dilute
the rest only at the cost of energy, which was already 93 pJ of the 100 pJ allowed.

Cs is now 3.4 pF of MIM beside 2.8 pF of inverted hv NMOS gate (four 40/4 um devices), so it
has about the same mixture as the step charge and keeps its total at tt. In
``signoff sim signoff/tavsense.toml discharge`` with the extracted core, k_fit went from
0.00792 to 0.00787 at tt and from 0.00865 to 0.00805 at fast (2.3 percent above k_typ), k_spread
from 1.24 to 0.23 percent at tt and 0.43 percent at fast, and lsb_3v3 at fast from 28.6 to
26.5 mV. The NMOS gate capacitance rises 3.7 percent between 1.4 and 3.3 V at tt, and the k
figures above include it.

The 30 point samples of that CI run also read no value in 24 cases, because the extracted loop
steps at about 13 ns and the bench's conversion windows were sized for 11 ns.

Point windows for the extracted loop
------------------------------------

The point bench's conversion windows were sized for a loop at 11 ns a step. The extracted loop
steps at 13.0 ns at typical, and up to 13.6 ns over the last steps before the loss, so the
nominal run fitted its 2.5 V code of 71 into the first window with no tick to spare, and WIN
was still high at all 94 ticks of the second window. The nominal codes are 71 at 2.5 V and 94
at 3.0 V. Each window now holds the first tick (7 ns after RUN), 20 percent more steps than its
code at the mean step of 13.05 ns, and two steps more, which gives 1160 and 1510 ns.

A fixed window costs its full length in every sample, so the bench ends each conversion at its
loss instead. ngspice stops at the first tick that WIN loses (``stop when``), the control script
alters the PWL sources of RUN, CONV, SELECT and SAMP_STORE so that RUN falls 2 ns later and the
store phase follows with the deck's own steps, and the transient ends 2 ns after the store
conversion's loss. A copy with fixed windows read the same nominal codes. A sample whose loss
falls outside its window keeps the deck's timing, and tavcodes then reports the conversion
without a losing tick. The calibration sample is 100 ns, because VS settles to 0.02 mV of VCAL
in that time. The store sample keeps 150 ns, because VS is still 0.7 mV short of VSTORE at its
end.

The runs below are ``signoff sim signoff/tavsense.toml point --corner tt``, with three to eight
runs sharing the machine's 8 cores, on the tree before part of Cs became thick-oxide gate.
Samples 20001 and 20002 are those of ``--seed 2``, and 30001 and 30002 those of ``--seed 3``.

==================================  =========  ===========  =====  =====  ==========
deck                                simulated  CPU seconds  n_cal  n_3v0  err_3v0_mv
==================================  =========  ===========  =====  =====  ==========
11 ns windows, nominal              2.68 us    321          71     none   none
fixed 1160 and 1530 ns, nominal     3.15 us    400          71     94     +1.5
stopped at each loss, nominal       2.63 us    328          71     94     +1.5
stopped at each loss, sample 1      2.64 us    342          71     94     +1.5
stopped at each loss, sample 2      2.70 us    352          74     97     +1.5
stopped at each loss, sample 20001  2.57 us    335          69     92     +1.5
stopped at each loss, sample 20002  2.68 us    352          73     95     -22.2
stopped at each loss, sample 30001  2.69 us    351          73     96     +1.5
stopped at each loss, sample 30002  2.64 us    346          72     95     +1.5
==================================  =========  ===========  =====  =====  ==========

The conversions take about 15 time points a nanosecond and the sample phases about 4, so the
CPU time follows the number of steps converted. Only 2 percent of the time points sit at the
0.5 ns print step, so a larger print step would save little, and it stays. A copy with an 80 ns
calibration sample and 10 ns from each sample to CONV and from CONV to RUN was 60 ns shorter
and saved under 1 percent of the time points. Its mismatch samples read the same codes, but its
nominal read 95 at 3.0 V, because tick 94 came at VS = 1.43098 V, which won, where the kept
deck's lost at 1.43096 V. That copy is not used.

At 170 CPU-seconds a microsecond, as in CI, one sample costs about 7.5 CPU-minutes, and the 30
samples of err_3v0_mismatch about 225. The two conversions alone are 2.2 us of that.

Mismatch samples that stop while VDDA ramps
-------------------------------------------

After the mutex cure, 2 of the 30 point samples of the CI run of commit 8b6891f still stop with
"timestep too small": sample 15 at 18.5 ns and sample 24 at 0.43 us. At the last point before
the stop of sample 15, VDDA is at 0.68 V and still rising after EN, and nearly every node of
tav_siggen and tav_mutex sits between 0.2 and 0.5 V, so the thin-oxide logic is in no defined
state. The tree before the cure stopped 10 of its 30 samples at times from 18 ns to 2.1 us. On
that tree, a footer that held the floating FOOT node of tav_maxsel's comparison latch at VSS (FOOT
sat at -0.27 V at such a stop) let three of five stopped samples finish, but the other two stopped
later instead. The footer is not the cause, so it was not kept. The power-up
stop needs the loop's logic held in a defined state while VDDA ramps, or a faster VDDA edge.
Once tav_pgate held the loop until VDDA was up (see "Loop rail on between readings"), all 30
samples finished in the CI run of commit a828e14.

Conversion read past the end of the trace
-----------------------------------------

The typical discharge run of the cured mutex gave no value: "truncated, the trace ends at
2.6000 us before win is read at 2.6001 us". The bench keeps RUN high, so the loop ticks on after
its loss, and its last tick fell 0.07 ns before the end of the transient. tavcodes read WIN after
every tick of the conversion, past the loss. It now reads WIN up to the first loss only. The case
discharge_ticks_on in tests/cases checks this, and the run then read k_fit 0.0079246 and
lsb_3v3 26.15 mV.

Misses at the crossing corners
------------------------------

``make crossings`` (doc/crossings.rst) found V_end at 1.641 V at ss, -40 C and VDD12 = 1.32 V,
above the 1.6 V limit. The higher rail speeds up the reference chain, while the sensed chain runs
from VS. The seven-stage reference chain designed for this crossing is not in the tree, because
its longer conversions raise the energy, which is 98.0 pJ of the 100 pJ allowed. The start-up
run at ff, -40 C and 1.32 V stopped with "timestep too small" at 8.94 us, and its device is not
found. The thick-oxide reference stage cured the first (see "Reference chain on the 1.2 V rail
alone"), and the start-up run at ff, -40 C and 1.32 V finishes with the level-armed hold-off of
tav_lshift.


Reference chain on the 1.2 V rail alone
---------------------------------------

The five thin-oxide inverters of the first reference chain ran from VDDA only, so their delay
followed VDD12 and the lv corner while the sensed chain follows VS and the hv corner. V_end rose
0.42 to 0.55 V per volt of VDD12 and reached 1.641 V at ss, -40 C and 1.32 V. A longer chain of
the same kind lowers V_end everywhere, which costs steps and energy at every input. The cure puts
one thick-oxide inverter with a narrow PMOS into a 2.5 um MIM in the middle of the chain, so
the reference slows with the hv corner and the cold as the sensed chain does. The race bench on
the extracted core gave 1.3927 V at ss, -40 C and 1.32 V in the CI run of commit a828e14. The
thick-oxide stage does not make V_end follow VDD12 less, as it was meant to: dV_end/dVDD12 is
0.78 V/V at tt and 0.94 V/V at slow in that run. V_end is lower at every corner instead, so the
crossing is met and the recalibration rule must allow for the larger drift.

Thin-oxide PMOS after the slow MIM node
---------------------------------------

The first reference chains with a MIM load fed the slow node into a thin-oxide inverter. At slow
its PMOS had its drain pushed above VDDA as the slow edge crossed, and the race stopped with
"timestep too small". A chain with two MIM nodes stopped the same way. The stage after the MIM
node now has a thick-oxide PMOS and a thin-oxide NMOS.

Reference edge missing in the chains' block bench at slow
---------------------------------------------------------

With the MIM in the reference chain, the reference edge takes up to 12 ns at slow, longer than
the 5 ns half step of the block bench, so t_ref was not measured. The bench now steps every
30 ns.

Race stops and a race that ran out of time
------------------------------------------

With the MIM reference chain the slow race stopped with "timestep too small" at 0.886 us, in the
middle of the conversion (VS 1.569 V), and the typical one at 1.145 us, after its loss, with VS
near 1.2 V. A copy of the typical deck with gmin 1e-10 and rshunt 1e10 still stopped, and one with
a 0.2 ns maximum step finished. The race bench now limits the step to 0.2 ns. The slow race then
ran to its end at 1.6 us with the sensed chain still winning at VS = 1.24 V, because the step
period at slow is now 23.6 ns. The bench runs for 2.4 us. Once tav_pgate held the loop at each
RUN rise, the typical discharge run stopped the same way after its loss (2.244 us), and the
discharge deck takes the same 0.2 ns limit. Its 2.6 us then ended before the slow 3.3 V
conversion did, so it runs for 3.8 us.

Switch hold-off armed only by a fast VMAX edge
----------------------------------------------

The hold-off latch of tav_lshift was set only by the current of a 24 fF MIM as VMAX rose. On a
harvester's cold start, with VDD12 absent and the storage node rising at 1 V/ms or slower, that
current is below the leakage of the device that clears the latch at 85 C, so the latch stayed
clear and each shifter's core settled by leakage and mismatch. In the holdoff bench at fast with
30 mismatch samples, on the tree before the cure, sample 27 settled with a switch on and drew
571 nA. The hold-off is now set
by a leakage-bounded detector on VMAX whenever VDD12 is absent: an off PMOS leaks into a 55 fF
reservoir, and a PMOS whose gate is VDD12 passes it to HOLD.

Holdoff bench stopped on the floating comparison latch
------------------------------------------------------

While the shifters hold, the comparison latch of tav_maxsel and its gating stacks float, and the
latch flips after the storage node passes VCAL. With 0.1 ms steps the nominal holdoff run stopped
there with "timestep too small", and with 20 us steps samples 27 and 29 of 30 at fast stopped at
0.1806 s. With 5 us steps all 30 samples finished with both switches off (``signoff sim
signoff/tavsense.toml holdoff --corner fast --samples 30`` on commit 4d4ec9b, 37 CPU-minutes).

Clock state latch in tav_siggen
-------------------------------

A leaner tav_siggen kept the clock state in an SR latch. While VDDA ramped the latch came up in
no defined state and the loop hung at power-up. CLK is now the NAND of RUN and the complement of
DONE, which holds no state.

Numerical stops in the leaner tav_mutex
---------------------------------------

Cutting the devices of tav_mutex for energy met several stops with "timestep too small". The
inner node n6 of the done gate's PMOS stack was pushed past VDDA when the late input drove the
device at the rail, and the two-stage DONE gate diverged from one iterate to the next. The stack
now has its late input (rreq at slow) on the device at doneb, and DONE is driven in one stage
after doneb. With the arbiter devices narrowed to 0.8 and 1 um, the stack node n4 floated and the
slow and hot races stopped, so the arbiter keeps 1.5 um devices.

Metal1 area in the redrawn tav_mutex
------------------------------------

In the first redraw of the narrower tav_mutex, the Metal1 pad of a single-contact diffusion was
below the minimum area, and DRC failed. The pad now runs on into the row.

Loop rail on between readings
-----------------------------

tav_pgate kept VDDA on while EN was high, so an enabled converter leaked through the whole loop
between readings (122.6 nA at fast, 85 C, against 30 nA). The header now opens only while EN and
RUN are both high. The loop's own RUN and TICK come through tav_pgate and are held until a
delayed copy of RUN is up, because as VDDA ramps the reference edge follows it, DONE comes up
high and a runt TICK follows. The delay is 30, 63 and 18 ns at tt, slow and fast from settled
rails (scratch copies of the race deck on commit 4f56785, extracted core). At slow, when EN and RUN rise 2 ns after VDD12, TICK sits at 0.27 to 0.38 V until the
delayed copy is up, below the logic threshold, and CLKS reaches 0.46 V while VDDA is at 0.75 V
without moving the sensed chain's output. Neither is cured.

Start-up stop at ss, -40 C and 1.32 V
-------------------------------------

With the level-armed hold-off, the start-up run at the crossing ss_cold_high stops with
"timestep too small" at 44.07 us in its eighth ramp case (storage node to 3 V, both sources from
1 us), twice at the same point. The device behind the stop is not found, and the stop is listed
in signoff/pending.

Whole-circuit runs at ngspice's XSPICE tolerance
------------------------------------------------

Failing case: a whole-circuit step costs about twice a core step. A copy of the point deck with one
dangling adc_bridge took 9353 accepted time points over 400 ns at tt against 4377 without, the
same count as the core deck at trtol 1. Cause: ngspice sets trtol to 1 in any circuit that holds an
XSPICE instance, unless the variable xtrtol says otherwise. Tried: `set xtrtol=7` in the
whole-circuit decks made the typical whole circuit 1.8 times faster over 400 ns (113 against
202 CPU-s), but the wake deck stopped with a time step too small at 1.56 us at tt and 2.27 us at
slow, and with a 0.2 ns step limit as well at 6.23 us at slow, and the slow sweep at 12.0 us.
With xtrtol 7 and `.option gmin=1e-10 rshunt=1e10` the slow sweep stopped at 2.81 us, and with a
0.2 ns step limit as well at 18.85 us; the typical and fast sweeps ran to their end, but the fast one
read the 3.3 and 1.6 V inputs one code lower and both energies came out about 1 pJ higher. Fix:
the sweep and wake decks set xtrtol to 4. The sweeps then gave the raw codes and calibrated errors
of trtol 1 at every corner, with energies within 0.5 pJ (89.6 pJ at tt), and took 2081 against
3370 CPU-s at slow. The slow wake took 883 against 1336 CPU-s; its first code came one step higher
(3.329 V for 3.303 V) on a 3.3 V input that lies between two codes, with the same wake and
conversion times to 10 ns. Runs: copies of the CI decks of commit 6775f36 by hand, and `signoff
sim` of the wake and sweep decks; the later trials were hand copies of the decks that `signoff
sim` wrote on commit 097f441, against its slow sweep and wake at trtol 1 and the typical and fast
sweeps of the CI run of commit 21ff986, all with tav_chains, tav_mutex and tav_lshift extracted
and the other blocks from their schematics.

WIN setup read on ticks after the loss
--------------------------------------

Failing case: the race bench ran on for 2.4 us with CONV held high, and tavcodes timed WIN on
every tick of that window, so the smallest setup could come from a tick after the loss, which
tav_ctrl never reads: 3.05 ns at tt and 3.53 ns at slow in the CI run of commit 6775f36. Cause:
the figure followed the deck's length, not the controller. Fix: tavcodes times WIN on the ticks
up to the loss, and the deck stops 2 ns after it; the old traces then read 3.11 and 3.58 ns, as
the stopped `signoff sim` runs of commit 817f3b1 do.

Slow sweep past its time-out
----------------------------

Failing case: in a clean-clone CI run of commit 3d7c690 on 8 cores at 2.0 GHz, signoff stopped
the slow sweep at its 120-minute time-out, past 19.7 of its 25.6 us, so err_all, err_1v8, err_3v0
and code_1v6 had no slow value and tavsense ended in SIGNOFF FAIL. The clean-clone run of commit
6775f36 on the same kind of machine had finished that run in 119 minutes. Cause: the sweep
simulates about 740 loop steps at slow, and a whole-circuit step costs about 10 CPU-s there. Fix:
the sweep's time-out is 180 minutes, and the sweep deck runs at trtol 4 (the note on ngspice's
XSPICE tolerance above). The slow sweep then took 30 minutes on 8 cores of an AMD EPYC in the
clean-clone CI run of commit 5b31152; it was not rerun on the 2.0 GHz machine. The CI time as a
whole is still open (ci_time in signoff/pending).
