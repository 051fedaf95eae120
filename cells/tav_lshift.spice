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
XM13 OUTB XBP VMAX VMAX sg13_hv_pmos w=4u l=0.4u  $ lifts the wide switch PMOS gates
XM14 OUTB XBS VSS VSS sg13_hv_nmos w=2u l=0.45u

* pull OUTB low as well without VDD12
* The load reads both outputs low as a hold and ties each switch gate to its own source, because
* VMAX may then lag a ramping source by several hundred millivolts.
XM24 OUTB HOLD VSS VSS sg13_hv_nmos w=0.6u l=0.45u

* turn the OUTB pull-up off without VDD12
XM18 XBP X VMAX VMAX sg13_hv_pmos w=0.3u l=0.4u
XM19 XBP HOLDB VMAX VMAX sg13_hv_pmos w=0.3u l=2u
XM20 XBP X XBN VSS sg13_hv_nmos w=0.6u l=0.45u
XM21 XBN HOLDB VSS VSS sg13_hv_nmos w=0.3u l=2u  $ long, so the slow clearing of the latch draws little from VMAX

* hold-off latch, set by a rising VMAX and cleared by VDD12
XM15 XB HOLD VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM16 HOLD HOLDB VMAX VMAX sg13_hv_pmos w=0.3u l=8u  $ weak, so that VDD12 at 1.08 V clears the latch when slow
XM17 HOLD VDD12 VSS VSS sg13_hv_nmos w=2u l=0.45u
XM22 HOLDB HOLD VMAX VMAX sg13_hv_pmos w=0.3u l=4u  $ long, HOLD crosses mid-rail slowly as VDD12 ramps
XM23 HOLDB HOLD VSS VSS sg13_hv_nmos w=0.3u l=4u
XC1 VMAX HOLD cap_cmim w=4u l=4u  $ HOLD follows a rising VMAX at once

.ends
