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
| the same, three mismatch samples (LSB) | tt | 0 to 1 | | | at most 2 (project row) |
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
| comparator, preamp and latch | 0.40 | preamp 0.24 to 0.36 mV, simulated (.noise estimate, latch in reset) |
| INL from capacitor mismatch | 0.20 | waits for the model |
| bridge sawtooth after compensation | 0.10 | LSB-group span 0.9374 units against 0.9375, simulated at tt |
| sampler nonlinearity and charge injection | 0.20 | waits for the model |
| total | 0.85 | |

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator noise is an estimate from a `.noise` run of the preamp and its bias, loaded by the latch in reset. The latch's own noise while it evaluates is not included.

## Power

Analog power is avdd times its current plus vrefp times its current, averaged over three whole conversions after a warm-up. dvdd power covers the kit buffers only, because the control is simulated in Icarus.

| supply | tt (uW) |
|---|---|
| avdd | 3.14 |
| vrefp (reference charge, drivers and preamp bias) | 0.64 |
| analog total | 3.79 |
| dvdd (kit buffers) | 0.07 |

These are from the power bench of the same sign-off run (tt, 1.8 V, input at the centre of code 640).
