* tavsense core stimulus

.include ../../cells/tav_top.spice

* ramp the supplies from zero
* Every rail and source starts at 0 V, so the loop starts from the trivial operating
* point and every latch is set by the circuit itself as the rails rise.
VDD12 vdd12 0 pwl 0 0 10n {rail}
VL vddl 0 pwl 0 0 10n {rail}
VCAL vcal_src 0 pwl 0 0 10n {vcal}
RCAL vcal_src vcal 1k
RSTORE vstore_src vstore 1k

* enable once the rails are up
VEN en_src 0 pwl 0 0 12n 0 12.2n {rail}
REN en_src en_in 100
XBEN en en_in vddl 0 sg13g2_buf_1

* drive the controls from the deck's sources through kit buffers
RSEL select_src select_in 100
XBSEL select select_in vddl 0 sg13g2_buf_1
RSS ss_src ss_in 100
XBSS samp_store ss_in vddl 0 sg13g2_buf_1
RSC sc_src sc_in 100
XBSC samp_cal sc_in vddl 0 sg13g2_buf_1
RCONV conv_src conv_in 100
XBCONV conv conv_in vddl 0 sg13g2_buf_1
RRUN run_src run_in 100
XBRUN run run_in vddl 0 sg13g2_buf_1

* converter, loaded by the logic's input buffers
XDUT vstore vcal vdd12 0 en run conv samp_store samp_cal select tick win tav_top
XBTICK tick_l tick vddl 0 sg13g2_buf_1
XBWIN win_l win vddl 0 sg13g2_buf_1
