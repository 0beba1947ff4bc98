Comparator decision time from the plate step at 2.3 mV overdrive
.include ../spice/preamp.spice
.include ../spice/latch.spice

* supplies and reference
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvrefp vrefp 0 1.2

.param od=2.3m

* One comparator, its latch fired a set delay after the plate step
* Cycles: -full scale, +2.3 mV, +full scale, -2.3 mV. The plates step 20 ns after
* the rising clk, as the C-DAC does, through 5 kohm into 1 pF a side. The latch
* clock falls delay after the step and rises with the next clk edge, and reaches
* the latch through clkbuf_2 as in adc_top.
.subckt channel q clkc pre_p pre_n avdd dvdd vrefp cm=0.6 delay=480n
Vp src_p 0 PWL(0 {cm-0.6} 1.02u {cm-0.6} 1.025u {cm+od/2} 2.02u {cm+od/2} 2.025u {cm+0.6}
+ 3.02u {cm+0.6} 3.025u {cm-od/2})
Vn src_n 0 PWL(0 {cm+0.6} 1.02u {cm+0.6} 1.025u {cm-od/2} 2.02u {cm-od/2} 2.025u {cm-0.6}
+ 3.02u {cm-0.6} 3.025u {cm+od/2})
Rp src_p top_p 5k
Rn src_n top_n 5k
XCp top_p 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCn top_n 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Vclk clk_src 0 PULSE({dvdd} 0 {20n+delay} 2n 2n {976n-delay} 1u)
Rclk clk_src clk 50
Xclkbuf clk 0 0 dvdd dvdd clkc sky130_fd_sc_hd__clkbuf_2
Cclk clkc 0 5f $ estimated clock wire
Vipre avdd avdd_pre 0
Xpre top_p top_n pre_p pre_n vrefp 0 avdd_pre 0 preamp
Vilat avdd avdd_lat 0
Xlat pre_p pre_n clkc q qb avdd_lat 0 latch
Xqbuf q 0 0 dvdd dvdd comp sky130_fd_sc_hd__buf_1
Ccomp comp 0 5f $ estimated load of the register input
.ends channel

* channels at each input common mode and delay
* 480 ns is the converter's own latch edge, 500 ns after the rising clk.
X25low q25low c25low p25low n25low avdd dvdd vrefp channel cm=0.55 delay=25n
X50low q50low c50low p50low n50low avdd dvdd vrefp channel cm=0.55 delay=50n
X75low q75low c75low p75low n75low avdd dvdd vrefp channel cm=0.55 delay=75n
X100low q100low c100low p100low n100low avdd dvdd vrefp channel cm=0.55 delay=100n
X150low q150low c150low p150low n150low avdd dvdd vrefp channel cm=0.55 delay=150n
X200low q200low c200low p200low n200low avdd dvdd vrefp channel cm=0.55 delay=200n
X300low q300low c300low p300low n300low avdd dvdd vrefp channel cm=0.55 delay=300n
X400low q400low c400low p400low n400low avdd dvdd vrefp channel cm=0.55 delay=400n
X480low q480low c480low p480low n480low avdd dvdd vrefp channel cm=0.55 delay=480n
X25mid q25mid c25mid p25mid n25mid avdd dvdd vrefp channel cm=0.6 delay=25n
X50mid q50mid c50mid p50mid n50mid avdd dvdd vrefp channel cm=0.6 delay=50n
X75mid q75mid c75mid p75mid n75mid avdd dvdd vrefp channel cm=0.6 delay=75n
X100mid q100mid c100mid p100mid n100mid avdd dvdd vrefp channel cm=0.6 delay=100n
X150mid q150mid c150mid p150mid n150mid avdd dvdd vrefp channel cm=0.6 delay=150n
X200mid q200mid c200mid p200mid n200mid avdd dvdd vrefp channel cm=0.6 delay=200n
X300mid q300mid c300mid p300mid n300mid avdd dvdd vrefp channel cm=0.6 delay=300n
X400mid q400mid c400mid p400mid n400mid avdd dvdd vrefp channel cm=0.6 delay=400n
X480mid q480mid c480mid p480mid n480mid avdd dvdd vrefp channel cm=0.6 delay=480n
X25high q25high c25high p25high n25high avdd dvdd vrefp channel cm=0.65 delay=25n
X50high q50high c50high p50high n50high avdd dvdd vrefp channel cm=0.65 delay=50n
X75high q75high c75high p75high n75high avdd dvdd vrefp channel cm=0.65 delay=75n
X100high q100high c100high p100high n100high avdd dvdd vrefp channel cm=0.65 delay=100n
X150high q150high c150high p150high n150high avdd dvdd vrefp channel cm=0.65 delay=150n
X200high q200high c200high p200high n200high avdd dvdd vrefp channel cm=0.65 delay=200n
X300high q300high c300high p300high n300high avdd dvdd vrefp channel cm=0.65 delay=300n
X400high q400high c400high p400high n400high avdd dvdd vrefp channel cm=0.65 delay=400n
X480high q480high c480high p480high n480high avdd dvdd vrefp channel cm=0.65 delay=480n

.control
set num_threads=1
save v(avdd) v(dvdd) i(Vvrefp) v.x480mid.vipre#branch v.x480mid.vilat#branch v(p480mid) v(n480mid)
+ v(q25low) v(q50low) v(q75low) v(q100low) v(q150low) v(q200low) v(q300low) v(q400low) v(q480low)
+ v(q25mid) v(q50mid) v(q75mid) v(q100mid) v(q150mid) v(q200mid) v(q300mid) v(q400mid) v(q480mid)
+ v(q25high) v(q50high) v(q75high) v(q100high) v(q150high) v(q200high) v(q300high) v(q400high) v(q480high)
+ v(c25low) v(c50low) v(c75low) v(c100low) v(c150low) v(c200low) v(c300low) v(c400low) v(c480low)
+ v(c25mid) v(c50mid) v(c75mid) v(c100mid) v(c150mid) v(c200mid) v(c300mid) v(c400mid) v(c480mid)
+ v(c25high) v(c50high) v(c75high) v(c100high) v(c150high) v(c200high) v(c300high) v(c400high) v(c480high)
* Cap the time step at 2 ns
* The simulator shortens its step at every edge by itself. A 0.5 ns cap took 1.8
* times as long and moved the decision times by under 0.01 ns at every corner.
tran 0.5n 4u 0 2n

let od_value = 2.3m
let clk_half = v(dvdd)[0] / 2
let q_half = v(avdd)[0] / 2
let q_margin = 0.3 * v(avdd)[0]
let wrong = 0
let missed = 0
let worst = 0

* Judge each channel, longest delay first
* A channel decides right when the full-scale decision before the small one is
* right too, and q is more than 30% of avdd from the middle before the next
* rising clk, so a metastable latch counts as wrong. The figure of a common mode
* and polarity is the step-to-q time of the shortest delay from which every
* longer one decides right.
foreach side low mid high
  let best_pos = -1
  let best_neg = -1
  let chain_pos = 1
  let chain_neg = 1
  foreach delay 480 400 300 200 150 100 75 50 25
    let qd = v(q$delay$side) - q_half
    let cd = v(c$delay$side) - clk_half
    let q0 = 0
    let q1 = 0
    let q2 = 0
    let q3 = 0
    meas tran q0 find qd at=0.99u
    meas tran q1 find qd at=1.99u
    meas tran q2 find qd at=2.99u
    meas tran q3 find qd at=3.99u
    let right_pos = (q0 lt -q_margin) and (q1 gt q_margin)
    let right_neg = (q2 gt q_margin) and (q3 lt -q_margin)

    * positive: -full scale, then +2.3 mV from the step at 1.02 us
    let t_pos = -1
    if right_pos
      let fire = -1
      let cross = -1
      meas tran fire when cd=0 fall=1 from=1.0u to=1.99u
      meas tran cross when qd=0 rise=1 from=1.0u to=1.99u
      if (fire gt 0) and (cross gt fire)
        let t_pos = (cross - 1.02u) * 1e9
        let clk_q = (cross - fire) * 1e9
        echo "channel $side $delay ns positive: right, clk to q $&clk_q ns, step to q $&t_pos ns"
      else
        let missed = missed + 1
        echo "channel $side $delay ns positive: right, but its edges were not found"
      end
    else
      echo "channel $side $delay ns positive: wrong"
    end
    if chain_pos and (t_pos gt 0)
      let best_pos = t_pos
    else
      let chain_pos = 0
    end

    * negative: +full scale, then -2.3 mV from the step at 3.02 us
    let t_neg = -1
    if right_neg
      let fire = -1
      let cross = -1
      meas tran fire when cd=0 fall=1 from=3.0u to=3.99u
      meas tran cross when qd=0 fall=1 from=3.0u to=3.99u
      if (fire gt 0) and (cross gt fire)
        let t_neg = (cross - 3.02u) * 1e9
        let clk_q = (cross - fire) * 1e9
        echo "channel $side $delay ns negative: right, clk to q $&clk_q ns, step to q $&t_neg ns"
      else
        let missed = missed + 1
        echo "channel $side $delay ns negative: right, but its edges were not found"
      end
    else
      echo "channel $side $delay ns negative: wrong"
    end
    if chain_neg and (t_neg gt 0)
      let best_neg = t_neg
    else
      let chain_neg = 0
    end

    * 400 ns is the row's limit, so a wrong decision there or later fails
    if $delay eq 400
      if (chain_pos eq 0) or (chain_neg eq 0)
        let wrong = wrong + 1
      end
    end
  end
  echo "t_decision_pos_$side = $&best_pos"
  echo "t_decision_neg_$side = $&best_neg"
  if best_pos gt worst
    let worst = best_pos
  end
  if best_neg gt worst
    let worst = best_neg
  end
end

* Fail the row on a wrong decision at the longest delays
* Every channel from 400 ns on must decide right, so the figure is set above the
* row's 400 ns limit when one of them does not, or when a decision's edges are missing.
if (wrong gt 0) or (missed gt 0)
  let worst = 1000
end
echo "wrong_late_decisions = $&wrong"
echo "t_decision_ns = $&worst"

* settling of the preamp output to 0.6 mV at the input after the step at 1.02 us
* Taken on the 480 ns channel, whose latch fires after 1.5 us.
let pre_diff = v(p480mid) - v(n480mid)
let pre_final = 0
let settled = -1
meas tran pre_final find pre_diff at=1.495u
let settle_error = abs(pre_diff - pre_final) - 0.6m * abs(pre_final) / od_value
meas tran settled when settle_error=0 fall=last from=1.03u to=1.495u
if (settled gt 0) and (pre_final ne 0)
  let settle_ns = (settled - 1.02u) * 1e9
else
  let settle_ns = 1000
end
echo "preamp_settle_ns = $&settle_ns"

* preamp and bias power of the 480 ns channel, vrefp shared by all 27
meas tran ipre_avg avg v.x480mid.vipre#branch from=0 to=4u
meas tran iref_avg avg i(Vvrefp) from=0 to=4u
meas tran vdd_avg avg v(avdd) from=0 to=4u
let preamp_uw = (vdd_avg * ipre_avg - 1.2 * iref_avg / 27) * 1e6
echo "preamp_power_uw = $&preamp_uw"
meas tran ilat_avg avg v.x480mid.vilat#branch from=0 to=4u
let latch_uw = vdd_avg * ilat_avg * 1e6
echo "latch_power_uw = $&latch_uw"
.endc
.end
