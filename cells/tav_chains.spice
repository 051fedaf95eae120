* tav_chains

.subckt tav_chains CLKS CLK SENSE REF VS VDDA VSS
* sensed chain on VS
* complement the clock
XSM1 s_inb CLKS VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XSM2 s_inb CLKS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* shift up onto VS without contention
* Each pull-up stack is opened by a later node of the chain, so it is already off
* when the opposite pull-down turns on, and the up-shifter draws no crowbar charge.
XSM3 s_a CLKS VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XSM4 s_b s_inb VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XSM5 s_pa s_b VS VS sg13_hv_pmos w=0.3u l=0.4u
XSM6 s_a s_n2 s_pa VS sg13_hv_pmos w=0.3u l=0.4u  $ held on until the edge has passed the MIM node
XSM7 s_pb s_a VS VS sg13_hv_pmos w=0.3u l=0.4u
XSM8 s_b s_n1 s_pb VS sg13_hv_pmos w=0.3u l=0.4u
XSM9 s_a s_b VS VS sg13_hv_pmos w=0.3u l=4u  $ weak keeper, a floats high through sampling and idle
* drive the step load
XSM10 s_m s_b VS VS sg13_hv_pmos w=0.45u l=0.4u
XSM11 s_m s_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XSC1 s_m VSS cap_cmim w=3.6u l=3.6u  $ 20 fF is half the step charge, so k is mostly a MIM ratio
* restore the slow edge
XSM12 s_n1 s_m VS VS sg13_hv_pmos w=0.3u l=1.0u  $ long channel limits crowbar on the slow MIM edge
XSM13 s_n1 s_m VSS VSS sg13_hv_nmos w=0.3u l=1.0u
XSM14 s_n2 s_n1 VS VS sg13_hv_pmos w=0.3u l=0.4u
XSM15 s_n2 s_n1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XSM16 SENSE s_n2 VS VS sg13_hv_pmos w=0.6u l=0.4u
XSM17 SENSE s_n2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* wire loads
XSCW1 s_a VSS cparasitic c=0.5f
XSCW2 s_b VSS cparasitic c=0.5f
XSCW3 s_m VSS cparasitic c=0.5f
XSCW4 s_n1 VSS cparasitic c=0.3f
XSCW5 s_n2 VSS cparasitic c=0.3f
XSCW6 SENSE VSS cparasitic c=1f
XSCW7 s_inb VSS cparasitic c=0.5f

* reference chain on VDDA
* delay the edge
XRM1 r_n1 CLK VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u  $ long channels set the delay at small area
XRM2 r_n1 CLK VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XRM3 r_n2 r_n1 VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u
XRM4 r_n2 r_n1 VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XRM5 r_n3 r_n2 VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u
XRM6 r_n3 r_n2 VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XRM7 r_n4 r_n3 VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u
XRM8 r_n4 r_n3 VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XRM9 r_n5 r_n4 VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u
XRM10 r_n5 r_n4 VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XRM11 REF r_n5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XRM12 REF r_n5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* wire loads
XRCW1 r_n1 VSS cparasitic c=0.5f
XRCW2 r_n2 VSS cparasitic c=0.5f
XRCW3 r_n3 VSS cparasitic c=0.5f
XRCW4 r_n4 VSS cparasitic c=0.5f
XRCW5 r_n5 VSS cparasitic c=0.5f
XRCW6 REF VSS cparasitic c=1f
.ends
