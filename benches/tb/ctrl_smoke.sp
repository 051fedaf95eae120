* tav_ctrl smoke test

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/tb/tav_logic.spice
.param vdd=1.2
.temp 27
.option reltol=1e-4 method=gear

* feed the logic rail
VDDL vddl 0 {vdd}

* clock the logic
* TICK rises at 2.5 ns and every 5 ns after, so tick j after EN falls at 17.5 + 5j ns.
VTICK tick_src 0 PULSE(0 {vdd} 2.5n 100p 100p 2.4n 5n)
RTICK tick_src tick 1k

* enable at 20 ns
VEN en_src 0 PWL(0 0 20n 0 20.2n {vdd})
REN en_src en 1k

* request one reading during calibration and one after
VSTART start_src 0 PWL(0 0 600n 0 600.2n {vdd} 610n {vdd} 610.2n 0
+ 1600n 0 1600.2n {vdd} 1610n {vdd} 1610.2n 0)
RSTART start_src start 1k

* answer the convert steps
* WIN falls half a tick after the last win: 100 for calibration (ticks 37 to 136),
* 37 for the first reading (ticks 159 to 195) and 150 for the second (ticks 340 to 489).
VWIN win_src 0 PWL(0 0 160n 0 160.2n {vdd} 700n {vdd} 700.2n 0
+ 740n 0 740.2n {vdd} 995n {vdd} 995.2n 0
+ 1620n 0 1620.2n {vdd} 2465n {vdd} 2465.2n 0)
RWIN win_src win 1k

* hold RECAL low
VRECAL recal_src 0 0
RRECAL recal_src recal 1k

XLOGIC tick win en start recal run conv samp_store samp_cal select
+ code0 code1 code2 code3 code4 code5 code6 code7 code8
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7
+ valid under ovf calerr vddl 0 tav_logic

* load each output with one buffer input
XLRUN run_l run vddl 0 sg13g2_buf_1
XLCONV conv_l conv vddl 0 sg13g2_buf_1
XLSTORE samp_store_l samp_store vddl 0 sg13g2_buf_1
XLCAL samp_cal_l samp_cal vddl 0 sg13g2_buf_1
XLVALID valid_l valid vddl 0 sg13g2_buf_1
XLSELECT select_l select vddl 0 sg13g2_buf_1

.control
save v(tick) v(run) v(conv) v(samp_store) v(samp_cal) v(select) v(calerr) v(valid) v(under) v(ovf)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7)
tran 1n 2800n

* decode the buses
let half = 0.6
let rawv = (v(raw0) gt half) + 2*(v(raw1) gt half) + 4*(v(raw2) gt half) + 8*(v(raw3) gt half) + 16*(v(raw4) gt half) + 32*(v(raw5) gt half) + 64*(v(raw6) gt half) + 128*(v(raw7) gt half)
let codev = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half) - 256*(v(code8) gt half)
let validv = v(valid) gt half
let underv = v(under) gt half
let ovfv = v(ovf) gt half
let runv = v(run) gt half
let convv = v(conv) gt half
let storev = v(samp_store) gt half
let calv = v(samp_cal) gt half
let selectv = v(select) gt half
let calerrv = v(calerr) gt half

* preset every figure so that a failed measure shows
let cal_sample = -999
let store_sample = -999
let conv_on = -999
let raw_code = -999
let code = -999
let valid = -999
let under = -999
let ovf = -999
let run_idle = -999
let valid_after_start = -999
let raw_code_2 = -999
let code_2 = -999
let valid_2 = -999
let conv_delay = -999
let select_sample = -999
let select_idle = -999
let calerr = -999

* read the sequence
meas tran cal_sample find calv at=150n
meas tran store_sample find storev at=765n
meas tran conv_on find convv at=890n
meas tran raw_code find rawv at=1500n
meas tran code find codev at=1500n
meas tran valid find validv at=1500n
meas tran under find underv at=1500n
meas tran ovf find ovfv at=1500n
meas tran run_idle find runv at=1500n
meas tran valid_after_start find validv at=1620n
meas tran raw_code_2 find rawv at=2750n
meas tran code_2 find codev at=2750n
meas tran valid_2 find validv at=2750n
meas tran select_sample find selectv at=150n
meas tran select_idle find selectv at=1500n
meas tran calerr find calerrv at=2750n

* time CONV against the TICK that starts calibration convert
meas tran conv_delay trig v(tick) val=0.6 rise=40 targ v(conv) val=0.6 rise=1
let conv_delay_ns = conv_delay * 1e9

* print the figures
echo "cal_sample = $&cal_sample"
echo "store_sample = $&store_sample"
echo "conv_on = $&conv_on"
echo "raw_code = $&raw_code"
echo "code = $&code"
echo "valid = $&valid"
echo "under = $&under"
echo "ovf = $&ovf"
echo "run_idle = $&run_idle"
echo "valid_after_start = $&valid_after_start"
echo "raw_code_2 = $&raw_code_2"
echo "code_2 = $&code_2"
echo "valid_2 = $&valid_2"
echo "conv_delay_ns = $&conv_delay_ns"
echo "select_sample = $&select_sample"
echo "select_idle = $&select_idle"
echo "calerr = $&calerr"

* count the misses
let failures = (cal_sample ne 1) + (store_sample ne 1) + (conv_on ne 1) + (raw_code ne 37) + (code ne -63) + (valid ne 1) + (under ne 0) + (ovf ne 0) + (run_idle ne 0) + (valid_after_start ne 0) + (raw_code_2 ne 150) + (code_2 ne 50) + (valid_2 ne 1) + (conv_delay_ns lt 0.3) + (conv_delay_ns gt 0.6) + (select_sample ne 1) + (select_idle ne 0) + (calerr ne 0)
echo "smoke_failures = $&failures"
.endc
.end
