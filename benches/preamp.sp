Preamplifier noise, gain and tail headroom, with a latch noise estimate
.include ../spice/preamp.spice
.include ../spice/latch.spice

* supplies and reference
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvrefp vrefp 0 1.2

* inputs at the sampled common mode, differential drive on the positive side
Vcm cm 0 0.6
Vd inp cm DC 0 AC 1
Vn inn cm 0

* preamp loaded by the latch in reset, as it is while the top plates settle
Xpre inp inn outp outn vrefp 0 avdd 0 preamp
Xlat outp outn avdd q qb avdd 0 latch

* latch held in its integration phase, inputs at the preamp output common mode
* The tail is on and the inner nodes are held at 0.2 V, where the input pair is
* saturated and the cross pair still off. The held currents are read as a voltage
* by a 1 kohm transresistance, so the input pair's noise shows without regeneration.
* The inputs sit on a noiseless source, set to the output common mode once it is
* known, so that no preamp noise enters held_diff.
Vlat_cm lat_cm 0 0.4
Vlatch_in lat_cm lin_int DC 0 AC 1
Xlat_int lin_int lat_cm 0 q_int qb_int avdd 0 latch
Vdi1 xlat_int.di1 0 0.2
Vdi2 xlat_int.di2 0 0.2
Bdiff held_diff 0 V = (i(Vdi1) - i(Vdi2)) * 1k

* latch clocked once through a kit buffer to time its integration phase
Vclk clk_src 0 PULSE({dvdd} 0 10n 0.1n 0.1n 100n 200n)
Rclk clk_src clk_in 200
Xclkbuf clk_in 0 0 dvdd dvdd clk_tr sky130_fd_sc_hd__buf_1
Cclk clk_tr 0 5f $ estimated clock wire
* timed latch driven by a preamp at the input common mode
Xpre_int cm cm outp_int outn_int vrefp 0 avdd 0 preamp
Xlat_tr outp_int outn_int clk_tr q_tr qb_tr avdd 0 latch

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is used for every analysis here.
option sparse

* tail headroom at both ends of the input common-mode range
alter vcm dc=0.55
op
let tail_vsd_cm055 = v(avdd) - v(xpre.tail_p)
echo "tail_vsd_cm055 = $&tail_vsd_cm055"
alter vcm dc=0.65
op
let tail_vsd_cm065 = v(avdd) - v(xpre.tail_p)
echo "tail_vsd_cm065 = $&tail_vsd_cm065"
alter vcm dc=0.6
op
let output_cm = (v(outp) + v(outn)) / 2
echo "output_cm_v = $&output_cm"
alter vlat_cm dc = $&output_cm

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

* signed DC gain, so an inverted pair reads negative
let gain_in_phase = real(v(outp) - v(outn))
meas ac gain_vv find gain_in_phase at=1

* output noise from 1 Hz to 1 GHz, referred by the DC gain
noise v(outp,outn) Vd dec 20 1 1e9 1
let noise_mv = onoise_total / $gain_value * 1e3
echo "noise_mv = $&noise_mv"
set noise_value = $&noise_mv

* latch integration noise, an estimate
* ngspice has no periodic noise, so the input pair's .noise at its integration
* bias is integrated up to 1/(2 T), the noise bandwidth of integrating for T.
* T runs from the clock edge at the latch until the rise of the x1 and x2 common
* mode has slowed to half its peak rate, where the cross-coupled nfets carry half
* the pair's current and regeneration takes over.
tran 2p 14n
let clk_mid = v(clk_tr) - v(dvdd)/2
let x_cm = (v(xlat_tr.x1) + v(xlat_tr.x2))/2
let x_slope = deriv(x_cm)
meas tran clk_fall when clk_mid=0 fall=1
meas tran x_slope_peak max x_slope from=10n to=14n
meas tran x_slope_peak_at max_at x_slope from=10n to=14n
let x_slowed = x_slope - x_slope_peak/2
meas tran x_integrated when x_slowed=0 fall=1 from=x_slope_peak_at
let t_int = x_integrated - clk_fall
let t_int_ps = t_int * 1e12
echo "latch_t_int_ps = $&t_int_ps"
let band = 1 / (2 * t_int)
set band_value = $&band

* input pair gain into the held nodes, flat below the band
ac dec 10 1e3 1e6
let held_mag = mag(v(held_diff))
meas ac held_gain find held_mag at=1e4
set held_gain_value = $&held_gain
* The total noise of held_diff is the latch's own. Its input pair makes nearly all of
* it: the tail's noise divides equally between the two held currents and cancels in
* their difference, the cross pair and the reset switches are off, and the held nodes
* keep the SR latch out of the held currents.
noise v(held_diff) Vlatch_in dec 20 1 $band_value 1
let latch_input_mv = onoise_total / $held_gain_value * 1e3
echo "latch_input_noise_mv = $&latch_input_mv"
let latch_noise_mv = latch_input_mv / $gain_value
echo "latch_noise_mv = $&latch_noise_mv"
let comparator_noise_mv = sqrt($noise_value^2 + latch_noise_mv^2)
echo "comparator_noise_mv = $&comparator_noise_mv"
.endc
.end
