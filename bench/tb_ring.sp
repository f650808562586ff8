tb_ring top band of the drawn ring at the fast end of the control window

.include ../spice/vco.spice

.param vdd=1.8

vdd vdd 0 {vdd}

* control inputs through the filter's and the diode's impedance
vc ctl_src 0 dc 0.7 ac 0
rc ctl_src vctl_lpf 50
clpf vctl_lpf 0 300p   $ stands in for lpf
vmeasc vctl_lpf vctl 0
vp prop_src 0 dc 0.7 ac 0
rp prop_src vprop 1k   $ output resistance of the pump_p diode

* band 31
vb4 band4_src 0 {vdd}
vb3 band3_src 0 {vdd}
vb2 band2_src 0 {vdd}
vb1 band1_src 0 {vdd}
vb0 band0_src 0 {vdd}
rb4 band4_src band4 1k
rb3 band3_src band3 1k
rb2 band2_src band2 1k
rb1 band1_src band1 1k
rb0 band0_src band0 1k

xdut vctl vprop band4 band3 band2 band1 band0 outp outn vdd 0 vco

* cml2cmos input pair as load, with estimated wire between the two blocks
xloadp buf_d1 outp buf_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn buf_d2 outn buf_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rbuf1 vbuf buf_d1 2k
rbuf2 vbuf buf_d2 2k
xbuftail buf_tail buf_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbuf vbuf 0 {vdd}
vbufbias buf_bias 0 0.7
cwoutp outp 0 10f
cwoutn outn 0 10f

* threshold probe as in tb_vco, servoed to 0.1 uA a square at 50 mV
iprobe_t probe_d 0 0.5714u
xprobe probe_d probe_g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
eprobe probe_e 0 vol='v(vdd) - 0.05 + 1000*(v(probe_d) - v(vdd) + 0.05)'
rprobe probe_e probe_g 10meg
cprobe probe_g 0 1p

.ic v(outp)=1.5 v(outn)=1.7
.options method=trap klu

.control
set noaskquit
set num_threads=1
save v(outp) v(outn) v(vdd) v(probe_g) i(vp) i(vmeasc)

* control level for V_e = 0.6 V from the probe
op
let vtp = v(vdd) - v(probe_g)
let vctl_fast = v(vdd) - vtp - 0.2 - 0.6
let vtp_mv = vtp*1000
let vctl_fast_mv = vctl_fast*1000
print vtp_mv vctl_fast_mv
alter vc dc = vctl_fast
alter vp dc = vctl_fast

* frequency over the last 10 ns, after the replica loop has settled; 5 ps steps keep 50 a cycle up to 4 GHz
tran 5p 28n
let vdiff = v(outp) - v(outn)
meas tran ta when vdiff=0 rise=1 td=18n
meas tran tnext when vdiff=0 rise=2 td=18n
meas tran tb when vdiff=0 rise=last
let cycles = floor((tb - ta)/(tnext - ta) + 0.5)
let vco_fmax_mhz = 1e-6*cycles/(tb - ta)
print cycles vco_fmax_mhz

* capacitance on vprop and vctl at this level, in band 31 and band 16
set scratch = $curplot
let c_now = 0
let ib = 0
while ib < 2
  alter vp acmag = 1
  alter vc acmag = 0
  ac lin 1 1e6 1e6
  let {$scratch}.c_now = abs(imag(i(vp)))/(2*pi*1e6)*1e15
  setplot $scratch
  if ib = 0
    let c_vprop_b31_ff = c_now
  else
    let c_vprop_b16_ff = c_now
  end
  alter vp acmag = 0
  alter vc acmag = 1
  ac lin 1 1e6 1e6
  let {$scratch}.c_now = abs(imag(i(vmeasc)))/(2*pi*1e6)*1e15
  setplot $scratch
  if ib = 0
    let c_vctl_b31_ff = c_now
  else
    let c_vctl_b16_ff = c_now
  end
  alter vb3 dc = 0
  alter vb2 dc = 0
  alter vb1 dc = 0
  alter vb0 dc = 0
  let ib = ib + 1
end
print c_vprop_b31_ff c_vprop_b16_ff c_vctl_b31_ff c_vctl_b16_ff
.endc
.end
