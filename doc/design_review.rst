Design review
=============

The plan was reviewed before design work by reading concrete cases through it. Every finding of that review (DR-1 to DR-11) and of a second reading of the plan (SR-1 to SR-3) is listed here with the fix that went into the design and the test or run that covers it. A finding whose covering test is not built yet says so, and its row is on the pending list (``signoff/pending``). Figures quoted in the table are from the sign-off run that ``.ci/run`` made on a clean clone on 2026-12-23, on schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Driving the P array with the code itself raises top_p when a bit is set. At Vdiff = +0.30 V every bit is kept and the code is 1023.
     - breaks the function
     - One sign chain: a 1 drives dp high, the inverting driver pulls bot_p to vrefn, top_p falls, and a high comparator output means the input is at or above the DAC. The control drives dn = ~dp.
     - convert bench at every corner with inputs of both signs (-0.90, -0.30, +0.30, +0.90 V); Icarus bench of the control
   * - DR-2
     - The decision at C = 15 is registered on the edge that loads dout. Read from the capture register, a residue of 14.5 LSB gives L = 15 and code 16 B + 14 never appears.
     - breaks the function and the DNL row
     - dout takes L from the capture logic's next state.
     - Icarus bench cases at residues 13.5, 14.5 and 15.5 LSB and 0.5 LSB below 16 B, for B = 0, 32 and 63; model DNL over a code-density ramp is not built yet
   * - DR-3
     - At ss_cold a standard PMOS pair leaves its tail no headroom at 1.62 V, and a standard transmission gate nearly stops conducting near 1 V.
     - breaks the comparator row and the function at ss_cold
     - lvt devices in the preamp pair, the latch pair and the sampler.
     - project rows preamp_tail_headroom_low and _high (tail Vsd at 0.55 and 0.65 V common mode, at least 0.15 V); comparator row at 0.55, 0.6 and 0.65 V common mode; project row sampler_settling (inputs 0, 0.9, 1.1 and 1.2 V), all at every corner
   * - DR-4
     - A DNL budget of 0.65 LSB for mismatch at 2.56 sigma fails about one run in five over 40 seeds.
     - breaks the DNL row by chance
     - Unit sized for 0.17% (2.615 um square, 15.3 fF), with the two halves' averaging counted.
     - ``make mismatch-check`` shows that every unit draws its own mismatch; model.dnl_lsb over 40 seeds is not built yet
   * - DR-5
     - Strapping the LSB group costs 4 to 9 fF on the bridge node, and coupling to the top node counts fifteen times, which gives missing codes.
     - breaks the DNL row
     - Compact LSB group, budget abs(Cp - 15 Cc) at most 0.16 Cu, the bridge one non-unit MIM of Cu + (Cp - 15 Cc)/15 from estimated parasitics.
     - cdac bench prints each bit weight and the LSB-group span (0.9374 units at tt against 0.9375); the drawn array and its own configuration are not built yet
   * - DR-6
     - One conversion is exactly 13 periods of the 500 kHz dvdd square, so every conversion sees the same phase and a constant shift reads as zero spread.
     - the ripple row cannot fail on dvdd
     - The ripple bench converts once on quiet supplies first and counts that code in the spread, places the dvdd edges on falling clk edges, and prints the shift. The square also slips by half a period after two rippled conversions, so an error that alternates from clock to clock shows with both signs.
     - ripple bench at every corner and both supplies; the one-off run with 50 fF from dvdd to top_p is listed under Runs below
   * - DR-7
     - Agreement between two single quantized conversions reads over 1 LSB for two ideal converters with 0.2% different gain.
     - breaks the agreement row by chance
     - Static inputs sit at code centres, compared with model noise off.
     - static bench at every corner uses code centres of the ideal transfer; the agreement figure needs the model and is not built yet
   * - DR-8
     - A comparator at its 0.6 mV row leaves the SNDR row almost no margin.
     - costs margin
     - Design target 0.40 mV for preamp and latch at every corner.
     - preamp row at every corner (0.22 to 0.31 mV); the SNDR run with forced comparator noise needs the model and is not built yet
   * - DR-9
     - 14 uW for the preamp alone rules out the 12 uW stretch row.
     - costs margin
     - Preamp tail about 1.5 uA and bias about 0.5 uA.
     - power bench at tt; comparator and preamp rows at ss_cold and ff_hot on the reduced bias
   * - DR-10
     - A 2-bit ramp behind a 6-bit SAR covers only 3 of the 16 LSB of residue, and Done never fires.
     - breaks the later mode
     - In the later release the SAR takes the freed bits and Done is formed from the active counter bits. The control keeps the split in one parameter.
     - not built yet (later release)
   * - DR-11
     - The LSB-side bridge node connects only to capacitors, so no operating point exists and its charge is undefined in silicon.
     - breaks every whole-ADC deck
     - A small sampling gate on each LSB-side node, to vrefp (P) and vrefn (N) since SR-1.
     - cdac bench operating point with the sampler alone; every whole-ADC bench reaches its measures
   * - SR-1
     - The ramp moves the LSB-side nodes 75 mV a count. Sampled at the input, the P node of code 58 reaches about -0.7 V and turns its own sampling nfet on, so the ramp stalls.
     - breaks the function at low inputs
     - The LSB-side gates tie the nodes to vrefp and vrefn during sampling, so they stay within about 0 to 1.2 V with the transfer unchanged.
     - project rows lsb_node_low and lsb_node_high on the cdac bench at every corner (worst -0.023 V and 1.194 V)
   * - SR-2
     - The model takes no parameter from the sampler, so settling, injection and droop never reach the SNDR figure.
     - the SNDR row can pass a converter that misses it
     - The model bench will simulate the sampler with the C-DAC at the corner and give the model the sampled error against input.
     - not built yet, listed with the model's rows
   * - SR-3
     - The ripple bench had matched halves and an input at L = 0, so ripple cancels and mid-ramp errors stay hidden.
     - the ripple row cannot fail on a mismatched pair
     - The ripple input sits at the centre of code 520 (L = 8), a project row repeats the bench with fixed-seed mismatch in every block, and the dvdd square slips by half a period after two rippled conversions (DR-6). The input is placed at the ideal centre, not after each sample's offset, so the raw offset (-10 to +8 LSB) moves some samples to the ends of the ramp (codes 510, 524, 525 and 528 in the last run).
     - project row ripple_spread_mismatch (three samples at tt, both supplies); placing the input after the offset is on the pending list

Runs
----

Findings covered by one-off runs outside CI are recorded here with their result.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Finding
     - Run
     - Result
   * - DR-6
     - ``make ripple-coupling``: the ripple bench at tt and 1.65 V on a copy with 50 fF from dvdd to top_p (tests/faults/dvdd_to_top_coupling.patch), schematic
     - Without the phase slip the nominal spread read 0 LSB, because the coupling alternates by about 1 LSB each clock and the two decisions around the mid-ramp crossing cancel. With the slip the nominal spread is 1 LSB (codes 520, 521, 521, 520, 520) and ripple_spread_mismatch fails at 3 LSB in two of three samples. The locked ripple row alone (nominal devices) does not fail on 50 fF.
