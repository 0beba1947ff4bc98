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

## Drawn C-DAC

Figures in this part come from Magic's capacitance extraction of the drawn array (`signoff extract signoff/cdac.toml cdac`, read by `python3 sizing/size_cdac.py --extracted build/extracted/cdac.spice`) or, where a bit weight or span is quoted, from `signoff sim signoff/cdac.toml cdac --corner CORNER` on the extracted array.

### Ideal wire loads refused by LVS
The first LVS run refused the schematic because it still held the wire estimates as ideal capacitors (CWPTOP and 27 more). The generator now types out the MIMs alone, and the estimates of the wiring outside the array moved to spice/adc_top.spice.

### DRC and LVS of the drawing
The met4 tie of each dummy stepped 0.1 um past its top-plate patch (m4.1), the tie of a shield to a top-row dummy closed a 0.19 um² hole (m4.7), and Python's round-half-to-even snapping left a via3 with 0.06 um of met4 on one side (m4.3). Later, the top-plate bus over the upper dummy row ran through the dummies' own top-plate ties and shorted top_p to avss, and removing the side stubs left the bridge's tie ending short of the next unit, an open that LVS reported. The ties now sit inside their patch outlines, every coordinate is snapped half up, the upper dummies tie their top plates above the middle and the bus runs below it, and the bridge's tie goes up into the row gap to the stub of the unit above.

### Magic couples met4 over a MIM to its bottom plate
With a met4 top plate of 1.6 um square over each unit, Magic added 0.7 to 0.9 fF between the plates of every unit besides the MIM itself, about 5% of a unit. It counts met4 over capm as met4 over met3, although the MIM's own top plate screens it in silicon. Each top plate is now a 0.76 um met4 patch over four via3s with one 0.3 um vertical stub, and Magic adds 0.47 to 0.51 fF to an MSB unit.

### Unequal coupling broke the binary ratios
That extra coupling depended on each unit's straps and on the tracks below them. On the first drawing, whose straps ran along the rows, the cdac bench under signoff/adc.toml at tt gave weight_b9 = 501.6 against 496.9 for bits 8 to 0 together, a step of 3.9 LSB at midscale, and the convert bench at tt missed the function row with 1.67 LSB (limit 1.5). A scratch extraction outside the project, with every unit and track labelled apart, showed three causes. Straps along a row coupled 0.6 to 0.7 fF to the bit-8 and bit-9 tracks beside them, the bridge's bottom plate (the top node) coupled 0.26 to 0.29 fF to the bit-7 and bit-8 tracks that passed under it, and it coupled 0.11 to 0.16 fF by sidewall to each MSB neighbour. The top plates are now joined only up each column, and the columns by a bus over each dummy row. The tracks under the bridge drop to met1 there, under an avss met2 plate. The bridge is tied upwards from a corner tab, and the units above and below it are bit 8. The cdac bench at tt now gives steps of +0.18 LSB at the bit-7 transition, -0.13 LSB at midscale and under 0.01 LSB at the others, and the convert bench at tt reads 0.33 LSB.

### Bridge-node budget exceeded when Cc fell
Moving the bridge's tie away from its top plate lowered Cc from 0.37 to 0.33 fF, and |Cp - 15 Cc| rose to 3.04 fF, over the 2.45 fF that 0.16 Cu allows. The LSB group's top plates are now joined as a comb instead of a full mesh, and the channel shields sit 2 um from the LSB-side line, which brings Cp to 6.04 fF (6.53 fF with the sampler's junction) and |Cp - 15 Cc| to 0.56 fF.

### Bridge bottom plate among the LSB bottom plates
With the bridge inside the 4 x 4 LSB group, its met3 bottom plate faced three LSB bottom plates across 1.2 um, and the extraction gave 0.49 fF straight from the bit-2 and bit-3 bottom plates to the top node. That is half an LSB added to two LSB bits, which no bridge size can take back. The bridge now sits beside the group, behind a dummy, and the direct coupling is 0.13 fF.

### The plain bridge formula misses the span
Cu + (Cp - 15 Cc)/15 assumes bare units, while Magic puts the coupling above on every unit. On the drawing with 0.66 fF on an average LSB unit and 0.50 fF on the bit-4 unit, the span formula of sizing/size_cdac.py gave 0.921 bit-4 units for the plain bridge (15.42 fF), below the 0.92813 of the row. This figure is computed, not simulated. The bridge is therefore solved from the span formula with the extracted units (now 15.68 fF, W 2.685 um), and the cdac bench on the extracted array gives 0.9376 at tt, 0.9401 at ss_cold and 0.9343 at ff_hot.

## Repairs to the first cut

Figures in this section are from `signoff sim signoff/adc.toml BENCH --corner CORNER` runs on schematics, with the corner named.

### Sampler gate decoded from the phase
smp was decoded from the two-bit phase register. The step from SEARCH (01) to RAMP (10) flips both bits, and in silicon one bit can change a little before the other, so the decoder can pulse smp and reconnect the input after the SAR. Icarus has no such skew, so no bench showed it. smp is now a flip-flop loaded with the next phase, as dp and dn are. The control's Icarus bench forces the phase register through another state for 0.1 ns a quarter period after every edge and checks that smp changes only at a rising clock edge. With the decoded smp the bench counts 54218 changes between edges, and with the flip-flop none.

### A repeated time stamp voided a run
The convert bench at ss_cold with a 40% clock duty wrote the time point 115.4 us twice, and the post script refused the file with "time does not increase", so the row got no value. The post script now keeps the later sample of a repeated time stamp and still refuses a time that decreases. `make duty` runs the convert bench at ss_cold on copies with 40% and 60% duty. Before the driver change below, both gave codes 120, 381, 643 and 904 (0.33 LSB), the same as the 50% run at ss_cold, and the 40% run again wrote one time point twice. After it, both gave the same codes again, every held-node row was met, and neither run repeated a time point.

### Comparator row timed from the wrong edge
comparator.t_decision_ns was timed from the falling clk at the latch, 480 ns after the plate step, and read under 1 ns, so the preamp's recovery from a full-scale decision was never held to the row. The comparator bench now fires the latch of each of 27 channels (three common modes, nine delays from 25 to 480 ns after the step) and takes the step-to-q time of the shortest delay from which every longer one decides right, for the worse polarity. The 75 ns channels decide right and the 50 ns channels wrong at tt and ss_cold, which gives 76.9 ns at tt and 77.6 ns at ss_cold. At ff_hot the 50 ns channels decide right, which gives 51.6 ns. With the preamp inputs swapped, every channel decides wrong and the figure is 1000 ns at tt.

### Driver edges kicked the bridge nodes
The bottom-plate drivers fell about five times faster than they rose, because the nfet sees all of dvdd on its gate and the lvt pfet only vrefp. A code step that lowers some plates and raises others, such as 7 to 8 on the ramp, pulled a node for a few ns by the plates that fell first. The convert bench, which now prints the extremes of both top plates and both bridge nodes over its conversions, read -0.373 V on the N bridge node and -0.292 V on top_p at tt, below the turn-on of the sampler nfets that hold them.

The first fix lengthened each nfet (L 0.85 to 2) until its edge matched the pfet's. It made the bridge nodes dip to -0.19 V at ff_hot instead. The gate charge of an L=2 nfet kicked its own plate by -0.33 V at each edge, and the long nfets held the still plates so weakly that the plates followed the node. The drivers now keep the minimum nfet and widen every pfet to W=3.6, where it swings a plate as fast as the nfet (fall/rise 1.01 at tt, 1.14 at ff_hot from the gm/ID tables). The strong pfet also holds the plates that do not switch. The MSB plate now settles in 6.2 ns at tt and 8.6 ns at ss_cold, against 24 and 32 ns before.

### Block benches loaded the top plates with an ideal capacitor
The cdac and sampler benches loaded each top plate with 10 fF in place of the preamp, whose gate charge bends the transfer, and drove smp and smp_b from two aligned sources through buf_1, where adc_top drives them from one net through buf_2 and inv_2. Both benches now carry the preamp biased from vrefp and loaded by the latch, whose clock comes through clkbuf_2, and drive the sampler gates as adc_top does. The latch clock of the cdac bench rises 20 ns before each code step and falls just after the step's measure, so each weight is read in the reset phase, where the converter senses the plates. With the balanced drivers, the rows read 6.5, 8.9 and 4.1 ns of MSB settling, 0.0003 LSB of sampler settling at worst, and 0.0037, 0.0015 and 0.125 LSB of droop, at tt, ss_cold and ff_hot. The LSB group spans 0.9374 MSB units at tt (0.9375 ideal).

### Bench edits lost to the bench writer
The sampling drive and the latch clock were first added to the cdac bench between the lines that `benches/cdac_bench_code.py` types out, so the writer removed them. The sampler gates were left floating, ngspice reported a singular matrix at smp_b, and msb_settling read 171 ns at tt. They now sit after the code buffers, outside the typed-out block.

### A comparison read as a file name
In ngspice's `let`, `<` and `>` are taken as redirections, so every comparator channel first read as wrong. The bench uses `lt` and `gt`.

## Comparator statistics and crossings

### Latch integration ended past its own regeneration
The first latch noise estimate ended the integration phase when the common mode of x1 and x2 reached the threshold of the cross-coupled nfets. At ss_cold (1.62 V) the nfets conduct in weak inversion well before that, the common mode settles near 0.75 V against a threshold of 0.84 V, and the measure never triggered, so the preamp bench gave no value. The bench now ends the phase where the rise of the common mode has slowed to half its peak rate, which is where the nfets carry half of the pair's current. The phase lasts 0.32 ns at ss_cold, 0.22 ns at tt and 0.16 ns at ff_hot.

### Latch decisions wrong at a coarse time step
The first offset search ran each decision with a 2 ns time step and the default tolerance, because the header that signoff gives a command bench carries no `[spice]` options. One sample then decided high at -60 mV and low at +30 mV, and the bisection ran to the edge of its bracket. With the step held to 0.1 ns the decisions were right, but the flip still moved by 0.2 mV between a 0.1 ns and a 0.02 ns step at reltol 1e-4. At reltol 1e-5 the two steps agree within 0.02 mV, so the search runs at 0.1 ns and 1e-5 (sample 1 at tt: 5.03 mV).

### A seed is not the same part in two benches
The offset search and the converter benches were first compared seed by seed. Sample 2 of the offset search flips at +12.6 mV, which would move the converter's codes down by about 5 LSB, yet the converter at the same seed reads 8 LSB high (528 against 520 in the ripple bench's first run). The draws depend on the devices of the netlist, so a seed does not name the same part in two benches. Only the spread over the samples is compared: sigma 8.5 mV (3.6 LSB) over ten offset samples against 6.5 LSB over ten static samples (`signoff sim signoff/adc.toml static --corner tt --samples 10`), whose worst value sets the input span in the datasheet. Inside the converter the preamp's own input offset matches the raw offset of those samples (datasheet, section Offset and input range).

## Integration of the drawn array

### One-off runs lost the layout
`make ripple-coupling` copies the project without its build folder and builds only the control there. Once the C-DAC had its layout key, every bench in the copy stopped with "there is no file build/gds/cdac.gds" and the run gave no value. The one-off targets (`ripple-coupling` and `duty`) now build the layout in their copy too.

### Wiring estimate outside the array
The extraction replaced the array's own wire estimates, but the wiring from the array to the sampler, the preamp and the drivers is not drawn yet. Its estimate first stood in the top level alone, so the cdac and sampler benches saw the array without it. It is now one subcircuit (`spice/cdac_route.spice`) that the top level and both block benches instantiate. The ripple command bench types the top level into its own deck in the run folder, so it also resolves the top level's include of that file to a full path.

### Mismatch samples on the extracted array
On the extracted array the five static and convert samples at tt read raw offsets of -3.5 to +2 LSB, and samples 1, 4 and 5 gave the same codes in both benches. On the schematic array the same seeds read -11 to +8 LSB over ten samples. A likely reason is that the extracted netlist holds the dummies and its units in another order, so each seed draws another part, as noted above, but this was read from the sign-off run's code files and not traced further. The datasheet keeps the wider schematic figure for the input span.

## Control in the flow

Figures in this part come from `signoff sim signoff/adc.toml flow` (synthesis and the routed design at the slow and fast Liberty corners), `signoff sim signoff/adc.toml logic` (the control around the ideal model in Icarus), and `signoff sim signoff/adc.toml convert --corner tt --samples 0` on the schematic blocks with the extracted C-DAC.

### dn was an inverter after the register
dn was formed as the complement of dp behind the registers, so each of its ten bits reached the analog side through an inverter. Skew between those inverters and the dp bits can glitch a plate, which the architecture rules out (section Blocks). The flow's netlist check, run on the unchanged control, found every bit of dn driven by a sky130_fd_sc_hd__inv_1 (ten unregistered outputs). dn now has its own flip-flops, loaded with the complement of the next SAR and count value, and the check finds no unregistered bit of smp, dp or dn in the synthesised or the final netlist. The convert bench at tt gives codes 112, 379, 645 and 912 and the same node extremes before and after the change.

### Release counted from the wrong edge
The logic bench's first reset test counted the clocks from a release in the low phase starting at the next falling edge, so it missed one rising edge and reported every first conversion after reset as 27 clocks instead of 28. It now counts rising edges first and checks the falling edge between them.

## Real-number model

Figures in this part come from `signoff sim signoff/adc.toml model --corner CORNER` or `signoff sim signoff/adc.toml static --corner CORNER --samples 0`, with the C-DAC simulated from its extraction and the other blocks from their schematics, unless a run says otherwise.

### Bit 9 read as a step lost a code
The first model took its bit weights from the cdac bench, which reads each bit as a step from the reset code. Bit 9 then swings the top plates by 1.15 V, and the preamp's gate charge takes about 0.9 LSB off the step (weight_b9 = 491.76 against 491.83 for bits 8 to 0 together at tt). The model then lost code 511 in most of the 40 seeds and the dnl row read 1 LSB. In the converter every decision is made with the plates near the common mode, so that charge does not enter a transition. The model bench now reads each weight as a carry, the step between code c and c - 1 where c sets only that bit, with the input sampled near both codes. Bit 9 reads 492.61 at tt, and the worst DNL over the 40 seeds is 0.38 LSB.

### Model run time in Icarus
With the DAC summed bit by bit at every latch decision, one seed's transition search took 6.6 s and the control alone took 1.1 s of it. The model now tables the DAC level of every code once per seed, which brings a seed to 1.4 s. The bench searches each transition in a 2 LSB window with seven halvings (0.016 LSB), so the 40 seeds take about 50 s.

### Doubled bridge does not fit its slot
The first planted fault sized the bridge for twice its target, which draws it 5.52 um wide where the slot beside the LSB group holds 2.685 um. Magic then shorted top_p to lsb_p and bot_p7 to bot_n7, the extraction stopped, and the dnl row got no value, which is no catch. The fault now draws the dummy beside the bridge as a live cell joined to it, a slip that fits the drawn array and doubles the bridge (15.68 + 15.31 fF).

That fault showed a second failure. The model bench took the bridge from the schematic's size, so the measured span of the LSB group solved to a bridge node of -111 fF and the bench stopped. The bench now reads the bridge and its coupling from the netlist that it simulates (every MIM and every other capacitor between lsb_p and top_p of the cdac subcircuit), so the extraction's own bridge enters the model. On the patched copy at tt the bench reads a bridge of 30.97 fF and an LSB group of 1.79 bit-4 units, and the dnl row is missed at 1.12 LSB (SNDR 43.6 dB).

### String comparison in Icarus
Icarus 13 compared a `string` in a `case` statement against literals of another width and stopped with an operand width error at run time. The model looks its parameter names up with `==` in a loop.

### The static bench's offset
In a mismatch sample the comparator offset search of benches/comparator_offset.py draws other parts than the converter, because its netlist holds other devices. The static bench therefore finds the offset on the converter's own netlist. It holds the control in reset, clocks the latch at 5 MHz and steps the input in two staircases of 25 levels (4 mV, then 0.33 mV). Only sources change between this deck and the conversion deck, so the draws are the same. The first fine staircase ran between the two coarse levels around the flip, and at ff_hot the latch repeated its decision at the lower end, so no flip was found and the run gave no value. The fine staircase now starts and ends half a coarse step outside them.

## Sign-off run time

### Faults ran in two rounds
With the model, logic and flow benches added, `.ci/run` took 29.3 minutes on 8 cores on commit 0a14ce1 and 31.2 minutes on c43f4b8, against the 30 minutes that CI aims at. The faults took 481 and 581 s of it. signoff gives each planted fault an even share of its cores, 2 of 8 with three faults, so the swapped-input fault ran the comparator bench (about 5 minutes a corner) in two rounds. `.ci/run` now rounds the cores up to a multiple of three (9 on 8 cores), so each fault runs its three corners at once.


## Ramp select and the review of the signed-off converter

Figures in this part come from `signoff sim signoff/adc.toml BENCH --corner CORNER --samples 0` on the schematic blocks with the extracted C-DAC, on scratch copies of the project where a variant of the control or the drivers is named, with a convert deck whose four inputs were +1.3, -1.3, +1.2 and -1.2 V differential.

### DAC held through the first sample clock
At the sample edge after a full-scale conversion, top_n read -0.197 V against the -0.2 V row, because the DAC returned to its reset code on the same edge on which the sampler turned on. The first fix held the last code through the first sample clock and returned the DAC to its reset code once the sampler was on. It made things worse. With the plates tied to the new input, the DAC step kicked them away from it through the sampler's on-resistance, and the bridge nodes, tied to vrefp and vrefn by their own small gates, were kicked by the whole LSB array: on the standard convert deck at tt lsb_p reached 2.19 V, lsb_n -0.77 V and top_n -0.25 V. The control returns the DAC on the ramp's last edge again, the same edge on which smp rises and the sampler turns on. The drivers of bits 9 and 8, widened below, hold their plates through that step.

### The MSB plate followed the array
With the DAC returned on the last edge, the +1.3 V input still took top_n to -0.249 V at tt, and a variant that turned the sampler on one clock later read -0.263 V, so the sampler was not the cause. A run that saved the plates showed top_n 0.21 V below its final -0.05 V for about 5 ns while bot_n8 was still settling the other way. On the return from code 1023 to 512, bits 8 to 0 swing together against bit 9, which holds still. Its minimum driver could not hold a 269 fF plate against that coupling, so bot_n9 followed the swing and carried the top plate past its final value. The drivers of bits 9 and 8 are now four and two inverters wide, with both devices scaled so the edges stay balanced. The same deck then reads top_n at -0.061 V at tt, and the standard convert deck gives the same codes as before.

### Device bypass
The sign-off with the ramp select runs about 60% more whole-converter simulation than before, and a run of the earlier sign-off already used 286 core-minutes while other simulations shared the machine. Device evaluation took 160 s of a 225 s convert run at tt. With ngspice's device bypass (`bypass=1` in the configurations' `[spice]` options) the convert deck at tt took 149 s instead of 249 s, with the same number of iterations, the same codes and the same held-node extremes within 0.1 mV. A looser reltol of 1e-3 was tried as well. It ran in 139 s, but it moved the peak of top_p by 0.18 V, so it was not taken.

### Sign-off run time with the ramp select
`.ci/run` on a clean clone of commit 06ff6af took 50 min 9 s of real time and 333 core-minutes of user time on 8 cores with 12 jobs, against the 30 minutes and 200 core-minutes that CI aims at. Every row that got a value was met and all four planted faults were caught, but the static bench at ff_hot had not finished after its 30-minute time-out, so static_error and model_agreement had no value there and the run ended SIGNOFF FAIL. The transition search adds two decks of eight conversions to each corner's static run (about 990 CPU seconds at tt), and the mode rows add about 40 whole-converter runs. The static bench now has a 75-minute time-out. The whole-converter runs of the ripple, static and convert benches were the long poles; the next section gives how the budget was met.

### Sign-off CPU
A clean-clone `.ci/run` of commit 551e314 on 8 cores with no other load took 29 min 34 s of real time and 187 core-minutes of user time, against the 150 core-minutes that CI now aims at so that a machine of 2 cores ends within two hours. The run folder gives the process minutes of each bench (the wall time of each run, summed, with 12 jobs sharing 8 cores), and the cuts below took them from the first column to the second, which comes from the clean-clone `.ci/run` of commit e33d093: 14 min 32 s of real time, 92 core-minutes of user time, SIGNOFF PASS on both configurations.

| bench | runs | 551e314 | e33d093 |
|---|---|---|---|
| ripple | 16, then 24 | 66.2 | 41.4 |
| convert | 14 | 48.8 | 18.8 |
| static | 3 | 42.6 | 23.7 |
| model | 9 | 26.9 | 12.6 |
| static_mismatch | 5 | 24.3 | 9.8 |
| comparator | 3 | 17.1 | 6.6 |
| power | 3 | 5.4 | 3.1 |
| comparator_offset | 10 | 4.6 | 2.2 |
| cdac | 3 | 4.0 | 2.2 |
| flow | 1 | 3.7 | 2.7 |
| sampler, preamp | 6 | 1.8 | 0.8 |
| all benches | | 245.4 | 124.0 |
| swapped-input fault | 3 | 17.1 (comparator bench) | 0.0 (preamp bench) |

Each cut was checked against a run without it before it went in:
- The swapped-input fault failed comparator_decision, which reran the comparator bench at three corners. The preamp bench now prints its signed differential gain at 1 Hz, held by the project row preamp_gain (at least 4 V/V), and the fault fails that row (-5.06 V/V at tt, +5.06 V/V without the fault).
- The over-range conversions of the convert deck run only at nominal devices. The mismatch samples hold function_typical, which does not read them, and the kit's mismatch corner sets its own switch that the deck reads.
- In the 4-bit mode the convert, ripple and static decks have no warm-up conversion: the first conversion after reset converts an input, or is the quiet conversion of the ripple bench. In the shorter modes that first conversion runs the 4-bit ramp, so it stays as a lead conversion. The convert deck at tt gave the codes that it gave with the warm-up (112, 379, 645 and 912).
- The ripple bench no longer runs a find deck to place its input. It takes the converter's offset from the short search in reset and places the input at the centre of code 512 + L/2, moved by that offset (code 520, 516 and 514 in the three modes at every corner). The input lies at most 8.5 LSB above midscale, where a gain error of up to 5% moves it by less than half an LSB, so it stays inside its code (the array's full scale, 2.297 Vppd against 2.4, is 4.3% short). This halved the cost of a point, and the saving pays for ripple_spread_modes at the slow and fast corners as well.
- The offset search in reset steps its input with a 5 ns time step instead of 1 ns. All 16 staircases of the 551e314 sign-off gave the same decisions at both steps, in 12.5 s instead of 22 s a staircase.
- The comparator deck caps its time step at 2 ns. The verdicts were the same at all three corners, and the decision times moved by at most 6 ps (76.907 to 76.901 ns at tt).
- The mismatch samples of the static bench no longer run the block's offset deck, whose figure is printed only where the agreement row reads it.
- The model bench's transition search bisects first and converts the top of its window only where the bisection leaves the transition unconfirmed. The transitions were bit-identical for three seeds in two modes, with an eighth fewer conversions.

### Sign-off CPU on a slower machine
The same kind of machine is not always as fast. On the machine of the later runs, eight ngspice runs side by side take 1.85 times as long each as one run alone (a 12 us cut of the power deck, 14.2 s alone and 23.0 to 26.5 s each with eight at once), where a plain Python loop scales to eight cores with no loss. The clean-clone `.ci/run` of commit bd65819 took 75 min 50 s of real time and 480 core-minutes of user time there, and that of commit c311051, which adds the drawn drivers and the uncapped agreement search, 64 min 42 s and 430 core-minutes, with SIGNOFF PASS on all three configurations. Both are far over the 30 minutes and 150 core-minutes that CI aims at, against 17 min 46 s and 113 core-minutes for commit d903235 on the earlier machine. The third column gives the process minutes of each bench in the run of c311051 (12 jobs on 8 cores), with the static bench's mismatch samples, which now run inside it, and the new mode-change bench.

| bench | runs | 551e314 | e33d093 | c311051, slower machine |
|---|---|---|---|---|
| ripple | 16, then 24 | 66.2 | 41.4 | 211.8 |
| static, with its mismatch samples | 3 + 5, then 8 | 66.9 | 33.5 | 167.0 |
| convert | 14, then 8 | 48.8 | 18.8 | 63.8 |
| model | 9 | 26.9 | 12.6 | 51.7 |
| mode_change | 3 | | | 37.7 |
| comparator | 3 | 17.1 | 6.6 | 17.1 |
| power | 3 | 5.4 | 3.1 | 14.5 |
| comparator_offset | 10 | 4.6 | 2.2 | 7.4 |
| cdac | 3 | 4.0 | 2.2 | 10.1 |
| flow | 1 | 3.7 | 2.7 | 6.4 |
| sampler, preamp | 6 | 1.8 | 0.8 | 3.7 |
| all benches | | 245.4 | 124.0 | 591.5 |

The benches that did not change since e33d093 (comparator, comparator_offset and flow) took 2.4 to 3.4 times their process minutes there, which is the machine's share of the growth. The ci_cpu item of the pending list keeps the missed budget open. The static bench grew most against the other benches because its agreement search now runs to the end (24 to 26 minutes at each nominal corner), where the run of bd65819 stopped it at its cap.

## Review repairs of the ramp select

Figures in this part come from `signoff sim signoff/adc.toml BENCH --corner tt --samples 0` on the schematic blocks with the extracted C-DAC, unless a run is named.

### An .if block broke the kit's parameters
The first cut of the ripple deck chose the avdd sources for odd clock counts with an `.if` block on the clock count. ngspice 45 then left the kit's own parameters undefined in the deck, which loads the kit library, and the deck did not run. The flip sources are now always in the deck, in series with the tone source, and their amplitudes are scaled by a parameter that is 1 at an odd clock count and 0 at an even one. At 26 clocks the deck gives the codes of the single-source deck (520 at every conversion).

### A control that ignores rsel
The mode-change deck simulates 228.5 us, the length of its twelve conversions under the rule. A control that ignored rsel would take 26 clocks for every one of them and complete only eight in that time, so the post script stops on the missing conversions and the row fails without a figure rather than with a count. That still fails mode_change. The count of errors is printed wherever every conversion completes: in tests/test_mode_checks.py twelve 26-clock conversions against the rule count 10 errors.

### The agreement search stopped by its cap
The clean-clone sign-off of commit bd65819 ran on a machine on which eight ngspice runs side by side take 1.85 times as long each as one run alone (a 12 us cut of the power deck, 14.2 s alone and 23.0 to 26.5 s with eight at once). The static bench's code-centre part took 21 minutes instead of 5, and a search deck about 12 minutes. The 45-minute cap stopped the agreement search in its second deck at every corner, so model_agreement had no value and the sign-off ended SIGNOFF FAIL, while static_error kept its figures (0.28, 0.10 and 0.24 LSB) as RV-12 asks. The search is bounded by its count of decks (six), so the cap now only guards against a hung search: it stops the search 150 minutes after the bench starts, inside the bench's own 180-minute limit.

## Drawn C-DAC drivers

Figures in this part come from the drivers' own configuration (`signoff run signoff/cdac_drv.toml`, the extracted drivers into the array's schematic), from the kit's DRC decks and from `signoff sim` of one bench at one corner with the extracted array, as each note names, and from the clean-clone sign-off runs named.

### A pfet too close to its tap ring
The first drawing placed each pfet by its diffusion centre with an offset meant for its gate pad, which put the gate's li bar 0.12 um from the n-tap ring (li.3, poly.5 and three licon rules). Each pfet is now placed from its own gate-pad geometry, 0.3 um clear of the ring.

### Contacts snapped edge by edge
Contact squares snapped at each edge came out 0.175 um wide in places (ct.1 and mcon.2). The script now snaps a contact's centre and adds the half size.

### Vias at the inputs and the drain bars
The 0.30 um met2 input over its via1 left 0.075 um on adjacent edges (m2.5), and the bit-8 drain bar was one 0.23 um strip under its output via (via.4a). The inputs are 0.32 um wide and carried 0.32 um past the via, and every drain bar spans its output pad.

### One wide device is not its fingers
Bits 9 and 8 were single devices of four and two units' width. LVS passed the drawn fingers against them, because netgen merges parallel devices, but a device of the summed width falls in another model bin (pfet bin 7 against 21, nfet 32 against 48) and at tt, fully on with 0.6 V across, it drew 5% more current than the pfet fingers and 13% more than the nfet fingers. The schematic now holds one instance a finger with the junction areas of the shared strips. MSB settling at tt went from 2.35 to 2.65 ns on the schematic drivers with the extracted array.

### A false settling tail at the default tolerance
At ngspice's default reltol of 1e-3 the trapezoidal rule left a tail of about 0.3 mV on the held plates of the drivers' deck, and the bit-9 settling figure at tt read 6.0 ns instead of 2.5 ns. The configuration's reltol of 1e-4 removes it. At 1e-6 the figure read 2.56 ns at tt, so the configuration's figure is 2 to 3% low.

### The mismatch samples moved
With the drawn drivers the five mismatch samples at tt read static_error_mismatch 0.28 to 0.92 LSB in the run of c311051, against 0.24 to 0.56 LSB with the schematic drivers in the run of bd65819, and function_typical 0.33 to 1.00 LSB against 0.33 to 0.67 LSB. The nominal corners moved by less than 0.01 LSB (static_error 0.289, 0.100 and 0.243 LSB at tt, ss_cold and ff_hot), and sample 1 moved from 0.28 to 0.92 LSB, far more than the drivers' own mismatch can move a settled plate. The drivers' netlist changed (16 more instances from the fingers of bits 9 and 8, and the extraction's order), so the samples most likely drew other parts, but no run separated the two causes. Both rows stay under their 1.5 LSB limits.

### The drivers' substrate
The p-tap ring of the drivers ties the substrate to vrefn. The array has no substrate tap, so the two abut cleanly, but in the later macro any block that taps the substrate to avss shorts avss to vrefn in LVS, so the macro must use one ground for the substrate or mark the drivers' part.

## Comparator noise and the sampled charge

Figures in this part come from `signoff sim` of one bench at one corner on commit 2b0062e and later (schematic blocks unless the note says otherwise), and from scratch copies of the model bench's array deck of the clean-clone sign-off of c311051, with the cubic fitted by the bench's own `sampled_error_fit`.

### The preamp's tail turned one input off while sampling
At tt the model put a cubic of 1.56e-3 V/V^3 on the sampled error, about 0.37 mV rms of third harmonic at the SNDR tone, and held SNDR at 59.4 dB. The array deck with the preamp replaced by 5 fF linear capacitors gave -1.2e-5 V/V^3, and with ideal switches in place of the sampler 1.53e-3, so nearly all of it came from the preamp's input gates. With one shared tail, a plate near 1.15 V turns its pfet off while the other carries the whole tail, and the gate charge sampled with the input is not linear in it. The tail was split into two halves of three units, one to each input's source, joined by a pfet switch that is open while smp is high. Each input then follows its plate at a fixed current. That alone brought the cubic to 1.9e-4 at tt and 2.9e-4 at ss_cold, but to 1.9e-3 at ff_hot, where the low Vsg lets the pfet of a plate near 0.05 V fall out of saturation against the 0.49 V output. Two nfet clamps hold the outputs at avss while sampling, and the cubic is now 1.4e-5, 2.3e-4 and -5.3e-5 V/V^3 at tt, ss_cold and ff_hot. The model's SNDR rose from 59.41 to 60.78 dB at tt and from 59.36 to 60.43 dB at ff_hot with the noise change below.

### The tail switch's body
The first switch, a pfet_01v8 of W 1 L 0.15 with its body at avdd, cost 14% of the gain at ff_hot (3.97 V/V, under the 4 V/V row), because its source sits near 0.8 V and the body effect raises its threshold. The kit's lvt pfet has no 0.15 um length. A pfet_01v8 of W 4 L 0.15 costs 4% (4.39, 4.88 and 5.01 V/V at ff_hot, tt and ss_cold).

### Comparator noise
The preamp's outputs had about 13 fF each, so its noise bandwidth reached 44 MHz and the comparator noise read 0.30, 0.25 and 0.38 mV at tt, ss_cold and ff_hot against the 0.25 mV row. Two MIM capacitors of about 12 fF across the outputs, one each way round, bring the preamp's bandwidth to 5.4, 4.1 and 7.6 MHz and the comparator noise to 0.173, 0.137 and 0.226 mV. The decision at 2.3 mV overdrive now needs the 200 ns delay of the comparator bench at ss_cold (202.7 ns, against 77.6 ns), inside its 400 ns row and the converter's 480 ns, and analog power does not change.

### The sampler's bench saw the preamp's switch
With the split tail, the sampler's own bench read a step of 2.5 LSB at tt and 3.9 LSB at ff_hot at the sampling edge, because the preamp's tail switch closes on the same edge and moves gate charge onto the held plates. That charge returns when the SAR brings the plates back to the common mode, so the bench now holds the preamp's smp high and reads only the sampler's injection (0.58, 0.49 and 0.64 LSB at tt, ss_cold and ff_hot).

## Drawn sampler and preamp

Figures in this part come from each block's own configuration (`signoff run signoff/sampler.toml` and `signoff run signoff/preamp.toml`, the extracted block with schematic neighbours) and from `signoff sim` of one bench at one corner, as each note names.

### The sampler's injection bound
The sampler's own row first had a bound of 0.5 LSB. The kept sizes give 0.57 LSB at tt and 0.62 LSB at ff_hot, because the channel charge of the nfet and the pfet both fall as the input rises, so their injections add to a gain of 0.10 to 0.13% rather than cancel. Nearly all of the step is that gain, which the endpoint correction removes, and its cubic is under 8e-5 V/V^3. The bound is 0.75 LSB.

### The sampler's cubic and the solver tolerances
With the configuration's options alone, the cubic that the sampler's bench fits read -5.1e-5 or -7.4e-5 V/V^3 at ff_hot for a 1 ns or a 10 ns time step, because it is a small difference of nearly equal steps. The deck tightens vntol, abstol and chgtol, which gives -7.6e-5 and -7.5e-5 V/V^3 with and without device bypass.

### The pair's halves fall in another model bin
The common-centroid quad needs each input device as two halves of W 2. A W 2 lvt pfet uses another model bin than W 4, with a threshold about 30 mV lower at ff_hot, so the gain at ff_hot fell from 4.39 to 4.18 V/V and the noise rose from 0.205 to 0.214 mV on the schematic without wire estimates. No split keeps the W 4 bin, so the halves stand, and the gain stays above the 4 V/V row.

### Implants and the input bus
The generated devices' own psdm and nsdm came closer than 0.38 um from row to row (psdm.1 and nsdm.1), so each row now gets one merged implant. The input bus first ended short of the outer gates of the quad (m2.2 and an LVS mismatch), and now reaches the outermost gate.

### Wiring on the preamp's outputs
The drawn outputs carry about 24 fF a side besides the MIM capacitors (17.1 fF in all to every net with the final capacitors, most of it the met3 trunks that run the height of the resistor array and the capacitors' own parasitics). With the 25 fF across the outputs kept, the comparator bench at ss_cold needed its 300 ns delay (302.6 ns against 202.7 ns on the schematic, preamp settled at 308 ns), one step of the bench's delay grid under the 400 ns row. The capacitors were cut to the kit's smallest MIM, W 2 L 2 (19 fF across, the generator refuses a smaller one), which settles the preamp at 270 ns and still decides at the 300 ns step (302.6 ns). The extracted preamp's noise at ff_hot reads 0.187 mV and the comparator's 0.221 mV against the 0.25 mV row.

### The drawing's grid phase
At W 2.0 and smaller the drawing script placed two diffusion contacts of one row 0.17 um apart or closer (licon.2), while 2.1 to 2.3 passed. Every row above the capacitors was placed from their continuous height, so the rows' grid phase changed with the capacitor. The resistor array, and every row above it, now starts on a 0.5 um step.

### The preamp's vrefp and smp
A full-width vrefp rail along the bottom edge coupled 1.2 fF to outp and 0.36 fF to outn, so vrefp is a pin on the bottom edge instead. An avss line between the smp branch and biasn, and avss met2 under the smp trunk where it crosses the mirror and the tail row, bring the coupling from smp to biasn from 1.0 to 0.40 fF.

## Drawn latch

Figures in this part come from the latch's own configuration (`signoff run signoff/latch.toml`, the extracted latch driven from 562 kohm sources) and from scratch trip-point searches on copies of its deck, kept outside the project.

### The regeneration test input
The latch's row was first set at 0.46 mV at its inputs, the comparator's 2.3 mV divided by the preamp gain. The latch sees that overdrive multiplied by the gain instead (2.3 mV x 4.6 = 10.6 mV at the lowest gain), and at 0.46 mV even the schematic at ff_hot decided wrongly after a decision of the other sign, so the deck read 1000 ns. The row drives 10.6 mV. The deck sets reltol 1e-5 and vntol 1e-8, because at 1e-4 the decisions at tt flipped back and forth over a 3 mV band.

### Implants
As in the preamp, the generated devices' own nsdm and psdm came too close together (nsdm.1, psdm.1), so one implant covers each row.

### Offset from the drawing
The first mirror-symmetric drawing gave +3 to +6.6 mV of offset at the latch's inputs on the extraction. The x nodes are very sensitive: 10 aF more on x1 alone moved the trip point by 0.65 mV at tt, an imbalance of coupling to a rail cost about 43 mV/fF, and to clk about 170 mV/fF. The x tracks now swap rows at the axis so both nets see the same neighbours, the clk columns drop 0.8 um outside the tail's gate ends, the nwell edge is kept 1.5 um from the crossing, each x net carries one met3 piece of the same length, and a 0.8 um met2 stub on the axis gives back the fringe that one net lost. The trip point on the extraction is now -0.04, -0.29 and +0.48 mV at tt, ss_cold and ff_hot, within the search's own scatter of about 0.2 mV.

### Memory of the last decision
The trip point depends on the previous decision through the SR latch, by 0.27, 0.19 and -0.51 mV at the latch's inputs on the schematic at tt, ss_cold and ff_hot, and by 0.31, 0.62 and -1.3 mV on the extraction (q couples 0.82 fF to x1 and 0.59 fF to x2). At ff_hot that is about 0.29 mV at the comparator's input, 0.12 LSB, and it acts as a small hysteresis. The converter's rows are measured with it, and it is left as it is.

## Sign-off CPU with every block drawn

The clean-clone sign-off of ae9bdb5, with every block extracted, took 75 min 59 s and 508 core-minutes on this machine, against 64 min 42 s and 430 core-minutes for c311051 with the C-DAC and drivers alone drawn. Bench process minutes (the sum of each run's wall time under 12 jobs on 8 cores) rose from 591.5 to 704.6: ripple 211.8 to 251.0, static 167.0 to 185.3, convert 63.8 to 70.0, model 51.7 to 60.1, mode_change 37.7 to 48.2, comparator 17.1 to 32.8, power 14.5 to 18.3 and comparator_offset 7.4 to 13.3. The three extractions add 373 capacitors to the converter's netlist (260 of them in the preamp, whose resistor array has 62 strips), and the drawn blocks' own configurations add under 3 minutes of wall time. The 30 minutes and 200 core-minutes stay missed, and the item stays on the pending list.

### The preamp's schematic without wire loads
Once the preamp was drawn, its schematic lost its 5 fF wire estimates, and the preamp's own row on the schematic reads 0.238 mV at ff_hot, over its 0.22 mV bound, while the extraction, with 17 fF of output wiring, reads 0.186 mV. The row holds the extraction, which is the drawn block. A schematic-only change to the preamp must be checked on the drawing.
