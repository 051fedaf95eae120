* discharge bench (development)

VDD12 vdd12 0 {vdd}
VL vddl 0 {vdd}
VEN en_src 0 pwl 0 0 5n {vdd}
XBEN en en_src vddl 0 sg13g2_buf_1
VRUN run_src 0 pwl 0 0 20n 0 20.1n {vdd}
XBRUN run run_src vddl 0 sg13g2_buf_1
VCONV conv_src 0 pwl 0 0 10n 0 10.1n {vdd}
XBCONV conv conv_src vddl 0 sg13g2_buf_1

XPG en vdda vdd12 0 tav_pgate
XSG run conv done clk clks tick vdda 0 tav_siggen
XCS clks sense vs vdda 0 tav_chain_sense
XCR clk ref vdda 0 tav_chain_ref
XMX sense ref conv win done vdda 0 tav_mutex
XCTB tick 0 cparasitic c=5f
XCWB win 0 cparasitic c=5f
XCS1 vs 0 cap_cmim w=64.3u l=64.3u
.ic v(vs)=3.3

.control
set wr_singlescale
set wr_vecnames
save v(vs) v(tick) v(win) v(clk) v(clks) v(done) v(sense) v(ref) v(vdda)
tran 0.5n 2.5u
wrdata discharge.dat v(vs) v(tick) v(win) v(clk) v(sense) v(ref) v(done)
meas tran vs_end find v(vs) at=2.5u
.endc
.end
