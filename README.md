# tavsense

tavsense is a storage-voltage monitor IP for an energy-harvesting power-management chip on IHP
SG13G2. A 6.2 pF capacitor Cs (MIM beside thick-oxide gate) is sampled from the storage node (1.6
to 3.3 V) and then powers an sg13_hv inverter chain. Each step, one edge enters that chain and an sg13_lv reference chain on the
1.2 V rail, a MUTEX decides which arrives first, and the sensed chain's switching drains a fixed
fraction k of Cs's charge. The number of steps that the sensed chain wins is the raw code, which
is logarithmic in the input:

    n = ceil( ln(V_in / V_end) / -ln(1 - k) )

At enable the converter reads a 2.5 V calibration input and subtracts that code from every later
reading, so the calibrated code c = n - n_cal reads back through V = 2.5 V (1 - k_typ)^(-c).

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
   +-----------+  VDDA      +------------+  CLK, CLKS                |
   | tav_pgate |----------->| tav_siggen |<--------- DONE -----------+
   +-----------+            +------------+--- TICK, WIN ---> tav_ctrl (SystemVerilog)
     VDD12, EN                   ^ RUN, CONV <--------------- tav_ctrl ---> CODE, RAW, VALID, UNDER,
                                                              START, RECAL    OVF, CALERR, SELECT
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads), made by one CI
run of the committed sources (`bash .ci/run` in a clean clone with an empty HOME, 2808 s of wall
time on 8 cores, ending in SIGNOFF OPEN). Nothing is extracted yet, and no figure comes from a
model. The whole-circuit benches (sweep, wake) run the analog top on transistors with tav_ctrl in
Icarus through d_cosim. A dash means that the corner is not judged for that bench, and "stops"
means that ngspice stopped with "timestep too small" on node vcal.

| figure | tt | slow | fast | limit | bench |
|---|---|---|---|---|---|
| largest calibrated error, 1.6 to 3.3 V | 49.7 mV | 74.6 mV | 99.5 mV | 60 mV at tt, 100 mV | sweep |
| calibrated error at 1.8 V | -20.0 mV | -47.3 mV | +50.1 mV | within 100 mV | sweep |
| calibrated error at 3.0 V | -14.3 mV | +8.9 mV | -60.0 mV | within 100 mV | sweep |
| raw codes at 3.3 / 2.5 / 1.6 V | 110 / 76 / 16 | 114 / 79 / 15 | 107 / 75 / 21 | 1.6 V at least 1 | sweep |
| UNDER at 1.0 and 0 V | 1 and 1 | 1 and 1 | 1 and 1 | | sweep |
| energy of a 3.3 V reading | 83.6 pJ | 75.0 pJ | 97.7 pJ | 100 pJ at tt | sweep |
| enable to first code at 3.3 V (START at 4 us) | - | 6.48 us | - | 12 us at slow | wake |
| conversion of 3.3 V, sample start to VALID | - | 2.44 us | - | 6 us at slow | wake |
| calibrated error at 3.0 V, 30 mismatch samples | 19 samples -14.3 or -37.2 mV, 11 stop on node vstore | - | - | within 60 mV | point |
| idle current | - | - | 8.25 nA | 30 nA at fast | idle |
| V_end (VS at the first loss) | 1.428 V | stops | 1.362 V | 1.6 V | race |
| LSB at 3.3 V | 28.2 mV | stops | 30.1 mV | 30 mV | discharge |
| k at 1.6 / 2.0 / 2.5 / 3.0 / 3.3 V (x 1e-3) | 7.21 / 7.47 / 7.81 / 8.25 / 8.54 | stops | 7.96 / 8.23 / 8.55 / 8.90 / 9.12 | | discharge |
| k_fit over 1.6 to 3.3 V | 0.00769 (k_typ) | stops | 0.00844 | | discharge |
| level shifter toggles on a 1.6 V rail | - | 1 | - | 1 at slow | lshift |
| back-feed, largest | 0.010 nA | 0.0047 nA | 2.2 nA | 10 nA | backfeed |
| VMAX short after ramps | 0.001 mV | 158 mV | 0.007 mV | 100 mV | startup |
| switches off through the ramps | 0 | 0 | 0 | 1 | startup |
| VMAX sag after 20 readings at 2.5 V | 206 mV | 424 mV | 104 mV | 50 mV (own row) | startup |

CPU time at typical, from `signoff sim signoff/tavsense.toml BENCH --corner tt` on this machine
with the other cores mostly idle: sweep about 55 minutes (25.5 us simulated), wake about 19
minutes, point about 4 minutes a sample, discharge 4 minutes, race 2 minutes, startup 33 s,
idle 12 s, backfeed 5 s and lshift 3 s.

The calibrated error is largest at 3.3 V, where the rise of k with VS (18 percent from 1.6 to
3.3 V at tt) reads through the single ratio k_typ, and at fast, where k lies 3 to 18 percent
above k_typ. The slow race and discharge runs and 11 of the mismatch samples stop numerically
(doc/failures.rst). Every open row is listed in signoff/pending with its reason.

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
