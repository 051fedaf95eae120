* sweep bench

.include tb/tav_whole.spice

* schedule
* Every interval is counted in loop steps at the longest step period of any corner,
* so one deck serves all corners. A reading needs 3 ticks to synchronise the request,
* 20 to select, sample and hold, and its raw code plus one to convert. Each tick budget below
* covers the largest raw code that the corners allow at that input, and the
* calibration budget covers 36 wake, select, sample and hold ticks and its raw code.
.param step=25n
.param move=50n settle=100n
.param read1={20n + 170*step}
.param read2={read1 + 190*step + move + settle}
.param read3={read2 + 180*step + move + settle}
.param read4={read3 + 150*step + move + settle}
.param read5={read4 + 100*step + move + settle}
.param read6={read5 + 80*step + move + settle}
.param read7={read6 + 60*step + move + settle}
.csparam stop={read7 + 60*step}

* raise VCAL with the storage node
VCAL vcal_src 0 pwl 0 0 10n {vcal}

* step the storage node down after each reading
VSTORE vstore_src 0 pwl 0 0 10n 3.3
+ {read2 - move - settle} 3.3 {read2 - settle} 3.0
+ {read3 - move - settle} 3.0 {read3 - settle} 2.5
+ {read4 - move - settle} 2.5 {read4 - settle} 1.8
+ {read5 - move - settle} 1.8 {read5 - settle} 1.6
+ {read6 - move - settle} 1.6 {read6 - settle} 1.0
+ {read7 - move - settle} 1.0 {read7 - settle} 0

* hold RECAL low
VRECAL recal_src 0 0

* request a reading once the node has settled
VSTART start_src 0 pwl 0 0
+ {read1} 0 {read1 + 0.2n} {vdd} {read1 + 20n} {vdd} {read1 + 20.2n} 0
+ {read2} 0 {read2 + 0.2n} {vdd} {read2 + 20n} {vdd} {read2 + 20.2n} 0
+ {read3} 0 {read3 + 0.2n} {vdd} {read3 + 20n} {vdd} {read3 + 20.2n} 0
+ {read4} 0 {read4 + 0.2n} {vdd} {read4 + 20n} {vdd} {read4 + 20.2n} 0
+ {read5} 0 {read5 + 0.2n} {vdd} {read5 + 20n} {vdd} {read5 + 20.2n} 0
+ {read6} 0 {read6 + 0.2n} {vdd} {read6 + 20n} {vdd} {read6 + 20.2n} 0
+ {read7} 0 {read7 + 0.2n} {vdd} {read7 + 20n} {vdd} {read7 + 20.2n} 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vddl) v(vstore_src) v(en) v(start) v(valid) v(under) v(ovf) v(samp_store)
+ v(vstore) v(vdd12) i(vdd12) v(xdut.xsel.gs) v(xdut.xsel.gc)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
* take the truncation error at trtol 4
* ngspice lowers trtol from 7 to 1 in a circuit with XSPICE instances unless xtrtol is set. At 4
* the sweeps gave the raw codes and errors of trtol 1 at every corner and an energy within 0.5 pJ,
* and the slow one took 0.62 of the CPU time; at 7 the slow sweep stopped with a time step too
* small at 2.81 us.
set xtrtol=4
* Start the record once the rails are up, because the logic outputs sit at half
* the rail while it ramps.
tran 0.5n $&stop 15n

* take the power of the analog top, drawn power positive
let v_store = v(vstore)
let i_store = (v(vstore_src) - v(vstore)) / 1k
let v_vdd12 = v(vdd12)
let i_vdd12 = -i(vdd12)

* name the gates of the selector's parallel PMOS
let gs = v(xdut.xsel.gs)
let gc = v(xdut.xsel.gc)
wrdata sweep.dat v(vddl) v(vstore_src) v(en) v(start) v(valid) v(under) v(ovf) v(samp_store)
+ v_store i_store v_vdd12 i_vdd12 gs gc
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
.endc
.end
