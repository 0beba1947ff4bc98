Whole ADC supply power over three conversions

.include ../spice/adc_top.spice
.include harness.spice

.param vlogic={dvdd}
.param lsb={2*1.2/1024}

* Input at the centre of code 640
vinp vinp_src 0 {0.6+(640-512+0.5)*lsb/2}
vinn vinn_src 0 {0.6-(640-512+0.5)*lsb/2}
vavdd avdd_src 0 {vdd}
vdvdd dvdd_src 0 {dvdd}

* Average over three whole conversions after the first
* The run goes on past the window's end so that the post script sees the done
* pulse that closes the third conversion.
.param window_from=29u
.param window_to={(29+3*clocks)*1u}
.tran 5n {window_to+1.5u} 0 20n

.meas tran i_avdd avg i(vavdd) from={window_from} to={window_to}
.meas tran i_vrefp avg i(vvrefp) from={window_from} to={window_to}
.meas tran i_dvdd avg i(vdvdd) from={window_from} to={window_to}
.meas tran v_avdd avg v(avdd_src) from={window_from} to={window_to}
.meas tran v_dvdd avg v(dvdd_src) from={window_from} to={window_to}
.meas tran analog_uw param='-1e6*(v_avdd*i_avdd + 1.2*i_vrefp)'
.meas tran avdd_uw param='-1e6*v_avdd*i_avdd'
.meas tran vrefp_uw param='-1.2e6*i_vrefp'
.meas tran digital_uw param='-1e6*v_dvdd*i_dvdd'
.meas tran window_from_us param='window_from*1e6'
.meas tran window_to_us param='window_to*1e6'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
meas tran dvdd_v find v(dvdd) at=1u
echo "dvdd = $&dvdd_v"
wrdata done.txt v(done)
quit
.endc
