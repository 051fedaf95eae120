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
                      +-----------------+  sense edge 0..VS   +------------+
           CLKS ----->| tav_chain_sense |-------------------->| tav_mutex  |-- WIN
                      +-----------------+                     |            |-- DONE
                      +-----------------+  ref edge 0..VDDA   |            |
           CLK ------>| tav_chain_ref   |-------------------->|            |
                      +-----------------+                     +------------+
   +-----------+  VDDA      +------------+  CLK, CLKS                |
   | tav_pgate |----------->| tav_siggen |<--------- DONE -----------+
   +-----------+            +------------+--- TICK, WIN ---> tav_ctrl (SystemVerilog)
     VDD12, EN                   ^ RUN, CONV <--------------- tav_ctrl ---> CODE, RAW, VALID, UNDER, OVF
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads), typical corner,
from `signoff sim signoff/tavsense.toml BENCH --corner tt` on the committed sources; the fast and slow
figures in parentheses come from `signoff run signoff/tavsense.toml` in CI, where the slow runs of
race and discharge stop at their operating point. Nothing is
extracted yet, and no figure comes from a model.

| figure | value | limit | bench | CPU time at typical |
|---|---|---|---|---|
| V_end (VS at the first loss) | 1.459 V (1.362 V fast) | at most 1.6 V | race | 215 s |
| raw code from 1.8 V | 29 | | race | |
| WIN setup to TICK, least | 0.50 ns | | race | |
| LSB at 3.3 V | 28.2 mV (30.1 mV fast) | at most 30 mV | discharge | 433 s |
| k at 1.6 / 2.0 / 2.5 / 3.0 / 3.3 V | 7.21 / 7.47 / 7.81 / 8.25 / 8.54 x 1e-3 | | discharge | |
| k_fit over 1.6 to 3.3 V | 0.00769 | | discharge | |
| level shifter toggles at 1.6 V (slow) | 1 | 1 | lshift | under 1 min |
| back-feed, largest | 0.0046 nA (2.2 nA fast) | at most 10 nA | backfeed | about 1 min |
| VMAX short after ramps | 0.001 mV (158 mV slow) | at most 100 mV | startup | 77 s |
| switches off through the ramps | 0 | 1 | startup | |
| VMAX sag after 20 readings at 2.5 V | 206 mV | at most 50 mV | startup | |

One CI run (`bash .ci/run` in a clean clone with an empty HOME) took 441 s of wall time on 8 cores.
The k figures vary by 18 percent over the range, which the datasheet law with the single ratio
k_fit turns into an estimated 34 mV error at the ends plus up to one LSB from rounding; this is
an estimate from the discharge figures, not a measured error.

The whole-circuit benches (sweep, wake, idle and point) are not built yet, so the calibrated
error, the conversion and wake times, energy and idle current have not been measured. Every open
row is listed in signoff/pending with its reason.

## Commands

You need ngspice 45 with its Icarus co-simulation (ivlng), Icarus Verilog, Python 3 with numpy and
pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only
a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is
on the pending list.

Run the main job, the race of the converter core at the typical corner:

    make all && signoff sim signoff/tavsense.toml race --corner tt

Run the tests (this is what CI runs, followed by `signoff run` on each configuration):

    make test

`make smoke` runs the controller in ngspice through d_cosim with a scripted tick and WIN pattern,
and `make tables` rebuilds the gm/ID and delay tables in scripts/tables/.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, and tav_top.spice |
| rtl/ | tav_ctrl.sv |
| benches/ | ngspice decks, one a bench; tb/ holds the d_cosim wrapper and the logic checks |
| scripts/ | tavcodes.py, the table generator and its tables |
| signoff/ | tavsense.toml, the locked limits and the pending list |
| tests/ | pytest tests and their cases |
| doc/ | design review and design failures |
