# tavsense

tavsense is a storage-voltage monitor IP for an energy-harvesting power-management chip on IHP
SG13G2. A 6.2 pF MIM capacitor Cs is sampled from the storage node (1.6 to 3.3 V) and then powers an
sg13_hv inverter chain. Each step, one edge enters that chain and an sg13_lv reference chain on the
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

Every figure below is from the schematic (transistors with estimated wire loads) at the typical
corner, made by `signoff sim signoff/tavsense.toml BENCH --corner tt` unless the row says
otherwise. Nothing is extracted yet, and no figure comes from a model. The whole-circuit rows
(sweep, wake) run the analog top on transistors with tav_ctrl in Icarus through d_cosim.

| figure | value | limit | bench | CPU time at typical |
|---|---|---|---|---|
| largest calibrated error, 1.6 to 3.3 V (err_max_mv) | 49.7 mV at 3.3 V (74.6 slow, 99.5 fast) | at most 60 mV at tt, 100 mV at every corner | sweep (1), corners from CI (4) | 55 min |
| calibrated error at 1.6 / 1.8 / 3.0 V | -26.8 / -6.2 / -14.3 mV | within 100 mV at 1.8 and 3.0 V | sweep (1) | |
| raw codes at 3.3 / 2.5 / 1.6 V | 106 / 72 / 12 | 1.6 V at least 1 | sweep (1) | |
| UNDER at 1.0 and 0 V | 1 and 1, RAW 0 | | sweep (1) | |
| enable to first code at 3.3 V (START at 4 us) | 5.92 us | at most 12 us at slow | wake (1) | 19 min |
| conversion of 3.3 V, sample start to VALID | 1.92 us | at most 6 us at slow | wake (1) | |
| energy of a 3.3 V reading | 81.9 pJ | at most 100 pJ | sweep (1) | |
| calibrated error of the 3.3 V reading after the logic changes | -49.7 mV, RAW 110, n_cal 76 | | sweep, cut after the first reading (2) | 15 min |
| calibrated error at 3.0 V, core | -14.3 mV (n_cal 72, n_3v0 95) | within 60 mV | point | 4 min a sample |
| idle current, fast and 85 C | 8.25 nA (0.14 nA at tt) | at most 30 nA | idle | 12 s |
| V_end (VS at the first loss) | 1.428 V | at most 1.6 V | race | 2 min |
| raw code from 1.8 V, core | 32 | | race | |
| WIN setup to TICK, least | 0.67 ns | | race | |
| LSB at 3.3 V | 28.2 mV (30.1 mV fast) | at most 30 mV | discharge (3) | 7 min |
| k at 1.6 / 2.0 / 2.5 / 3.0 / 3.3 V | 7.21 / 7.47 / 7.81 / 8.25 / 8.54 x 1e-3 | | discharge (3) | |
| k_fit over 1.6 to 3.3 V (the datasheet's k_typ) | 0.00769 | | discharge (3) | |
| level shifter toggles at 1.6 V (slow) | 1 | 1 | lshift | 3 s |
| back-feed, largest | 0.0046 nA | at most 10 nA | backfeed | 5 s |
| VMAX short after ramps | 0.001 mV (158 mV slow) | at most 100 mV | startup | 33 s |
| switches off through the ramps | 0 | 1 | startup | |
| VMAX sag after 20 readings at 2.5 V | 206 mV | at most 50 mV | startup | |

(1) The full sweep and the wake run ran on the sources before the select phase, the clocked latch keepers and the
unbuffered bench outputs were added, with its step budget of 20 ns a tick, 25.5 us in all.
(2) The same deck on the committed sources, stopped after the first reading, run outside signoff on
the deck that `signoff sim` wrote. (4) The CI run on the committed sources (`bash .ci/run` in a clean clone with an empty HOME, 3140 s
of wall time on 8 cores) gave at tt err_max_mv 49.7, err_1v8_mv -20.0, err_3v0_mv -14.3, raw_1v6 16
and 83.6 pJ; at slow 74.6, -47.3, +8.9 mV and raw_1v6 15; at fast 99.5, +50.1, -60.0 mV and
raw_1v6 21. Its wake run at slow gave 6.48 us to the first code and 2.44 us for the conversion, and
19 of the 30 mismatch samples of the point bench gave -14.3 or -37.2 mV while 11 stopped with
"timestep too small" on node vstore. (3) Run before the latch keepers of tav_mutex and tav_siggen were
clocked, which moved V_end from 1.459 to 1.428 V in the race bench.

The calibrated error is largest at 3.3 V, where the rise of k with VS (18 percent from 1.6 to
3.3 V) reads through the single ratio k_typ. At fast, k lies 3 to 18 percent above k_typ and the
error reaches 99.5 mV. The slow race and discharge runs stop with "timestep too small" on node
vcal. Every open row is listed in signoff/pending with
its reason, and doc/failures.rst keeps each design failure met so far.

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
