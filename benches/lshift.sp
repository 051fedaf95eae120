* tav_lshift toggling on a 1.6 V selector rail

* ramp the supplies from zero, so the operating point is the trivial one
VDD12 vdd12 0 pwl 0 0 10n {vdd}
VRAIL rail 0 pwl 0 0 10n {1.6 + 0}
RRAIL rail vmax 10
VSRC src 0 pwl 0 0 10n {1.6 + 0}

* input through a kit buffer on the logic rail
VPULSE drive 0 pulse 0 {vdd} 40n 200p 200p 40n 200n
RDRIVE drive a 1k
XBUF in a vdd12 0 sg13g2_buf_1

* shifter under test
XDUT in out outb vdd12 vmax 0 tav_lshift

* load: the sampler's storage switch gates, calibration switch held off
RSTORE src vstore 1k
RCAL src vcal 1k
XLOAD vstore vcal vs outb out vmax 0 vmax 0 tav_sampler

.control
save v(in) v(out) v(outb) v(vdd12) v(vmax)
tran 20p 120n

* thresholds from the rails
meas tran vlogic find v(vdd12) at=30n
meas tran vrail find v(vmax) at=30n
let half = vlogic/2
let high = 0.9*vrail
let low = 0.1*vrail

* delays from each input edge to full swing
* Edges are counted from 20 ns, after the outputs have settled from the supply ramp.
let t_out_rise = -1
let t_outb_fall = -1
let t_out_fall = -1
let t_outb_rise = -1
meas tran t_out_rise trig v(in) val=$&half rise=1 td=20n targ v(out) val=$&high rise=1 td=20n
meas tran t_outb_fall trig v(in) val=$&half rise=1 td=20n targ v(outb) val=$&low fall=1 td=20n
meas tran t_out_fall trig v(in) val=$&half fall=1 td=20n targ v(out) val=$&low fall=1 td=20n
meas tran t_outb_rise trig v(in) val=$&half fall=1 td=20n targ v(outb) val=$&high rise=1 td=20n

* pass when every edge arrives within 5 ns
let bound = 5n
let toggle_1v6 = 1
if t_out_rise < 0 | t_out_rise > bound
  let toggle_1v6 = 0
end
if t_outb_fall < 0 | t_outb_fall > bound
  let toggle_1v6 = 0
end
if t_out_fall < 0 | t_out_fall > bound
  let toggle_1v6 = 0
end
if t_outb_rise < 0 | t_outb_rise > bound
  let toggle_1v6 = 0
end
print toggle_1v6
.endc

.end
