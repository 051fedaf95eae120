* tav_sampler

.subckt tav_sampler VSTORE VCAL VS GSP GSN GCP GCN VMAX VSS
* storage switch
XM1 VS GSN VSTORE VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM2 VS GPS VSTORE VMAX sg13_hv_pmos w=28u l=0.4u ng=4  $ alone at 1.6 V when slow, (1k + R) Cs under 14 ns

* calibration switch
XM3 VS GCN VCAL VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM4 VS GPC VCAL VMAX sg13_hv_pmos w=28u l=0.4u ng=4

* drive the storage PMOS gate: VMAX when off, ground when on, its own source in hold
XM5 GSPB GSP VMAX VMAX sg13_hv_pmos w=0.3u l=0.4u
XM6 GSPB GSP VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM7 GPS GSPB VMAX VMAX sg13_hv_pmos w=2u l=0.4u  $ lifts the wide switch gate in 2 ns; wider leaks the held gate into a lagging VMAX
XM8 GPS GSN VSS VSS sg13_hv_nmos w=2u l=0.45u
XM9 HSS GSP VSTORE VMAX sg13_hv_pmos w=2u l=0.4u  $ tracks a 10 us source ramp from 0.5 V up
XM10 GPS GSN HSS VMAX sg13_hv_pmos w=2u l=0.4u
XC2 VSTORE GPS cap_cmim w=8.2u l=8.2u  $ 100 fF carries the gate along a ramp below 0.5 V, where nothing else can

* drive the calibration PMOS gate
XM11 GCPB GCP VMAX VMAX sg13_hv_pmos w=0.3u l=0.4u
XM12 GCPB GCP VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XM13 GPC GCPB VMAX VMAX sg13_hv_pmos w=2u l=0.4u
XM14 GPC GCN VSS VSS sg13_hv_nmos w=2u l=0.45u
XM15 HSC GCP VCAL VMAX sg13_hv_pmos w=2u l=0.4u
XM16 GPC GCN HSC VMAX sg13_hv_pmos w=2u l=0.4u
XC3 VCAL GPC cap_cmim w=8.2u l=8.2u

* sampling capacitor
* Part of Cs is thick-oxide gate, in about the share that gates, junctions and wiring hold in the
* chains' step charge, so that k follows neither the MIM corner (10 percent) nor the oxide corner
* (4 percent) alone. The NMOS is inverted over the whole range (4.2 to 4.4 fF/um2 from 1.2 to
* 3.3 V at tt).
XC1 VS VSS cap_cmim w=47.6u l=47.6u  $ 3.4 pF
XMC1 VSS VS VSS VSS sg13_hv_nmos w=40u l=4u ng=4  $ 0.7 pF each, 0.1 ns along its channel
XMC2 VSS VS VSS VSS sg13_hv_nmos w=40u l=4u ng=4
XMC3 VSS VS VSS VSS sg13_hv_nmos w=40u l=4u ng=4
XMC4 VSS VS VSS VSS sg13_hv_nmos w=40u l=4u ng=4

* wiring
XCP1 VS VSS cparasitic c=5f
XCP2 GSN VSS cparasitic c=3f
XCP3 GSP VSS cparasitic c=3f
XCP4 GCN VSS cparasitic c=3f
XCP5 GCP VSS cparasitic c=3f
XCP6 GPS VSS cparasitic c=3f
XCP7 GPC VSS cparasitic c=3f
XCP8 GSPB VSS cparasitic c=1f
XCP9 GCPB VSS cparasitic c=1f
.ends
