* tav_siggen

.subckt tav_siggen RUN CONV DONE CLK CLKS TICK VDDA VSS
* invert done
XM1 doneb DONE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM2 doneb DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* set when running and done is low
XM3 setb RUN VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XM4 setb doneb VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u
XM5 setb RUN n1 VSS sg13_lv_nmos w=0.45u l=0.13u
XM6 n1 doneb VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XM7 set setb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM8 set setb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* clock latch, reset by done
XM9 n2 DONE VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XM10 q n2b n2 VDDA sg13_lv_pmos w=0.9u l=0.13u
XM11 q DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM12 q n2b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM13 n3 set VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XM14 n2b q n3 VDDA sg13_lv_pmos w=0.9u l=0.13u
XM15 n2b set VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM16 n2b q VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* hold conv while the clock is high
XM17 clkb q VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM18 clkb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM19 convl clkb CONV VSS sg13_lv_nmos w=0.3u l=0.13u
XM20 convl q CONV VDDA sg13_lv_pmos w=0.3u l=0.13u
XM21 convlb convl VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM22 convlb convl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM23 k1 convlb VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XM49 convl clkb k1 VDDA sg13_lv_pmos w=0.15u l=0.13u  $ keeper clocked off while the latch is open
XM50 convl q k2 VSS sg13_lv_nmos w=0.15u l=0.13u
XM24 k2 convlb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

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
XM37 t1 DONE VDDA VDDA sg13_lv_pmos w=0.3u l=0.6u  $ four long stages give 0.5 ns typical, above 0.3 ns at fast
XM38 t1 DONE VSS VSS sg13_lv_nmos w=0.15u l=0.6u
XM39 t2 t1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.6u
XM40 t2 t1 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
XM41 t3 t2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.6u
XM42 t3 t2 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
XM43 t4 t3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.6u
XM44 t4 t3 VSS VSS sg13_lv_nmos w=0.15u l=0.6u
XM45 t5 t4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM46 t5 t4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM47 TICK t5 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XM48 TICK t5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* wire loads
XCW1 q VSS cparasitic c=1f
XCW2 CLK VSS cparasitic c=2f
XCW3 CLKS VSS cparasitic c=2f
XCW4 TICK VSS cparasitic c=2f
XCW5 doneb VSS cparasitic c=0.5f
.ends
