gwasd2 timing: clock generator and comparator with their switch loads

.param mode=0
.param vic=0.9
.param period={mode > 0.5 ? 1/1.024e6 : 1/256e3}
.param edge=2n
.param settle={period/8}
.param ramp=10n
.param tstop={10*period}

* supplies and references
vdd vdd 0 {vdd}
vcm_source vcm_pin 0 0.9
rcm vcm_pin vcm 100
ccm vcm 0 100p

* period, read back by the control block
vperiod period_probe 0 {period}

* clock, high at the start so the comparator starts in reset
vclk clk_source 0 pulse({vdd} 0 {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 50

* comparator input, one differential value per cycle, changed during reset
* cycles 1 to 4 at 1 mV and 5 to 8 at 10 uV alternate in sign, cycle 9 holds rst high
vdiff diff 0 pwl(0 -1m
+ {1*period+settle} -1m {1*period+settle+ramp} 1m
+ {2*period+settle} 1m {2*period+settle+ramp} -1m
+ {3*period+settle} -1m {3*period+settle+ramp} 1m
+ {4*period+settle} 1m {4*period+settle+ramp} -1m
+ {5*period+settle} -1m {5*period+settle+ramp} 10u
+ {6*period+settle} 10u {6*period+settle+ramp} -10u
+ {7*period+settle} -10u {7*period+settle+ramp} 10u
+ {8*period+settle} 10u {8*period+settle+ramp} -10u
+ {9*period+settle} -10u {9*period+settle+ramp} -1m)
binp inp_source 0 v = {vic} + 0.5*v(diff)
binn inn_source 0 v = {vic} - 0.5*v(diff)
rinp inp_source inp 1k
rinn inn_source inn 1k
vrst rst_source 0 pwl(0 0 {9*period+settle} 0 {9*period+settle+edge} {vdd})
rrst rst_source rst 1k

* blocks
xclock vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db gwasd2_clock
xcomparator vdd 0 inp inn p1 p2d rst dp dpb dn dnb bit gwasd2_comparator
xchop vdd 0 p1d p2d rst chop cid cidb cix cixb cod codb cox coxb gwasd2_chop_clock
vchop chop_source 0 {vdd}
rchop chop_source chop 50
* latch, delayed phases and divider start in a known state
.nodeset v(bit)=0 v(xcomparator.bitb)={vdd} v(p1d)={vdd} v(p2d)=0 v(xchop.q)=0 v(xchop.sl)={vdd}

* wire loads
cw_p1 p1 0 30f $ clock route across the core
cw_p1b p1b 0 30f $ clock route across the core
cw_p1d p1d 0 30f $ clock route across the core
cw_p1db p1db 0 30f $ clock route across the core
cw_p2 p2 0 30f $ clock route across the core
cw_p2b p2b 0 30f $ clock route across the core
cw_p2d p2d 0 30f $ clock route across the core
cw_p2db p2db 0 30f $ clock route across the core
cw_dp dp 0 30f $ dac gate route to both integrators
cw_dpb dpb 0 30f $ dac gate route to both integrators
cw_dn dn 0 30f $ dac gate route to both integrators
cw_dnb dnb 0 30f $ dac gate route to both integrators
cw_bit bit 0 20f $ output route to the decimator
cw_cid cid 0 30f $ chopper route into the core
cw_cidb cidb 0 30f $ chopper route into the core
cw_cix cix 0 30f $ chopper route into the core
cw_cixb cixb 0 30f $ chopper route into the core
cw_cod cod 0 30f $ chopper route into the core
cw_codb codb 0 30f $ chopper route into the core
cw_cox cox 0 30f $ chopper route into the core
cw_coxb coxb 0 30f $ chopper route into the core

* p1 load
xload_p1_0 vcm vcm p1 p1b vdd 0 gwasd2_switch
xload_p1_1 vcm vcm p1 p1b vdd 0 gwasd2_switch
xload_p1_2 vcm vcm p1 p1b vdd 0 gwasd2_switch
xload_p1_3 vcm vcm p1 p1b vdd 0 gwasd2_switch
xload_p1_4 vcm vcm p1 p1b vdd 0 gwasd2_switch
xload_p1_5 vcm vcm p1 p1b vdd 0 gwasd2_switch
xload_p1_6 vcm vcm p1 p1b vdd 0 gwasd2_switch
xload_p1_7 vcm vcm p1 p1b vdd 0 gwasd2_switch
xload_p1_8 vcm vcm p1 p1b vdd 0 gwasd2_switch
xload_p1_9 vcm vcm p1 p1b vdd 0 gwasd2_switch
xload_p1_10 vcm vcm p1 p1b vdd 0 gwasd2_switch
xload_p1_11 vcm vcm p1 p1b vdd 0 gwasd2_switch

* p2 load
xload_p2_0 vcm vcm p2 p2b vdd 0 gwasd2_switch
xload_p2_1 vcm vcm p2 p2b vdd 0 gwasd2_switch
xload_p2_2 vcm vcm p2 p2b vdd 0 gwasd2_switch
xload_p2_3 vcm vcm p2 p2b vdd 0 gwasd2_switch
xload_p2_4 vcm vcm p2 p2b vdd 0 gwasd2_switch
xload_p2_5 vcm vcm p2 p2b vdd 0 gwasd2_switch
xload_p2_6 vcm vcm p2 p2b vdd 0 gwasd2_switch
xload_p2_7 vcm vcm p2 p2b vdd 0 gwasd2_switch
xload_p2_8 vcm vcm p2 p2b vdd 0 gwasd2_switch
xload_p2_9 vcm vcm p2 p2b vdd 0 gwasd2_switch
xload_p2_10 vcm vcm p2 p2b vdd 0 gwasd2_switch
xload_p2_11 vcm vcm p2 p2b vdd 0 gwasd2_switch

* p1d load
xload_p1d_0 vcm vcm p1d p1db vdd 0 gwasd2_switch
xload_p1d_1 vcm vcm p1d p1db vdd 0 gwasd2_switch
xload_p1d_2 vcm vcm p1d p1db vdd 0 gwasd2_switch
xload_p1d_3 vcm vcm p1d p1db vdd 0 gwasd2_switch
xload_p1d_4 vcm vcm p1d p1db vdd 0 gwasd2_switch
xload_p1d_5 vcm vcm p1d p1db vdd 0 gwasd2_switch
xload_p1d_6 vcm vcm p1d p1db vdd 0 gwasd2_switch
xload_p1d_7 vcm vcm p1d p1db vdd 0 gwasd2_switch

* p2d load
xload_p2d_0 vcm vcm p2d p2db vdd 0 gwasd2_switch
xload_p2d_1 vcm vcm p2d p2db vdd 0 gwasd2_switch
xload_p2d_2 vcm vcm p2d p2db vdd 0 gwasd2_switch
xload_p2d_3 vcm vcm p2d p2db vdd 0 gwasd2_switch
xload_p2d_4 vcm vcm p2d p2db vdd 0 gwasd2_switch
xload_p2d_5 vcm vcm p2d p2db vdd 0 gwasd2_switch
xload_p2d_6 vcm vcm p2d p2db vdd 0 gwasd2_switch
xload_p2d_7 vcm vcm p2d p2db vdd 0 gwasd2_switch

* dp load
xload_dp_0 vcm vcm dp dpb vdd 0 gwasd2_switch
xload_dp_1 vcm vcm dp dpb vdd 0 gwasd2_switch
xload_dp_2 vcm vcm dp dpb vdd 0 gwasd2_switch
xload_dp_3 vcm vcm dp dpb vdd 0 gwasd2_switch
xload_dp_4 vcm vcm dp dpb vdd 0 gwasd2_switch
xload_dp_5 vcm vcm dp dpb vdd 0 gwasd2_switch
xload_dp_6 vcm vcm dp dpb vdd 0 gwasd2_switch
xload_dp_7 vcm vcm dp dpb vdd 0 gwasd2_switch

* dn load
xload_dn_0 vcm vcm dn dnb vdd 0 gwasd2_switch
xload_dn_1 vcm vcm dn dnb vdd 0 gwasd2_switch
xload_dn_2 vcm vcm dn dnb vdd 0 gwasd2_switch
xload_dn_3 vcm vcm dn dnb vdd 0 gwasd2_switch
xload_dn_4 vcm vcm dn dnb vdd 0 gwasd2_switch
xload_dn_5 vcm vcm dn dnb vdd 0 gwasd2_switch
xload_dn_6 vcm vcm dn dnb vdd 0 gwasd2_switch
xload_dn_7 vcm vcm dn dnb vdd 0 gwasd2_switch

* cid load, two positions of four units
xload_cid_0 vcm vcm cid cidb vdd 0 gwasd2_switch
xload_cid_1 vcm vcm cid cidb vdd 0 gwasd2_switch
xload_cid_2 vcm vcm cid cidb vdd 0 gwasd2_switch
xload_cid_3 vcm vcm cid cidb vdd 0 gwasd2_switch
xload_cid_4 vcm vcm cid cidb vdd 0 gwasd2_switch
xload_cid_5 vcm vcm cid cidb vdd 0 gwasd2_switch
xload_cid_6 vcm vcm cid cidb vdd 0 gwasd2_switch
xload_cid_7 vcm vcm cid cidb vdd 0 gwasd2_switch

* cix load, two positions of four units
xload_cix_0 vcm vcm cix cixb vdd 0 gwasd2_switch
xload_cix_1 vcm vcm cix cixb vdd 0 gwasd2_switch
xload_cix_2 vcm vcm cix cixb vdd 0 gwasd2_switch
xload_cix_3 vcm vcm cix cixb vdd 0 gwasd2_switch
xload_cix_4 vcm vcm cix cixb vdd 0 gwasd2_switch
xload_cix_5 vcm vcm cix cixb vdd 0 gwasd2_switch
xload_cix_6 vcm vcm cix cixb vdd 0 gwasd2_switch
xload_cix_7 vcm vcm cix cixb vdd 0 gwasd2_switch

* cod load, two positions of four units
xload_cod_0 vcm vcm cod codb vdd 0 gwasd2_switch
xload_cod_1 vcm vcm cod codb vdd 0 gwasd2_switch
xload_cod_2 vcm vcm cod codb vdd 0 gwasd2_switch
xload_cod_3 vcm vcm cod codb vdd 0 gwasd2_switch
xload_cod_4 vcm vcm cod codb vdd 0 gwasd2_switch
xload_cod_5 vcm vcm cod codb vdd 0 gwasd2_switch
xload_cod_6 vcm vcm cod codb vdd 0 gwasd2_switch
xload_cod_7 vcm vcm cod codb vdd 0 gwasd2_switch

* cox load, two positions of four units
xload_cox_0 vcm vcm cox coxb vdd 0 gwasd2_switch
xload_cox_1 vcm vcm cox coxb vdd 0 gwasd2_switch
xload_cox_2 vcm vcm cox coxb vdd 0 gwasd2_switch
xload_cox_3 vcm vcm cox coxb vdd 0 gwasd2_switch
xload_cox_4 vcm vcm cox coxb vdd 0 gwasd2_switch
xload_cox_5 vcm vcm cox coxb vdd 0 gwasd2_switch
xload_cox_6 vcm vcm cox coxb vdd 0 gwasd2_switch
xload_cox_7 vcm vcm cox coxb vdd 0 gwasd2_switch

* tight tolerances, so that a 10 uV decision is made by the circuit and not by the solver
.options reltol=1e-6 vntol=1e-8 abstol=1e-14
.tran 0.1n {tstop} 0 5n

.control
set num_threads=1
save v(vdd) v(period_probe) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(bit) v(dp) v(dn) v(rst) v(cid) v(cidb) v(cix) v(cixb) v(cod) v(codb) v(cox) v(coxb)
run
rusage all
inventory
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata chop.dat v(vdd) v(rst) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(cid) v(cidb) v(cix) v(cixb) v(cod) v(codb) v(cox) v(coxb)

let supply = v(vdd)[0]
let half = 0.5*supply
let high = 0.9*supply
let low = 0.1*supply
let period = v(period_probe)[0]
let valid_clock = 1
let valid_decision = 1
let valid_margin = 1

* start in phase 1, otherwise the operating point has failed
if v(p1)[0] < high
  let valid_clock = 0
end
if v(p2)[0] > low
  let valid_clock = 0
end

define later(a, b) (a + b + abs(a - b))/2
define earlier(a, b) (a + b - abs(a - b))/2
let dead = 1
let lag = 1

* phase 1 to phase 2, cycles 1 to 8
foreach n 2 3 4 5 6 7 8 9
  let off_main = -1
  let off_main_b = -1
  let off_delayed = -1
  let off_delayed_b = -1
  let on_main = -1
  let on_main_b = -1
  let on_delayed = -1
  let on_delayed_b = -1
  meas tran off_main when v(p1)=$&half fall=$n
  meas tran off_main_b when v(p1b)=$&half rise=$n
  meas tran off_delayed when v(p1d)=$&half fall=$n
  meas tran off_delayed_b when v(p1db)=$&half rise=$n
  meas tran on_main when v(p2)=$&half rise=$n
  meas tran on_main_b when v(p2b)=$&half fall=$n
  meas tran on_delayed when v(p2d)=$&half rise=$n
  meas tran on_delayed_b when v(p2db)=$&half fall=$n
  let first = earlier(earlier(off_main, off_main_b), earlier(off_delayed, off_delayed_b))
  let first = earlier(first, earlier(earlier(on_main, on_main_b), earlier(on_delayed, on_delayed_b)))
  if first < 0
    let valid_clock = 0
  end
  let this_lag = earlier(off_delayed, off_delayed_b) - later(off_main, off_main_b)
  let last_off = later(later(off_main, off_main_b), later(off_delayed, off_delayed_b))
  let first_on = earlier(earlier(on_main, on_main_b), earlier(on_delayed, on_delayed_b))
  let lag = earlier(lag, this_lag)
  let dead = earlier(dead, first_on - last_off)
end

* phase 2 to phase 1, cycles 1 to 8
foreach n 1 2 3 4 5 6 7 8
  let off_main = -1
  let off_main_b = -1
  let off_delayed = -1
  let off_delayed_b = -1
  let on_main = -1
  let on_main_b = -1
  let on_delayed = -1
  let on_delayed_b = -1
  meas tran off_main when v(p2)=$&half fall=$n
  meas tran off_main_b when v(p2b)=$&half rise=$n
  meas tran off_delayed when v(p2d)=$&half fall=$n
  meas tran off_delayed_b when v(p2db)=$&half rise=$n
  meas tran on_main when v(p1)=$&half rise=$n
  meas tran on_main_b when v(p1b)=$&half fall=$n
  meas tran on_delayed when v(p1d)=$&half rise=$n
  meas tran on_delayed_b when v(p1db)=$&half fall=$n
  let first = earlier(earlier(off_main, off_main_b), earlier(off_delayed, off_delayed_b))
  let first = earlier(first, earlier(earlier(on_main, on_main_b), earlier(on_delayed, on_delayed_b)))
  if first < 0
    let valid_clock = 0
  end
  let this_lag = earlier(off_delayed, off_delayed_b) - later(off_main, off_main_b)
  let last_off = later(later(off_main, off_main_b), later(off_delayed, off_delayed_b))
  let first_on = earlier(earlier(on_main, on_main_b), earlier(on_delayed, on_delayed_b))
  let lag = earlier(lag, this_lag)
  let dead = earlier(dead, first_on - last_off)
end

* decisions in cycles 1 to 9, expected bit of each
compose expected values 1 0 1 0 1 0 1 0 0
let decision = 0
let margin = 1
let index = 0
while index < 9
  let n = index + 2
  let want = expected[index]
  let fall_p1 = -1
  let rise_p2d = -1
  meas tran fall_p1 when v(p1)=$&half fall=$&n
  meas tran rise_p2d when v(p2d)=$&half rise=$&n
  if fall_p1 < 0 or rise_p2d < 0
    let valid_decision = 0
    let valid_margin = 0
  end
  let sample = rise_p2d + 20e-9
  let idle = fall_p1 - period/4
  let bit_now = -1
  let dp_now = -1
  let dn_now = -1
  let dp_idle = -1
  let dn_idle = -1
  meas tran bit_now find v(bit) at=$&sample
  meas tran dp_now find v(dp) at=$&sample
  meas tran dn_now find v(dn) at=$&sample
  meas tran dp_idle find v(dp) at=$&idle
  meas tran dn_idle find v(dn) at=$&idle
  if dp_idle > low or dn_idle > low or dp_idle < -0.5 or dn_idle < -0.5
    let valid_margin = 0
  end
  if index < 8
    let cross = -1
    let settled = -1
    if want > 0.5
      meas tran cross when v(bit)=$&half rise=1 td=$&fall_p1
      meas tran settled when v(bit)=$&high rise=1 td=$&fall_p1
      if bit_now < high or dp_now < high or dn_now > low
        let valid_decision = 0
        let valid_margin = 0
      end
    else
      meas tran cross when v(bit)=$&half fall=1 td=$&fall_p1
      meas tran settled when v(bit)=$&low fall=1 td=$&fall_p1
      if bit_now > low or dn_now < high or dp_now > low
        let valid_decision = 0
        let valid_margin = 0
      end
    end
    if cross < fall_p1 or settled < fall_p1 or settled > rise_p2d
      let valid_decision = 0
      let valid_margin = 0
    end
    if index < 4
      if cross - fall_p1 > decision
        let decision = cross - fall_p1
      end
    else
      if rise_p2d - settled < margin
        let margin = rise_p2d - settled
      end
    end
  else
    * rst high with a negative input still selects VREF+ on the positive side
    if dp_now < high or dn_now > low
      let valid_margin = 0
    end
  end
  let index = index + 1
end

* dp and dn never high together
let overlap = vecmax(v(dp)*v(dn))
if overlap > low*low
  let valid_margin = 0
end

if valid_clock > 0.5
  let dead_ns = dead*1e9
  let lag_ns = lag*1e9
  echo "dead_ns = $&dead_ns"
  echo "lag_ns = $&lag_ns"
end
if valid_decision > 0.5
  let decision_ns = decision*1e9
  echo "decision_ns = $&decision_ns"
end
if valid_margin > 0.5
  let margin_ns = margin*1e9
  echo "margin_ns = $&margin_ns"
end
.endc
.end
