# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix that went in. Figures are from `signoff sim signoff/adc.toml BENCH` runs of the bench named, on schematics, at tt unless a corner is named.

## Circuits

### Sampler leakage at ff_hot
The minimum top-plate gate leaked 15.2 pA at ff_hot, above the 13.6 pA that keeps the 22 us droop under 0.25 LSB. The lvt nfet sits at Vgs = 0 with up to 0.6 V across it when the input is at a rail and the plate has returned to the common mode. The nfet length was raised from 0.42 um to 0.6 um, which brings the leakage to 12.6 pA and the sampler bench's droop to 0.12 LSB at ff_hot.

### Preamp input charge bent the transfer
The first preamp pair (pfet_01v8_lvt W 8 L 0.75) made the convert bench miss the function row at ff_hot, with 1.67 LSB of endpoint-corrected error (limit 1.5 LSB), while tt and ss_cold read 0.67 LSB. The inner two inputs (±0.3 V) erred in opposite directions, which points at an odd-order bend rather than a gain or offset. During sampling one top plate sits near 0 V and the other near 1.2 V, so one input device is fully on and the other nearly off, and their gate charge is sampled with the input. When the SAR returns both plates to the common mode that charge comes back nonlinearly. A scratch deck outside the project set the DAC to the ideal code after sampling and read the top-plate residual at ff_hot. It showed 0.9 LSB of bend at ±0.3 V with the preamp connected and under 0.01 LSB with a linear 15 fF load in its place. The pair was shrunk to W 4 L 0.5 (Cgg 5 fF), which brought the bend to 0.3 LSB and the convert bench to 0.67 LSB at ff_hot. The price is a higher raw offset (about 11 mV sigma, estimated from the kit's threshold mismatch) and a gain of 4.6 to 5.1, slightly under the planned 5 at ff_hot.

### Bridge node sampled at the input
With the LSB-side node of the bridge sampled at the input, as first planned, the ramp pulls it 75 mV a count away from the sampled value (down on P, up on N). For an input near the bottom of the range the P node would reach about -0.7 V at C = 15 and turn on its own sampling nfet, which stalls the ramp. The LSB-side gates now tie the nodes to vrefp (P) and vrefn (N) during sampling. Only the change of the node's charge enters the transfer, so the codes are unchanged, and the node keeps a DC path for the operating point. The cdac bench shows the P node at 0.001 V and the N node at 1.194 V at the end of a full ramp at tt, and -0.023 V and 1.190 V at ss_cold.

### Driver settling estimate
The sizing script first held the other bottom plates still and predicted 18 ns for the MSB plate. The bench measures 22 ns at tt and 30 ns at ss_cold, because the plates couple through the top node and the minimum drivers of the small bits restore them slowly. It is inside the 50 ns budget, and the script now says how it was checked.

### Resistor noise check
The loop that reads each poly resistor's noise contribution first found no vector, because ngspice does not expand a loop variable inside a dotted vector name. The deck now builds the name with `set` before it reads it, and counts the resistors that make no noise (`silent_resistors`, zero at every corner).

## Benches

### Noise read as a power
The preamp noise first read 6.66 mV because the square root was taken of `onoise_total`, which ngspice already gives in V rms. The bench divides the integrated output noise by the DC gain.

### A faulted comparator voided its own measure
With the preamp inputs swapped, the settled output is negative, so a threshold taken from it was negative and its measure could never trigger, which voids the run instead of failing the row. The threshold uses the magnitude of the settled output.

### The transient ran twice
`ngspice -b` runs the deck's analysis again after the `.control` block, and the second run of a d_cosim instance stops with "This VVP simulation has already run and can not be reused". Every whole-ADC deck ends its `.control` block with `quit`.

### A measure named like a node
`meas tran dvdd find v(dvdd) at=1u` created a vector called dvdd, which then stood for the node, so the dvdd ripple read exactly 0. Measures are named `dvdd_v` and the supply is echoed as `dvdd` for the post script.

### A stuck converter passed
Codes stuck at 1023 lie exactly on a straight line against the input, so the endpoint-corrected error was 0 LSB. The static error now refuses codes that do not rise with the input, and the post script exits non-zero, which fails the row.

### Late capture is invisible to static error
A capture one clock late moves every code by at most one LSB, which endpoint correction mostly removes. The code-density DNL shows it as -1 LSB with the codes at 16 B missing, so the known-answer test checks it there.

### Mismatch seed in a deck
`setseed` in `.control` had no effect on the kit's mismatch draws, which are made while the deck is read. Seeds are set with `.option seed=N`, as signoff does for each sample.

## Comparator statistics and crossings

### Latch integration ended past its own regeneration
The first latch noise estimate ended the integration phase when the common mode of x1 and x2 reached the threshold of the cross-coupled nfets. At ss_cold (1.62 V) the nfets conduct in weak inversion well before that, the common mode settles near 0.75 V against a threshold of 0.84 V, and the measure never triggered, so the preamp bench gave no value. The bench now ends the phase where the rise of the common mode has slowed to half its peak rate, which is where the nfets carry half of the pair's current. The phase lasts 0.32 ns at ss_cold, 0.22 ns at tt and 0.16 ns at ff_hot.

### Latch decisions wrong at a coarse time step
The first offset search ran each decision with a 2 ns time step and the default tolerance, because the header that signoff gives a command bench carries no `[spice]` options. One sample then decided high at -60 mV and low at +30 mV, and the bisection ran to the edge of its bracket. With the step held to 0.1 ns the decisions were right, but the flip still moved by 0.2 mV between a 0.1 ns and a 0.02 ns step at reltol 1e-4. At reltol 1e-5 the two steps agree within 0.02 mV, so the search runs at 0.1 ns and 1e-5 (sample 1 at tt: 5.03 mV).

### A seed is not the same part in two benches
The offset search and the converter benches were first compared seed by seed. Sample 2 of the offset search flips at +12.6 mV, which would move the converter's codes down by about 5 LSB, yet the converter at the same seed reads 8 LSB high (528 against 520 in the ripple bench's first run). The draws depend on the devices of the netlist, so a seed does not name the same part in two benches. Only the spread over the samples is compared: sigma 8.5 mV (3.6 LSB) over ten offset samples against 6.5 LSB over ten static samples (`signoff sim signoff/adc.toml static --corner tt --samples 10`), whose worst value sets the input span in the datasheet. Inside the converter the preamp's own input offset matches the raw offset of those samples (datasheet, section Offset and input range).
