* tav_maxsel

.subckt tav_maxsel VSTORE VCAL VMAX VSS
* cross-coupled selector pair
XM1 VMAX VCAL VSTORE VMAX sg13_hv_pmos w=20u l=0.4u ng=4  $ follows a 1.6 to 3.3 V store step within 1 us when slow, 0.4 nA back-feed when fast
XM2 VMAX VSTORE VCAL VMAX sg13_hv_pmos w=20u l=0.4u ng=4

* rail reservoir
XC1 VMAX VSS cap_cmim w=67u l=67u  $ 6.7 pF, one reading at 2.5 V takes about 0.3 pC, under 50 mV when bcs

* wiring
XCP1 VMAX VSS cparasitic c=5f
XCP2 VSTORE VSS cparasitic c=3f
XCP3 VCAL VSS cparasitic c=3f
.ends
