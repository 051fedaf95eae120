* tav_top

.subckt tav_top VSTORE VCAL VDD12 VSS EN RUN CONV SAMP_STORE SAMP_CAL SELECT TICK WIN
* selector and switch drive
XLSEL SELECT selh selhb VDD12 vmax VSS tav_lshift
XSEL VSTORE VCAL vmax selh selhb VSS tav_maxsel
XLSS SAMP_STORE gsn gsp VDD12 vmax VSS tav_lshift
XLSC SAMP_CAL gcn gcp VDD12 vmax VSS tav_lshift

* sampler
XSMP VSTORE VCAL vs gsp gsn gcp gcn vmax VSS tav_sampler

* race loop
XPG EN RUN run_loop tick_loop TICK vdda VDD12 VSS tav_pgate
XSG run_loop CONV done clk clks tick_loop vdda VSS tav_siggen
XCH clks clk sense ref vs vdda VSS tav_chains
XMX sense ref CONV WIN done vdda VSS tav_mutex
.ends
