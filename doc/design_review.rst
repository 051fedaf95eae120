Design review
=============

The plan was reviewed before design work. Each finding below gives the failing case, its severity,
the fix and the run or test that covers it. "Not built yet" means that the covering run belongs to
later work and is listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - error budget worked at 1.8 and 3.0 V instead of the ends, 1.6 and 3.3 V
     - serious
     - k budgeted at 1.6 and 3.3 V
     - discharge bench k at five voltages (run); sweep err_typ and err_all (not built yet)
   * - DR2
     - MOS and wiring charge on VS does not fit beside the MIM load
     - serious
     - MIM load on the early node, Cs 6.2 pF
     - discharge bench k figures and lsb_3v3 (run)
   * - DR3
     - up-shifter contention grows at slow and 3.3 V
     - serious
     - up-shifter whose pull-up stacks are opened by later chain nodes
     - discharge bench at typical (run); slow not run yet
   * - DR4
     - k not flat with VS at typical
     - serious
     - long stage after the MIM node, k_typ fitted at typical
     - discharge bench k(V) (run); sweep err_typ (not built yet)
   * - DR5
     - passive selector lags inside its dead band
     - serious
     - active selector; still open
     - startup bench vmax_short_mv, switch_off and vmax_droop_mv, backfeed bench (run, failing rows listed)
   * - DR6
     - START cannot wake a stopped loop
     - serious
     - asynchronous request, RUN = EN and (busy or request)
     - make smoke and make rtl-check (run); sweep readings (not built yet)
   * - DR7
     - wake row cannot be measured as sequenced
     - serious
     - every reading starts on START
     - tavcodes tests with a wrong first code and a mistimed step (run); wake bench (not built yet)
   * - DR8
     - loop hangs when VS is too low to switch
     - serious
     - DONE completes on the granted side; calibration range check in tav_ctrl
     - race bench (run, the reference side completes every step); wake cases (not built yet)
   * - DR9
     - block benches do not reproduce the loop
     - serious
     - discharge and race run the whole analog top with Cs sampled
     - discharge and race benches (run)
   * - DR10
     - CI time has no margin
     - serious
     - mismatch row on the core, faults on short benches
     - CPU times in README.md (race and discharge run)
   * - DR11
     - CODE wraps below about 1.08 V
     - serious
     - nine-bit CODE, UNDER flag
     - tavcodes tests sweep_wrap and sweep_under_zero (run); sweep 1.0 and 0 V readings (not built yet)
   * - DR12
     - WIN may change just after TICK
     - minor
     - WIN captured at DONE and held for the step; TICK is DONE delayed
     - race bench win_setup_ns and win_hold_ns (run)
   * - DR13
     - sampling time constant lines disagree
     - minor
     - 64 sample ticks, at most 14 ns
     - switch sizing runs of tav_sampler (scratch runs); sweep 1.6 V at fast (not built yet)
   * - DR14
     - idle current at the kit's upper leakage
     - minor
     - stacked and reverse-biased off devices
     - idle bench (not built yet)
   * - DR15
     - 1.2 V rail energy underestimated
     - minor
     - energy rebudgeted at 75 pJ
     - sweep e_conv_3v3_pj (not built yet)

Second review
-------------

.. list-table::
   :header-rows: 1

   * - case
     - status
     - covered by
   * - Back-to-back readings near 2.5 V drain VMAX
     - held; still open, VMAX sags 206 mV after 20 readings at typical
     - startup bench vmax_droop_mv, own row vmax_repeat (pending)
   * - With VDD12 absent both switches turn on
     - held for a plain shifter; fixed by a hold-off device in tav_lshift that needs only VMAX
     - backfeed bench part with VDD12 at 0 V (run, met at tt, slow and fast)
   * - Supply or temperature drift after calibration
     - held for the plan; not built yet
     - pending item recalibration
