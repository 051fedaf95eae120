* idle bench

.include ../cells/tav_top.spice

* feed the logic rail
VL vddl 0 pwl 0 0 10n {vdd}
VOFF off_src 0 0
ROFF off_src off 100

* feed the low copy
VDD12_LOW vdd12_low 0 pwl 0 0 10n {vdd}
VSTORE_LOW vstore_low_src 0 pwl 0 0 10n {1.6 + 0}
RSTORE_LOW vstore_low_src vstore_low 1k
VCAL_LOW vcal_low_src 0 pwl 0 0 10n {vcal}
RCAL_LOW vcal_low_src vcal_low 1k

* hold the low copy's inputs low
XBEN_LOW en_low off vddl 0 sg13g2_buf_1
XBRUN_LOW run_low off vddl 0 sg13g2_buf_1
XBCONV_LOW conv_low off vddl 0 sg13g2_buf_1
XBSS_LOW samp_store_low off vddl 0 sg13g2_buf_1
XBSC_LOW samp_cal_low off vddl 0 sg13g2_buf_1
XBSEL_LOW select_low off vddl 0 sg13g2_buf_1

* low copy, loaded by the logic's input buffers
XLOW vstore_low vcal_low vdd12_low 0 en_low run_low conv_low samp_store_low samp_cal_low select_low tick_low win_low tav_top
XBTICK_LOW tick_low_l tick_low vddl 0 sg13g2_buf_1
XBWIN_LOW win_low_l win_low vddl 0 sg13g2_buf_1

* feed the high copy
VDD12_HIGH vdd12_high 0 pwl 0 0 10n {vdd}
VSTORE_HIGH vstore_high_src 0 pwl 0 0 10n {3.3 + 0}
RSTORE_HIGH vstore_high_src vstore_high 1k
VCAL_HIGH vcal_high_src 0 pwl 0 0 10n {vcal}
RCAL_HIGH vcal_high_src vcal_high 1k

* hold the high copy's inputs low
XBEN_HIGH en_high off vddl 0 sg13g2_buf_1
XBRUN_HIGH run_high off vddl 0 sg13g2_buf_1
XBCONV_HIGH conv_high off vddl 0 sg13g2_buf_1
XBSS_HIGH samp_store_high off vddl 0 sg13g2_buf_1
XBSC_HIGH samp_cal_high off vddl 0 sg13g2_buf_1
XBSEL_HIGH select_high off vddl 0 sg13g2_buf_1

* high copy
XHIGH vstore_high vcal_high vdd12_high 0 en_high run_high conv_high samp_store_high samp_cal_high select_high tick_high win_high tav_top
XBTICK_HIGH tick_high_l tick_high vddl 0 sg13g2_buf_1
XBWIN_HIGH win_high_l win_high vddl 0 sg13g2_buf_1

* enabled copies between readings: EN high, RUN and the other controls low
VON on_src 0 pwl 0 0 10n {vdd}
RON on_src on 100

* feed the enabled low copy
VDD12_ENLOW vdd12_enlow 0 pwl 0 0 10n {vdd}
VSTORE_ENLOW vstore_enlow_src 0 pwl 0 0 10n {1.6 + 0}
RSTORE_ENLOW vstore_enlow_src vstore_enlow 1k
VCAL_ENLOW vcal_enlow_src 0 pwl 0 0 10n {vcal}
RCAL_ENLOW vcal_enlow_src vcal_enlow 1k

* hold the enabled low copy's inputs, EN high
XBEN_ENLOW en_enlow on vddl 0 sg13g2_buf_1
XBRUN_ENLOW run_enlow off vddl 0 sg13g2_buf_1
XBCONV_ENLOW conv_enlow off vddl 0 sg13g2_buf_1
XBSS_ENLOW samp_store_enlow off vddl 0 sg13g2_buf_1
XBSC_ENLOW samp_cal_enlow off vddl 0 sg13g2_buf_1
XBSEL_ENLOW select_enlow off vddl 0 sg13g2_buf_1

* enabled low copy
XENLOW vstore_enlow vcal_enlow vdd12_enlow 0 en_enlow run_enlow conv_enlow samp_store_enlow samp_cal_enlow select_enlow
+ tick_enlow win_enlow tav_top
XBTICK_ENLOW tick_enlow_l tick_enlow vddl 0 sg13g2_buf_1
XBWIN_ENLOW win_enlow_l win_enlow vddl 0 sg13g2_buf_1

* feed the enabled high copy
VDD12_ENHIGH vdd12_enhigh 0 pwl 0 0 10n {vdd}
VSTORE_ENHIGH vstore_enhigh_src 0 pwl 0 0 10n {3.3 + 0}
RSTORE_ENHIGH vstore_enhigh_src vstore_enhigh 1k
VCAL_ENHIGH vcal_enhigh_src 0 pwl 0 0 10n {vcal}
RCAL_ENHIGH vcal_enhigh_src vcal_enhigh 1k

* hold the enabled high copy's inputs, EN high
XBEN_ENHIGH en_enhigh on vddl 0 sg13g2_buf_1
XBRUN_ENHIGH run_enhigh off vddl 0 sg13g2_buf_1
XBCONV_ENHIGH conv_enhigh off vddl 0 sg13g2_buf_1
XBSS_ENHIGH samp_store_enhigh off vddl 0 sg13g2_buf_1
XBSC_ENHIGH samp_cal_enhigh off vddl 0 sg13g2_buf_1
XBSEL_ENHIGH select_enhigh off vddl 0 sg13g2_buf_1

* enabled high copy
XENHIGH vstore_enhigh vcal_enhigh vdd12_enhigh 0 en_enhigh run_enhigh conv_enhigh samp_store_enhigh samp_cal_enhigh
+ select_enhigh tick_enhigh win_enhigh tav_top
XBTICK_ENHIGH tick_enhigh_l tick_enhigh vddl 0 sg13g2_buf_1
XBWIN_ENHIGH win_enhigh_l win_enhigh vddl 0 sg13g2_buf_1

.control
save i(vdd12_low) i(vstore_low) i(vcal_low) i(vdd12_high) i(vstore_high) i(vcal_high)
save i(vdd12_enlow) i(vstore_enlow) i(vcal_enlow) i(vdd12_enhigh) i(vstore_enhigh) i(vcal_enhigh)
tran 50n 100u

* add what each source delivers
* The lower of VSTORE and VCAL takes a little back-feed current in, which is not credited
* against the other rails. The options set no rshunt, so the figure holds no shunt current.
* With rshunt=1e12 it would gain about 1 pA a volt on each node above ground, some 60 nodes
* and 0.06 nA a copy.
let low = (-i(vdd12_low) + abs(i(vdd12_low)) - i(vstore_low) + abs(i(vstore_low)) - i(vcal_low) + abs(i(vcal_low))) / 2
let high = (-i(vdd12_high) + abs(i(vdd12_high)) - i(vstore_high) + abs(i(vstore_high)) - i(vcal_high) + abs(i(vcal_high))) / 2
let enlow = (-i(vdd12_enlow) + abs(i(vdd12_enlow)) - i(vstore_enlow) + abs(i(vstore_enlow)) - i(vcal_enlow) + abs(i(vcal_enlow))) / 2
let enhigh = (-i(vdd12_enhigh) + abs(i(vdd12_enhigh)) - i(vstore_enhigh) + abs(i(vstore_enhigh)) - i(vcal_enhigh) + abs(i(vcal_enhigh))) / 2

* average two late windows
* The supply ramps leave charge on VS that leaks away over tens of microseconds,
* and the fast corner's current stops moving after about 40 us.
* A failed measure keeps the value set here, which no average of the sums can take.
let low_early = -1
let low_late = -1
let high_early = -1
let high_late = -1
let enlow_early = -1
let enlow_late = -1
let enhigh_early = -1
let enhigh_late = -1
meas tran low_early avg low from=60u to=80u
meas tran low_late avg low from=80u to=100u
meas tran high_early avg high from=60u to=80u
meas tran high_late avg high from=80u to=100u
meas tran enlow_early avg enlow from=60u to=80u
meas tran enlow_late avg enlow from=80u to=100u
meas tran enhigh_early avg enhigh from=60u to=80u
meas tran enhigh_late avg enhigh from=80u to=100u
let failed = (low_early lt 0) + (low_late lt 0) + (high_early lt 0) + (high_late lt 0)
let failed = failed + (enlow_early lt 0) + (enlow_late lt 0) + (enhigh_early lt 0) + (enhigh_late lt 0)
if failed gt 0
  echo "idle: a current measure failed"
  quit 1
end

* take the larger copy
let early = high_early * (high_early ge low_early) + low_early * (low_early gt high_early)
let late = high_late * (high_late ge low_late) + low_late * (low_late gt high_late)
let en_early = enhigh_early * (enhigh_early ge enlow_early) + enlow_early * (enlow_early gt enhigh_early)
let en_late = enhigh_late * (enhigh_late ge enlow_late) + enlow_late * (enlow_late gt enhigh_late)

* fail while the current still rises
* A current that is still rising at the end of the run would understate the idle figure.
if late gt 1.05 * early
  echo "idle: the current still rises, from $&early A to $&late A"
  quit 1
end
if en_late gt 1.05 * en_early
  echo "idle: the enabled current still rises, from $&en_early A to $&en_late A"
  quit 1
end

let i_idle_low_na = low_late * 1e9
let i_idle_high_na = high_late * 1e9
let i_idle_early_na = early * 1e9
let i_idle_na = late * 1e9
echo "i_idle_low_na = $&i_idle_low_na"
echo "i_idle_high_na = $&i_idle_high_na"
echo "i_idle_early_na = $&i_idle_early_na"
echo "i_idle_na = $&i_idle_na"
let i_idle_enlow_na = enlow_late * 1e9
let i_idle_enhigh_na = enhigh_late * 1e9
let i_idle_enabled_na = en_late * 1e9
echo "i_idle_enlow_na = $&i_idle_enlow_na"
echo "i_idle_enhigh_na = $&i_idle_enhigh_na"
echo "i_idle_enabled_na = $&i_idle_enabled_na"
.endc
.end
