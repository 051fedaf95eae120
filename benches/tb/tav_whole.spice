* tavsense whole circuit

.include ../../cells/tav_top.spice
.include tav_logic.spice

* Every node of the unpowered loop and the sampled node VS sit between off devices
* at time zero. The shunt adds about 1 pA a node.
.option rshunt=1e12

* ramp the supplies
* Every supply and source starts at 0 V, so the operating point is the trivial one
* and every latch in the loop is set by the circuit itself as the rails rise.
VDD12 vdd12 0 pwl 0 0 10n {vdd}
VL vddl 0 pwl 0 0 10n {vdd}

* feed both inputs from the deck's vstore_src and vcal_src
RSTORE vstore_src vstore 1k
RCAL vcal_src vcal 1k

* enable after the rails
VEN en_src 0 pwl 0 0 20n 0 20.2n {vdd}
REN en_src en_in 100
XBEN en en_in vddl 0 sg13g2_buf_1

* take START and RECAL from the deck's start_src and recal_src
RSTART start_src start 100
RRECAL recal_src recal 100

* converter
XDUT vstore vcal vdd12 0 en run conv samp_store samp_cal select tick win tav_top

* logic in co-simulation
XLOGIC tick win en start recal run conv samp_store samp_cal select
+ code0 code1 code2 code3 code4 code5 code6 code7 code8
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7
+ valid under ovf calerr vddl 0 tav_logic

