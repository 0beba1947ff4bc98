Design review
=============

The plan was reviewed before design work by reading concrete cases through it. Every finding of that review (DR-1 to DR-11), of a second reading of the plan (SR-1 to SR-3), of the review of the first whole converter (RV-1 to RV-7), of the review of the signed-off converter (RV-8 to RV-11) and of the review of the ramp select (RV-12 to RV-16) is listed here with the fix that went into the design and the test or run that covers it. A finding whose covering test is not built yet says so, and its row is on the pending list (``signoff/pending``). Figures quoted in the table are from the sign-off run that ``.ci/run`` made on a clean clone on 2026-12-24 (commit 0a14ce1), with the C-DAC simulated from its extraction and every other block from its schematic, and model figures from the real-number model with its parameters from those simulations, unless a row names another run (the clean-clone sign-off of ae9bdb5 simulates every block from its extraction).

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
     - One sign chain: a 1 drives dp high, the inverting driver pulls bot_p to vrefn, top_p falls, and a high comparator output means the input is at or above the DAC. The control drives dn as the complement of dp, from flip-flops of its own.
     - convert bench at every corner with inputs of both signs (-0.90, -0.30, +0.30, +0.90 V); Icarus bench of the control
   * - DR-2
     - The decision at C = 15 is registered on the edge that loads dout. Read from the capture register, a residue of 14.5 LSB gives L = 15 and code 16 B + 14 never appears.
     - breaks the function and the DNL row
     - dout takes L from the capture logic's next state.
     - logic bench around the ideal model (row logic_bench): residues of 0.5, 13.5, 14.5, 15.5 and -0.5 LSB from 16 B for B = 0, 32 and 63, and a staircase through every code, with no failure; the planted fault capture_late (dout from the capture register) fails it with 69 wrong conversions, among them residue 14.5 at every B and the 64 codes 16 B + 14; the control's own Icarus bench in ``make test``; model.dnl_lsb by a transition search over 40 seeds at every corner (0.38, 0.40 and 0.45 LSB at tt, ss_cold and ff_hot), with the control in the loop; pytest cases in which a late capture and a reversed ramp fail the DNL measurement
   * - DR-3
     - At ss_cold a standard PMOS pair leaves its tail no headroom at 1.62 V, and a standard transmission gate nearly stops conducting near 1 V.
     - breaks the comparator row and the function at ss_cold
     - lvt devices in the preamp pair, the latch pair and the sampler.
     - project rows preamp_tail_headroom_low and _high (tail Vsd at 0.55 and 0.65 V common mode, at least 0.15 V); comparator row at 0.55, 0.6 and 0.65 V common mode; project row sampler_settling (inputs 0, 0.9, 1.1 and 1.2 V), all at every corner
   * - DR-4
     - A DNL budget of 0.65 LSB for mismatch at 2.56 sigma fails about one run in five over 40 seeds.
     - breaks the DNL row by chance
     - Unit sized for 0.17% (2.615 um square, 15.3 fF), with the two halves' averaging counted.
     - ``make mismatch-check`` shows that every unit draws its own mismatch; row dnl, model.dnl_lsb over 40 seeds with each seed's worst and its DNL at the MSB carry (the step into code 512) printed: worst 0.38, 0.40 and 0.45 LSB at tt, ss_cold and ff_hot, and the carry between -0.40 and +0.17 LSB
   * - DR-5
     - Strapping the LSB group costs 4 to 9 fF on the bridge node, and coupling to the top node counts fifteen times, which gives missing codes.
     - breaks the DNL row
     - The drawn array keeps the LSB group and the bridge compact, with the bridge behind a dummy and its bottom plate on the top node. The extraction gives Cp = 6.53 fF with the sampler junction and Cc = 0.398 fF, so abs(Cp - 15 Cc) = 0.56 fF, and the bridge is solved from the extracted units (15.68 fF).
     - row lsb_group_span of the C-DAC's own configuration on the extracted array (0.9376, 0.9402 and 0.9343 MSB units at tt, ss_cold and ff_hot, within 0.92813 to 0.94688); row dnl at every corner, the model taking its weights from carries on the extracted array and its bridge (15.68 fF) and coupling (0.398 fF) from the extraction; the planted fault bridge_doubled (the dummy beside the bridge joined to it, 30.97 fF) fails dnl at 1.08 to 1.16 LSB
   * - DR-6
     - One conversion is exactly 13 periods of the 500 kHz dvdd square, so every conversion sees the same phase and a constant shift reads as zero spread.
     - the ripple row cannot fail on dvdd
     - The ripple bench converts once on quiet supplies first and counts that code in the spread, places the dvdd edges on falling clk edges, and prints the shift. The square also slips by half a period after two rippled conversions, so an error that alternates from clock to clock shows with both signs.
     - ripple bench at every corner and both supplies; the one-off run with 50 fF from dvdd to top_p is listed under Runs below
   * - DR-7
     - Agreement between two single quantized conversions reads over 1 LSB for two ideal converters with 0.2% different gain.
     - breaks the agreement row by chance
     - Static inputs sit at code centres, compared with model noise off.
     - row model_agreement: the static command bench places its eight inputs at the code centres of the noise-free model at the corner, which takes the converter's own offset from a search on the converter's netlist, and reads 0 LSB at every corner (0 or 1 LSB in the five mismatch samples of static_error_mismatch); pytest cases with two ideal quantizers of 0.2% different gain, where evenly spread inputs read above 1 LSB and code-centred inputs read within 1 LSB (at codes 51 and 972 the 0.2% is 0.92 LSB, so the codes can still differ by one there)
   * - DR-8
     - A comparator at its 0.6 mV row leaves the SNDR row almost no margin.
     - costs margin
     - Design target 0.40 mV for preamp and latch at every corner, tightened to 0.25 mV with 19 fF across the preamp's outputs.
     - preamp row at every corner and project row comparator_noise, preamp and latch together (0.161, 0.131 and 0.209 mV at tt, ss_cold and ff_hot on the extracted preamp and latch, estimates); row sndr at every corner (60.80, 60.95 and 60.53 dB); clean-clone sign-off of ae9bdb5; ``make sndr-noise`` is listed under Runs below
   * - DR-9
     - 14 uW for the preamp alone rules out the 12 uW stretch row.
     - costs margin
     - Preamp tail about 1.5 uA and bias about 0.5 uA.
     - power bench at tt; comparator and preamp rows at ss_cold and ff_hot on the reduced bias
   * - DR-10
     - A 2-bit ramp behind a 6-bit SAR covers only 3 of the 16 LSB of residue, and Done never fires.
     - breaks the later mode
     - In the later release the SAR takes the freed bits and Done is formed from the active counter bits. The control keeps the split in one parameter.
     - logic bench around the ideal model (row logic_bench) for every select value: a staircase through all 1024 codes with each conversion's length (26, 19, 16 and 26 clocks), the ramp ends of every mode, select changes in every phase and resets in every mode; the planted fault done_all_counter_bits (Done from all four counter bits) fails it; rows function_rsel1, function_rsel2 and mode_change from the mode-change deck, and rows sndr_modes and dnl_modes, all at every corner
   * - DR-11
     - The LSB-side bridge node connects only to capacitors, so no operating point exists and its charge is undefined in silicon.
     - breaks every whole-ADC deck
     - A small sampling gate on each LSB-side node, to vrefp (P) and vrefn (N) since SR-1.
     - cdac bench operating point with the sampler alone; every whole-ADC bench reaches its measures
   * - SR-1
     - The ramp moves the LSB-side nodes 75 mV a count. Sampled at the input, the P node of code 58 reaches about -0.7 V and turns its own sampling nfet on, so the ramp stalls.
     - breaks the function at low inputs
     - The LSB-side gates tie the nodes to vrefp and vrefn during sampling, so they stay within about 0 to 1.2 V with the transfer unchanged.
     - project rows lsb_p_low, lsb_p_high, lsb_n_low and lsb_n_high on the convert bench at every corner, over whole conversions with transients (worst -0.070 V and 1.315 V, bounds -0.2 and 1.82 V)
   * - SR-2
     - The model takes no parameter from the sampler, so settling, injection and droop never reach the SNDR figure.
     - the SNDR row can pass a converter that misses it
     - The model bench will simulate the sampler with the C-DAC at the corner and give the model the sampled error against input.
     - the model bench's array deck samples seven inputs from -1.1 to +1.1 V through the sampler with the C-DAC, the preamp and the latch, holds the two ends to the last decision, and fits the held error as a cubic (-1.16 to +1.20 LSB at tt, -2.18 to +2.26 LSB at ff_hot, mostly a gain term); row sndr takes it at every corner
   * - SR-3
     - The ripple bench had matched halves and an input at L = 0, so ripple cancels and mid-ramp errors stay hidden.
     - the ripple row cannot fail on a mismatched pair
     - The ripple bench is a command bench. It searches the sample's own comparator offset with the converter held in reset, places the input at that offset plus the centre of code 520 (L = 8), and converts it once on quiet supplies and four times under ripple. A project row repeats the bench with fixed-seed mismatch in every block, and the dvdd square slips by half a period after two rippled conversions (DR-6).
     - project row ripple_spread_mismatch, three samples at tt and both supplies (nominal codes 523, 520 and 517, placed on 520, spread 0 LSB in each)
   * - RV-1
     - smp was decoded from the two-bit phase. From SEARCH (01) to RAMP (10) skew between the bits can pulse smp and reconnect the input after the SAR.
     - code error in silicon
     - smp is a flip-flop loaded with the next phase, as dp and dn are, high in clocks 0 to 3 and through reset.
     - Icarus bench of the control (``make test``), which forces the phase register through another state after every edge and counts smp changes between edges (none, against 54218 with the decoded smp); project row flow_unregistered_outputs on the flow bench, which traces every bit of smp, pre_smp, dp and dn through buffers to a flip-flop in the synthesised and the routed netlist (dn had been ~dp through inv_1 cells, 10 bits, and now has flip-flops of its own); convert bench at every corner
   * - RV-2
     - comparator.t_decision_ns was timed from the falling clk 480 ns after the plate step, so the preamp's recovery from a full-scale decision was never held to the row.
     - the row measures the wrong thing
     - 27 channels (three common modes, latch fired 25 to 480 ns after the step) give the step-to-output time of the shortest delay from which every longer channel decides right, for the worse polarity. A wrong decision at 400 ns or later reads 1000 ns.
     - comparator bench at every corner (76.9, 77.6 and 51.6 ns at tt, ss_cold and ff_hot); the planted fault with the preamp inputs swapped reads 1000 ns and fails the row
   * - RV-3
     - The driver nfets fell about five times faster than the pfets rose, so a code step that lowers some plates and raises others pulled the N bridge node to -0.37 V and top_p to -0.29 V at tt.
     - unchecked charge loss
     - Every driver pfet widened to W 3.6 against the minimum nfet, from the gm/ID tables (fall/rise 1.01 at tt, 1.14 at ff_hot). Longer nfets were tried first and rejected, because their gate charge kicked their own plates.
     - eight project rows on the extremes of top_p, top_n, lsb_p and lsb_n over whole conversions on the convert bench at every corner (worst -0.070 V and 1.315 V); msb_settling (5.6 to 9.7 ns)
   * - RV-4
     - ngspice wrote one time point twice in the convert bench at ss_cold with a 40% clock duty, and the post script refused the run, so the row got no value.
     - a valid run voids its row at random
     - The reader keeps the later sample of a repeated time stamp and still refuses a decreasing one.
     - pytest cases of a repeated and a decreasing time stamp; ``make duty`` is listed under Runs below
   * - RV-5
     - The cdac and sampler benches loaded the top plates with an ideal 10 fF and drove smp and smp_b from two aligned sources through buf_1.
     - bit weights and sampled error miss the preamp's bend
     - Both benches carry the preamp biased from vrefp and loaded by the latch, clocked through clkbuf_2, and drive the sampler gates from one net through buf_2 and inv_2, as adc_top does.
     - cdac and sampler benches at every corner (sampler_settling at most 0.00015 LSB, sampler_droop at most 0.117 LSB, msb_settling at most 9.7 ns); the model bench's array deck, which gives the model its weights and sampled error, carries the same load and gate drive, and reads each weight as a carry with the plates near the common mode
   * - RV-6
     - The preamp's .noise (0.36 mV at ff_hot) took the whole 0.40 mV comparator budget, and the latch's integration noise was estimated nowhere.
     - SNDR margin
     - The preamp bench estimates the latch's integration noise from the .noise of the latch at the integration-phase bias, integrated up to 1/(2T) and referred by the preamp gain. For the 60 dB stretch the row was tightened to 0.25 mV and 19 fF was added across the preamp's outputs, which narrows its noise bandwidth at no power.
     - project row comparator_noise at every corner (0.161, 0.131 and 0.209 mV at tt, ss_cold and ff_hot on the extracted preamp and latch, estimates, clean-clone sign-off of ae9bdb5), which the model bench takes as the comparator's noise at its corner; row comparator_decision (304.3 ns at ss_cold, limit 400 ns); the crossings in doc/crossings.md
   * - RV-7
     - Full scale is under 2.4 Vppd and the raw offset spreads about 10 LSB each way, so a -0.5 dBFS tone of the nominal full scale clips in some parts.
     - SNDR of real parts near full scale
     - A command bench searches the comparator's offset over ten seeds and splits it between preamp and latch. On the drawn blocks the preamp and the latch give about equal parts (4.5 and 5.2 mV sigma at the input over the ten seeds), and the pair is not enlarged, because its gate charge rides on the top plates. The datasheet gives the input span as the full scale less twice the 25 mV bound and says that a part beyond the bound clips inside it; the SNDR input is set inside the span.
     - project rows comparator_offset (ten seeds at tt on the drawn preamp and latch, -11.0 to +11.3 mV, sigma 7.3 mV, within 25 mV) and static_error_mismatch (five seeds at tt, at most 0.17 LSB), clean-clone sign-off of ae9bdb5; row sndr with the tone at 0.98 of the full scale less twice the 25 mV bound (2.212, 2.229 and 2.190 Vppd at tt, ss_cold and ff_hot), amplitude and span printed beside it
   * - RV-8
     - static.agree_lsb was the largest whole-code difference at the model's code centres, so any disagreement from 0.5 to 1.5 LSB read 1 and met the 1 LSB row. The model of that bench took its offset from the converter, not from the comparator block.
     - the agreement row cannot resolve its own limit
     - The static bench finds the converter's transition next to the model's at each of the eight inputs to 0.125 LSB, in decks that convert all eight inputs at once, and prints the largest endpoint-corrected difference as static.agree_lsb. Its model takes the comparator offset from the block simulation that the model bench uses, and the converter's own searched offset is printed beside it. The search runs as a child of the static bench once the static figures are printed, and the mismatch samples run no search (RV-12).
     - row model_agreement at every corner (0.143, 0.179 and 0.107 LSB at tt, ss_cold and ff_hot, with the converter's own offset -0.17, -0.17 and +0.17 mV printed beside the block's -0.007, +0.007 and -0.007 mV, in the sign-off run of ``.ci/run`` on a clean clone of commit e33d093); pytest cases of the endpoint-corrected difference and of each step of the search
   * - RV-9
     - Inputs stopped at +-0.9 V. At the sample edge after a full-scale conversion top_n reached -0.197 V against the -0.2 V row, because the DAC's return to its reset code pulled the MSB plate, which held still, along with the rest of the array.
     - a held-node row 3 mV from failing at the end of the input range
     - The convert deck adds +1.2, -1.2, +1.3 and -1.3 V, and row range_codes holds their codes at 1023 and 0. Returning the DAC once the sampler was on made it worse (top_n -0.25 V, bridge nodes 2.19 and -0.77 V on the +-0.9 V deck at tt), so the DAC still returns on the ramp's last edge, and the drivers of bits 9 and 8 are four and two inverters wide so their plates hold. At +1.3 V top_n went from -0.249 V to -0.061 V at tt.
     - rows range_codes and the eight held-node rows (top_p_low to lsb_n_high) at every corner over the new inputs (in the sign-off run of ``.ci/run`` on a clean clone of commit e33d093: range_code_errors 0 at every corner; lowest top_n -0.066 V, top_p -0.094 V and lsb_n -0.074 V, all at ff_hot, highest top_n 1.575 V at ss_cold)
   * - RV-10
     - ngspice lower-cases d_cosim's sim_args, so from a checkout path with a capital letter every whole-converter run named a missing control and hung or ran with the control dead.
     - a new user's first run hangs
     - make rtl copies the compiled control and its model card to /tmp/ocarina-slope-HASH, a lower-case folder named by a hash of the checkout's path, and adc_top.spice includes the card through build/rtl. A run whose copy is gone stops on the missing include with the path in its error, and the command benches check the copy before they simulate.
     - tests/test_checkout_path.py copies the tracked files into a folder named Mixed-Case/Ocarina, runs make rtl layout there and converts once with a time limit
   * - RV-11
     - make convert on a fresh clone failed on every row, because it built the control but not the C-DAC layout that the configuration names.
     - the README's main job fails
     - Every target that simulates depends on make build (control and layout).
     - .ci/run runs make convert first on its fresh clone, before any other build step
   * - RV-12
     - The agreement search runs inside the command that also prints static.abs_err_lsb, so a time-out or a search error voids the binding static_error row with it. At ff_hot in the sign-off of 06ff6af the static bench ran past its 30-minute limit and both rows had no value.
     - a binding row hostage to the figure of another row
     - The static bench prints static_error's figure, the offset and the gain from the code-centre deck first, then runs the agreement search (benches/static_agree.py) as a child process with the run's folder, netlist and header. The child is stopped 150 minutes after the bench started, inside the bench's 180-minute limit, and is otherwise bounded by its count of decks (six). A search that fails, prints nothing or is stopped leaves static.agree_lsb without a value, with the reason on the bench's log, and the bench still exits 0 with its static figures. The figure keeps its locked name, so the search stays inside the static bench's run rather than a bench of its own. The mismatch samples run no search, and static_error_mismatch reads static.abs_err_lsb over the static bench's five samples at tt.
     - pytest cases in tests/test_static_bench.py: a search past its cap is stopped and leaves the static figures, a failed search gives its reason, the agreement takes the search's figures or a raw bound; rows static_error and model_agreement at every corner (0.419, 0.266 and 0.474 LSB at tt, ss_cold and ff_hot, bounds, with static_error at 0.289, 0.100 and 0.243 LSB, in the sign-off run of ``.ci/run`` on a clean clone of commit c311051); static_error_mismatch over five samples (0.28 to 0.92 LSB, same run)
   * - RV-13
     - static.agree_lsb takes the middle of each quarter-LSB bracket, so after endpoint correction it can read up to 0.25 LSB under the true difference, and an unresolved transition prints a raw bound without saying so.
     - the agreement figure is not a bound near its limit
     - static.agree_lsb is the largest endpoint-corrected difference at the brackets' middles plus, at each inner transition, the half-widths of its own bracket and of the two end brackets carried through the endpoint line. Where a transition stays unresolved no agree_lsb is printed, and the bench prints agree_raw_bound_lsb, the largest distance from the model's transition to an unresolved bracket, beyond which the converter's transition lies. It is named as a raw bound (not endpoint-corrected), and no row reads it.
     - pytest cases with known brackets in tests/test_static_bench.py (a hand-worked case, the half-widths of the linear map, the worst corner of every bracket over random seeds, wide end brackets, midpoints alone reading a quarter LSB under, an unresolved transition printing only a raw bound); row model_agreement at every corner
   * - RV-14
     - At 19 clocks the four rippled conversions sample avdd at nearly one phase of the 100 kHz tone (+14.7, +23.8, +23.8 and +14.7 mV), and ripple_spread_modes is held at tt alone.
     - the mode ripple row under-exercises avdd in one mode and misses two corners
     - The ripple deck flips the sign of the avdd tone, through three more sine sources at zero crossings of the tone between rippled conversions, where the conversion's clock count is odd, so the four sample instants spread over the tone as they do at 26 and 16 clocks. The deck prints each sample instant and avdd there, and the bench checks the instants against the control's timing and prints them. The input is placed at the centre of code 512 + L/2 moved by the converter's offset from the short search in reset, without the find deck.
     - ripple rows in every mode at every corner and both supplies (spread 0 LSB at all 18 points and the 6 mismatch points, same run; avdd at the four sample instants +14.65, -23.76, +23.79 and -14.73 mV at 19 clocks and +14.65, +0.05, -14.74 and +23.79 mV at 26 and 16 clocks); pytest cases in tests/test_ripple_bench.py of the sample instants and avdd values
   * - RV-15
     - The power and convert post scripts never check the conversion length against the mode, the ripple post accepts any two or more codes, and no whole-converter bench changes rsel on transistors.
     - a mode row that can pass in the wrong mode; the mode change is tested only around the model
     - Every post script that reads codes (convert, static, probe, ripple, power) checks the number of conversions and the spacing of done against rsel, and the ripple post needs the quiet conversion and exactly four rippled ones. The power deck runs three whole conversions of the mode's length. The mode-change deck (benches/mode_change.sp) converts twelve times and changes rsel on the pins from 00 to 10 in a SAR clock of the first conversion and from 10 to 01 in clock 13 of 16 of the sixth, which the control applies to the eighth. It checks each conversion's length against that rule and each code against the quiet code of its input, and prints the count of errors and the static error of the 3-bit and 2-bit ramps.
     - row mode_change at every corner (0 errors at tt, ss_cold and ff_hot, in the sign-off run of ``.ci/run`` on a clean clone of commit c311051); rows function_rsel1 and function_rsel2 from the same deck (0.333, 0.333 and 0.667 LSB at tt, ss_cold and ff_hot in both modes); pytest cases in tests/test_mode_checks.py, among them a control that ignores rsel
   * - RV-16
     - Comments said that the DAC returns to its reset code while the sampler is still open and that the plates float, but smp and the DAC code leave flip-flops on the same edge. The datasheet said that rsel left floating high gives the specified converter, but the pins have no pulls.
     - false comments; a datasheet promise that the circuit does not keep
     - The comments in rtl/adc_ctrl.sv and the design notes say that the DAC returns on the edge on which smp rises and that the wide drivers of bits 9 and 8 hold their plates. The datasheet tells you to tie both rsel pins.
     - read in rtl/adc_ctrl.sv, doc/design_notes.md and doc/datasheet.md
   * - RV-12 to RV-16, lesser items
     - The README's block diagram had no rsel pins. The staged control was copied under its final name, so a run started meanwhile could load a half-written file. The staging folders of signoff's fault copies piled up in the temporary folder. Device bypass had been checked only on whole-converter decks. The static and probe decks left rsel to the harness's default.
     - misleading documents; a rare failed run; a bench that resolves sub-millivolt decisions with an unchecked option
     - The block diagram shows rsel[1:0] into the control. make rtl writes the staged control and its model card under temporary names and renames them, and removes the staging folders of checkouts that are gone. The comparator and offset benches were run at tt with and without bypass (decision 77.043 against 77.028 ns, three offset samples 5.002, 12.532 and -0.374 mV against 5.002, 12.502 and -0.374 mV, inside the search's 0.05 mV step), recorded beside the options in signoff/adc.toml. The static and probe decks pass rsel 0 to the harness.
     - read in README.md and signoff/adc.toml; tests/test_checkout_path.py (the staging and its clean-up); the bypass runs were one-off runs of ``signoff sim`` at tt on the schematic blocks, commit 1a75972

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
     - ``make ripple-coupling``: the ripple bench at tt and 1.65 V, nominal and three mismatch samples, on a copy with 50 fF from dvdd to top_p (tests/faults/dvdd_to_top_coupling.patch), extracted C-DAC, commit 43e165c with the one-off targets mended to build the layout in their copies (the commit after it)
     - The locked ripple row fails at 3 LSB (codes 520, 521, 521, 518, 518), and ripple_spread_mismatch fails at 3 LSB in two of three samples (the third reads 1 LSB). On the first cut, with the input at the ideal centre of code 520 and the schematic array, the locked row read 1 LSB and did not fail.
   * - DR-8
     - ``make sndr-noise``: the model bench at ff_hot with the comparator noise forced to 0.6 mV rms, extracted C-DAC, commit a267a94 (the model as in 0a14ce1)
     - 58.16 dB at a tone of 2.190 Vppd, so a comparator at its 0.6 mV row still meets the 58 dB row, with 0.16 dB to spare. With the comparator's own 0.380 mV the same corner reads 59.32 dB.
   * - RV-4
     - ``make duty``: the convert bench at ss_cold with a 40% and a 60% clock duty, each on a copy, extracted C-DAC, same commit
     - Both read codes 115, 380, 644 and 909 (0.33 LSB), the codes of the 50% run in the sign-off, and neither wrote a time point twice. On the first cut the 40% run wrote 115.4 us twice and the post script refused it.
