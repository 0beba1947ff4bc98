# Test cases

The run folders here (run.log and codes.txt) are typed out by `make_cases.py` beside this file, which you rerun after any change to it. They stand for what a whole-ADC deck leaves for its post script: the printed inputs, LSB, supply and ramp select in run.log, and the done and dout waveforms in codes.txt.

`datasheet_run` stands for a sign-off run folder and its configuration, cut down for the datasheet scripts. It holds report.json and spec/values.csv, the static, ripple and cdac logs at three corners, the model bench's files (five seeds, a 64-code linearity record and a 32-bin spectrum) and the cells of a few benches. The preamp_noise row has no value at ss_cold, and the SNDR stretch row is missed, so the tests can see both printed as they are.

The files in `flow/` are not generated. They are short excerpts of what the control's flow leaves (the timing log of `flow/report_timing.tcl`, the detailed routing log and gate-level netlists), typed in with known answers for `python/flow_report.py`, together with a garbled and an incomplete copy of each. `flow/unsynchronised.v` is a netlist in which an rsel pin reaches more than one flip-flop, which the report must refuse.

The files in `logic/` are typed in the same way: what the logic bench prints, for `benches/logic_bench.py`, with a missing, a garbled and a repeated figure line, and a source that does not compile.
