# ocarina-slope datasheet

ocarina-slope is a fully differential 10-bit hybrid SAR/single-slope ADC for SKY130. The input is sampled on the top plates of a split C-DAC, a 6-bit SAR resolves the upper bits on the main array, and a 4-bit counter then steps the LSB array behind the bridge capacitor by one LSB per clock. The code is 16 B + L, where B is the SAR word and L is the number of ramp counts for which the comparator still finds the input at or above the DAC.

Every figure in this datasheet comes from ngspice simulation. The C-DAC array is drawn, and every bench simulates its capacitance extraction. The other blocks are simulated from their schematics with junction areas and estimated wire loads, and so is the wiring between the array and the blocks around it. No figure comes from the real-number model, which is not built yet. Each figure names the run that made it.

## Ports

| port | direction | level | function |
|---|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V | analog supply |
| dvdd, dvss | supply | 1.62 to 1.98 V | logic and kit buffers |
| vrefp, vrefn | input | 1.2 V, 0 V | reference rails for the C-DAC drivers and the preamp bias |
| vinp, vinn | input | 0 to 1.2 V each, common mode 0.6 V | differential input, 2.4 Vppd nominal full scale |
| clk | input | dvdd | 1 MHz, 50% duty |
| rst_n | input | dvdd | asynchronous assert, synchronous release (two clocks) |
| dout[9:0] | output | dvdd | offset-binary code, loaded at the end of each conversion |
| done | output | dvdd | high for one clock after dout loads |

## Conversion timing

The control advances on the rising edge of clk. The DAC and preamp settle while clk is high, and the latch evaluates while clk is low, so each decision is registered on the next rising edge.

| clocks | phase | action |
|---|---|---|
| 0 to 3 | sample | smp high, DAC at the reset code (SAR 100000, counter 0000) |
| 4 to 9 | SAR | clock 4 tests bit 5; each decision keeps or clears the bit under test and sets the next |
| 10 to 25 | ramp | counter C = clock - 10 drives the LSB array; the first inverted decision captures the count |

dout loads on the edge that ends clock 25, and the next sample starts on that edge. After reset release the first conversion samples from the third rising edge, and in the testbenches conversion k samples from 3 + 26 k us and its code loads at 29 + 26 k us.

## Performance

The figures are from the sign-off run that `.ci/run` made on a clean clone on 2026-12-24 at commit 43e165c (`signoff run signoff/adc.toml` and `signoff run signoff/cdac.toml`, signoff 1.6c), with the C-DAC from its extraction and the other blocks from their schematics.

| figure | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| endpoint-corrected error, four inputs (LSB) | -0.90, -0.30, +0.30, +0.90 V | 0.33 | 0.33 | 0.67 | at most 1.5 |
| the same, five mismatch samples (LSB) | tt | 0.33 to 0.67 | | | at most 1.5 |
| endpoint-corrected error, eight inputs (LSB) | code centres 51 to 972 | 0.60 | 0.57 | 0.72 | at most 1.5 |
| the same, five mismatch samples (LSB) | tt | 0.55 to 0.86 | | | at most 1.5 (project row) |
| gain error (%) | eight inputs | 4.13 | 3.26 | 5.43 | reported |
| full scale (Vppd) | sum of the bit weights, cdac bench | 2.305 | 2.322 | 2.281 | reported |
| raw offset (LSB) | eight inputs, nominal devices | 0 | 0 | 0 | reported |
| raw offset (LSB) | eight inputs, five mismatch samples | -3.5 to +2 | | | reported |
| code spread under ripple (LSB) | 1.65 and 1.95 V, input at a code with L = 8 | 0 | 0 | 0 | at most 2 |
| the same, three mismatch samples (LSB) | tt, input at each sample's own code with L = 8 | 0 | | | at most 2 (project row) |
| comparator decision (ns) | 2.3 mV after an opposite full-scale decision, from the plate step | 76.9 | 77.6 | 51.6 | at most 400 |
| preamp settling (ns) | to 0.6 mV at the input after the full-scale step | 63 | 74 | 49 | |
| preamp input noise (mV rms) | .noise, 1 Hz to 1 GHz | 0.292 | 0.243 | 0.364 | at most 0.6 |
| comparator noise (mV rms) | preamp and latch, estimates | 0.304 | 0.252 | 0.380 | at most 0.40 (project row) |
| preamp gain (dB) | DC, differential | 14.1 | 14.2 | 13.3 | |
| comparator offset (mV) | ten mismatch samples | -4.7 to +21.2 | | | within 25 (project row) |
| MSB bottom-plate settling (ns) | to 1/4 LSB after the buffer input edge | 7.2 | 9.7 | 5.6 | at most 50 (project row) |
| top-plate settling error (LSB) | end of the 4 us sample, 0 to 1.2 V | 0.0001 | 0.0001 | 0.0001 | at most 0.25 (project row) |
| droop over 22 us (LSB) | held full-scale sample | 0.003 | 0.002 | 0.117 | at most 0.25 (project row) |
| top_p, lowest and highest (V) | four conversions and a warm-up, transients included | 0.102, 1.157 | 0.096, 1.185 | 0.104, 1.134 | above -0.2, below 1.82 (project rows) |
| top_n, lowest and highest (V) | the same | 0.090, 1.111 | 0.111, 1.179 | 0.080, 1.087 | above -0.2, below 1.82 (project rows) |
| lsb_p, lowest and highest (V) | the same | 0.039, 1.249 | 0.040, 1.315 | 0.042, 1.258 | above -0.2, below 1.82 (project rows) |
| lsb_n, lowest and highest (V) | the same | -0.062, 1.194 | -0.060, 1.164 | -0.070, 1.200 | above -0.2, below 1.82 (project rows) |
| LSB-group span (MSB units) | seen at the top node, ideal 0.9375, C-DAC configuration | 0.9376 | 0.9402 | 0.9343 | 0.92813 to 0.94688 |

The decision time is measured from the plate step. Each of 27 channels (0.55, 0.6 and 0.65 V input common mode, latch fired 25, 50, 75, 100, 150, 200, 300, 400 and 480 ns after the step) decides on 2.3 mV after an opposite full-scale decision. The figure is the time from the step to the SR output of the shortest delay from which every longer channel decides right, for the worse polarity. At tt and ss_cold the 75 ns channels are the first that decide right, and at ff_hot the 50 ns ones. The converter fires its latch 480 ns after the step, so the margin is about six times.

The held-node rows bound each top plate and each bridge node at the turn-on of the sampler gate that holds it. The lower bound is 0.2 V below the nfet's grounded gate, and the upper bound is 0.2 V above the pfet's gate and well at the lowest supply.

![Static error](img/static_error.png)

![Code under ripple](img/ripple_codes.png)

Both plots are drawn by `python/plot_datasheet.py` (`make plots`) from the same run's folders.

The ngspice analysis time of the convert bench at tt (one warm-up and four conversions, 134.5 us) was 107 s in the same sign-off run, with eight simulations sharing the machine, or 21 s a conversion.

## Blocks

| block | design | key sizes |
|---|---|---|
| sampler | lvt transmission gates on each top plate, and smaller ones that tie the LSB-side bridge nodes to vrefp and vrefn | top plate nfet W 0.42 L 0.6, pfet W 0.42 L 0.35 |
| cdac | cap_mim_m3_1 units, 32-16-8-4-2-1 on the MSB side, a non-unit bridge, 8-4-2-1 on the LSB side, one instance a unit, drawn common-centroid with a dummy ring | unit 2.615 um square (15.3 fF, 0.170% sigma), bridge 2.685 x 2.615 um (15.68 fF) |
| cdac_drv | 20 inverters between vrefp and vrefn, rise and fall balanced | lvt pfet W 3.6 L 0.35, nfet W 0.42 L 0.15 |
| preamp | pfet_01v8_lvt pair with res_high_po loads to avss and a tail mirrored from a vrefp-referred poly-resistor bias | pair W 4 L 0.5, loads 562 kohm, tail 1.44 uA |
| latch | PMOS-input StrongARM latch and a NOR SR latch | lvt input pair W 4 L 0.35 |
| control | SystemVerilog in Icarus through d_cosim, kit buffers (sky130_fd_sc_hd) on dvdd at every crossing | reset synchroniser, phase, SAR, ramp, capture and output registers |

The preamp input pair is kept small because its gate charge is sampled with the input and is not linear in it. With a W 8 L 0.75 pair the convert bench read 1.67 LSB of endpoint-corrected error at ff_hot, against 0.67 LSB with W 4 L 0.5 (`signoff sim signoff/adc.toml convert`, schematic). The design notes give the cause. The preamp gain is 13.3 to 14.2 dB (4.6 to 5.1), so the latch's own offset and noise are divided by about 5.

## C-DAC layout

The array is drawn by `layout/cdac_layout.py` (`make layout` writes build/gds/cdac.gds). Each half holds 10 x 8 units inside a ring of dummies, and the N half mirrors the P half. The MSB bits are placed common-centroid. The LSB group sits as a compact 4 x 4 block at the centre, with the bridge beside it behind a dummy. Top plates are joined up each column and across the dummy rows, so no top-node metal runs along a bottom-plate track. The LSB-side node leaves through its own channel between avss shields. Magic's extraction gives 6.04 fF on the LSB-side node (6.53 fF with the sampler's junction) and 0.398 fF from it to the top node, and the bridge is sized from those figures. The cell is 127.4 x 40.6 um (5177 um²).

![C-DAC layout](img/cdac_layout.png)

The picture is drawn by `python/plot_layout.py` (`make layout-plot`) from the GDS.

## Noise and linearity budget

The budget is input-referred, differential rms, for a -0.5 dBFS sine of the measured full scale. The SNDR row (58 dB) is judged on the real-number model, which is not built yet, so only the lines marked simulated have a figure from this release.

| source | budget (mV rms) | this release |
|---|---|---|
| quantization, 1 LSB / sqrt(12) | 0.676 | exact |
| kT/C, 2 kT over the 0.96 pF switched array at 85 C | 0.10 | computed |
| comparator, preamp and latch | 0.40 | 0.25 to 0.38 mV, simulated (.noise estimates, see below) |
| INL from capacitor mismatch | 0.20 | waits for the model |
| bridge sawtooth after compensation | 0.10 | LSB-group span 0.9343 to 0.9402 units against 0.9375, extracted array |
| sampler nonlinearity and charge injection | 0.20 | waits for the model |
| total | 0.85 | |

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator noise is an estimate. The preamp's share is a `.noise` run of the preamp and its bias, loaded by the latch in reset. The latch's share is the `.noise` of its input pair at the bias of the integration phase (tail on, inner nodes held at 0.2 V), integrated up to 1/(2T) and divided by the preamp gain. T is the integration time, from the clock edge at the latch until the rise of the x1 and x2 common mode has slowed to half its peak rate. The preamp bench prints both shares and their root-sum-square.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamp input noise, preamp.noise_mv (mV rms) | 0.292 | 0.243 | 0.364 |
| integration time, preamp.latch_t_int_ps (ps) | 223 | 323 | 162 |
| latch noise at its own input (mV rms) | 0.417 | 0.329 | 0.498 |
| latch noise at the ADC input, preamp.latch_noise_mv (mV rms) | 0.082 | 0.064 | 0.108 |
| comparator noise, preamp.comparator_noise_mv (mV rms) | 0.304 | 0.252 | 0.380 |

These figures are from the preamp bench of the sign-off run named under Performance, on schematics (the bench holds no C-DAC). The project row comparator_noise holds the total to the 0.40 mV design target at every corner.

## Offset and input range

The comparator offset is the differential input at which the decision of preamp, latch and kit buffer flips, with the top plates behind the array's capacitance. A command bench (`python/comparator_offset.py`) finds it by bisection inside one ngspice run, so each run keeps the mismatch of its sample, and splits it into the preamp's own input offset (its output offset divided by its gain) and the rest, which is the latch's share.

| figure | ten mismatch samples at tt | sigma | limit |
|---|---|---|---|
| comparator_offset.offset_mv (mV) | -4.67 to +21.25 | 8.5 | within 25 (project row) |
| comparator_offset.preamp_mv (mV) | -10.51 to +26.31 | 11.2 | |
| comparator_offset.latch_mv (mV) | -7.66 to +6.02 | 4.8 | |

The comparator figures are from the sign-off run named under Performance (the bench holds no C-DAC).

The preamp pair (W 4 L 0.5) is the larger source, and its sigma matches the kit's threshold mismatch for that area. It is not enlarged, because its gate charge bends the transfer (see Blocks). The latch's share is not reduced either, since halving it would lower the total sigma by about 6%.

The 25 mV bound (10.7 LSB) keeps the span that no sample clips, the full scale less twice the offset, within 0.2 dB of the smallest full scale, 2.281 Vppd at ff_hot.

The converter's own raw offset is read from the static bench with mismatch. In the sign-off run, on the extracted array, its five samples at tt read -3.5 to +2 LSB, and samples 1, 4 and 5 gave the same codes. Before the array was drawn, the same bench on the schematic array read -11 to +8 LSB over ten samples (sigma 6.5 LSB, or 15 mV), about 1.8 times the comparator's spread. A seed does not name the same part in two benches or two netlists (see the design notes), so the preamp's input offset was fitted inside the converter for the two extreme samples of that earlier run, from the top-plate difference and the preamp output 50 ns before each latch edge. It is +26.0 mV (11.1 LSB) in the sample that reads -11 LSB and -18.9 mV (-8.0 LSB) in the one that reads +8 LSB, so the converter's raw offset is its preamp's offset in both, and the wider spread comes from the draw of the samples.

A part clips at neither end for an input span of the full scale less twice its offset. With the worst offset seen in any of these runs (the converter's 11 LSB, 25.8 mV) and the full scale of the extracted array, the span that no sample clips is:

| corner | full scale, cdac.full_scale_vppd (Vppd) | span that no sample clips (Vppd) |
|---|---|---|
| tt | 2.305 | 2.253 |
| ss_cold | 2.322 | 2.270 |
| ff_hot | 2.281 | 2.229 |

The SNDR input should therefore stay below 2.22 Vppd, 0.68 dB under the nominal 2.4 Vppd full scale. The full scale is from the cdac bench of the sign-off run named under Performance, on the extracted array. The offsets were measured at tt only, and the latch's share grows slightly at ff_hot, where the preamp gain is 4.6 against 5.1.

The ripple bench places its input after the offset. A first run converts at the centre of ideal code 520 and half an LSB above it, which places the sample's own code edge to within a quarter LSB. The second run converts at the centre of the nearest code whose ramp count is 8, once on quiet supplies and four times under ripple. In the sign-off run the three mismatch samples at tt read codes 523, 520 and 517 at the nominal input, were placed on code 520, and read a spread of 0 LSB at 1.65 and 1.95 V. The nominal devices read 0 LSB at every corner and both supplies.

## Power

Analog power is avdd times its current plus vrefp times its current, averaged over three whole conversions after a warm-up. dvdd power covers the kit buffers only, because the control is simulated in Icarus.

| supply | tt (uW) |
|---|---|
| avdd | 3.14 |
| vrefp (reference charge, drivers and preamp bias) | 0.71 |
| analog total | 3.85 |
| dvdd (kit buffers) | 0.09 |

These are from the power bench of the sign-off run named under Performance (tt, 1.8 V, input at the centre of code 640), on the extracted array. The analog total meets the 12 uW stretch row.
