* tav_mutex

.subckt tav_mutex SENSE REF CONV WIN DONE VDDA VSS
* thick-oxide input stages, matched
XM1 sb SENSE VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u  $ the sensed edge swings up to 3.3 V
XM2 sb SENSE VSS VSS sg13_hv_nmos w=0.6u l=0.45u  $ matches XM4
XM3 rb REF VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u
XM4 rb REF VSS VSS sg13_hv_nmos w=0.6u l=0.45u  $ pulls rb down from a 1.08 V gate at -40 C, half the slow done delay

* requests, the sensed one gated by conv
XM5 convb CONV VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM6 convb CONV VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* The late input of each PMOS stack drives the device at the output, so the inner node is
* already at VDDA when the slow edge arrives and no Newton step can carry it past the rail.
XM7 n1 convb VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u  $ matches XM11
XM8 sreq sb n1 VDDA sg13_lv_pmos w=0.75u l=0.13u  $ matches XM12
XM9 sreq sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ matches XM13
XM10 sreq convb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM11 n2 VSS VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u  $ second input tied low to match the sensed side, as wide as XM12
XM12 rreq rb n2 VDDA sg13_lv_pmos w=0.75u l=0.13u  $ drives rreq and its 4.7 fF of wiring to the done gate from the slow rb edge at -40 C
XM13 rreq rb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ narrow, so rb carries less gate and rreq rises early on the falling rb
XM14 rreq VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* cross-coupled NAND arbiter
XM15 o1 sreq VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM16 o1 o2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM17 o1 sreq n3 VSS sg13_lv_nmos w=1.5u l=0.13u  $ matches XM21
XM18 n3 o2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u  $ matches XM22
XM19 o2 rreq VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM20 o2 o1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM21 o2 rreq n4 VSS sg13_lv_nmos w=1.5u l=0.13u  $ at 0.8 and 1 um the slow and hot races stopped with Newton diverging on the floating n4
XM22 n4 o1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u  $ in series with XM21, as wide

* metastability filter
XM23 g1 o1 o2 VDDA sg13_lv_pmos w=0.6u l=0.13u  $ passes only once the outputs have split by a threshold, matches XM25
XM24 g1 o1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM25 g2 o2 o1 VDDA sg13_lv_pmos w=0.6u l=0.13u
XM26 g2 o2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* done: set by a grant with the reference edge, cleared once both edges are low
XM27 doneb rreq n5 VSS sg13_lv_nmos w=0.9u l=0.13u
XM28 n5 g1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ the reference edge comes last after a sensed grant, so XM28 is off the slow path
XM29 n5 g2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u  $ in series with XM27, as wide
XM30 n6 sreq VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XM31 doneb rreq n6 VDDA sg13_lv_pmos w=0.9u l=0.13u  $ rreq falls last at slow, so it drives the device at doneb
XM32 DONE doneb VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u  $ one stage from doneb to DONE, sized for the siggen input and the clock gate
XM33 DONE doneb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM34 doneb DONE VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u  $ weak keeper holds done between the two conditions
XM35 doneb DONE VSS VSS sg13_lv_nmos w=0.15u l=1u  $ long, so it barely fights the pull-up that clears done

* clock the capture latch only while converting
XM36 ckb DONE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM37 ckb CONV VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM38 ckb DONE n9 VSS sg13_lv_nmos w=0.3u l=0.13u
XM39 n9 CONV VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM40 ck ckb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM41 ck ckb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* capture the sensed grant as done rises
XM44 mst ckb g1 VSS sg13_lv_nmos w=0.3u l=0.13u
XM45 mst ck g1 VDDA sg13_lv_pmos w=0.3u l=0.13u
XM46 mstb mst VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM47 mstb mst VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* The keepers are clocked off while their latch is written, because the filtered
* grant can arrive at 0.9 V at slow and cold and lost to a keeper at full rail.
XM48 k1 mstb VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XM56 mst ckb k1 VDDA sg13_lv_pmos w=0.15u l=0.13u  $ keeper on only while the input gate is off
XM57 mst ck k2 VSS sg13_lv_nmos w=0.15u l=0.13u
XM49 k2 mstb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM50 slv ck mstb VSS sg13_lv_nmos w=0.3u l=0.13u
XM51 slv ckb mstb VDDA sg13_lv_pmos w=0.3u l=0.13u
XM52 WIN slv VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM53 WIN slv VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM54 k3 WIN VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XM58 slv ck k3 VDDA sg13_lv_pmos w=0.15u l=0.13u  $ keeper on only while the slave gate is off
XM59 slv ckb k4 VSS sg13_lv_nmos w=0.15u l=0.13u
XM55 k4 WIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM60 slv CONV VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u  $ holds WIN low while not converting and while VDDA ramps

.ends
