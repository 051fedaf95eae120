* tav_lshift

.subckt tav_lshift IN OUT OUTB VDD12 VMAX VSS
* invert the input on the logic rail
XM1 INB IN VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.13u
XM2 INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* cross-coupled core
XM3 X IN VSS VSS sg13_hv_nmos w=2u l=0.45u  $ 0.3 V overdrive from 1.08 V when cold must beat the pull-up at 1.6 V
XM4 XB INB VSS VSS sg13_hv_nmos w=2u l=0.45u
XM5 X XB VMAX VMAX sg13_hv_pmos w=0.3u l=0.6u  $ weak so that the pull-down wins at 1.6 V
XM6 XB X VMAX VMAX sg13_hv_pmos w=0.3u l=0.6u

* output buffers
XM7 XS XB VMAX VMAX sg13_hv_pmos w=0.3u l=0.4u  $ small first stage takes the slow core edge, so little crowbar
XM8 XS XB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM9 OUT XS VMAX VMAX sg13_hv_pmos w=2u l=0.4u
XM10 OUT XS VSS VSS sg13_hv_nmos w=1u l=0.45u
XM11 XBS X VMAX VMAX sg13_hv_pmos w=0.3u l=0.4u
XM12 XBS X VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM13 OUTB XBS VMAX VMAX sg13_hv_pmos w=4u l=0.4u  $ lifts the wide switch PMOS gates
XM14 OUTB XBS VSS VSS sg13_hv_nmos w=2u l=0.45u

* hold-off without the logic rail
XM15 XB HOLD VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM16 HOLD VMAX VMAX VMAX sg13_hv_pmos w=1u l=0.4u  $ off device, its leakage keeps HOLD up while VDD12 is absent
XM17 HOLD VDD12 VSS VSS sg13_hv_nmos w=0.3u l=2u  $ long to leak far less than the pull-up
XC1 VMAX HOLD cap_cmim w=4u l=4u  $ HOLD follows a rising VMAX at once

* wiring
XCP1 INB VSS cparasitic c=1f
XCP2 X VSS cparasitic c=1f
XCP3 XB VSS cparasitic c=1f
XCP4 OUT VSS cparasitic c=3f
XCP5 OUTB VSS cparasitic c=3f
XCP6 HOLD VSS cparasitic c=1f
.ends
