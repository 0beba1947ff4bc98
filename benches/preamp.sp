Preamplifier noise, gain and tail headroom
.include ../spice/preamp.spice
.include ../spice/latch.spice

* supplies and reference
Vavdd avdd 0 {vdd}
Vvrefp vrefp 0 1.2

* inputs at the sampled common mode, differential drive on the positive side
Vcm cm 0 0.6
Vd inp cm DC 0 AC 1
Vn inn cm 0

* preamp loaded by the latch in reset, as it is while the top plates settle
Xpre inp inn outp outn vrefp avdd 0 preamp
Xlat outp outn avdd q qb avdd 0 latch

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is used for every analysis here.
option sparse

* tail headroom at both ends of the input common-mode range
alter vcm dc=0.55
op
let tail_vsd_cm055 = v(avdd) - v(xpre.tail)
echo "tail_vsd_cm055 = $&tail_vsd_cm055"
alter vcm dc=0.65
op
let tail_vsd_cm065 = v(avdd) - v(xpre.tail)
echo "tail_vsd_cm065 = $&tail_vsd_cm065"
alter vcm dc=0.6
op
let output_cm = (v(outp) + v(outn)) / 2
echo "output_cm_v = $&output_cm"

* DC differential gain
ac dec 10 1 1e9
let gain_diff = mag(v(outp) - v(outn))
meas ac gain_dc find gain_diff at=1
let gain_db = 20 * log10(gain_dc)
echo "gain_db = $&gain_db"
let gain_corner = gain_dc / sqrt(2)
meas ac f3db when gain_diff=gain_corner fall=1
let bandwidth = f3db / 1e6
echo "bandwidth_mhz = $&bandwidth"
set gain_value = $&gain_dc

* output noise from 1 Hz to 1 GHz, referred by the DC gain
noise v(outp,outn) Vd dec 20 1 1e9 1
let noise_mv = onoise_total / $gain_value * 1e3
echo "noise_mv = $&noise_mv"

* count poly resistors that make no noise at one output
* The bias chain is common mode and cancels in the difference, so this check uses outp alone.
noise v(outp) Vd dec 20 1 1e9 1
let silent = 0
let resistors = 0
foreach unit xrp1 xrp2 xrp3 xrp4 xrn1 xrn2 xrn3 xrn4 xrb1 xrb2 xrb3 xrb4 xrb5 xrb6 xrb7 xrb8 xrb9 xrb10 xrb11
  let resistors = resistors + 1
  set contribution = onoise_total_r.xpre.{$unit}.rbody
  let share = $contribution
  if share <= 1e-9
    let silent = silent + 1
  end
end
echo "poly_resistors = $&resistors"
echo "silent_resistors = $&silent"
.endc
.end
