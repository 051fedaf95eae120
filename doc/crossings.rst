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

These figures come from ``BENCHES="lshift backfeed startup" make crossings`` on commit 4d4ec9b,
whose tav_lshift holds the hold-off that the level of VDD12 arms (tav_lshift extracted from the
layout of that commit). The start-up bench there includes the 1 ms and 1 s source ramps with
VDD12 absent and the loss of VDD12 in a sample. These benches hold no cell that has changed
since. Every row held except at ss_cold_high, where the start-up run stopped.

==================  ==========  =============  ===============  ================  ============
crossing            lshift_1v6  backfeed (nA)  VMAX short (mV)  switch, max (nA)  VMAX sag (mV)
==================  ==========  =============  ===============  ================  ============
ss_cold_high        1           1.38           stopped          stopped           stopped
ff_hot_low          1           5.88           0.005            8.37              45.5
ss_hot              1           4.39           0.003            2.67              43.0
ff_cold             1           1.29           0.001            0.109             36.0
ss_passives_bcs     1           1.24           90.0             0.017             40.0
ff_passives_wcs     1           5.19           0.005            8.90              40.6
limit               1           10             100              10                50
==================  ==========  =============  ===============  ================  ============

The start-up run at ss_cold_high stopped at 44.07 us with "timestep too small ... trouble with
node vstore" in its eighth ramp case (storage node to 3 V, both sources from 1 us). A rerun of
that corner with ``signoff sim crossings/crossings.toml startup --corner ss_cold_high`` stopped
at the same point, and its cases 1 and 4 (storage node to 3 V) had left VMAX 93.0 and 95.1 mV
short, close to the 100 mV limit. The stop is listed in signoff/pending. The start-up run at
ff_cold, which stopped on an earlier tav_lshift, now finishes.

Race
----

These figures come from ``BENCHES="race" make crossings`` on commit b58139a, whose reference
chain holds one thick-oxide stage into a 2.5 um MIM (tav_chains, tav_mutex and tav_lshift
extracted from the layouts of that commit), with the race deck of commit 8e168fd (2.4 us, 0.2 ns
maximum step). Every run finished. The raw code of a 1.6 V input is computed from V_end as
ceil(ln(1.6 / V_end) / -ln(1 - k)) with k = 0.00793.

==================  ========  ==============  ==============  =================
crossing            V_end     raw code 1.8 V  raw code 1.6 V  WIN setup to TICK
==================  ========  ==============  ==============  =================
ss_cold_high        1.3926 V  33              18              2.30 ns
ff_hot_low          1.1561 V  55              41              3.46 ns
ss_hot              1.1773 V  54              39              4.90 ns
ff_cold             1.3725 V  34              20              1.89 ns
ss_passives_bcs     1.1686 V  54              40              3.26 ns
ff_passives_wcs     1.3246 V  39              24              2.69 ns
limit               1.6 V                     at least 1      1.5 ns
==================  ========  ==============  ==============  =================

The highest V_end, 1.393 V at ss, -40 C and VDD12 = 1.32 V, is inside the 1.45 V that the
design budgets there, and the lowest, 1.156 V at ff, 85 C and 1.08 V, is above the 0.95 V that the
design keeps as its floor. The least WIN setup is 1.89 ns at ff_cold.

Thin-oxide against thick-oxide devices
--------------------------------------

The kit models the thin-oxide (sg13_lv) and thick-oxide (sg13_hv) devices in separate libraries,
and the sign-off corners and the crossings above move them together. The reference chain is
mostly thin oxide on VDDA and the sensed chain is thick oxide on VS, so a fast thin oxide against
a slow thick oxide raises V_end. You run these cases with ``make skew`` (scripts/skew.sh), which
makes the typical race deck with ``signoff sim``, copies its run.sp, cells.spice and .spiceinit
into build/skew/, sets the lines of cornerMOSlv.lib and cornerMOShv.lib to opposite corners, the
temperature and VDD12, runs ngspice on each copy and reads it with ``tavcodes.py race``. The
passives stay typical. The figures below come from that script on commit 8e168fd.

=========  =========  ======  =====  ========  ==============  ==============  =================
lv         hv         VDD12   temp   V_end     raw code 1.8 V  raw code 1.6 V  WIN setup to TICK
=========  =========  ======  =====  ========  ==============  ==============  =================
ff         ss         1.32 V  -40 C  1.4902 V  24              9               1.92 ns
ff         ss         1.08 V  -40 C  1.2365 V  48              33              2.53 ns
ff         ss         1.32 V  85 C   1.4747 V  25              11              2.71 ns
ff         ss         1.08 V  85 C   1.2701 V  44              30              3.49 ns
ss         ff         1.08 V  85 C   1.0636 V  66              52              4.77 ns
ss         ff         1.32 V  85 C   1.2154 V  49              35              3.39 ns
ss         ff         1.08 V  -40 C  1.1007 V  63              47              3.24 ns
ss         ff         1.32 V  -40 C  1.2737 V  44              29              2.30 ns
=========  =========  ======  =====  ========  ==============  ==============  =================

The worst skew, a fast thin oxide against a slow thick oxide at -40 C and 1.32 V, gives V_end
1.490 V, so a 1.6 V input still reads 9 steps. The opposite skew at 85 C and 1.08 V gives the
lowest V_end, 1.064 V.
