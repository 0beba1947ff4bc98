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

.tran 5n {(29+3*clocks)*1u} 0 20n

* Average over three whole conversions after the warm-up
.meas tran i_avdd avg i(vavdd) from=29u to={(29+3*clocks)*1u}
.meas tran i_vrefp avg i(vvrefp) from=29u to={(29+3*clocks)*1u}
.meas tran i_dvdd avg i(vdvdd) from=29u to={(29+3*clocks)*1u}
.meas tran v_avdd avg v(avdd_src) from=29u to={(29+3*clocks)*1u}
.meas tran v_dvdd avg v(dvdd_src) from=29u to={(29+3*clocks)*1u}
.meas tran analog_uw param='-1e6*(v_avdd*i_avdd + 1.2*i_vrefp)'
.meas tran avdd_uw param='-1e6*v_avdd*i_avdd'
.meas tran vrefp_uw param='-1.2e6*i_vrefp'
.meas tran digital_uw param='-1e6*v_dvdd*i_dvdd'

.control
set num_threads=1
run
quit
.endc
