# ocarina-slope datasheet

ocarina-slope is a fully differential 10-bit hybrid SAR/single-slope ADC for SKY130. The input is sampled on the top plates of a split C-DAC, a 6-bit SAR resolves the upper bits on the main array, and a 4-bit counter then steps the LSB array behind the bridge capacitor by one LSB per clock. The code is 16 B + L, where B is the SAR word and L is the number of ramp counts for which the comparator still finds the input at or above the DAC.

Every figure in this datasheet comes from ngspice simulation of the schematics with junction areas and estimated wire loads. None comes from an extracted layout, because the C-DAC is not drawn yet, and none comes from the real-number model, which is not built yet. Each figure names the run that made it.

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

The figures are from the sign-off run that `.ci/run` made on a clean clone on 2026-12-23 (`signoff run signoff/adc.toml`, signoff 1.6c), on schematics.

| figure | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| endpoint-corrected error, four inputs (LSB) | -0.90, -0.30, +0.30, +0.90 V | 0.33 | 0.33 | 0.67 | at most 1.5 |
| the same, five mismatch samples (LSB) | tt | 0.33 to 1.0 | | | at most 1.5 |
| endpoint-corrected error, eight inputs (LSB) | code centres 51 to 972 | 0.59 | 0.87 | 0.88 | at most 1.5 |
| gain error (%) | eight inputs | 2.61 | 2.06 | 3.58 | reported |
| raw offset (LSB) | eight inputs, nominal devices | 0 | 0.5 | 0.5 | reported |
| raw offset (LSB) | five mismatch samples at tt, from the convert codes | -10 to +8 | | | reported |
| code spread under ripple (LSB) | 1.65 and 1.95 V, input 520.5 LSB | 0 | 0 | 0 | at most 2 |
| the same, three mismatch samples (LSB) | tt, input 520.5 LSB | 0 to 1 | | | at most 2 (project row) |
| comparator decision (ns) | 2.3 mV after an opposite full-scale decision | 0.54 | 0.95 | 0.38 | at most 400 |
| preamp settling (ns) | to 0.6 mV at the input after the full-scale step | 63 | 74 | 49 | |
| preamp input noise (mV rms) | .noise, 1 Hz to 1 GHz | 0.29 | 0.24 | 0.36 | at most 0.6 |
| preamp gain (dB) | DC, differential | 14.1 | 14.2 | 13.3 | |
| MSB bottom-plate settling (ns) | to 1/4 LSB after the buffer input edge | 21.7 | 30.3 | 16.0 | at most 50 (project row) |
| top-plate settling error (LSB) | end of the 4 us sample, 0 to 1.2 V | 0.022 | 0.018 | 0.040 | at most 0.25 (project row) |
| droop over 22 us (LSB) | held full-scale sample | 0.001 | 0.004 | 0.123 | at most 0.25 (project row) |
| bridge-node range (V) | end of a full ramp, P low and N high | 0.001, 1.194 | -0.023, 1.190 | -0.004, 1.193 | above -0.2, below 1.4 (project rows) |
| LSB-group span (MSB units) | seen at the top node, ideal 0.9375 | 0.9374 | 0.9381 | 0.9365 | |

The decision time is measured from the falling clk at the latch to the SR output crossing half supply, for the worse polarity and at 0.55, 0.6 and 0.65 V input common mode. It is short because the preamp has settled the 2.3 mV step well before the latch fires. The time that the clock budget protects is the preamp settling, 49 to 74 ns to 0.6 mV at the input against the 450 ns before the falling edge.

![Static error](img/static_error.png)

![Code under ripple](img/ripple_codes.png)

Both plots are drawn by `python/plot_datasheet.py` (`make plots`) from the same run's folders.

The ngspice CPU time of the convert bench at tt (`make convert`, one warm-up and four conversions, 134.5 us) is 95 s, or 19 s a conversion.

## Blocks

| block | design | key sizes |
|---|---|---|
| sampler | lvt transmission gates on each top plate, and smaller ones that tie the LSB-side bridge nodes to vrefp and vrefn | top plate nfet W 0.42 L 0.6, pfet W 0.42 L 0.35 |
| cdac | cap_mim_m3_1 units, 32-16-8-4-2-1 on the MSB side, a non-unit bridge, 8-4-2-1 on the LSB side, one instance a unit | unit 2.615 um square (15.3 fF, 0.170% sigma), bridge 2.635 x 2.615 um |
| cdac_drv | 20 inverters between vrefp and vrefn | lvt pfet W 1.0 and 0.84 for bits 9 and 8, minimum for the rest |
| preamp | pfet_01v8_lvt pair with res_high_po loads to avss and a tail mirrored from a vrefp-referred poly-resistor bias | pair W 4 L 0.5, loads 562 kohm, tail 1.44 uA |
| latch | PMOS-input StrongARM latch and a NOR SR latch | lvt input pair W 4 L 0.35 |
| control | SystemVerilog in Icarus through d_cosim, kit buffers (sky130_fd_sc_hd) on dvdd at every crossing | reset synchroniser, phase, SAR, ramp, capture and output registers |

The preamp input pair is kept small because its gate charge is sampled with the input and is not linear in it. With a W 8 L 0.75 pair the convert bench read 1.67 LSB of endpoint-corrected error at ff_hot, against 0.67 LSB with W 4 L 0.5 (`signoff sim signoff/adc.toml convert`, schematic). The design notes give the cause. The preamp gain is 13.3 to 14.2 dB (4.6 to 5.1), so the latch's own offset and noise are divided by about 5.

## Noise and linearity budget

The budget is input-referred, differential rms, for a -0.5 dBFS sine of the measured full scale. The SNDR row (58 dB) is judged on the real-number model, which is not built yet, so only the lines marked simulated have a figure from this release.

| source | budget (mV rms) | this release |
|---|---|---|
| quantization, 1 LSB / sqrt(12) | 0.676 | exact |
| kT/C, 2 kT over the 0.96 pF switched array at 85 C | 0.10 | computed |
| comparator, preamp and latch | 0.40 | 0.25 to 0.38 mV, simulated (.noise estimates, see below) |
| INL from capacitor mismatch | 0.20 | waits for the model |
| bridge sawtooth after compensation | 0.10 | LSB-group span 0.9374 units against 0.9375, simulated at tt |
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

These figures are from `signoff sim signoff/adc.toml preamp --corner CORNER`, on schematics. The project row comparator_noise holds the total to the 0.40 mV design target at every corner.

## Offset and input range

The comparator offset is the differential input at which the decision of preamp, latch and kit buffer flips, with the top plates behind the array's capacitance. A command bench (`python/comparator_offset.py`) finds it by bisection inside one ngspice run, so each run keeps the mismatch of its sample, and splits it into the preamp's own input offset (its output offset divided by its gain) and the rest, which is the latch's share.

| figure | ten mismatch samples at tt | sigma | limit |
|---|---|---|---|
| comparator_offset.offset_mv (mV) | -4.67 to +21.25 | 8.5 | within 25 (project row) |
| comparator_offset.preamp_mv (mV) | -10.51 to +26.31 | 11.2 | |
| comparator_offset.latch_mv (mV) | -7.66 to +6.02 | 4.8 | |
| static.offset_lsb, the converter's raw offset (LSB) | -11 to +8 | 6.5 | reported |
| static.abs_err_lsb (LSB) | 0.43 to 0.88 | | at most 1.5 (project row, first five samples) |

The preamp pair (W 4 L 0.5) is the larger source, and its sigma matches the kit's threshold mismatch for that area. It is not enlarged, because its gate charge bends the transfer (see Blocks). The latch's share is not reduced either, since halving it would lower the total sigma by about 6%.

The 25 mV bound keeps a -0.5 dBFS sine of the nominal 2.4 Vppd full scale inside the code range of every sample at the smallest full scale, 2.317 Vppd at ff_hot and at the crossing ss_cold_passives_low (doc/crossings.md): 2.317/2 - 0.944 x 1.2 = 25.6 mV.

The converter's raw offset spreads about 1.8 times wider than the comparator's (sigma 15 mV against 8.5 mV), and its worst sample (-11 LSB, 25.8 mV) lies just outside the 25 mV bound. A seed does not name the same part in the two benches (see the design notes), so the preamp's input offset was fitted inside the converter for its two extreme samples, from the top-plate difference and the preamp output 50 ns before each latch edge (a copy of the static deck of each sample, with both differences written out). It is +26.0 mV (11.1 LSB) in the sample that reads -11 LSB and -18.9 mV (-8.0 LSB) in the one that reads +8 LSB, so the converter's raw offset is its preamp's offset in both, and the wider spread comes from the draw of the samples.

A part clips at neither end for an input span of the full scale less twice its offset. With the worst offset of these samples (the converter's 11 LSB, 25.8 mV, which is larger than the comparator's 21.25 mV) the span that no sample clips is:

| corner | full scale, cdac.full_scale_vppd (Vppd) | span that no sample clips (Vppd) |
|---|---|---|
| tt | 2.331 | 2.279 |
| ss_cold | 2.342 | 2.290 |
| ff_hot | 2.317 | 2.265 |

The SNDR input should therefore stay below 2.26 Vppd, 0.52 dB under the nominal 2.4 Vppd full scale. The offsets are from `signoff sim signoff/adc.toml comparator_offset --corner tt` and `signoff sim signoff/adc.toml static --corner tt --samples 10`, the full scale from `signoff sim signoff/adc.toml cdac --corner CORNER`, all on schematics. The offsets were measured at tt only, and the latch's share grows slightly at ff_hot, where the preamp gain is 4.6 against 5.1.

The ripple bench places its input after the offset. A first run converts at the centre of ideal code 520 and half an LSB above it, which places the sample's own code edge to within a quarter LSB. The second run converts at the centre of the nearest code whose ramp count is 8, once on quiet supplies and four times under ripple. At tt the three mismatch samples landed on codes 504, 520 and 520 (from 510, 528 and 525 at the nominal input) and read a spread of 0 LSB at 1.65 and 1.95 V; the nominal devices read 0 LSB at every corner and both supplies (`signoff sim signoff/adc.toml ripple --corner CORNER`, schematic).

## Power

Analog power is avdd times its current plus vrefp times its current, averaged over three whole conversions after a warm-up. dvdd power covers the kit buffers only, because the control is simulated in Icarus.

| supply | tt (uW) |
|---|---|
| avdd | 3.14 |
| vrefp (reference charge, drivers and preamp bias) | 0.64 |
| analog total | 3.79 |
| dvdd (kit buffers) | 0.07 |

These are from the power bench of the same sign-off run (tt, 1.8 V, input at the centre of code 640).
