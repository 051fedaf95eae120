* tav_mutex decision and done delay

* ramp the supplies from zero
VDDA vdda 0 pwl 0 0 10n {vdd}
VDUT vdda vdda_dut 0

* conv through a kit buffer, low again during the third race
VCONV conv_src 0 pwl 0 0 15n 0 15.2n {vdd} 120n {vdd} 120.2n 0
RCONV conv_src conv_in 100
XBCONV conv conv_in vdda 0 sg13g2_buf_1

* sense edge at the sensed rail level, first in the first race and second in the next
* The edges are 2 ns apart, well clear of the offset between the two inputs (about 0.5 ns at
* the slow corner, because SENSE swings above VDDA), so each race has a clear winner.
VSENSE sense_src 0 pwl 0 0 30n 0 30.2n {1.8 + 0} 50n {1.8 + 0} 50.2n 0 72n 0 72.2n {1.8 + 0} 90n {1.8 + 0} 90.2n 0
+ 110n 0 110.2n {1.8 + 0} 130n {1.8 + 0} 130.2n 0
RSENSE sense_src sense 1k

* reference edge through a kit buffer
VREF ref_src 0 pwl 0 0 32n 0 32.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0
+ 112n 0 112.2n {vdd} 130n {vdd} 130.2n 0
RREF ref_src ref_in 100
XBREF ref ref_in vdda 0 sg13g2_buf_1

* arbiter under test, loaded by the logic's input buffers
XDUT sense ref conv win done vdda_dut 0 tav_mutex
XBWIN win_l win vdda 0 sg13g2_buf_1
XBDONE done_l done vdda 0 sg13g2_buf_1

.control
save v(sense) v(ref) v(win) v(done) v(vdda) i(vdut)
tran 10p 150n

meas tran vrail find v(vdda) at=25n
let half = vrail/2

* done delay from the reference edge, which sets DONE in either race
let t_done_a = -1
let t_done_b = -1
meas tran t_done_a trig v(ref) val=$&half rise=1 td=25n targ v(done) val=$&half rise=1 td=25n
meas tran t_done_b trig v(ref) val=$&half rise=1 td=65n targ v(done) val=$&half rise=1 td=65n

* the grant held in WIN through each race, and WIN cleared once conv falls
let win_a = -1
let win_b = -1
let win_c = -1
let win_off = -1
meas tran win_a find v(win) at=48n
meas tran win_b find v(win) at=88n
meas tran win_c find v(win) at=118n
meas tran win_off find v(win) at=128n

* energy of the two races from VDDA
let e_races = -1
meas tran e_races integ i(vdut) from=25n to=105n

let found = 1
if t_done_a <= 0 | t_done_b <= 0 | win_a < 0 | win_b < 0 | win_c < 0 | win_off < 0 | e_races <= 0
  let found = 0
end
if found = 1
  let t_done_ns = 1e9*max(t_done_a, t_done_b)
  let order_ok = 0
  if win_a > half & win_b < half
    let order_ok = 1
  end
  let clear_ok = 0
  if win_c > half & win_off < half
    let clear_ok = 1
  end
  let e_race_fj = 1e15*vrail*e_races/2
  print t_done_ns order_ok clear_ok e_race_fj
else
  echo blk_mutex: a done edge, a WIN level or the race energy is missing
end
.endc

.end
