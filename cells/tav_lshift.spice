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
XM24 OUTB HOLD VSS VSS sg13_hv_nmos w=0.3u l=2u  $ weak, so it barely fights XM13 before XBP has turned it off

* turn the OUTB pull-up off without VDD12
XM18 XBP X VMAX VMAX sg13_hv_pmos w=0.3u l=0.4u
XM19 XBP HOLDB VMAX VMAX sg13_hv_pmos w=0.6u l=0.45u  $ lifts XBP at once when the latch sets; a slow XBP edge stopped runs numerically
XM20 XBP X XBN VSS sg13_hv_nmos w=0.6u l=0.45u
XM21 XBN HOLDB VSS VSS sg13_hv_nmos w=0.3u l=2u  $ long, so the slow clearing of the latch draws little from VMAX

* hold-off latch, set while VDD12 is absent and cleared by VDD12
* XM26 reads VDD12 absent, but it also conducts with VDD12 present once VMAX is a threshold above
* it. XM25 is held off in series, so that current stays at XM25's leakage (0.33 nA at fast and 85 C)
* while XM17 holds HOLD low.
XM25 LK VMAX VMAX VMAX sg13_hv_pmos w=4u l=0.45u  $ leaks 30 to 80 times more than XM17 at tt and fast, so HOLD follows VMAX without VDD12
XM26 HOLD VDD12 LK VMAX sg13_hv_pmos w=0.6u l=0.45u
XC1 VMAX LK cap_cmim w=6u l=6u  $ 55 fF: LK follows a fast VMAX edge, and its charge sets HOLD at once when VDD12 falls
XM17 HOLD VDD12 VSS VSS sg13_hv_nmos w=0.6u l=1u  $ long for low leakage, still clears the latch from 1.08 V when slow
XM16 HOLD HOLDB VMAX VMAX sg13_hv_pmos w=0.3u l=8u  $ weak, so that VDD12 at 1.08 V clears the latch when slow
XM22 HOLDB HOLD VMAX VMAX sg13_hv_pmos w=0.3u l=4u
XM23 HOLDB HOLD VSS VSS sg13_hv_nmos w=0.6u l=1u  $ trips below 1 V, where the charge of LK alone lifts HOLD
XM15 XB HOLD VSS VSS sg13_hv_nmos w=0.6u l=0.45u

.ends
