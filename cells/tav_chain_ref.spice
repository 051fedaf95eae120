* tav_chain_ref

.subckt tav_chain_ref IN OUT VDDA VSS
* delay the edge
XM1 n1 IN VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u  $ long channels set the delay at small area
XM2 n1 IN VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XM3 n2 n1 VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u
XM4 n2 n1 VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XM5 n3 n2 VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u
XM6 n3 n2 VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XM7 n4 n3 VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u
XM8 n4 n3 VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XM9 n5 n4 VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u
XM10 n5 n4 VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XM11 OUT n5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM12 OUT n5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* wire loads
XCW1 n1 VSS cparasitic c=0.5f
XCW2 n2 VSS cparasitic c=0.5f
XCW3 n3 VSS cparasitic c=0.5f
XCW4 n4 VSS cparasitic c=0.5f
XCW5 n5 VSS cparasitic c=0.5f
XCW6 OUT VSS cparasitic c=1f
.ends
