ecpll loop filter noise: Norton current at VCTRL
.include header.spice
.include cells.spice

xlpf vctrl vc1 0 lpf
* a zero-current source as the noise input; 1 TOhm gives VCTRL a DC path and adds
* under 1e-8 of the resistor's noise current
iin 0 vctrl dc 0 ac 1
rdc vctrl 0 1e12

.control
noise v(vctrl) iin dec 10 1k 1g
setplot previous
wrdata filter.txt inoise_spectrum
echo ECPLL_RUN_FINISHED
.endc
.end
