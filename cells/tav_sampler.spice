* tav_sampler

.subckt tav_sampler VSTORE VCAL VS GSP GSN GCP GCN VMAX VSS
* storage switch
XM1 VS GSN VSTORE VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM2 VS GSP VSTORE VMAX sg13_hv_pmos w=28u l=0.4u ng=4  $ alone at 1.6 V when slow, (1k + R) Cs under 14 ns

* calibration switch
XM3 VS GCN VCAL VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM4 VS GCP VCAL VMAX sg13_hv_pmos w=28u l=0.4u ng=4

* sampling capacitor
XC1 VS VSS cap_cmim w=64.3u l=64.3u  $ 6.2 pF

* wiring
XCP1 VS VSS cparasitic c=5f
XCP2 GSN VSS cparasitic c=3f
XCP3 GSP VSS cparasitic c=3f
XCP4 GCN VSS cparasitic c=3f
XCP5 GCP VSS cparasitic c=3f
.ends
