Comparator decision time at 2.3 mV overdrive
.include ../spice/preamp.spice
.include ../spice/latch.spice

* supplies and reference
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvrefp vrefp 0 1.2

* clock through a kit buffer, high first so the latch starts in reset
Vclk clk_src 0 PULSE({dvdd} 0 500n 2n 2n 498n 1u)
Rclk clk_src clk_in 200
Xclkbuf clk_in 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_1
Cclk clk 0 5f $ estimated clock wire

.param od=2.3m

* one comparator for each input common mode
* Cycles: -full scale, +2.3 mV, +full scale, -2.3 mV. The plates step 20 ns after
* the rising clk, as the C-DAC does, through 5 kohm into 1 pF a side.
.subckt channel clk q qb avdd dvdd vrefp ipre cm=0.6
Vp src_p 0 PWL(0 {cm-0.6} 1.02u {cm-0.6} 1.025u {cm+od/2} 2.02u {cm+od/2} 2.025u {cm+0.6}
+ 3.02u {cm+0.6} 3.025u {cm-od/2})
Vn src_n 0 PWL(0 {cm+0.6} 1.02u {cm+0.6} 1.025u {cm-od/2} 2.02u {cm-od/2} 2.025u {cm-0.6}
+ 3.02u {cm-0.6} 3.025u {cm+od/2})
Rp src_p top_p 5k
Rn src_n top_n 5k
XCp top_p 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCn top_n 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Vipre avdd avdd_pre 0
Xpre top_p top_n pre_p pre_n vrefp avdd_pre 0 preamp
Vilat avdd avdd_lat 0
Xlat pre_p pre_n clk q qb avdd_lat 0 latch
Xqbuf q 0 0 dvdd dvdd comp sky130_fd_sc_hd__buf_1
Xqbbuf qb 0 0 dvdd dvdd compb sky130_fd_sc_hd__buf_1
Ccomp comp 0 5f $ estimated load of the register input
Ccompb compb 0 5f $ estimated load of the register input
.ends channel

Xlow clk qlow qblow avdd dvdd vrefp ilow channel cm=0.55
Xmid clk qmid qbmid avdd dvdd vrefp imid channel cm=0.6
Xhigh clk qhigh qbhigh avdd dvdd vrefp ihigh channel cm=0.65

.control
set num_threads=1
save v(clk) v(avdd) v(dvdd) v(qlow) v(qblow) v(qmid) v(qbmid) v(qhigh) v(qbhigh) i(Vvrefp) v.xmid.vipre#branch v.xmid.vilat#branch v(xmid.pre_p) v(xmid.pre_n)
tran 0.5n 4u

* clock edges at the latch
let clk_mid = v(clk) - v(dvdd)/2
meas tran fall_pos when clk_mid=0 fall=2
meas tran fall_neg when clk_mid=0 fall=4

let od_value = 2.3m
let wrong = 0
let worst = 0
foreach side low mid high
  let qd = v(q$side) - v(avdd)/2
  let qbd = v(qb$side) - v(avdd)/2
  meas tran q0 find qd at=0.98u
  meas tran q1 find qd at=1.98u
  meas tran q2 find qd at=2.98u
  meas tran q3 find qd at=3.98u
  meas tran qp find qd at=1.49u
  meas tran qbp find qbd at=3.49u

  * check every decision, then time the two small ones
  if q0 > 0
    let wrong = wrong + 1
  end
  if q2 < 0
    let wrong = wrong + 1
  end
  if q1 > 0 & qp < 0
    meas tran rise_pos when qd=0 rise=1 from=1.49u to=1.99u
    let t_pos = (rise_pos - fall_pos) * 1e9
    echo "t_decision_pos_$side = $&t_pos"
    if t_pos > worst
      let worst = t_pos
    end
  else
    let wrong = wrong + 1
  end
  if q3 < 0 & qbp < 0
    meas tran rise_neg when qbd=0 rise=1 from=3.49u to=3.99u
    let t_neg = (rise_neg - fall_neg) * 1e9
    echo "t_decision_neg_$side = $&t_neg"
    if t_neg > worst
      let worst = t_neg
    end
  else
    let wrong = wrong + 1
  end
end

if wrong > 0
  let worst = 1000
end
echo "wrong_decisions = $&wrong"
echo "t_decision_ns = $&worst"

* settling of the preamp output to 0.6 mV at the input after the step at 1.02 us
let pre_diff = v(xmid.pre_p) - v(xmid.pre_n)
meas tran pre_final find pre_diff at=1.495u
let settle_error = abs(pre_diff - pre_final) - 0.6m * abs(pre_final) / od_value
meas tran settled when settle_error=0 fall=last from=1.03u to=1.495u
let settle_ns = (settled - 1.02u) * 1e9
echo "preamp_settle_ns = $&settle_ns"

* preamp and bias power of one channel, vrefp shared by the three
meas tran ipre_avg avg v.xmid.vipre#branch from=0 to=4u
meas tran iref_avg avg i(Vvrefp) from=0 to=4u
meas tran vdd_avg avg v(avdd) from=0 to=4u
let preamp_uw = (vdd_avg * ipre_avg - 1.2 * iref_avg / 3) * 1e6
echo "preamp_power_uw = $&preamp_uw"
meas tran ilat_avg avg v.xmid.vilat#branch from=0 to=4u
let latch_uw = vdd_avg * ilat_avg * 1e6
echo "latch_power_uw = $&latch_uw"
.endc
.end
