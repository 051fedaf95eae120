* tav_pgate

.subckt tav_pgate EN RUN RUNL TICKL TICK VDDA VDD12 VSS
* open the header only while EN and RUN are both high
* The gates on VDD12 are thick oxide, because a thin-oxide NMOS that is off leaks about 13 nA/um
* at fast and 85 C. EN low holds enb high whatever RUN does. RUN is the late input, so it drives
* the device at enb.
XM1 enb EN VDD12 VDD12 sg13_hv_pmos w=0.3u l=0.45u
XM2 enb RUN VDD12 VDD12 sg13_hv_pmos w=0.3u l=0.45u
XM4 enb RUN n1 VSS sg13_hv_nmos w=1u l=0.45u  $ two in series pull the 54 fF header gate down within the VDDA ramp at slow
XM5 n1 EN VSS VSS sg13_hv_nmos w=1u l=0.45u

* header
XM3 VDDA enb VDD12 VDD12 sg13_hv_pmos w=24u l=0.45u ng=6  $ thick oxide for low idle leakage, wide for 0.28 V overdrive at slow and cold

* delay the rise of RUN past the VDDA ramp
* While VDDA ramps, the reference edge and DONE come up high for a while and TICK pulses once
* before the first clock, until 9, 18 and 7 ns after RUN at tt, slow and fast. The loop therefore
* starts, and TICK passes, only once a delayed copy of RUN is high. Thick-oxide stages make the
* delay follow that glitch over the corners (30, 63 and 18 ns from settled rails).
XM6 rd1 RUN VDD12 VDD12 sg13_hv_pmos w=1u l=0.45u  $ strong, so rd1 follows VDD12 up at power-up and rd2 stays low
XM7 rd1 RUN VSS VSS sg13_hv_nmos w=0.3u l=1u  $ weak pull-down, with XC2 sets the first half of the delay
XC2 rd1 VSS cap_cmim w=6u l=6u  $ about 55 fF, half the RUN delay
XM8 rd2 rd1 VDD12 VDD12 sg13_hv_pmos w=0.3u l=1u  $ weak pull-up, with XC3 sets the second half
XM9 rd2 rd1 VSS VSS sg13_hv_nmos w=0.3u l=1u
XC3 rd2 VSS cap_cmim w=6u l=6u  $ as XC2

* square the delayed copy on VDDA, which is off between readings
XM10 rd3 rd2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM11 rd3 rd2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM12 rdel rd3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM13 rdel rd3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* run the loop while RUN and its delayed copy are high, so it stops at once when RUN falls
XM14 runlb RUN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM15 runlb rdel VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM16 runlb rdel n2 VSS sg13_lv_nmos w=0.3u l=0.13u
XM17 n2 RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM18 RUNL runlb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM19 RUNL runlb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* pass TICK only while the delayed copy of RUN is high, so the last tick stays whole
XM20 tickb rdel VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u  $ the TICK gate is twice the minimum, so it adds little to TICK's delay after WIN
XM21 tickb TICKL VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM22 tickb TICKL n3 VSS sg13_lv_nmos w=0.6u l=0.13u
XM23 n3 rdel VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM24 TICK tickb VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u  $ drives the logic's input buffer and the wire to tav_ctrl
XM25 TICK tickb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM26 TICK rd1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ holds TICK low from VDD12 while VDDA is off or ramping

* decoupling
XC1 VDDA VSS cap_cmim w=28u l=28u  $ 1.2 pF holds the dip over a converting step to 52 mV at tt and 41 mV at slow, and every reading recharges it
XCW1 enb VSS cparasitic c=1f
XCW2 VDDA VSS cparasitic c=5f
XCW3 TICK VSS cparasitic c=2f
.ends
