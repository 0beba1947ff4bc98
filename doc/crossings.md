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

The target runs `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0` for the comparator, preamp, sampler, cdac and convert benches, prints each row's verdict, keeps each run in `build/crossings/CORNER-BENCH`, and fails at the end if any row missed. Mismatch rows are left out (`--samples 0`), because their samples are held at tt. The whole target takes about an hour of one core, most of it in the comparator and convert runs. `make crossings CROSSINGS=CORNER` runs one corner, and four such runs side by side took about 15 minutes.

## Results

These results are from `make crossings` on commit f0a10ee, run as one `make crossings CROSSINGS=CORNER` for each corner side by side. The C-DAC is simulated from its extraction and every other block from its schematic. Every row was met at every crossing, so no block was changed and no row was added for a crossing.

| row | figure | limit | ss_cold_passives_low | ff_hot_low_supply | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| function_corners | convert.abs_err_lsb (LSB) | at most 1.5 | 0.00 | 0.67 | 0.33 | 0.33 |
| comparator_decision | comparator.t_decision_ns (ns) | at most 400 | 52.6 | 76.8 | 77.3 | 76.7 |
| preamp_noise | preamp.noise_mv (mV rms) | at most 0.6 | 0.268 | 0.336 | 0.333 | 0.257 |
| comparator_noise | preamp.comparator_noise_mv (mV rms) | at most 0.4 | 0.276 | 0.352 | 0.345 | 0.266 |
| preamp_tail_headroom_low | preamp.tail_vsd_cm055 (V) | at least 0.15 | 0.504 | 0.886 | 0.701 | 1.044 |
| preamp_tail_headroom_high | preamp.tail_vsd_cm065 (V) | at least 0.15 | 0.408 | 0.793 | 0.606 | 0.949 |
| sampler_settling | sampler.settle_err_lsb (LSB) | at most 0.25 | 0.0004 | 0.0001 | 0.0003 | 0.0001 |
| sampler_droop | sampler.droop_lsb (LSB) | at most 0.25 | 0.003 | 0.114 | 0.011 | 0.002 |
| msb_settling | cdac.settle_msb_ns (ns) | at most 50 | 8.0 | 9.0 | 11.7 | 5.0 |
| top_p_low | convert.top_p_min (V) | at least -0.2 | 0.096 | 0.101 | 0.098 | 0.103 |
| top_p_high | convert.top_p_max (V) | at most 1.82 | 1.176 | 1.178 | 1.211 | 1.124 |
| top_n_low | convert.top_n_min (V) | at least -0.2 | 0.115 | 0.105 | 0.131 | 0.063 |
| top_n_high | convert.top_n_max (V) | at most 1.82 | 1.166 | 1.195 | 1.237 | 1.091 |
| lsb_p_low | convert.lsb_p_min (V) | at least -0.2 | 0.054 | 0.035 | 0.043 | 0.036 |
| lsb_p_high | convert.lsb_p_max (V) | at most 1.82 | 1.277 | 1.291 | 1.315 | 1.257 |
| lsb_n_low | convert.lsb_n_min (V) | at least -0.2 | -0.074 | -0.064 | -0.062 | -0.063 |
| lsb_n_high | convert.lsb_n_max (V) | at most 1.82 | 1.155 | 1.172 | 1.177 | 1.205 |

A few figures without a row help to read the table.

| figure | ss_cold_passives_low | ff_hot_low_supply | ss_hot | ff_cold |
|---|---|---|---|---|
| preamp.gain_db (dB) | 13.8 | 13.3 | 13.7 | 14.6 |
| preamp.latch_noise_mv (mV rms) | 0.067 | 0.105 | 0.091 | 0.069 |
| comparator.preamp_settle_ns (ns) | 52 | 70 | 66 | 62 |

The closest margins are the sampler droop at ff_hot_low_supply (0.114 LSB), set by leakage at 85 C, and the comparator noise at ff_hot_low_supply (0.352 mV), below the 0.380 mV of ff_hot. The comparator decision time is taken from the plate step, so it holds the preamp's recovery from a full-scale decision. It is shortest at ss_cold_passives_low, where the low-valued load resistors speed the preamp up.

An earlier run on commit 0e5f38e, before the bottom-plate drivers were balanced, the comparator bench was timed from the plate step and the C-DAC was drawn, also met every row at every crossing.
