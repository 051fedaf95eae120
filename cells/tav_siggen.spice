* tav_siggen

.subckt tav_siggen RUN CONV DONE CLK CLKS TICK VDDA VSS
* invert done
XM1 doneb DONE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM2 doneb DONE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* clock while running and done is low
XM3 qb doneb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM4 qb RUN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM5 qb doneb n1 VSS sg13_lv_nmos w=0.3u l=0.13u
XM6 n1 RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM9 q qb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM10 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* hold conv while the clock is high
XM19 convl qb CONV VSS sg13_lv_nmos w=0.3u l=0.13u
XM20 convl q CONV VDDA sg13_lv_pmos w=0.3u l=0.13u
XM21 convlb convl VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM22 convlb convl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM23 k1 convlb VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XM49 convl qb k1 VDDA sg13_lv_pmos w=0.15u l=0.13u  $ keeper clocked off while the latch is open
XM50 convl q k2 VSS sg13_lv_nmos w=0.15u l=0.13u
XM24 k2 convlb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM11 VSS convl VSS VSS sg13_lv_nmos w=0.5u l=0.5u  $ gate load holds convl low while VDDA ramps, so no sensed edge runs before conv

* gate the sensed clock, the reference one through a matched gate
XM25 clksb q VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM26 clksb convl VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM27 clksb q n4 VSS sg13_lv_nmos w=0.6u l=0.13u
XM28 n4 convl VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM29 CLKS clksb VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XM30 CLKS clksb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM31 clkrb q VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM32 clkrb VDDA VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM33 clkrb q n5 VSS sg13_lv_nmos w=0.6u l=0.13u
XM34 n5 VDDA VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM35 CLK clkrb VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XM36 CLK clkrb VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* delay done into tick
* Each stage rises through long PMOS and falls through a short NMOS, so a slow edge
* only ever meets a pull-up that passes a few microamperes.
XM37 t1a doneb VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u  $ three in series give about 3 ns at tt and keep WIN 1.9 ns ahead of TICK at ff and -40 C
XM38 t1b doneb t1a VDDA sg13_lv_pmos w=0.15u l=1.5u
XM39 t1 doneb t1b VDDA sg13_lv_pmos w=0.15u l=1.5u
XM40 t1 doneb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM41 t2 t1 VDDA VDDA sg13_lv_pmos w=0.15u l=1.5u
XM42 t2 t1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM43 TICK t2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM44 TICK t2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* wire loads
XCW1 q VSS cparasitic c=1f
XCW2 CLK VSS cparasitic c=2f
XCW3 CLKS VSS cparasitic c=2f
XCW4 TICK VSS cparasitic c=2f
XCW5 doneb VSS cparasitic c=0.5f
XCW6 qb VSS cparasitic c=0.5f
XCW7 t1 VSS cparasitic c=0.5f
XCW8 t2 VSS cparasitic c=0.3f
XCW9 convl VSS cparasitic c=0.5f
.ends
