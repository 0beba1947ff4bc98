# ocarina-slope datasheet

ocarina-slope is a fully differential 10-bit ADC for SKY130, delivered as hard IP for a wearable biopotential chip. It converts at 38.46 kS/s from a 1 MHz clock, or at 52.6 and 62.5 kS/s with a shorter ramp. The input is sampled on the top plates of a split C-DAC, a 6-bit SAR resolves the upper bits on the main array, and a 4-bit counter then steps the LSB array behind the bridge capacitor by one LSB per clock. The code is 16 B + L, where B is the SAR word and L is the number of ramp counts for which the comparator still finds the input at or above the DAC. The ramp select (rsel) shortens the ramp to 3 or 2 bits, and the SAR then resolves the freed bits on the LSB array, so the code keeps its 10 bits and its form in every mode.

Every analog block is drawn (the C-DAC array, its bottom-plate drivers, the sampler, the preamp and the latch), and every testbench of the converter simulates their capacitance extractions. The kit buffers are simulated from their schematics, and the top-plate wiring from the array to the sampler and the preamp, which lies outside every drawn block until the analog core is assembled, is an estimate (40 um of met4 a side). Linearity and SNDR come from the real-number model (model/adc_model.sv), whose parameters are taken from block simulations at the same corner. Every table of figures below names the run that made it, and every row names its source.

## Ports

| port | direction | level | function |
|---|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V | analog supply |
| dvdd, dvss | supply | 1.62 to 1.98 V | logic and kit buffers |
| vrefp, vrefn | input | 1.2 V, 0 V | reference rails for the C-DAC drivers and the preamp bias |
| vinp, vinn | input | 0 to 1.2 V each, common mode 0.6 V | differential input, 2.4 Vppd nominal full scale |
| clk | input | dvdd | 1 MHz, 50% duty |
| rst_n | input | dvdd | asynchronous assert, synchronous release (two clocks) |
| rsel[1:0] | input | dvdd | ramp select, asynchronous to clk: 00 and 11 the 4-bit ramp, 01 the 3-bit ramp, 10 the 2-bit ramp |
| dout[9:0] | output | dvdd | offset-binary code, loaded at the end of each conversion |
| done | output | dvdd | high for one clock after dout loads |

You must provide vrefp and vrefn from low-impedance sources, because they carry the reference charge of the C-DAC and set the preamp bias. The full scale and the LSB scale with vrefp.

## Conversion timing

The control advances on the rising edge of clk. The DAC and the preamp settle while clk is high, and the latch evaluates while clk is low, so each decision is registered on the next rising edge. A conversion takes 26 clocks.

| clocks | phase | action |
|---|---|---|
| 0 to 3 | sample | smp and pre_smp high, DAC at the reset code (SAR 100000, counter 0000) |
| 4 to 9 | SAR | clock 4 tests bit 5, and each decision keeps or clears the bit under test and sets the next |
| 10 to 25 | ramp | counter C = clock - 10 drives the LSB array, and the first inverted decision captures the count |

dout loads on the edge that ends clock 25, done is asserted for the following clock, and the next sample starts on that same edge. You should read dout while done is high or at any time before the next done, since dout holds its value for the whole conversion that follows.

pre_smp holds the preamp in its sampling state: its tail is split so that each input follows its top plate at a fixed current, and its outputs are clamped to avss. It falls with smp, and it stays low in reset, where the sampler tracks the input and the comparator still decides on the plates.

You must assert rst_n after power-up, because the control has no power-on reset and can power up in a state that stops the conversions until reset. While rst_n is low, dout and done are held at 0. Reset is released through a two-stage synchroniser, and the first conversion samples from the third rising edge after the release. In the testbenches conversion k therefore samples from 3 + 26 k us, and its code loads at 29 + 26 k us.

### Ramp select

rsel sets the length of the ramp, and with it the conversion rate. The C-DAC and the analog blocks are the same in every mode. The SAR tests the upper bits of the LSB array with the same binary steps that the counter would take, the counter steps only the active low bits, and Done is the AND of the active counter bits.

| rsel | ramp bits | SAR bits | clocks: sample, SAR, ramp | rate at 1 MHz |
|---|---|---|---|---|
| 00 | 4 | 6 | 26: 4, 6, 16 | 38.46 kS/s |
| 01 | 3 | 7 | 19: 4, 7, 8 | 52.63 kS/s |
| 10 | 2 | 8 | 16: 4, 8, 4 | 62.50 kS/s |
| 11 | 4 | 6 | 26: 4, 6, 16 | 38.46 kS/s |

rsel 11 selects the specified 4-bit ramp, the same as 00. The pins have no pull-up or pull-down, so you must tie both of them to dvdd or dvss (or drive them), because a floating pin gives an undefined mode.

Both pins pass a two-stage synchroniser and a third flip-flop, and the control takes a new select only on the edge that starts a sample phase, and only when the third flip-flop agrees with the synchronised value. A conversion that is running therefore never changes its length. A change made in clock j of an N-clock conversion applies from the next conversion if j is at most N - 4, and one conversion later otherwise. The two pins must change within one clock of each other, and the later one then sets j. If they change two or more clocks apart, the value between them (00 or 11) can be taken, and conversions then run with the 4-bit ramp (26 clocks) until the later change applies. After reset the first conversion always uses the 4-bit ramp, and the select applies from the second one.

The first conversion after reset loads its code at 29 us in the testbenches, and conversion k then loads at 29 + N k us for a conversion of N clocks.

### Modes

<!-- begin generated modes -->
Generated by `python/datasheet_tables.py` from the sign-off run of commit ae9bdb5 (signoff 1.6c, SIGNOFF PASS on adc, SIGNOFF PASS on cdac, SIGNOFF PASS on cdac_drv, SIGNOFF PASS on sampler, SIGNOFF PASS on preamp, SIGNOFF PASS on latch). Edit the script, not this section.

| rsel | ramp bits | SAR bits | clocks | rate (kS/s) | SNDR at tt (dB) | worst DNL (LSB) | analog power at tt (uW) | figure of merit at tt (fJ/step) |
|---|---|---|---|---|---|---|---|---|
| 00 | 4 | 6 | 26 | 38.46 | 60.8 | 0.4752 over 3 corners | 3.925 | 113.9 |
| 01 | 3 | 7 | 19 | 52.63 | 60.85 | 0.4915 over 3 corners | 3.944 | 83.18 |
| 10 | 2 | 8 | 16 | 62.50 | 60.86 | 0.4915 over 3 corners | 3.962 | 70.25 |

SNDR and DNL come from the model, with parameters from block simulations at the corner. Analog power comes from the power testbench (every block extracted). The figure of merit is power / (2^ENOB x rate) with ENOB = (SNDR - 1.76) / 6.02, from those two figures at tt.
<!-- end generated modes -->

## Input range

The full scale of a part is the sum of its C-DAC bit weights, seen at the top plates. It is smaller than the nominal 2.4 Vppd, because the top-plate parasitic (preamp input, sampler junctions and wiring) takes its share of the array. The cdac testbench measures it on the extracted array at each corner.

A part also carries a raw offset, which is mostly the preamp's own input offset. An input clips at neither end of the code range only within the full scale shrunk by the gain error, less twice the part's offset. The span in the table (model.noclip_range_vppd) is the full scale less twice 25 mV, the comparator_offset row's bound, and the model testbench places its SNDR input at 0.98 of it. The offset is neither trimmed nor screened, so a part whose offset exceeds 25 mV clips inside this span. The SNDR figures apply only to an input of the listed amplitude.

<!-- begin generated range -->
Generated by `python/datasheet_tables.py` from the sign-off run of commit ae9bdb5 (signoff 1.6c, SIGNOFF PASS on adc, SIGNOFF PASS on cdac, SIGNOFF PASS on cdac_drv, SIGNOFF PASS on sampler, SIGNOFF PASS on preamp, SIGNOFF PASS on latch). Edit the script, not this section.

| corner | full scale, cdac.full_scale_vppd (Vppd) | span that no seed clips, model.noclip_range_vppd (Vppd) | SNDR input, model.amplitude_vppd (Vppd) |
|---|---|---|---|
| tt | 2.291 | 2.241 | 2.197 |
| ss_cold | 2.311 | 2.26 | 2.215 |
| ff_hot | 2.264 | 2.22 | 2.175 |
<!-- end generated range -->

The converter has no trim. Its raw offset and gain error are listed under Bench figures.

## Results

The table lists every row of the specification and of the project, with its limit, its figure at each corner, the source of that figure and the result that the sign-off report gives it. A row held over mismatch samples shows the range of its samples. A row measured at two supplies shows the range over both. A stretch row is printed with its result and gates nothing.

The source column reads as follows:

| source | meaning |
|---|---|
| every block extracted | the testbench holds the C-DAC array, its drivers, the sampler, the preamp and the latch from their Magic extractions |
| extracted preamp and latch | the testbench holds the comparator's preamp and latch from their Magic extractions and has no C-DAC |
| extracted sampler, preamp or latch, schematic blocks | a drawn block's own configuration holds that block from its Magic extraction and its neighbours from their schematics |
| extracted drivers, schematic blocks | the testbench holds the C-DAC drivers from their Magic extraction and the other blocks, the array among them, from their schematics |
| extracted C-DAC and drivers, schematic blocks | the testbench holds the C-DAC array and its drivers from their Magic extractions and the other blocks from their schematics |
| extracted C-DAC, schematic blocks | the testbench holds the C-DAC from its Magic extraction and the other blocks from their schematics |
| schematic | the testbench holds no C-DAC, and every block is simulated from its schematic |
| ..., extracted kit cells | the kit's buffers in the testbench are also simulated from their Magic extraction |
| model | the real-number model, with parameters from block simulations at the corner |
| model against extracted C-DAC | the model compared with the whole converter on the extracted C-DAC |
| RTL around the model | the control's SystemVerilog around the model, in Icarus |
| routed control | the control after the OpenROAD flow |

The result is "met", "not met" or "open (pending)" as the report gives it, where open means that the row stands in the project's pending list with its reason. "not run" means that the run holds no figure for the row, and "missing" means that a figure the row needs at that corner or sample is absent from the run. Below the rows, the checks of the same run are listed as the report gives them. A planted fault passes when the row or check that it targets fails on the faulted copy.

model_agreement is a bound. At each of the eight static inputs the converter's transition next to the model's is bracketed within a quarter LSB, and the figure is the largest endpoint-corrected difference at the brackets' middles plus the half-widths that reach it through the endpoint line, so the true difference lies within it. Where a transition stays unresolved the static testbench prints agree_raw_bound_lsb instead, which is a raw, uncorrected bound and no row reads, and model_agreement then has no figure.

<!-- begin generated results -->
Generated by `python/datasheet_tables.py` from the sign-off run of commit ae9bdb5 (signoff 1.6c, SIGNOFF PASS on adc, SIGNOFF PASS on cdac, SIGNOFF PASS on cdac_drv, SIGNOFF PASS on sampler, SIGNOFF PASS on preamp, SIGNOFF PASS on latch). Edit the script, not this section.

Rows of the specification:

| row | figure | limit | unit | tt | ss_cold | ff_hot | source | result |
|---|---|---|---|---|---|---|---|---|
| function_typical | convert.abs_err_lsb | at most 1.5 | LSB | 0.3333 to 0.6667 |  |  | every block extracted | met |
| function_corners | convert.abs_err_lsb | at most 1.5 | LSB | 0.3333 | 0.3333 | 0.3333 | every block extracted | met |
| analog_power | power.analog_uw | at most 25 | uW | 3.925 |  |  | every block extracted | met |
| analog_power_stretch (stretch) | power.analog_uw | at most 12 | uW | 3.925 |  |  | every block extracted | stretch, met |
| static_error | static.abs_err_lsb | at most 1.5 | LSB | 0.08716 | 0.0768 | 0.114 | every block extracted | met |
| ripple_spread | ripple.spread_lsb | at most 2 | LSB | 0 | 0 | 0 | every block extracted | met |
| comparator_decision | comparator.t_decision_ns | at most 400 | ns | 202.6 | 304.3 | 152.1 | extracted preamp and latch | met |
| preamp_noise | preamp.noise_mv | at most 0.6 | mV rms | 0.145 | 0.1193 | 0.1858 | extracted preamp and latch | met |
| model_agreement | static.agree_lsb | at most 1 | LSB | 0.2711 | 0.2669 | 0.2718 | model against extracted C-DAC | met |
| sndr | model.sndr_db | at least 58 | dB | 60.8 | 60.95 | 60.53 | model | met |
| sndr_stretch (stretch) | model.sndr_db | at least 60 | dB | 60.8 | 60.95 | 60.53 | model | stretch, met |
| dnl | model.dnl_lsb | at most 0.9 | LSB | 0.3983 | 0.3699 | 0.4752 | model | met |
| logic_bench | logic.failures | at most 0 |  | 0 |  |  | RTL around the model | met |
| logic_reset | logic.reset_unknowns | at most 0 |  | 0 |  |  | RTL around the model | met |
| flow_setup_slack | flow.setup_slack_ns | at least 0 | ns | 37.73 |  |  | routed control | met |
| flow_hold_slack | flow.hold_slack_ns | at least 0 | ns | 0.184 |  |  | routed control | met |
| flow_route_violations | flow.route_violations | at most 0 |  | 0 |  |  | routed control | met |
| lsb_group_span | cdac.lsb_span_units | 0.92813 to 0.94688 | MSB units | 0.9376 | 0.9402 | 0.9344 | extracted C-DAC, schematic blocks, extracted kit cells | met |

Rows of the project:

| row | figure | limit | unit | tt | ss_cold | ff_hot | source | result |
|---|---|---|---|---|---|---|---|---|
| ripple_spread_mismatch | ripple.spread_lsb | at most 2 | LSB | 0 |  |  | every block extracted | met |
| msb_settling | cdac.settle_msb_ns | at most 50 | ns | 2.69 | 3.932 | 2.007 | every block extracted | met |
| sampler_settling | sampler.settle_err_lsb | at most 0.25 | LSB | 4.665e-05 | 0.0002494 | 1.453e-05 | every block extracted | met |
| sampler_droop | sampler.droop_lsb | at most 0.25 | LSB | 0.001677 | 0.002334 | 0.1174 | every block extracted | met |
| preamp_gain | preamp.gain_vv | at least 4 | V/V | 4.826 | 4.961 | 4.18 | extracted preamp and latch | met |
| preamp_tail_headroom_low | preamp.tail_vsd_cm055 | at least 0.15 | V | 0.8867 | 0.5379 | 1.245 | extracted preamp and latch | met |
| preamp_tail_headroom_high | preamp.tail_vsd_cm065 | at least 0.15 | V | 0.7915 | 0.4421 | 1.153 | extracted preamp and latch | met |
| top_p_low | convert.top_p_min | at least -0.2 | V | -0.08493 | -0.09168 | -0.08663 | every block extracted | met |
| top_p_high | convert.top_p_max | at most 1.82 | V | 1.285 | 1.346 | 1.262 | every block extracted | met |
| top_n_low | convert.top_n_min | at least -0.2 | V | -0.06151 | -0.06644 | -0.06151 | every block extracted | met |
| top_n_high | convert.top_n_max | at most 1.82 | V | 1.53 | 1.606 | 1.49 | every block extracted | met |
| lsb_p_low | convert.lsb_p_min | at least -0.2 | V | 0.03805 | 0.03497 | 0.03857 | every block extracted | met |
| lsb_p_high | convert.lsb_p_max | at most 1.82 | V | 1.256 | 1.353 | 1.26 | every block extracted | met |
| lsb_n_low | convert.lsb_n_min | at least -0.2 | V | -0.07012 | -0.06866 | -0.07939 | every block extracted | met |
| lsb_n_high | convert.lsb_n_max | at most 1.82 | V | 1.204 | 1.173 | 1.212 | every block extracted | met |
| function_rsel1 | mode_change.abs_err_lsb_rsel1 | at most 1.5 | LSB | 0.3333 | 0.3333 | 0.3333 | every block extracted | met |
| function_rsel2 | mode_change.abs_err_lsb_rsel2 | at most 1.5 | LSB | 0.3333 | 0.3333 | 0.3333 | every block extracted | met |
| mode_change | mode_change.conversion_errors | at most 0 |  | 0 | 0 | 0 | every block extracted | met |
| analog_power_modes | power.analog_uw | at most 25 | uW | 3.944 to 3.962 |  |  | every block extracted | met |
| ripple_spread_modes | ripple.spread_lsb | at most 2 | LSB | 0 | 0 | 0 | every block extracted | met |
| range_codes | convert.range_code_errors | at most 0 |  | 0 | 0 | 0 | every block extracted | met |
| sndr_modes | model.sndr_db | at least 58 | dB | 60.85 to 60.86 | 60.96 to 61.03 | 60.52 to 60.58 | model | met |
| sndr_stretch_modes (stretch) | model.sndr_db | at least 60 | dB | 60.85 to 60.86 | 60.96 to 61.03 | 60.52 to 60.58 | model | stretch, met |
| dnl_modes | model.dnl_lsb | at most 0.9 | LSB | 0.3983 | 0.3699 | 0.4915 | model | met |
| comparator_noise | preamp.comparator_noise_mv | at most 0.25 | mV rms | 0.1606 | 0.1307 | 0.2086 | extracted preamp and latch | met |
| comparator_offset | comparator_offset.offset_mv | -25 to 25 | mV | -11.02 to 11.27 |  |  | extracted preamp and latch | met |
| static_error_mismatch | static.abs_err_lsb | at most 1.5 | LSB | 0.03293 to 0.1695 |  |  | every block extracted | met |
| flow_unregistered_outputs | flow.unregistered_outputs | at most 0 |  | 0 |  |  | routed control | met |
| msb_plate_settling | cdac_drv.settle_msb_ns | at most 50 | ns | 2.855 | 4.316 | 2.134 | extracted drivers, schematic blocks, extracted kit cells | met |
| sampler_injection | sampler_block.injection_lsb | at most 0.75 | LSB | 0.5775 | 0.4923 | 0.6396 | extracted sampler, schematic blocks, extracted kit cells | met |
| preamp_noise_drawn | preamp.noise_mv | at most 0.22 | mV rms | 0.1458 | 0.1198 | 0.1869 | extracted preamp, schematic blocks, extracted kit cells | met |
| latch_regeneration | latch.regeneration_ns | at most 50 | ns | 1.362 | 3.02 | 0.949 | extracted latch, schematic blocks, extracted kit cells | met |

Checks of the same run:

| configuration | check | result |
|---|---|---|
| adc | lock | pass |
| adc | spec | pass |
| adc | faults | pass |
| adc | planted fault capture_late | pass |
| adc | planted fault done_all_counter_bits | pass |
| adc | planted fault preamp_inputs_swapped | pass |
| adc | planted fault bridge_doubled | pass |
| cdac | lock | pass |
| cdac | drc | pass |
| cdac | lvs | pass |
| cdac | pex | pass |
| cdac | spec | pass |
| cdac | faults | pass |
| cdac | planted fault msb_unit_to_dummy | pass |
| cdac_drv | lock | pass |
| cdac_drv | drc | pass |
| cdac_drv | lvs | pass |
| cdac_drv | pex | pass |
| cdac_drv | spec | pass |
| cdac_drv | faults | pass |
| cdac_drv | planted fault drv_finger_off_output | pass |
| sampler | lock | pass |
| sampler | drc | pass |
| sampler | lvs | pass |
| sampler | pex | pass |
| sampler | spec | pass |
| sampler | faults | pass |
| sampler | planted fault sampler_gate_contact_off | pass |
| preamp | lock | pass |
| preamp | drc | pass |
| preamp | lvs | pass |
| preamp | pex | pass |
| preamp | spec | pass |
| latch | lock | pass |
| latch | drc | pass |
| latch | lvs | pass |
| latch | pex | pass |
| latch | spec | pass |
<!-- end generated results -->

## Bench figures

These are figures that the testbenches print and that no row holds, or holds only at its worst. They explain the rows above and the budget below.

<!-- begin generated figures -->
Generated by `python/datasheet_tables.py` from the sign-off run of commit ae9bdb5 (signoff 1.6c, SIGNOFF PASS on adc, SIGNOFF PASS on cdac, SIGNOFF PASS on cdac_drv, SIGNOFF PASS on sampler, SIGNOFF PASS on preamp, SIGNOFF PASS on latch). Edit the script, not this section.

| figure | what it is | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| static.gain_err_pct | gain error, eight inputs | % | 4.054 | 3.401 | 4.896 |
| static.offset_lsb | raw offset, nominal devices | LSB | 0.05721 | 0.03666 | -0.203 |
| static.offset_lsb | raw offset, mismatch samples | LSB | -4.165 to 1.563 |  |  |
| cdac.settle_msb_ns | MSB bottom-plate settling to 1/4 LSB | ns | 2.69 | 3.932 | 2.007 |
| sampler.injection_lsb | differential step at the sampling edge, full-scale input, with the preamp's tail switch closing on the same edge | LSB | 3.307 | 1.51 | 5.512 |
| sampler.droop_lsb | droop of the held top plates over 22 us | LSB | 0.001677 | 0.002334 | 0.1174 |
| comparator.t_decision_ns | decision at 2.3 mV, from the plate step | ns | 202.6 | 304.3 | 152.1 |
| preamp.gain_db | preamp DC gain | dB | 13.67 | 13.91 | 12.42 |
| preamp.bandwidth_mhz | preamp bandwidth | MHz | 4.342 | 3.466 | 5.956 |
| preamp.noise_mv | preamp input noise, .noise estimate | mV rms | 0.145 | 0.1193 | 0.1858 |
| preamp.latch_t_int_ps | latch integration time | ps | 351.2 | 507.8 | 254.8 |
| preamp.latch_input_noise_mv | latch noise at its own input, estimate | mV rms | 0.3331 | 0.2653 | 0.3959 |
| preamp.latch_noise_mv | latch noise at the ADC input, estimate | mV rms | 0.06902 | 0.05347 | 0.0947 |
| preamp.comparator_noise_mv | comparator noise, root-sum-square of both | mV rms | 0.1606 | 0.1307 | 0.2086 |
| comparator_offset.offset_mv | comparator offset, mismatch samples | mV | -11.02 to 11.27 |  |  |
| comparator_offset.preamp_mv | preamp share of the offset | mV | -3.623 to 11.94 |  |  |
| comparator_offset.latch_mv | latch share of the offset | mV | -10.78 to 6.37 |  |  |
| ripple.shift_lsb | code shift under ripple, both supplies | LSB | 0 | 0 | 0 |
| power.avdd_uw | avdd power | uW | 3.21 |  |  |
| power.vrefp_uw | vrefp power, reference charge, drivers and preamp bias | uW | 0.7147 |  |  |
| power.analog_uw | analog power | uW | 3.925 |  |  |
| power.digital_uw | dvdd power, kit buffers | uW | 0.1383 |  |  |
| model.sndr_db | SNDR, 1 kHz input near full scale | dB | 60.8 | 60.95 | 60.53 |
| model.dnl_lsb | DNL, worst of 40 seeds | LSB | 0.3983 | 0.3699 | 0.4752 |
| model.inl_lsb | INL, worst of 40 seeds | LSB | 0.3412 | 0.2813 | 0.391 |
<!-- end generated figures -->

The decision time is measured from the plate step. Each of 27 channels (0.55, 0.6 and 0.65 V input common mode, latch fired 25, 50, 75, 100, 150, 200, 300, 400 and 480 ns after the step) decides on 2.3 mV after an opposite full-scale decision. The figure is the time from the step to the SR output of the shortest delay from which every longer channel decides right, for the worse polarity. The converter fires its latch 480 ns after the step.

The held-node rows (top_p, top_n, lsb_p and lsb_n, lowest and highest) bound each top plate and each bridge node over the four DC conversions, the first of them converted from reset, and the four full-scale and over-range conversions, switching transients included. The lower bound is 0.2 V below the grounded gate of the sampler nfet that holds the node, and the upper bound is 0.2 V above the gate and well of its pfet at the lowest supply.

The comparator offset is the differential input at which the decision of preamp, latch and kit buffer flips, with the top plates behind the array's capacitance. The offset search (`benches/comparator_offset.py`) finds it by bisection inside one ngspice run, so each run keeps the mismatch of its sample, and splits it into the preamp's own input offset and the latch's share. A mismatch seed does not name the same part in two testbenches, so only the spread over the samples can be compared between them.

Analog power is avdd times its current plus vrefp times its current, averaged over three whole conversions after a warm-up, at tt, 1.8 V and an input at the centre of code 640. dvdd power covers the kit buffers only, because the control is simulated in Icarus.

## Noise and linearity budget

The budget is input-referred, differential rms, for a -0.5 dBFS sine of the measured full scale. Its lines add in root-sum-square to the total, which sets the SNDR that the budget expects. The column from the run gives the figure that stands for each line, and the SNDR and DNL lines are judged in the results table.

<!-- begin generated budget -->
Generated by `python/datasheet_tables.py` from the sign-off run of commit ae9bdb5 (signoff 1.6c, SIGNOFF PASS on adc, SIGNOFF PASS on cdac, SIGNOFF PASS on cdac_drv, SIGNOFF PASS on sampler, SIGNOFF PASS on preamp, SIGNOFF PASS on latch). Edit the script, not this section.

| source | budget | from the run | made by |
|---|---|---|---|
| quantization, 1 LSB / sqrt(12) | 0.676 mV rms | | exact |
| kT/C, 2 kT over the 0.96 pF switched array at 85 C | 0.10 mV rms | 0.09778 mV rms at ff_hot | model bench, 2 kT over the measured array |
| comparator, preamp and latch | 0.25 mV rms | 0.2086 mV rms at ff_hot | extracted preamp and latch, .noise estimate |
| cubic of the sampled charge, third harmonic of the SNDR tone | 0.06 mV rms | 0.05283 mV rms at ss_cold (c3 0.0002201 V/V^3) | model bench's array deck, every block extracted |
| INL from capacitor mismatch | 0.20 mV rms | 0.391 LSB worst, at ff_hot | model |
| bridge sawtooth after compensation | 0.10 mV rms | LSB-group span 0.9344 to 0.9402 MSB units against 0.9375 | extracted C-DAC |
| sampler settling, droop and charge injection | 0.15 mV rms | settling 0.0002494 LSB at ss_cold, droop 0.1174 LSB at ff_hot, the sampler's own step at the sampling edge 0.5775 LSB at tt, 0.4923 LSB at ss_cold, 0.6396 LSB at ff_hot, held error at +1.1 V, mostly gain, -3.22 LSB at ff_hot | every block extracted; the step from the sampler's own configuration |
| total, against the SNDR | 0.78 mV rms, 60.0 dB | 60.53 dB at ff_hot | model |
| DNL, worst of 40 seeds | 0.90 LSB | 0.4752 LSB at ff_hot | model |
<!-- end generated budget -->

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator noise is an estimate. The preamp's share is a `.noise` run of the preamp and its bias, loaded by the latch in reset. The latch's share is the `.noise` of its input pair at the bias of the integration phase (tail on, inner nodes held at 0.2 V), integrated up to 1/(2T) and divided by the preamp gain. T is the integration time, from the clock edge at the latch until the rise of the x1 and x2 common mode has slowed to half its peak rate. The preamp testbench prints both shares and their root-sum-square, and the project row comparator_noise holds the total to 0.25 mV at every corner. A differential load of 19 fF on the preamp's outputs, with the drawn wiring, narrows its noise bandwidth to a few MHz at no power, and the comparator decision row bounds how far.

The cubic line is the third harmonic that the fitted cubic of the sampled error puts on the SNDR tone, c3 A^3 / 4 for a tone of amplitude A, in rms. The preamp's input gates were its main source while one shared tail turned one input off at large inputs (1.56e-3 V/V^3 at tt, 0.37 mV rms). The split tail and the output clamps of the sampling state make that charge linear in the input, and the sampler's own cubic is under 1e-4 V/V^3.

The kT/C line is computed and not simulated. The quantization line is exact. The INL and DNL lines come from the model over 40 capacitor-mismatch seeds, and the bridge line from the LSB-group span of the extracted array in the C-DAC's own configuration.

## Plots

![Static error](img/static_error.png)

![Code under ripple](img/ripple_codes.png)

<!-- begin generated model plots -->
![DNL and INL of the worst seed](img/linearity.png)

![Worst DNL of each seed](img/seeds.png)

![Spectrum at the worst corner](img/spectrum.png)
<!-- end generated model plots -->

Each plot is drawn by `python/plot_datasheet.py` (`make datasheet`) from a sign-off run folder, and names that run and the source of its figures in its lower right corner. The linearity plot shows the seed and corner with the worst DNL, and the spectrum the corner with the lowest SNDR.

## Blocks

| block | design | key sizes |
|---|---|---|
| sampler | lvt transmission gates on each top plate, and smaller ones that tie the LSB-side bridge nodes to vrefp and vrefn | top plate nfet W 0.42 L 0.6, pfet W 0.42 L 0.35 |
| cdac | cap_mim_m3_1 units, 32-16-8-4-2-1 on the MSB side, a non-unit bridge, 8-4-2-1 on the LSB side, one instance a unit, drawn common-centroid with a dummy ring | unit 2.615 um square (15.3 fF, 0.170% sigma), bridge 2.685 x 2.615 um (15.68 fF) |
| cdac_drv | 20 inverters between vrefp and vrefn, rise and fall balanced | lvt pfet W 3.6 L 0.35, nfet W 0.42 L 0.15 |
| preamp | pfet_01v8_lvt pair with res_high_po loads to avss and a tail mirrored from a vrefp-referred poly-resistor bias, the tail split and the outputs clamped while sampling, 19 fF across the outputs | pair 2 x W 2 L 0.5 a side, loads 601 kohm, tail 1.44 uA |
| latch | PMOS-input StrongARM latch and a NOR SR latch | lvt input pair W 4 L 0.35 |
| control | SystemVerilog, simulated in Icarus through d_cosim, with kit buffers (sky130_fd_sc_hd) on dvdd at every crossing | reset synchroniser, phase, SAR, ramp, capture and output registers |

No amplifier in the design is in feedback, and no block is self-biased, so the IP has no stability or start-up row. The preamp is open loop, the latch regenerates only inside each clock, and the preamp's tail current is mirrored from a poly resistor tied to vrefp, which the bench provides, so no bias point has to establish itself. A change that adds a feedback loop or a self-biased block needs a new locked row first (the architecture, section Blocks).

The preamp input pair is kept small for the gate charge that it leaves on the top plates. While smp is high its tail is split, one half to each input's source, and its outputs are clamped to avss, so each input follows its plate at a fixed current and that charge is linear in the input. The design notes (sections Preamp input charge bent the transfer, and The preamp's tail turned one input off while sampling) give the runs. The preamp gain of about 5 divides the latch's own offset and noise.

## C-DAC layout

The array is drawn by `layout/cdac_layout.py` (`make layout` writes build/gds/cdac.gds). Each half holds 10 x 8 units inside a ring of dummies, and the N half mirrors the P half. The MSB bits are placed common-centroid. The LSB group sits as a compact 4 x 4 block at the centre, with the bridge beside it behind a dummy. Top plates are joined up each column and across the dummy rows, so no top-node metal runs along a bottom-plate track. The LSB-side node leaves through its own channel between avss shields. Magic's extraction gives 6.04 fF on the LSB-side node (6.53 fF with the sampler's junction) and 0.398 fF from it to the top node, and the bridge is sized from those figures. The cell is 127.4 x 40.6 um (5177 um²).

![C-DAC layout](img/cdac_layout.png)

The picture is drawn by `python/plot_layout.py` (`make layout-plot`) from the GDS.

## C-DAC driver layout

The 20 bottom-plate drivers are drawn by `layout/cdac_drv_layout.py` (`make layout` writes build/gds/cdac_drv.gds). Magic's kit generators place the transistors, and the script draws every wire, tap and via. The cell is drawn in the array's coordinates with its bottom edge on the array's top edge (y = 40.18 um), so you place both cells at the same origin and they abut. Each half holds one row of ten inverters over its end of the array, bit 9 nearest the array's pins, and the N half mirrors the P half. The pfets sit in an n-tap ring on vrefp and the nfets in a p-tap ring on vrefn. Bits 9 and 8 are drawn as four and two fingers that share their inner strips, and the schematic carries one instance a finger with those junction areas.

Each output rises on met3 from its drain bar, runs on its own met2 track and drops on met3 onto its array pin, at the same x and 0.4 um wide. Bit 0 takes the lowest track, so no riser crosses another track. Nothing but these drops lies within 1 um of the bottom edge.

| port | layer | place |
|---|---|---|
| dp9 to dp0, dn9 to dn0 | met2 | top edge, above each inverter's gate |
| bot_p9 to bot_p0, bot_n9 to bot_n0 | met3 | bottom edge, over the array's pins |
| vrefp, vrefn | met1 | rails 2 um wide across the whole cell, pins on the axis (x = 55.62 um) |

| figure | value | source |
|---|---|---|
| size | 127.44 x 18.99 um (2420 um²) | layout |
| wiring per output, to all other nets | 4.8 to 7.4 fF | Magic's extraction (drawn group of signoff, capacitance only) |
| wiring, all nets | 168.8 fF | Magic's extraction |
| rail resistance, farthest driver to pin | 3.66 ohm (58.5 um of met1 at 0.125 ohm/sq) | layout |
| rail drop at the bit-9 edge, peak | 0.62 mV (169 uA on vrefp) | benches/cdac.sp at tt, schematic drivers, rail current probed |
| rail drop when bot_p9 and bot_n9 enter 1/4 LSB | under 0.6 uV (41 nA on vrefp, 166 nA on vrefn) | same run |

The peak comes at the start of the edge. The plate's final value sees only the drop at the end of settling, about a thousandth of 1/4 LSB (0.59 mV).

Drawing the drivers moved the converter's figures by little. The table gives them with the schematic drivers (the clean-clone sign-off of commit bd65819) and with the extracted drivers (that of commit c311051), both on the extracted array and the schematic sampler, preamp and latch, at tt, ss_cold and ff_hot.

| row | schematic drivers | extracted drivers |
|---|---|---|
| msb_settling (ns) | 2.516, 3.423, 1.900 | 2.700, 3.931, 2.015 |
| top_p_low, top_p_high (V) | -0.094, 1.276 | -0.093, 1.352 |
| top_n_low, top_n_high (V) | -0.066, 1.575 | -0.067, 1.611 |
| lsb_p_low, lsb_p_high (V) | 0.032, 1.323 | 0.034, 1.356 |
| lsb_n_low, lsb_n_high (V) | -0.074, 1.211 | -0.085, 1.206 |
| static_error (LSB) | 0.285, 0.103, 0.244 | 0.289, 0.100, 0.243 |
| static_error_mismatch, five samples at tt (LSB) | 0.24 to 0.56 | 0.28 to 0.92 |
| analog_power at tt, rsel 00 (uW) | 3.847 | 3.856 |

The held-node pairs give the worst of the three corners. The mismatch samples are most likely other parts after the drivers' netlist changed, while the nominal static error moved by less than 0.01 LSB.

![C-DAC drivers layout](img/cdac_drv_layout.png)

The picture shows the P half. It is drawn by `python/plot_layout.py` (`make layout-drv-plot`) from the GDS.

## Sampler layout

The sampler is drawn by `layout/sampler_layout.py` (`make layout` writes build/gds/sampler.gds). Magic's kit generators place the eight lvt transistors, and the script draws every wire. The N half is the mirror image of the P half about x = 0, so both top plates see the same gates, junctions and wiring. The nfets sit in a p-tap ring on avss with smp across their gates, and the pfets in an n-tap ring on avdd with smp_b across theirs. Each gate's terminals run on met2, outputs up to the top edge and inputs down to the bottom edge, and across each half from the axis the lines are top_p, vinp, vrefp and lsb_p, so a top plate never runs beside a bridge node.

| port | layer | place |
|---|---|---|
| top_p, top_n | met2 | top edge, x = -1.00 and +1.00 um |
| lsb_p, lsb_n | met2 | top edge, x = -3.80 and +3.80 um |
| vinp, vinn | met2 | bottom edge, x = -1.89 and +1.89 um |
| vrefp, vrefn | met2 | bottom edge, x = -3.09 and +3.09 um |
| smp, smp_b, avss, avdd | met1 | lines across the cell, pins at the left edge |

| figure | value | source |
|---|---|---|
| size | 10.02 x 5.33 um (53.4 um²) | layout |
| wiring on top_p and top_n, to all other nets | 0.90 fF each | Magic's extraction (the sampler's own configuration) |
| wiring on lsb_p and lsb_n | 0.94 fF each | same |
| sampler_injection, largest step at the sampling edge, inputs -1.1 to +1.1 V | 0.578, 0.492, 0.640 LSB at tt, ss_cold, ff_hot | `signoff run signoff/sampler.toml`, extracted sampler, schematic preamp and latch, array as fixed capacitors |
| cubic of the held error after the edge | -7.7e-6, 1.6e-5, -8.2e-5 V/V³ | same run |

The step is nearly all gain (0.10 to 0.14%), which the endpoint correction removes, because the channel charge of the nfet and of the pfet both fall as the input rises. The bench holds the preamp in its sampling state, so the step is the sampler's own.

![Sampler layout](img/sampler_layout.png)

## Preamp layout

The preamp is drawn by `layout/preamp_layout.py` (`make layout` writes build/gds/preamp.gds). Magic's kit generators place every device, and the script draws every wire. The input pair is a common-centroid ABBA quad of W 2 halves in three nwells (tail_p, tail_n, tail_p), each with dummies and its own n-tap ring on its source, and the inputs cross on the axis so that both see the same surroundings. The tail units and the pfet diode share one row with dummies at both ends, alternating the two tails, and the tail switch sits on the axis in its own nwell on avdd. The clamps and the nfet mirror form one row with dummies inside a p-tap ring. The load resistors are one array of 62 strips of L 49.35 um, three to a 150 kohm unit, with the P and N strips alternating, the bias strips split on both sides and dummy strips at both ends. The two MIM capacitors sit side by side at the bottom, one the mirror image of the other.

| port | layer | place |
|---|---|---|
| inp, inn | met3 | top edge, toward the array |
| outp, outn, smp | met3 | bottom edge, toward the latch |
| vrefp | met2 | pin on the bottom edge |
| avdd, avss | met2 | rails across the whole cell |

| figure | value | source |
|---|---|---|
| size | 53.48 x 88.62 um (4745 um²) | layout |
| wiring on outp and outn, to all other nets | 17.1 and 16.9 fF | Magic's extraction (the preamp's own configuration) |
| wiring on inp and inn | 3.7 and 3.5 fF | same |
| preamp_noise_drawn, input-referred | 0.146, 0.120, 0.187 mV rms at tt, ss_cold, ff_hot | `signoff run signoff/preamp.toml`, extracted preamp, schematic latch |

![Preamp layout](img/preamp_layout.png)

Both pictures are drawn by `python/plot_layout.py` (`make layout-sampler-plot`, `make layout-preamp-plot`) from the GDS.

## Latch layout

The latch is drawn by `layout/latch_layout.py` (`make layout` writes build/gds/latch.gds). Magic's kit generators place each device as one finger, and the script draws every wire. The cell is mirror-symmetric about x = 0: the input pair, both cross-coupled pairs, the resets and the two NOR gates each have their partner in the mirror image, and the clocked tail is turned 90 degrees on the axis so that it is its own image. The x tracks swap rows at the axis so that x1 and x2 see the same neighbours. The pfets sit in an n-tap ring on avdd and the nfets in a p-tap ring on avss, with both rails across the cell on met1.

| port | layer | place |
|---|---|---|
| inp, inn | met2 | top edge, toward the preamp |
| clk, q, qb | met3 | bottom edge |
| avdd, avss | met1 | rails across the cell |

| figure | value | source |
|---|---|---|
| size | 19.13 x 15.04 um (287.7 um²) | layout |
| wiring on x1 and x2, to all other nets | 8.2 fF each (3.3 fF between them) | Magic's extraction (the latch's own configuration) |
| wiring on q and qb | 7.1 and 6.8 fF | same |
| latch_regeneration, clkc falling to q or qb rising at 10.6 mV from 562 kohm | 1.36, 3.02, 0.95 ns at tt, ss_cold, ff_hot (0.54, 0.96, 0.39 ns on the schematic) | `signoff run signoff/latch.toml`, extracted latch |

![Latch layout](img/latch_layout.png)

The picture is drawn by `python/plot_layout.py` (`make layout-latch-plot`) from the GDS.


## Drawn blocks against their schematics

Each drawn block's own row, on its schematic (`signoff sim ... --schematic` on commit ae9bdb5, neighbours from their schematics) and on its extraction (the clean-clone sign-off of ae9bdb5), at tt, ss_cold and ff_hot:

| row | schematic | extracted |
|---|---|---|
| sampler_injection (LSB) | 0.578, 0.493, 0.641 | 0.578, 0.492, 0.640 |
| preamp_noise_drawn (mV rms) | 0.178, 0.141, 0.238 | 0.145, 0.119, 0.186 |
| latch_regeneration (ns) | 0.54, 0.96, 0.39 | 1.36, 3.02, 0.95 |

The preamp's schematic carries no wire load since its drawing exists, so its noise is higher there than on the extraction, whose 17 fF of output wiring narrows the bandwidth further. The row holds the extraction. The latch's x nodes carry 8 fF each once drawn, against the 1 fF that the schematic used to estimate, which slows its regeneration by a factor of 2.5 to 3, still far inside the 50 ns row.

In the converter, with the preamp's output load of 25 fF and the sampler, preamp and latch from their schematics (`signoff sim` of one bench at one corner on commits 2b0062e to 73c4dca) against the final 19 fF and every block extracted (the clean-clone sign-off of ae9bdb5):

| figure | schematic blocks, 25 fF | every block extracted, 19 fF |
|---|---|---|
| comparator_noise (mV rms) | 0.173, 0.137, 0.226 | 0.161, 0.131, 0.209 |
| comparator_decision at ss_cold (ns) | 202.7 | 304.3 |
| sndr at tt and ff_hot (dB) | 60.78, 60.43 | 60.80, 60.53 |
| comparator_offset over ten seeds at tt (mV) | -6.0 to +20.5, sigma 9.7 | -11.0 to +11.3, sigma 7.3 |

The offset samples draw other device values once the netlists change (the extraction renumbers the devices), so the two offset spreads are different draws of the same statistics rather than a change of the design.
