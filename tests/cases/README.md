# Test cases

The run folders here (run.log and codes.txt) are typed out by `make_cases.py` beside this file, which you rerun after any change to it. They stand for what a whole-ADC deck leaves for its post script: the printed inputs, LSB and supply in run.log, and the done and dout waveforms in codes.txt.
