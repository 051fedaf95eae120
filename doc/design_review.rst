Design review
=============

The plan was reviewed before design work, and the revised plan again after the first cut. Each
finding below gives the failing case, its severity, the fix and the run or test that covers it.
"Not built yet" means that the covering run belongs to later work and is listed in
signoff/pending. In the first table, "CI run" is the run of .ci/run of commit
8b6891f, with tav_chains, tav_mutex and tav_lshift extracted from their layouts and the other
blocks on their schematics.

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
     - discharge bench k at five voltages (run); sweep readings at 1.6 and 3.3 V, err_typ and
       err_all (run in CI at tt, slow and fast)
   * - DR2
     - MOS and wiring charge on VS does not fit beside the MIM load
     - serious
     - MIM load on an early node; Cs 6.2 pF, of which 2.8 pF is thick-oxide gate so that k
       follows the corners of the step charge
     - discharge bench k figures and lsb_3v3 (signoff sim at tt and fast, extracted core: k_fit
       0.00792 and 0.00811, lsb_3v3 26.2 and 26.7 mV); energy from the sweep (CI run at tt)
   * - DR3
     - up-shifter contention grows at slow and 3.3 V
     - serious
     - up-shifter whose pull-up stacks are opened by later chain nodes
     - discharge bench at typical and fast (run in CI); the slow discharge stops on node vcal and
       is pending
   * - DR4
     - k not flat with VS at typical
     - serious
     - every stage on VS free of crowbar, k_typ fitted at typical
     - discharge bench k(V): k_spread 0.25 percent at tt and 0.31 percent at fast (signoff sim,
       extracted core); sweep err_typ (CI run, tt, slow and fast)
   * - DR5
     - passive selector lags inside its dead band
     - serious
     - active selector
     - startup and backfeed benches (run, failing rows pending); sweep 2.5 V reading after 3.0 V
       (CI run, tt, slow and fast)
   * - DR6
     - START cannot wake a stopped loop
     - serious
     - asynchronous request, RUN = EN and (busy or request)
     - make rtl-check and make smoke (run); the sweep's seven readings, each started by START on a
       stopped loop (CI run, tt, slow and fast)
   * - DR7
     - wake row cannot be measured as sequenced
     - serious
     - every reading starts on START
     - wake bench (run in CI at tt, slow and fast; wake_time and conv_time judged at slow);
       tavcodes tests with a wrong first code and a mistimed step (run)
   * - DR8
     - loop hangs when VS is too low to switch
     - serious
     - DONE completes on the granted side; calibration range check in tav_ctrl
     - sweep readings at 1.0 and 0 V end with VALID and UNDER (CI run, tt, slow and fast); make rtl-check
       for rejected calibrations; the wake case with EN before VCAL is not built yet
   * - DR9
     - block benches do not reproduce the loop
     - serious
     - discharge, race and point run the whole analog top with Cs sampled
     - discharge, race and point benches (run)
   * - DR10
     - CI time has no margin
     - serious
     - mismatch row on the core, faults on short benches
     - CPU times and the CI wall time in README.md (run); the 30-minute target is not met yet
   * - DR11
     - CODE wraps below about 1.08 V
     - serious
     - nine-bit CODE, UNDER flag
     - sweep 1.0 and 0 V readings (CI run, tt, slow and fast); tavcodes tests sweep_wrap and
       sweep_under_zero (run)
   * - DR12
     - WIN may change just after TICK
     - minor
     - WIN captured at DONE and held for the step; TICK is DONE delayed
     - race bench win_setup_ns and win_hold_ns (run)
   * - DR13
     - sampling time constant lines disagree
     - minor
     - 32 sample ticks and a time constant of at most 14 ns. The loop steps at about 5.5 ns
       while it only counts (typical sweep), against the 3 ns the plan assumed, so 32 ticks give
       about 175 ns at typical and at least 10 time constants at every corner
     - sweep 1.6 V reading (run in CI at tt, slow and fast; code_1v6)
   * - DR14
     - idle current at the kit's upper leakage
     - minor
     - stacked and reverse-biased off devices
     - idle bench at fast and 85 C (run, met)
   * - DR15
     - 1.2 V rail energy underestimated
     - minor
     - energy rebudgeted at 75 pJ
     - sweep e_conv_3v3_pj (CI run at tt)
   * - DR16
     - repeated readings near 2.5 V drain VMAX
     - serious
     - active selector strobed by SELECT
     - startup bench droop copy, own row vmax_repeat: 38.8, 36.3 and 43.5 mV at tt, slow and
       fast (CI run, limit 50); make sweep-long (20 readings at 2.5 V in the whole circuit) is
       built and not run
   * - DR17
     - both switches turn on while VDD12 is absent
     - serious
     - hold-off in tav_lshift that needs only VMAX
     - startup bench, VDD12 absent through the source ramps, ramped last and removed first:
       largest switch current 0.53, 0.016 and 8.5 nA at tt, slow and fast (CI run, limit 10);
       backfeed bench part with VDD12 at 0 V, at most 5.86 nA (CI run)
   * - DR18
     - supply or temperature drift after calibration
     - serious
     - RECAL, measured drift of V_end and a recalibration rule
     - drift bench (make drift, outside CI): err_recal_mv +55.7, +41.7 and -42.3 mV and
       err_stale_mv -257, -242 and -300 mV at tt, slow and fast on the schematic; the own row
       err_recal is pending until the bench fits the CI budget
   * - DR19
     - SELECT and the switch change on the same tick
     - serious
     - select phase of 2 ticks before every sample
     - make rtl-check counts the ticks from SELECT to each sample and checks that SELECT falls
       with CONV; the sweep prints which parallel PMOS each reading used
   * - DR20
     - the selector's choice is never renewed while calibration repeats
     - serious
     - SELECT falls after every conversion; at most four calibrations, then CALERR
     - make rtl-check with every recalibration code out of range (run); the wake case with EN
       before VCAL is not built yet
   * - DR21
     - the startup rows still rest on the passive pair
     - serious
     - each off switch's PMOS gate held at the higher of its source and VMAX
     - startup bench: startup_off met at every corner, startup_vmax 0, 60 and 0.005 mV at tt,
       slow and fast after the cross-coupled pair was widened (CI run; doc/failures.rst)
   * - DR22
     - V_end passes 1.6 V at ss, -40 C and VDD12 = 1.32 V
     - serious
     - V_end budgeted at most 1.45 V there, calibration range over supply and temperature
     - race at VDD12 = 1.08 V: V_end 1.4323, 1.5077 and 1.3134 V at tt, slow and fast (signoff
       sim, extracted core); race_hv with seven reference stages gave 1.396 V at slow on the
       schematic (designed, not merged); own row v_end_high_supply not built yet; the race at the
       crossing corners is in doc/crossings.rst
   * - DR23
     - merging the chains removes the cell that lsb_3v3 names
     - serious
     - the chains are one cell, tav_chains, which the lock's lsb_3v3 names
     - discharge bench lsb_3v3 on the extracted tav_chains: 26.2 mV at tt, 26.7 mV at fast
       (signoff sim); the slow run stops numerically

Review of the drawn core
------------------------

After the corners were closed and tav_chains, tav_mutex and tav_lshift were drawn, the design
was reviewed again on a CI run of commit e2c3d62, copies of its decks with other settings and a
whole-circuit sweep at inputs that no bench uses. The figures in the last column come from the
CI run of commit 21ff986 whose figures the README lists, with tav_chains, tav_mutex and
tav_lshift extracted, unless the row names another run.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR24
     - the cure of V_end at the high-supply crossing lengthens every conversion and breaks the
       energy row
     - serious
     - one thick-oxide stage into a 2.5 um MIM in the reference chain, so the reference slows
       with the hv corner and the cold and V_end at tt stays at 1.29 V; 16 sample ticks instead
       of 32; a leaner tav_mutex and tav_siggen (0.343 pJ a step from VDDA in a probed copy of the
       typical discharge run of commit 27ebb36)
     - sweep e_conv_3v3_pj at tt: 89.5 pJ in the CI run of commit 21ff986 and 89.6 pJ in that of
       commit 5b31152, about 91.5 pJ with VDDA recharged from 0 V (README);
       v_end_high_supply: 1.385, 1.393 and 1.323 V at tt, slow and fast with VDDA at 1.32 V
   * - DR25
     - CI does not fit a 2-core machine
     - serious
     - .ci/run prints its cores, CPU time and wall time; the race and discharge runs end 2 ns
       after the loss; the sweep and wake decks run at trtol 4; open, because the conversions of
       the point and sweep rows alone need about 640 of the 1039 CPU-minutes of the 6775f36 run
     - the CPU time that .ci/run prints: 350 CPU-minutes and 2715 s on 8 cores of an AMD EPYC in
       a clean-clone run of commit 5b31152, and 506 CPU-minutes and 3918 s in one of commit
       e26ffcd on the same kind of machine (ci_time in signoff/pending)
   * - DR26
     - numerical stops void lsb_3v3 at slow and two mismatch samples
     - serious
     - a 0.2 ns maximum step in the race and discharge decks, which the typical and slow races
       and the typical discharge of the new reference chain needed; tav_pgate holds the loop
       while VDDA ramps, and all 30 mismatch samples now finish; the discharge deck runs 3.8 us,
       which a slow 3.3 V conversion needs
     - race at every corner and crossing; err_3v0_mismatch over 30 of 30 samples (29 at +2.0 mV,
       1 at -21.8 mV); lsb_3v3 25.87 mV at slow
   * - DR27
     - the README's two commands fail on a fresh machine
     - serious
     - the make targets install build/venv and draw the layout themselves, and .ci/run calls
       them
     - make test and make sim in a fresh copy of commit 21ff986 with an empty HOME: 69 passed and
       rtl-check 0 failures; the sweep at tt with the same readings as CI
   * - DR28
     - the wake figure measures the bench's schedule
     - serious
     - the wake bench requests START with EN and steps the storage node to 3.3 V once the
       calibration sample ends
     - wake_time at slow: 6.87 us in the CI run of commit 5b31152 (3.37 us at tt in ``signoff
       sim`` of the wake bench on commit ffba9c1)
   * - DR29
     - WIN reaches tav_ctrl 0.26 ns before TICK at slow
     - serious
     - TICK is DONE delayed through long PMOS stacks in tav_siggen, and tav_mutex clears WIN
       while CONV is low
     - own row win_setup, at least 1.5 ns at every corner (race bench in CI): 3.05, 3.53 and
       2.70 ns at tt, slow and fast; 1.89 ns at ff_cold, the least of the crossings
       (doc/crossings.rst)
   * - DR30
     - the switches' hold-off arms only on a fast VMAX edge
     - critical
     - the hold-off of tav_lshift is set by a leakage-bounded detector on VMAX whenever VDD12
       is absent
     - startup bench with 1 ms and 1 s ramps and VDD12 lost in a sample, at every corner in CI
       and at the crossings except ss_cold_high, where the run stops (signoff/pending); own row
       holdoff_slow_ramp, 30 mismatch samples at fast, all with both switches off
   * - DR31
     - the corners never skew the lv devices against the hv devices
     - serious
     - the thick-oxide reference stage of DR24, which makes the reference follow the hv corner
     - ``make skew`` (doc/crossings.rst): V_end 1.490 V at lv ff, hv ss, -40 C and 1.32 V, and
       1.064 V at lv ss, hv ff, 85 C and 1.08 V
   * - DR32
     - the selector holds its choice through the whole reading
     - minor
     - a limit of use: VSTORE stays above 1.8 V from START until VALID once it has been read
       above VCAL
     - the README's limits of use (not simulated here); the datasheet is not built yet
   * - DR33
     - between readings with EN high the loop's rail leaks four times the idle row
     - serious
     - tav_pgate opens only while EN and RUN are high and releases the loop's RUN and TICK once
       VDDA is up; recharging VDDA costs 2.0 pJ a reading at tt
     - own row idle_enabled, at most 30 nA at fast (idle bench in CI): 6.07 nA; the recharge
       from 0 V, 1.69 pC and 2.0 pJ at tt, comes from a scratch copy of the race deck on commit
       4f56785
   * - DR34
     - the README names no source impedance for VCAL
     - serious
     - a limit of use: VCAL from at most 1 kOhm, as in every bench
     - the README's limits of use and block diagram (not simulated here)
