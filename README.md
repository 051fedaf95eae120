# tavsense

tavsense is a storage-voltage monitor IP for an energy-harvesting power-management chip on IHP
SG13G2. A 6.2 pF capacitor Cs (MIM beside thick-oxide gate) is sampled from the storage node (1.6
to 3.3 V) and then powers an sg13_hv inverter chain. Each step, one edge enters that chain and a
reference chain on the 1.2 V rail (thin oxide, with one thick-oxide stage into a MIM so that it
follows the hv corner), a MUTEX decides which arrives first, and the sensed chain's switching
drains a fixed fraction k of Cs's charge. The number of steps that the sensed chain wins is the
raw code, which is logarithmic in the input:

    n = ceil( ln(V_in / V_end) / -ln(1 - k) )

At enable the converter reads a 2.5 V calibration input and subtracts that code from every later
reading, so the calibrated code c = n - n_cal reads back through V = 2.5 V (1 - k_typ)^(-c).
The 1.2 V rail of the loop (VDDA) is switched on by tav_pgate only while EN is high and a
reading is under way, so an enabled converter leaks no more between readings than a disabled one.

```
 VSTORE --1k-->+-----------+  VMAX   +-----------+
               | tav_maxsel|-------->| tav_lshift| x2 (store, cal)
 VCAL 2.5 V -->+-----------+         +-----------+
      |               |                    | gate drive on VMAX
      +-------------->+-------------+<-----+
                      | tav_sampler |  two hv transmission gates, Cs
                      +-------------+
                             | VS
                      +-- tav_chains ---+  sense edge 0..VS   +------------+
           CLKS ----->| sensed chain    |-------------------->| tav_mutex  |-- WIN
                      |                 |                     |            |-- DONE
           CLK ------>| reference chain |-------------------->|            |
                      +-----------------+  ref edge 0..VDDA   +------------+
   +-----------+ VDDA, RUN  +------------+  CLK, CLKS                |
   | tav_pgate |----------->| tav_siggen |<--------- DONE -----------+
   |           |<-- TICK ---|            |<--------- CONV ----------+
   +-----------+            +------------+                          |
     ^ VDD12, EN, RUN  | TICK                    WIN                |
     |                 v                          v                 |
     +-------------------------- tav_ctrl (SystemVerilog) ----------+
                                  ^ START, RECAL  | CODE, RAW, VALID, UNDER, OVF, CALERR, SELECT
```

## Results

Every figure below comes from one CI run of commit 8b6891f (`bash .ci/run` in a clean clone with
an empty HOME: 2623 s of wall time and 317 CPU-minutes on 8 cores, ending in SIGNOFF OPEN for
tavsense and SIGNOFF PASS for tav_chains, tav_mutex and tav_lshift), unless its line names another
run. Every bench simulates tav_chains, tav_mutex and tav_lshift extracted from their layouts and
the other blocks from their schematics, with tav_ctrl in Icarus through d_cosim in the
whole-circuit benches. No figure comes from a model. A dash means that the corner is not judged
for that bench, and "stops" means that ngspice stopped with "timestep too small"
(doc/failures.rst).

| figure | tt | slow | fast | limit | bench |
|---|---|---|---|---|---|
| largest calibrated error, 1.6 to 3.3 V | 11.5 mV | 24.3 mV | 49.4 mV | 60 mV at tt, 100 mV | sweep |
| calibrated error at 1.8 V | -10.2 mV | -24.3 mV | +4.1 mV | within 100 mV | sweep |
| calibrated error at 3.0 V | +2.0 mV | +2.0 mV | -21.8 mV | within 100 mV | sweep |
| raw codes at 3.3 / 2.5 / 1.6 V | 106 / 71 / 14 | 101 / 66 / 8 | 113 / 80 / 24 | 1.6 V at least 1 | sweep |
| UNDER at 1.0 and 0 V | 1 and 1 | 1 and 1 | 1 and 1 | | sweep |
| energy of a 3.3 V reading | 98.0 pJ | 82.7 pJ | 122.2 pJ | 100 pJ at tt | sweep |
| enable to first code at 3.3 V | - | 6.25 us | - | 12 us at slow | wake |
| conversion of 3.3 V, sample start to VALID | - | 2.20 us | - | 6 us at slow | wake |
| calibrated error at 3.0 V, 30 mismatch samples | 27 at +2.0 mV, 1 at -21.8 mV, 2 stop | - | - | within 60 mV | point |
| idle current | - | - | 11.5 nA | 30 nA at fast | idle |
| V_end (VS at the first loss) | 1.4323 V | 1.5077 V | 1.3134 V | 1.6 V | race |
| WIN setup to TICK | 0.41 ns | 0.26 ns | 0.46 ns | | race |
| LSB at 3.3 V | 26.15 mV | stops | 26.73 mV | 30 mV | discharge |
| k at 1.6 / 2.0 / 2.5 / 3.0 / 3.3 V (x 1e-3) | 7.913 / 7.933 / 7.918 / 7.920 / 7.926 | stops | 8.117 / 8.125 / 8.108 / 8.101 / 8.100 | | discharge |
| k_spread (largest over smallest k, less one) | 0.25 % | stops | 0.31 % | 2.5 % at tt, 4.5 % | discharge |
| k_fit over 1.6 to 3.3 V | 0.0079246 (k_typ) | stops | 0.0081139 | | discharge |
| level shifter toggles on a 1.6 V rail | - | 1 | - | 1 at slow | lshift |
| back-feed, largest | 1.10 nA | 1.44 nA | 5.86 nA | 10 nA | backfeed |
| VMAX short after ramps | 0 mV | 60 mV | 0.005 mV | 100 mV | startup |
| largest switch current through the ramps, VDD12 absent at first | 0.53 nA | 0.016 nA | 8.5 nA | 10 nA | startup |
| VMAX sag after 20 readings at 2.5 V | 38.8 mV | 36.3 mV | 43.5 mV | 50 mV (own row) | startup |
| mutex done delay | 0.49 ns | 0.82 ns | 0.34 ns | 1 ns (tav_mutex) | blk_mutex |

| drawn block | area |
|---|---|
| tav_chains | 397 um2 |
| tav_mutex | 370 um2 |
| tav_lshift | 813 um2 (each of three) |

Two of the 30 mismatch samples stop numerically (at 18 ns while VDDA ramps, and at 0.43 us), so
err_3v0_mismatch stays open. The slow discharge stops at 1.789 us, so lsb_3v3 and k are not
measured there. Energy at tt is 2 pJ inside its limit.

V_end moves with the 1.2 V rail and with temperature. `make crossings` (doc/crossings.rst) gave
1.641 V at ss, -40 C and VDD12 = 1.32 V, above the 1.6 V limit, and 1.205 V at ff, 85 C and
1.08 V. On the schematic of a seven-stage reference chain (not in this tree), dV_end/dVDD12 was
0.42 V/V at tt and 0.45 V/V at slow, and dV_end/dT -0.78 mV/K at tt (27 to 85 C) and
-0.57 mV/K at slow; the fast and cold runs stopped. RECAL restores the error after such drift:
`make drift` gave err_recal_mv +55.7, +41.7 and -42.3 mV and err_stale_mv -257, -242 and
-300 mV at tt, slow and fast, on the schematic before the cells were drawn.

CPU time of one run with the other cores busy, from `signoff sim` on this machine: sweep about
53 minutes a corner (20.7 us simulated), point about 5.7 minutes a sample, discharge about
5 minutes, race about 3 minutes, blk_mutex and the other block benches under a minute. The CI
run above took 2623 s and 317 CPU-minutes, above the 30 minutes and 200 CPU-minutes aimed at.

## Limits of use

Keep VSTORE above 1.8 V (VCAL less 0.7 V) from START until VALID once it has been read above
VCAL. The selector holds the choice that it made at the sample for the whole reading, so if
VSTORE falls below about 1.8 V while VCAL is at 2.5 V before SELECT falls, about 130 uA flows
from VCAL into VSTORE for the rest of the reading and VMAX settles below VS. This case comes from the design review of the drawn core
(doc/design_review.rst, DR32) and was not simulated in this project. A storage node of a few
microfarads under a milliampere load moves by millivolts in a reading.

## Commands

You need ngspice 45 with its Icarus co-simulation (ivlng), Icarus Verilog, Python 3 with numpy and
pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
pending list.

Run the main job, a conversion sweep of the whole circuit at the typical corner, which prints each
input, its code and its calibrated error (about 55 CPU-minutes):

    make sim

Run the tests (CI runs this, then `signoff run` on each configuration):

    make test

`make crossings` and `make skew` run the short benches at the crossing corners and the race with
the thin-oxide and thick-oxide devices at opposite corners (doc/crossings.rst), outside CI.

`make smoke` runs the controller in ngspice through d_cosim with a scripted tick and WIN pattern,
`make rtl-check` runs its reset, RECAL and CALERR checks in Icarus, and `make tables` rebuilds the
gm/ID and delay tables in scripts/tables/.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, and tav_top.spice |
| rtl/ | tav_ctrl.sv |
| benches/ | ngspice decks, one a bench; tb/ holds the whole-circuit include, the d_cosim wrapper and the logic checks |
| scripts/ | tavcodes.py, the table generator and its tables |
| signoff/ | tavsense.toml, the locked limits and the pending list |
| tests/ | pytest tests and their cases |
| doc/ | design review and design failures |
