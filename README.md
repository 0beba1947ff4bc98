# ocarina-slope: 10-bit hybrid SAR/single-slope ADC for SKY130

ocarina-slope is a fully differential 10-bit ADC, delivered as hard IP for a SKY130 wearable biopotential chip. It converts at 38.46 kS/s from a 1 MHz clock with about 4 uW of analog power. A transmission-gate switch samples the input onto the top plates of a split C-DAC. A 6-bit SAR resolves the MSBs on the main array, and a 4-bit counter then steps the LSB array behind the bridge capacitor by one LSB per clock. The comparator therefore sees a digital ramp that starts at the SAR residue, and the count is captured on the clock where its decision inverts. A conversion takes 26 clocks (4 sample, 6 SAR, 16 ramp). The technique follows Kang and Yoon, "A reconfigurable hybrid SAR/single-slope ADC for bio-signal processing", Journal of Semiconductor Technology and Science, vol. 23, no. 3 (2023), section II (proposed architecture).

```
 vinp ──┐                      top_p  ┌────────┐ pre_p ┌──────────┐ q   ┌─────────┐
        ├─ sampler (TG x2) ──┬───────►│ preamp │──────►│  latch   │────►│ kit buf │──► comp
 vinn ──┘      ▲ smp, smp_b  │ top_n  │ R-load │──────►│StrongARM │     │ (dvdd)  │     │
               │             │        └───▲────┘ pre_n │+SR latch │     └─────────┘     │
               │   ┌─────────┴──────┐     │ vrefp      └────▲─────┘                     │
               │   │ cdac  P and N  │   bias              │ clkc                      │
               │   │ 32..1 | Cb | 8..1                    │                           │
               │   └─────────▲──────┘                     │                           │
               │             │ bot_p[9:0], bot_n[9:0]     │                           │
               │   ┌─────────┴──────┐ vrefp, vrefn        │                           │
               │   │ cdac_drv (x20) │                     │                           │
               │   └─────────▲──────┘                     │                           │
               │             │ dp[9:0], dn[9:0]           │                           │
          kit buffers on dvdd (sky130_fd_sc_hd, transistor level)                     │
               │             │                            │                           │
        ┌──────┴─────────────┴────────────────────────────┴───────────────────────────┴─┐
 clk ──►│ adc_ctrl (SystemVerilog): phase counter, SAR register, ramp counter, capture   │──► dout[9:0], done
 rst_n ►│                                                                                │
        └────────────────────────────────────────────────────────────────────────────────┘
```

## Results

All figures below are from the sign-off run that `.ci/run` made on a clean clone on 2026-12-24 at commit 43e165c (`signoff run` on `signoff/adc.toml` and `signoff/cdac.toml`, signoff 1.6c). The C-DAC array is simulated from its extraction, and the other blocks from their schematics with junction areas and estimated wire loads. Worst is over the corners tt, ss_cold and ff_hot unless a corner is named.

| row | figure | limit | result | where |
|---|---|---|---|---|
| function_typical | convert.abs_err_lsb, five mismatch samples | at most 1.5 LSB | 0.67 LSB | tt |
| function_corners | convert.abs_err_lsb | at most 1.5 LSB | 0.67 LSB | ff_hot |
| static_error | static.abs_err_lsb | at most 1.5 LSB | 0.72 LSB | ff_hot |
| ripple_spread | ripple.spread_lsb at 1.65 and 1.95 V | at most 2 LSB | 0 LSB | every corner |
| analog_power | power.analog_uw | at most 25 uW (stretch 12) | 3.85 uW | tt |
| comparator_decision | comparator.t_decision_ns, from the plate step | at most 400 ns | 77.6 ns | ss_cold |
| preamp_noise | preamp.noise_mv, a .noise estimate | at most 0.6 mV rms | 0.36 mV | ff_hot |
| lsb_group_span | cdac.lsb_span_units, C-DAC configuration | 0.92813 to 0.94688 | 0.9343 to 0.9402 | ff_hot, ss_cold |
| model_agreement, sndr, dnl | model figures | | not built yet | |
| logic_bench, logic_reset, flow rows | logic and flow figures | | not built yet | |

The drawn C-DAC passes DRC (KLayout and Magic), LVS and extraction in its own configuration, which ends SIGNOFF PASS, and its planted fault (one MSB unit wired to the dummy net) fails LVS as it must. The project's own rows are all met in the same run: comparator noise and offset, static error and ripple with mismatch, the extremes of both top plates and both bridge nodes over whole conversions, MSB settling, sampler settling and droop, and preamp tail headroom. The planted fault with the preamp inputs swapped fails the comparator row. The datasheet (doc/datasheet.md) has every figure, and doc/crossings.md the runs at the crossings of the specification's ranges.

The model figures (SNDR, DNL and agreement) wait for the real-number model. Rows that are not met or not built stand in `signoff/pending` with their reasons, and CI prints that list. The whole of `.ci/run` took 19 minutes on 8 cores in that run.

## Running it

You need the tools of this machine on your PATH: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (with libvvp), python3 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Only a run of `signoff run signoff/adc.toml` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

Run the main job, one whole-ADC conversion bench (four DC inputs) at the typical corner:

    make convert

Run the tests (the measurement code's known-answer cases and the control's Icarus bench):

    make test

Other targets are `make layout` to draw the C-DAC array as build/gds/cdac.gds (`make all` includes it), `make layout-plot` for its picture, `make bench BENCH=comparator CORNER=ss_cold` for one bench at one corner, `make signoff` for the whole sign-off, `make sizing` to print every block's sizes from the gm/ID tables, `make mismatch-check` to show that each C-DAC unit draws its own mismatch, `make ripple-coupling` for the one-off ripple run on a copy with 50 fF from dvdd to top_p (the design review table records its result), `make duty` for the convert bench at ss_cold with a 40% and a 60% clock duty, and `make crossings` for the one-off runs of each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md records them). `make generated` types out every generated file again and fails if it differs from the committed one. `.ci/run` installs what it needs, builds, prints the sizes, runs `make test` and then the whole sign-off of both configurations.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block (sampler, cdac_drv, preamp, latch), the C-DAC typed out by `python/cdac_netlist.py`, the estimated wiring around the array (`cdac_route.spice`), and the top level |
| layout/ | the gdstk script that draws the C-DAC array |
| rtl/ | the conversion control, `adc_ctrl.sv` |
| benches/ | ngspice decks and command benches of the whole converter and of each block, and the crossing corners (crossings.toml); sampler.sp and the code sources of cdac.sp are typed out by `python/sampler_bench.py` and `python/cdac_bench_code.py` |
| python/ | gm/ID tables, sizing scripts, the C-DAC generator, the script that draws the layout picture and the measurement code |
| tests/ | pytest cases, the control's Icarus bench, test inputs in tests/cases (typed out by `tests/cases/make_cases.py`) and planted faults in tests/faults |
| signoff/ | the sign-off configurations of the converter (adc.toml) and the drawn C-DAC (cdac.toml), the locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |
