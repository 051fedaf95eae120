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
 VCAL --<=1k-->+-----------+         +-----------+
 2.5 V|               |                    | gate drive on VMAX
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

Every figure below comes from one CI run of commit 5b31152 (`bash .ci/run` in a clean clone with an
empty HOME: 2715 s of wall time and 350 CPU-minutes on 8 cores of an AMD EPYC, ending in SIGNOFF
OPEN for tavsense and SIGNOFF PASS for tav_chains, tav_mutex and tav_lshift), unless its line names
another run. That clone had no locked copy beside it, so signoff's lock item was not applicable
there; signoff/tavsense.limits.toml was compared byte by byte with the locked copy instead (cmp).
Every bench simulates tav_chains, tav_mutex and tav_lshift extracted from their layouts and the
other blocks from their schematics, with tav_ctrl in Icarus through d_cosim in the whole-circuit
benches. No figure comes from a model. A dash means that the corner is not judged for that bench.

| figure | tt | slow | fast | limit | bench |
|---|---|---|---|---|---|
| largest calibrated error, 1.6 to 3.3 V | 23.4 mV | 29.1 mV | 23.4 mV | 60 mV at tt, 100 mV | sweep |
| calibrated error at 1.8 V | -10.2 mV | -10.2 mV | +4.1 mV | within 100 mV | sweep |
| calibrated error at 3.0 V | +2.0 mV | +26.0 mV | -21.8 mV | within 100 mV | sweep |
| raw codes at 3.3 / 2.5 / 1.6 V | 118 / 84 / 27 | 134 / 99 / 41 | 113 / 79 / 24 | 1.6 V at least 1 | sweep |
| UNDER at 1.0 and 0 V | 1 and 1 | 1 and 1 | 1 and 1 | | sweep |
| energy of a 3.3 V reading | 89.6 pJ | 86.5 pJ | 101.7 pJ | 100 pJ at tt | sweep |
| enable to first code at 3.3 V, START with EN | - | 6.87 us | - | 12 us at slow | wake (a) |
| conversion of 3.3 V, sample start to VALID | - | 3.59 us | - | 6 us at slow | wake (a) |
| calibrated error at 3.0 V, 30 mismatch samples | 29 at +2.0 mV, 1 at -21.8 mV | - | - | within 60 mV | point |
| idle current, EN low | - | - | 6.06 nA | 30 nA at fast | idle |
| idle current, EN high between readings | - | - | 6.07 nA | 30 nA at fast (own row) | idle |
| V_end (VS at the first loss) | 1.2912 V | 1.1664 V | 1.3230 V | 1.6 V | race |
| V_end with VDD12 at 1.32 V | 1.3853 V | 1.3927 V | 1.3230 V | 1.45 V (own row) | race |
| WIN setup to TICK, ticks up to the loss | 3.11 ns | 3.58 ns | 2.70 ns | 1.5 ns (own row) | race |
| LSB at 3.3 V | 26.23 mV | 25.87 mV | 26.73 mV | 30 mV | discharge |
| k at 1.6 / 2.0 / 2.5 / 3.0 / 3.3 V (x 1e-3) | 7.865 / 7.924 / 7.927 / 7.938 / 7.950 | 7.741 / 7.771 / 7.768 / 7.806 / 7.839 | 8.047 / 8.096 / 8.095 / 8.096 / 8.101 | | discharge |
| k_spread (largest over smallest k, less one) | 1.08 % | 1.26 % | 0.68 % | | discharge |
| k_fit over 1.6 to 3.3 V | 0.0079247 (k_typ) | 0.0077749 | 0.0080940 | | discharge |
| level shifter toggles on a 1.6 V rail | - | 1 | - | 1 at slow | lshift |
| back-feed, largest | 1.72 nA | 1.38 nA | 5.82 nA | 10 nA | backfeed |
| VMAX short after ramps | 0.001 mV | 95.9 mV | 0.005 mV | 100 mV | startup |
| largest switch current through the ramps, VDD12 absent at first, 1 ms and 1 s ramps included | 0.48 nA | 0.008 nA | 8.37 nA | 10 nA | startup |
| both switches off through 100 ms ramps with VDD12 absent, 30 mismatch samples | - | - | 30 of 30 | every sample (own row) | holdoff |
| VMAX sag after 20 readings at 2.5 V | 39.5 mV | 36.8 mV | 44.3 mV | 50 mV (own row) | startup |
| mutex done delay | 0.50 ns | 0.85 ns | 0.34 ns | 1 ns (tav_mutex) | blk_mutex |
| mutex energy of one race | 144 fJ | 117 fJ | 182 fJ | 190 fJ (tav_mutex) | blk_mutex |

(a) The wake bench requests its reading with EN and starts the storage node's 20 ns step to
3.3 V 2 ns after the calibration sample ends, so the figure is the controller's own wake,
calibration and first reading. A `signoff sim` run of the wake bench at tt on the decks of commit
ffba9c1, with the drawn blocks extracted as in CI, gave 3.37 us and 1.75 us, with the first code
reading 3.2766 V.

With VDD12 at 1.32 V the race gave WIN setups of 2.66 and 2.44 ns at tt and slow in the same CI
run.

| drawn block | area |
|---|---|
| tav_chains | 389 um2 |
| tav_mutex | 315 um2 |
| tav_lshift | 922 um2 (each of three) |

The largest errors are one code: at slow the 3.3, 3.0 and 2.5 V inputs read
one code above their value (2.5 V reads code 1, +20 mV), and at tt and fast the 3.3 or 3.0 V
input reads one code below.

Of the 89.5 pJ of a 3.3 V reading at tt in the CI run of commit 21ff986, whose whole-circuit decks
ran at trtol 1, 40.2 pJ come from the storage node, which recharges Cs from V_end, and 49.3 pJ from
VDD12: 5.0 pJ from START to the end of the 16-tick store sample and 44.3 pJ over the 118 conversion
steps. In a probed copy of the typical discharge run of commit 27ebb36 on the extracted core
(`scripts/energy_split.py`, 118 steps), a step draws 0.160 pJ in tav_mutex, 0.104 pJ in tav_siggen
and 0.079 pJ in tav_chains from VDDA, and 0.370 pJ from VDD12 in all. In the sweep the readings
follow each other closely, so VDDA has barely decayed when a reading starts. A reading after a long
pause also recharges VDDA from 0 V, about 2.0 pJ more at tt (1.69 pC from VDD12 in a scratch copy
of the race deck on commit 4f56785, extracted core), or about 91.5 pJ in all.

V_end moves with the 1.2 V rail: dV_end/dVDD12 is 0.78 V/V at tt and 0.94 V/V at slow (the race
rows above), more than the 0.42 to 0.55 V/V of the earlier all-thin-oxide reference chain, whose
V_end was 1.43 V at tt and 1.64 V at ss, -40 C and 1.32 V. With the lv and hv devices at opposite
corners (`make skew`) V_end stays between 1.064 and 1.490 V, and at the six crossings between
1.156 and 1.393 V (doc/crossings.rst). RECAL restores the error after such drift: `make drift`
gave err_recal_mv +55.7, +41.7 and -42.3 mV and err_stale_mv -257, -242 and -300 mV at tt, slow
and fast, on the schematic before the cells were drawn.

The CI run above took 2715 s and 350 CPU-minutes, above the 30 minutes and 200 CPU-minutes aimed
at. A clean-clone CI run of commit e26ffcd, whose decks and scripts are those of 5b31152, printed
the same figures on the same kind of machine but took 3918 s and 506 CPU-minutes, each bench
about 1.4 times as long, so the time of a run moves with the machine's load as well as its kind.
`.ci/run` prints the machine's cores, its own CPU time and its wall time. The run folders of the
5b31152 run give the time of each run, one ngspice thread with the other cores busy, in minutes
by bench:

| bench | runs | minutes |
|---|---|---|
| point | 30 samples at tt | 184 |
| sweep | tt, slow, fast | 81 (26, 30 and 24) |
| holdoff | 30 samples at fast | 30 |
| startup | 3 corners | 17 |
| discharge | 3 corners | 13 |
| wake | slow | 11 |
| race | 3 corners, and 3 at VDD12 1.32 V | 10 |
| backfeed, idle, lshift | 5 | 2 |

On 8 cores at 2.0 GHz, clean-clone CI runs of commits 6775f36 and 3d7c690, whose sweep and wake
decks still ran at trtol 1, took 8435 and 8452 s and 1039 and 1013 CPU-minutes, over CI's 7200 s;
their slow sweep took about two hours, and signoff stopped it at its 120-minute time-out in the
run of 3d7c690. The sweep and wake decks now set trtol 4, which took 0.62 of the CPU time of
trtol 1 in the slow sweep with the same codes (doc/failures.rst), and the sweep's time-out is
180 minutes. The point samples and the sweeps are most of the time. In the run folders of commit
6775f36, 94 percent of the time points of a point sample fall inside its two conversions (84 and
107 steps at tt), and about 70 percent of those of a sweep inside its eight, so shortening the
sample phases cannot bring the mismatch and sweep rows near 200 CPU-minutes while those rows
stand.

## Limits of use

Drive VCAL from a source of at most 1 kOhm, as every bench of this project does. In the 16-tick
calibration sample Cs charges from VCAL, and so does VMAX while VSTORE is below VCAL. From a
higher source impedance they do not settle within the sample, so n_cal comes out low and every
calibrated code reads high.

Keep VSTORE above 1.8 V (VCAL less 0.7 V) from START until VALID once it has been read above
VCAL. The selector holds the choice that it made at the sample for the whole reading, so if
VSTORE falls below about 1.8 V while VCAL is at 2.5 V before SELECT falls, about 130 uA flows
from VCAL into VSTORE for the rest of the reading and VMAX settles below VS. This case comes from the design review of the drawn core
(doc/design_review.rst, DR32) and was not simulated in this project. A storage node of a few
microfarads under a milliampere load moves by millivolts in a reading.

## Commands

You need ngspice 45 with its Icarus co-simulation (ivlng), Icarus Verilog, Python 3 with venv and
pip, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. The make
targets install numpy, pytest and gdstk into build/venv and draw the layout themselves, so both
commands below work in a fresh clone (run on commit 21ff986 with an empty HOME: `make test` passed
69 tests and the logic checks, and `make sim` printed its seven readings in 48 minutes). Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
pending list.

Run the main job, a conversion sweep of the whole circuit at the typical corner, which prints each
input, its code and its calibrated error (one ngspice run, which took 26 minutes as the typical
sweep of the CI run above, and 95 and 100 minutes at trtol 1 on 8 cores at 2.0 GHz in the
clean-clone CI runs of 6775f36 and 3d7c690):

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
