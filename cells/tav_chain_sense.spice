* tav_chain_sense

.subckt tav_chain_sense IN OUT VS VDDA VSS
* complement the clock
XM1 inb IN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM2 inb IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* shift up onto VS without contention
* Each pull-up stack is opened by a later node of the chain, so it is already off
* when the opposite pull-down turns on, and the up-shifter draws no crowbar charge.
XM3 a IN VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM4 b inb VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM5 pa b VS VS sg13_hv_pmos w=0.3u l=0.4u
XM6 a n2 pa VS sg13_hv_pmos w=0.3u l=0.4u  $ held on until the edge has passed the MIM node
XM7 pb a VS VS sg13_hv_pmos w=0.3u l=0.4u
XM8 b n1 pb VS sg13_hv_pmos w=0.3u l=0.4u
XM9 a b VS VS sg13_hv_pmos w=0.3u l=4u  $ weak keeper, a floats high through sampling and idle

* drive the step load
XM10 m b VS VS sg13_hv_pmos w=0.45u l=0.4u
XM11 m b VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XC1 m VSS cap_cmim w=3.6u l=3.6u  $ 20 fF is half the step charge, so k is mostly a MIM ratio

* restore the slow edge
XM12 n1 m VS VS sg13_hv_pmos w=0.3u l=1.0u  $ long channel limits crowbar on the slow MIM edge
XM13 n1 m VSS VSS sg13_hv_nmos w=0.3u l=1.0u
XM14 n2 n1 VS VS sg13_hv_pmos w=0.3u l=0.4u
XM15 n2 n1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM16 OUT n2 VS VS sg13_hv_pmos w=0.6u l=0.4u
XM17 OUT n2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* wire loads
XCW1 a VSS cparasitic c=0.5f
XCW2 b VSS cparasitic c=0.5f
XCW3 m VSS cparasitic c=0.5f
XCW4 n1 VSS cparasitic c=0.3f
XCW5 n2 VSS cparasitic c=0.3f
XCW6 OUT VSS cparasitic c=1f
XCW7 inb VSS cparasitic c=0.5f
.ends
