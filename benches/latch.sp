Latch regeneration at the comparator's 2.3 mV, driven as in the converter
.include ../spice/latch.spice

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* 1 MHz clock through the kit buffer, as in adc_top
* The latch resets while clk is high and decides in the second half of each microsecond.
Vclk clk_src 0 PULSE(0 {dvdd} 0 2n 2n 498n 1u)
Rclk clk_src clk 50
Xclkc clk 0 0 dvdd dvdd clkc sky130_fd_sc_hd__clkbuf_2

* inputs at 0.42 V through 562 kohm, near the preamp's 601 kohm load
* The difference is the comparator's 2.3 mV times 4.6, the preamp's lowest gain
* over the corners. It changes sign at each rising clk, 500 ns before the latch
* fires: negative to set qb, then positive (q rises) and negative again (qb rises).
* At a fifth of 2.3 mV (0.46 mV) the schematic decided wrongly at ff_hot, where
* from 562 kohm it needs more than that to undo the decision before.
.param od=10.6m
Vp src_p 0 PWL(0 {0.42-od/2} 1u {0.42-od/2} 1.002u {0.42+od/2} 2u {0.42+od/2} 2.002u {0.42-od/2})
Vn src_n 0 PWL(0 {0.42+od/2} 1u {0.42+od/2} 1.002u {0.42-od/2} 2u {0.42-od/2} 2.002u {0.42+od/2})
Rp src_p inp 562k
Rn src_n inn 562k

* latch, q into the kit buffer of adc_top, qb unloaded
Xlat inp inn clkc q qb avdd 0 latch
Xcomp q 0 0 dvdd dvdd comp sky130_fd_sc_hd__buf_1
Ccomp comp 0 5f $ estimated load of the register input

.control
set num_threads=1

* Tighten the tolerances over the signoff options, which keep reltol at 1e-4.
* There the schematic at tt, fed decisions from -4 to +4 mV, flipped back and
* forth over a 3 mV band. From reltol 1e-5 with vntol 1e-8 down to reltol 1e-6 it
* flipped once, at the same input, and the figure here moved by 0.01 ns.
option reltol=1e-5 vntol=1e-8 abstol=1e-14
echo running three decisions at 10.6 mV
save v(clkc) v(q) v(qb) v(dvdd)
tran 0.1n 3u 0 0.2n

let half = v(dvdd)[0] / 2
let high = 0.9 * v(dvdd)[0]
let low = 0.1 * v(dvdd)[0]

* time each rise from the falling clk at the latch
* Every measure starts at a value that fails the figure, because a failed measure
* keeps the value it had.
let clk_pos = -1
let clk_neg = -1
let rise_pos = -2
let rise_neg = -2
meas tran clk_pos when v(clkc)=$&half fall=1 from=1.4u to=1.6u
meas tran rise_pos when v(q)=$&half rise=1 from=1.5u to=2u
meas tran clk_neg when v(clkc)=$&half fall=1 from=2.4u to=2.6u
meas tran rise_neg when v(qb)=$&half rise=1 from=2.5u to=3u

* check that each decision is right and held at the end of its evaluation
let q_pos = 0
let qb_pos = 0
let q_neg = 0
let qb_neg = 0
meas tran q_pos find v(q) at=1.99u
meas tran qb_pos find v(qb) at=1.99u
meas tran q_neg find v(q) at=2.99u
meas tran qb_neg find v(qb) at=2.99u

* A wrong, missing or unfinished decision reads 1000 ns, far above the row's limit.
let regeneration_pos_ns = 1000
if (clk_pos gt 0) and (rise_pos gt clk_pos) and (q_pos gt high) and (qb_pos lt low)
  let regeneration_pos_ns = (rise_pos - clk_pos) * 1e9
else
  echo "positive input: q did not rise, or the decision is wrong"
end
let regeneration_neg_ns = 1000
if (clk_neg gt 0) and (rise_neg gt clk_neg) and (qb_neg gt high) and (q_neg lt low)
  let regeneration_neg_ns = (rise_neg - clk_neg) * 1e9
else
  echo "negative input: qb did not rise, or the decision is wrong"
end
print regeneration_pos_ns regeneration_neg_ns

* take the slower sign
let regeneration_ns = regeneration_pos_ns
if regeneration_neg_ns gt regeneration_ns
  let regeneration_ns = regeneration_neg_ns
end
print regeneration_ns
rusage totiter traniter trantime
.endc
.end
