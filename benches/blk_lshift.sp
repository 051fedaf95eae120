* tav_lshift edges on a 1.6 V selector rail

* ramp the supplies from zero
VDD12 vdd12 0 pwl 0 0 10n {vdd}
VRAIL rail 0 pwl 0 0 10n {1.6 + 0}
RRAIL rail vmax 10

* input through a kit buffer on the logic rail
VPULSE drive 0 pulse 0 {vdd} 40n 200p 200p 40n 200n
RDRIVE drive a 1k
XBUF in a vdd12 0 sg13g2_buf_1

* shifter under test
XDUT in out outb vdd12 vmax 0 tav_lshift

* switch gate loads, about 20 fF on OUT and 10 fF on OUTB
XLOAD out 0 cap_cmim w=3.6u l=3.6u
XLOADB outb 0 cap_cmim w=2.5u l=2.5u

.control
save v(in) v(out) v(outb) v(vdd12) v(vmax)
tran 20p 120n

* thresholds from the rails
meas tran vlogic find v(vdd12) at=30n
meas tran vrail find v(vmax) at=30n
let half = vlogic/2
let high = 0.9*vrail
let low = 0.1*vrail

* delay of each edge to 10 or 90 percent of the rail, counted after the supply ramp
let t_out_rise = -1
let t_outb_fall = -1
let t_out_fall = -1
let t_outb_rise = -1
meas tran t_out_rise trig v(in) val=$&half rise=1 td=20n targ v(out) val=$&high rise=1 td=20n
meas tran t_outb_fall trig v(in) val=$&half rise=1 td=20n targ v(outb) val=$&low fall=1 td=20n
meas tran t_out_fall trig v(in) val=$&half fall=1 td=20n targ v(out) val=$&low fall=1 td=20n
meas tran t_outb_rise trig v(in) val=$&half fall=1 td=20n targ v(outb) val=$&high rise=1 td=20n

* print the slowest edge only when all four were found
let found = 1
if t_out_rise <= 0 | t_outb_fall <= 0 | t_out_fall <= 0 | t_outb_rise <= 0
  let found = 0
end
if found = 1
  let t_edge_ns = 1e9*max(max(t_out_rise, t_outb_fall), max(t_out_fall, t_outb_rise))
  print t_edge_ns
else
  echo blk_lshift: an output edge is missing
end
.endc

.end
