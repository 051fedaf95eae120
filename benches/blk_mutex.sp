* tav_mutex decision and done delay

* ramp the supplies from zero
VDDA vdda 0 pwl 0 0 10n {vdd}

* conv through a kit buffer
VCONV conv_src 0 pwl 0 0 15n 0 15.2n {vdd}
RCONV conv_src conv_in 100
XBCONV conv conv_in vdda 0 sg13g2_buf_1

* sense edge at the sensed rail level, first in the first race and second in the next
* The edges are 2 ns apart, well clear of the offset between the two inputs (about 0.5 ns at
* the slow corner, because SENSE swings above VDDA), so each race has a clear winner.
VSENSE sense_src 0 pwl 0 0 30n 0 30.2n {1.8 + 0} 50n {1.8 + 0} 50.2n 0 72n 0 72.2n {1.8 + 0} 90n {1.8 + 0} 90.2n 0
RSENSE sense_src sense 1k

* reference edge through a kit buffer
VREF ref_src 0 pwl 0 0 32n 0 32.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0
RREF ref_src ref_in 100
XBREF ref ref_in vdda 0 sg13g2_buf_1

* arbiter under test, loaded by the logic's input buffers
XDUT sense ref conv win done vdda 0 tav_mutex
XBWIN win_l win vdda 0 sg13g2_buf_1
XBDONE done_l done vdda 0 sg13g2_buf_1

.control
save v(sense) v(ref) v(win) v(done) v(vdda)
tran 10p 110n

meas tran vrail find v(vdda) at=25n
let half = vrail/2

* done delay from the reference edge, which sets DONE in either race
let t_done_a = -1
let t_done_b = -1
meas tran t_done_a trig v(ref) val=$&half rise=1 td=25n targ v(done) val=$&half rise=1 td=25n
meas tran t_done_b trig v(ref) val=$&half rise=1 td=65n targ v(done) val=$&half rise=1 td=65n

* the grant held in WIN through each race
let win_a = -1
let win_b = -1
meas tran win_a find v(win) at=48n
meas tran win_b find v(win) at=88n

let found = 1
if t_done_a <= 0 | t_done_b <= 0 | win_a < 0 | win_b < 0
  let found = 0
end
if found = 1
  let t_done_ns = 1e9*max(t_done_a, t_done_b)
  let order_ok = 0
  if win_a > half & win_b < half
    let order_ok = 1
  end
  print t_done_ns order_ok
else
  echo blk_mutex: a done edge or a WIN level is missing
end
.endc

.end
