Crossing corners
================

The sign-off corners tie the process to one supply and one temperature. The crossings below
pair them the other way, and put the passives against the transistors, so that a block that
only works where its devices and its supply move together shows up. You run them outside CI
with ``make crossings``, which runs each block's shortest bench through
``signoff sim crossings/crossings.toml BENCH --corner CROSSING`` and collects the figures in
build/crossings/summary.txt. The rows are those of signoff/tavsense.toml, judged at each
crossing.

==================  =======  ======  =====  ====================  ====================
crossing            process  VDD12   temp   res, cap              corner of the kit
==================  =======  ======  =====  ====================  ====================
ss_cold_high        ss       1.32 V  -40 C  wcs                   slow devices, high supply
ff_hot_low          ff       1.08 V  85 C   bcs                   fast devices, low supply
ss_hot              ss       1.08 V  85 C   wcs                   slow devices, hot
ff_cold             ff       1.32 V  -40 C  bcs                   fast devices, cold
ss_passives_bcs     ss       1.08 V  -40 C  bcs                   passives against devices
ff_passives_wcs     ff       1.32 V  85 C   wcs                   passives against devices
==================  =======  ======  =====  ====================  ====================

Level shifter, back-feed and start-up
-------------------------------------

These figures come from ``BENCHES="lshift backfeed startup" make crossings`` on commit e998477
(Cs of MIM and thick-oxide gate, tav_chains, tav_mutex and tav_lshift extracted from the
layouts of that commit). The cells and decks that these benches use have not changed since, so
the figures hold for this tree. Every row held except at ff_cold, where the start-up run stopped.

==================  ==========  =============  ===============  ================  ============
crossing            lshift_1v6  backfeed (nA)  VMAX short (mV)  switch, max (nA)  VMAX sag (mV)
==================  ==========  =============  ===============  ================  ============
ss_cold_high        1           1.40           60.4             0.016             33.8
ff_hot_low          1           5.93           0.005            8.49              44.8
ss_hot              1           4.58           0.003            2.71              42.0
ff_cold             1           0.14           stopped          stopped           stopped
ss_passives_bcs     1           0.46           49.9             0.036             39.5
ff_passives_wcs     1           5.22           0.005            9.02              39.8
limit               1           10             100              10                50
==================  ==========  =============  ===============  ================  ============

The start-up run at ff_cold stopped at 8.94 us with "timestep too small ... trouble with node
droop_vstore", while VSTORE was still ramping in the start-up part of the deck and the second part
was repeating its readings at 2.5 V. Which of the two parts holds the failing device was not
found. The stop is listed in signoff/pending. At ff_passives_wcs the largest switch current
during the ramps is 9.0 nA, the least margin of the table.

Race
----

These figures come from ``BENCHES="race" make crossings`` on commit 01b11c4 with the
layouts of that tree (tav_mutex with its exchanged request and done inputs and XM60), whose
cells are those of this tree. Every run finished.

==================  ========  ==============  =====================
crossing            V_end     raw code 1.8 V  WIN setup to TICK
==================  ========  ==============  =====================
ss_cold_high        1.6413 V  12              0.29 ns
ff_hot_low          1.2049 V  50              0.54 ns
ss_hot              1.4235 V  30              0.55 ns
ff_cold             1.3965 V  32              0.30 ns
ss_passives_bcs     1.4628 V  26              0.26 ns
ff_passives_wcs     1.3481 V  37              0.46 ns
limit               1.6 V
==================  ========  ==============  =====================

At ss, -40 C and VDD12 at 1.32 V, V_end is 1.641 V, above the 1.6 V of the v_end row, so a 1.6 V
input gives a raw code of 0 there. The higher rail speeds up the reference chain, while the sensed
chain on VS does not follow it. The plan budgets V_end at most 1.45 V at this crossing, which
needs a longer reference delay. A reference chain of seven 1.5 um stages designed for it gave
1.396 V at slow on the schematic of the race at 1.32 V, and is not in this tree. The miss is
listed in signoff/pending. The least V_end, 1.205 V at ff, 85 C and 1.08 V, is above the 0.95 V
that the plan asks for there.
