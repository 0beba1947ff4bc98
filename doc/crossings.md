# Crossings of the specification's ranges

The sign-off corners pair slow process with cold, low supply and high-valued passives (ss_cold), and fast process with hot, high supply and low-valued passives (ff_hot). A block can also fail where those pairings cross, for example a slow process with low-valued passives, or a fast and hot part at the low supply. Each block's shortest bench is therefore run once at four further corners, outside CI. The benches and rows are the same as in sign-off, and every row that a bench serves is judged at each crossing.

## Corners

| corner | process | avdd and dvdd (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_passives_low | ss | 1.62 | -20 | low |
| ff_hot_low_supply | ff | 1.62 | 85 | high |
| ss_hot | ss | 1.62 | 85 | typical |
| ff_cold | ff | 1.98 | -20 | typical |

The corners are defined in `benches/crossings.toml`, which includes `signoff/adc.toml` and adds them. It lies outside `signoff/`, so CI does not run it.

## Running the crossings

Run every bench at every crossing, one simulation at a time:

    make crossings

The target runs `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0` for the comparator, preamp, sampler, cdac and convert benches, prints each row's verdict, keeps each run in `build/crossings/CORNER-BENCH`, and fails at the end if any row missed. Mismatch rows are left out (`--samples 0`), because their samples are held at tt. The whole target takes about 20 minutes of one core, most of it in the four convert runs.

## Results

These results are from `make crossings` on commit 0e5f38e, on schematics. Every row was met at every crossing, so no block was changed and no row was added for a crossing.

| row | figure | limit | ss_cold_passives_low | ff_hot_low_supply | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| function_corners | convert.abs_err_lsb (LSB) | at most 1.5 | 0.33 | 0.00 | 0.33 | 0.33 |
| comparator_decision | comparator.t_decision_ns (ns) | at most 400 | 0.95 | 0.54 | 0.84 | 0.38 |
| preamp_noise | preamp.noise_mv (mV rms) | at most 0.6 | 0.268 | 0.336 | 0.333 | 0.257 |
| comparator_noise | preamp.comparator_noise_mv (mV rms) | at most 0.4 | 0.276 | 0.352 | 0.345 | 0.266 |
| preamp_tail_headroom_low | preamp.tail_vsd_cm055 (V) | at least 0.15 | 0.504 | 0.886 | 0.701 | 1.044 |
| preamp_tail_headroom_high | preamp.tail_vsd_cm065 (V) | at least 0.15 | 0.408 | 0.793 | 0.606 | 0.949 |
| sampler_settling | sampler.settle_err_lsb (LSB) | at most 0.25 | 0.023 | 0.002 | 0.047 | 0.007 |
| sampler_droop | sampler.droop_lsb (LSB) | at most 0.25 | 0.003 | 0.119 | 0.012 | 0.002 |
| lsb_node_low | cdac.lsb_p_min (V) | at least -0.2 | 0.008 | -0.001 | 0.007 | -0.003 |
| lsb_node_high | cdac.lsb_n_max (V) | at most 1.4 | 1.182 | 1.205 | 1.193 | 1.194 |
| msb_settling | cdac.settle_msb_ns (ns) | at most 50 | 21.4 | 23.8 | 27.4 | 16.9 |

A few figures without a row help to read the table.

| figure | ss_cold_passives_low | ff_hot_low_supply | ss_hot | ff_cold |
|---|---|---|---|---|
| cdac.full_scale_vppd (Vppd) | 2.317 | 2.342 | 2.331 | 2.331 |
| preamp.gain_db (dB) | 13.8 | 13.3 | 13.7 | 14.6 |
| preamp.latch_noise_mv (mV rms) | 0.067 | 0.105 | 0.091 | 0.069 |
| comparator.preamp_settle_ns (ns) | 52 | 70 | 66 | 62 |

The closest margins are the sampler droop at ff_hot_low_supply (0.119 LSB, against 0.123 LSB at ff_hot), set by leakage at 85 C, and the comparator noise at ff_hot_low_supply (0.352 mV), below the 0.380 mV of ff_hot. The smallest full scale, 2.317 Vppd at ss_cold_passives_low, equals the one at ff_hot, so the input span that no sample clips (see the datasheet, section Offset and input range) does not shrink at the crossings.

Note that the comparator decision time here is still taken from the falling clock at the latch, so it shows regeneration, not the preamp's recovery from the plate step. The preamp settling time, 52 to 70 ns to 0.6 mV at the input, is the figure that the clock budget protects.
