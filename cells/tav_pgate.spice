* tav_pgate

.subckt tav_pgate EN VDDA VDD12 VSS
* invert enable
XM1 enb EN VDD12 VDD12 sg13_lv_pmos w=0.3u l=0.5u  $ long channels keep the always-on leakage low
XM2 enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* header
XM3 VDDA enb VDD12 VDD12 sg13_hv_pmos w=24u l=0.45u ng=6  $ thick oxide for low idle leakage, wide for 0.28 V overdrive at slow and cold

* decoupling
XC1 VDDA VSS cap_cmim w=40u l=40u  $ 2.4 pF holds VDDA within a few mV over one tick
XCW1 enb VSS cparasitic c=1f
XCW2 VDDA VSS cparasitic c=5f
.ends
