* tav_chains step charge and delay on a 3.3 V sensed rail

* ramp the supplies from zero, the chains' own VDDA apart from the buffers'
VDDA vdda 0 pwl 0 0 10n {vdd}
VDUT vdda_dut 0 pwl 0 0 10n {vdd}
VVS vs_src 0 pwl 0 0 10n {3.3 + 0}
RVS vs_src vs 1

* clocks through kit buffers, 30 ns steps after the rails settle
* The reference edges take up to 12 ns at slow, so each half step is 15 ns long.
VCLK clk_src 0 pulse 0 {vdd} 20n 200p 200p 14.8n 30n
RCLK clk_src clk_in 100
XBCLK clk clk_in vdda 0 sg13g2_buf_1
XBCLKS clks clk_in vdda 0 sg13g2_buf_1

* chains under test
XDUT clks clk sense ref vs vdda_dut 0 tav_chains

* the arbiter's thick-oxide input stages as loads
XLSP sb sense vdda vdda sg13_hv_pmos w=0.6u l=0.4u
XLSN sb sense 0 0 sg13_hv_nmos w=0.3u l=0.45u
XLRP rb ref vdda vdda sg13_hv_pmos w=0.6u l=0.4u
XLRN rb ref 0 0 sg13_hv_nmos w=0.3u l=0.45u

.control
save v(clk) v(clks) v(sense) v(ref) v(vdda) v(vs) i(VVS) i(VDUT)
tran 10p 160n

meas tran vrail find v(vdda) at=15n
let half = vrail/2

* charge drawn from the sensed rail over the fourth step
let q_step = 0
meas tran q_step integ i(VVS) from=110n to=140n

* charge drawn from VDDA over the same step, nearly all of it by the reference chain
let q_vdda = 0
meas tran q_vdda integ i(VDUT) from=110n to=140n

* delay from the clock edges of the same step
let t_sense = -1
let t_ref = -1
meas tran t_sense trig v(clks) val=$&half rise=1 td=108n targ v(sense) val=1.65 rise=1 td=108n
meas tran t_ref trig v(clk) val=$&half rise=1 td=108n targ v(ref) val=$&half rise=1 td=108n

if t_sense > 0 & t_ref > 0 & q_step < 0 & q_vdda < 0
  let q_step_fc = -1e15*q_step
  let q_vdda_fc = -1e15*q_vdda
  let t_sense_ns = 1e9*t_sense
  let t_ref_ns = 1e9*t_ref
  print q_step_fc q_vdda_fc t_sense_ns t_ref_ns
else
  echo blk_chains: a step edge or a step charge is missing
end
.endc

.end
