* tav_chains

.subckt tav_chains CLKS CLK SENSE REF VS VDDA VSS
* sensed chain on VS
* Every stage on VS is switched so that its pull-up and pull-down never conduct together: each
* stage is released by an earlier node and disabled by a later one. Sizes cite the typical
* gm/ID, switch resistance and switched charge tables of the table generator.
* complement the clock
XSM1 s_inb CLKS VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XSM2 s_inb CLKS VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* node a, first to fall on a rising clock
* Its pull-up conducts only while the MIM node is low, so it is already off when CLKS pulls a down.
* The keeper holds a at rest and is weakened by its gate on CLKS during the evaluate phase.
XSM3 s_a CLKS VSS VSS sg13_hv_nmos w=1.2u l=0.45u  $ 65 uA from a 1.2 V gate (gm/ID), 30 times the keeper
XSM4 s_pa s_m VS VS sg13_hv_pmos w=0.3u l=0.4u
XSM5 s_pa CLKS VS VS sg13_hv_pmos w=0.3u l=4u  $ keeper, 1 uA at rest at 1.6 V and 2.2 uA against XSM3 at 3.3 V (gm/ID, L = 4 um)
XSM6 s_a s_b s_pa VS sg13_hv_pmos w=0.3u l=0.4u

* node b
* SENSE opens the pull-up of b only until the edge has passed, so b falls without contention.
XSM7 s_b s_inb VSS VSS sg13_hv_nmos w=0.6u l=0.45u  $ 33 uA, b falls early and the MIM node has the whole reset phase
XSM8 s_pb SENSE VS VS sg13_hv_pmos w=0.3u l=0.4u
XSM9 s_b s_a s_pb VS sg13_hv_pmos w=0.3u l=0.4u

* charge the MIM node in the reset phase
XSM10 s_m s_b VS VS sg13_hv_pmos w=0.4u l=0.4u  $ 21 kOhm at 1.6 V (switch table), 0.5 ns with the MIM, settled in the reset phase
XSC1 s_m VSS cap_cmim w=4.0u l=3.2u  $ 19.8 fF, sized against the extracted wiring so that the LSB at 3.3 V stays under 30 mV at fast

* discharge it through a limiter
* Both paths to VSS have a footer on CLKS, which opens before b falls, so the MIM node never sees
* its pull-up and pull-down on together.
XSM11 s_m s_b s_qm VSS sg13_hv_nmos w=0.3u l=0.45u
XSM12 s_qm CLKS s_q2 VSS sg13_hv_nmos w=1.5u l=0.45u  $ 3.2 kOhm at 1.2 V (switch table), well below the limiter
XSM13 s_q2 VS VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ gate on VS, so the discharge current and the delay follow VS

* finish the discharge once SENSE is up
XSM14 s_m SENSE s_fm VSS sg13_hv_nmos w=0.3u l=0.45u
XSM15 s_fm CLKS VSS VSS sg13_hv_nmos w=1u l=0.45u

* drive SENSE
* SENSE rises once the MIM node is a threshold below VS. Node a shuts the pull-up before the MIM
* node rises again, so the slow MIM edge never drives a stage that conducts.
XSM16 s_ps s_m VS VS sg13_hv_pmos w=0.3u l=0.4u
XSM17 SENSE s_a s_ps VS sg13_hv_pmos w=0.3u l=0.4u
XSM18 SENSE s_a VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* reference chain on VDDA
* The rising edge of r_n2 comes through a narrow thick-oxide PMOS into a MIM load, so the
* reference delay follows the hv corner and the cold as the sensed chain does. No thin-oxide PMOS
* may follow that slow node: one had its drain pushed above VDDA and stopped the slow race.
* delay the edge
XRM1 r_n1 CLK VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u  $ long channels set the delay at small area
XRM2 r_n1 CLK VSS VSS sg13_lv_nmos w=0.15u l=1.5u

* thick-oxide stage into the MIM
XRM3 r_n2 r_n1 VDDA VDDA sg13_hv_pmos w=0.15u l=0.45u  $ narrow, so a small MIM sets the delay
XRM4 r_n2 r_n1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u  $ empties the MIM early in the low clock phase
XRC1 r_n2 VSS cap_cmim w=2.5u l=2.5u  $ 9.8 fF, for V_end of 1.39 V at ss, -40 C and VDDA 1.32 V, below the 1.45 V budget
XRM5 r_n3 r_n2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u  $ thick oxide on the slow node, wide to restore r_n3 in the low clock phase
XRM6 r_n3 r_n2 VSS VSS sg13_lv_nmos w=0.15u l=0.45u

* delay on thin oxide
XRM7 r_n4 r_n3 VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u
XRM8 r_n4 r_n3 VSS VSS sg13_lv_nmos w=0.15u l=1.5u
XRM9 r_n5 r_n4 VDDA VDDA sg13_lv_pmos w=0.3u l=1.5u
XRM10 r_n5 r_n4 VSS VSS sg13_lv_nmos w=0.15u l=1.5u

* sharpen the edge for the arbiter
XRM11 REF r_n5 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XRM12 REF r_n5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
