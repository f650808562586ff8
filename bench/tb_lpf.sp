tb_lpf capacitance of the loop filter

.include ../spice/lpf.spice

.param vdd=1.8
vdd vdd 0 {vdd}

* array under test, driven through the pump's own output resistance
vs src 0 dc 0 ac 1 pulse(0 0.75 10n 100p 100p 10u 20u)
rs src vctl 1k
vm vctl vctl_cap 0
xdut vctl_cap 0 lpf

* one plate alone and a plate with m=2, to show the multiplier is honoured
vone one_src 0 dc 0.75 ac 1
rone one_src one 1k
vmone one one_cap 0
xone one_cap 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vtwo two_src 0 dc 0.75 ac 1
rtwo two_src two 1k
vmtwo two two_cap 0
xtwo two_cap 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

.options method=trap

.control
ac lin 3 1e5 1e6
let w = 2*pi*frequency
let c_lpf = imag(i(vm)/v(vctl))/w
let c_one = imag(i(vmone)/v(one))/w
let c_two = imag(i(vmtwo)/v(two))/w
let lpf_c_pf = real(c_lpf[2])*1e12
let plate_c_pf = real(c_one[2])*1e12
let plate_m2_ratio = real(c_two[2]/c_one[2])
let lpf_plates = lpf_c_pf/plate_c_pf
print lpf_c_pf plate_c_pf plate_m2_ratio lpf_plates

* the same capacitance from a step through 1 kohm
tran 1n 2u
meas tran lpf_t63_s when v(vctl_cap)=0.474 rise=1
let lpf_step_c_pf = (lpf_t63_s - 10n)/1k*1e12
print lpf_step_c_pf
.endc
.end
