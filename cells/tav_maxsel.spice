* tav_maxsel

.subckt tav_maxsel VSTORE VCAL VMAX SELH SELHB VSS
* cross-coupled pair, holds VMAX between readings
XM1 VMAX VCAL VSTORE VMAX sg13_hv_pmos w=100u l=0.4u ng=20  $ VMAX 60 mV short 13 us after a ramp inside the dead band when slow, 5.9 nA back-feed when fast
XM2 VMAX VSTORE VCAL VMAX sg13_hv_pmos w=100u l=0.4u ng=20

* follow a source that leads VMAX inside the pair's dead band
* Gate and drain sit on VMAX, so neither device conducts from VMAX into a lower source. Without
* them the switch wells lag a source by 0.3 V during a joint ramp, which is 30 nA through a
* switch when fast and hot.
XM27 VMAX VMAX VSTORE VMAX sg13_hv_pmos w=80u l=0.4u ng=16
XM28 VMAX VMAX VCAL VMAX sg13_hv_pmos w=80u l=0.4u ng=16

* comparison latch, each side fed by its own source
* Without VDD12 the shifter holds SELH and SELHB both low. The footer then keeps the latch from
* deciding, so it draws nothing while the sources ramp.
XM3 HS SELHB VSTORE VMAX sg13_hv_pmos w=1u l=0.4u
XM4 HC SELHB VCAL VMAX sg13_hv_pmos w=1u l=0.4u
XM5 A B HS VMAX sg13_hv_pmos w=1u l=1u  $ long pair, offset about 5 mV
XM6 B A HC VMAX sg13_hv_pmos w=1.1u l=1u  $ wider, so equal sources resolve to VCAL at once instead of hanging metastable
XM7 A B FOOT VSS sg13_hv_nmos w=1u l=1u  $ holds the loser low while a closing switch pulls the winner's source down
XM8 B A FOOT VSS sg13_hv_nmos w=1u l=1u
XM26 FOOT SELH VSS VSS sg13_hv_nmos w=2u l=0.45u
XM9 A SELHB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM10 B SELHB VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* gate the result with SELH, one side at a time
XM11 GS SELH VMAX VMAX sg13_hv_pmos w=0.3u l=0.4u
XM12 GS A VMAX VMAX sg13_hv_pmos w=0.3u l=0.4u
XM13 GS GC VMAX VMAX sg13_hv_pmos w=0.3u l=0.4u
XM14 GS A NS1 VSS sg13_hv_nmos w=0.5u l=0.45u  $ three in series put the trip point above the latch's common rise
XM15 NS1 GC NS2 VSS sg13_hv_nmos w=0.5u l=0.45u
XM16 NS2 SELH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM17 GC SELH VMAX VMAX sg13_hv_pmos w=0.3u l=0.4u
XM18 GC B VMAX VMAX sg13_hv_pmos w=0.3u l=0.4u
XM19 GC GS VMAX VMAX sg13_hv_pmos w=0.3u l=0.4u
XM20 GC B NC1 VSS sg13_hv_nmos w=0.5u l=0.45u
XM21 NC1 GS NC2 VSS sg13_hv_nmos w=0.5u l=0.45u
XM22 NC2 SELH VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* connect the higher source to VMAX
XM23 VMAX GS VSTORE VMAX sg13_hv_pmos w=2u l=1u  $ 7 kOhm at 2.5 V, restores a switch toggle within 30 ns yet passes little of a closing switch's charge sharing
XM24 VMAX GC VCAL VMAX sg13_hv_pmos w=2u l=1u

* rail reservoir
XC1 VMAX VSS cap_cmim w=51.6u l=51.6u  $ 4 pF, the fall of SELECT takes about 0.1 pC that nothing returns until the next reading

* wiring
XCP1 VMAX VSS cparasitic c=8f
XCP2 VSTORE VSS cparasitic c=3f
XCP3 VCAL VSS cparasitic c=3f
XCP4 A VSS cparasitic c=1f
XCP5 B VSS cparasitic c=1f
XCP6 GS VSS cparasitic c=1f
XCP7 GC VSS cparasitic c=1f
XCP8 SELH VSS cparasitic c=2f
XCP9 SELHB VSS cparasitic c=2f
XCP10 FOOT VSS cparasitic c=1f
.ends
