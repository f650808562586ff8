tb_vco tuning of the ring

.include ../spice/vco.spice

.param vdd=1.8
.param vctl0=0.7

vdd vdd 0 {vdd}

* control inputs
vc ctl_src 0 dc {vctl0} ac 0
rc ctl_src vctl_lpf 50
clpf vctl_lpf 0 300p   $ stands in for lpf
vmeasc vctl_lpf vctl 0
vp prop_src 0 dc {vctl0} ac 0
rp prop_src vprop 1k   $ output resistance of the pump_p diode

* band code
vb4 band4_src 0 {vdd}
vb3 band3_src 0 0
vb2 band2_src 0 0
vb1 band1_src 0 0
vb0 band0_src 0 0
rb4 band4_src band4 1k
rb3 band3_src band3 1k
rb2 band2_src band2 1k
rb1 band1_src band1 1k
rb0 band0_src band0 1k

xdut vctl vprop band4 band3 band2 band1 band0 outp outn vdd 0 vco

* cml2cmos input pair as load
xloadp buf_d1 outp buf_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn buf_d2 outn buf_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rbuf1 vbuf buf_d1 2k
rbuf2 vbuf buf_d2 2k
xbuftail buf_tail buf_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbuf vbuf 0 {vdd}
vbufbias buf_bias 0 0.7
cwoutp outp 0 10f   $ estimated wire to cml2cmos
cwoutn outn 0 10f   $ estimated wire to cml2cmos

* threshold probe as the pump and step benches define it (0.1 uA a square at 50 mV), servoed by a bench
* amplifier whose output is filtered to 10 us, so that one operating point gives it and the transients see no
* stiff node
iprobe_t probe_d 0 0.5714u
xprobe probe_d probe_g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
eprobe probe_e 0 vol='v(vdd) - 0.05 + 1000*(v(probe_d) - v(vdd) + 0.05)'
rprobe probe_e probe_g 10meg
cprobe probe_g 0 1p

.ic v(xdut.p1)=1.5 v(xdut.n1)=1.7
.options method=trap klu

.control
set noaskquit
save v(outp) v(outn) i(vdd) v(vdd) v(probe_g) i(vmeasc) i(vp)

* top of the control window by the threshold probe
op
let vtp = v(vdd) - v(probe_g)
let supply = v(vdd)

set curplot = new
set scratch = $curplot
let vtp = op1.vtp
let vsup = op1.supply
let vtp_mv = vtp*1000
print vtp_mv
let vc_top = vsup - vtp - 0.2

* cases: table, then band 16 between the table's points, then two secant steps to 800 MHz in band 6, where 800 MHz
* sits near V_e = 0.45 V at tt, then the sensitivities
let band800 = 6
set names = ( f_b0_ve020_mhz f_b0_ve040_mhz f_b0_ve060_mhz f_b16_ve020_mhz f_b16_ve040_mhz f_b16_ve060_mhz f_b31_ve020_mhz f_b31_ve040_mhz f_b31_ve060_mhz f_b16_ve030_mhz f_b16_ve050_mhz f_b6_ve040_mhz f_b6_ve050_mhz )
let case_code = vector(13)
let case_ve = vector(13)
compose case_code values 0 0 0 16 16 16 31 31 31 16 16 6 6
compose case_ve values 0.2 0.4 0.6 0.2 0.4 0.6 0.2 0.4 0.6 0.3 0.5 0.4 0.5
let freq = vector(19)
let period = vector(19)
let code = 0
let vctl_now = 0
let vprop_now = 0
let f_now = 0
let t_now = 0
let p_now = 0
let hi_now = 0
let lo_now = 0
let ve_800 = 0
let c_now = 0
let ic = 0
while ic < 19
  if ic < 13
    let code = case_code[ic]
    let vctl_now = vc_top - case_ve[ic]
    let vprop_now = vctl_now
  else
    let code = band800
  end
  if ic = 13
    let ve_800 = 0.4 + 0.1*(800 - freq[11])/(freq[12] - freq[11])
    let vctl_now = vc_top - ve_800
    let vprop_now = vctl_now
  end
  if ic = 14
    let ve_800 = ve_800 + (0.5 - ve_800)*(800 - freq[13])/(freq[12] - freq[13])
    let vctl_now = vc_top - ve_800
    let vprop_now = vctl_now
  end
  if ic = 15
    let vctl_800 = vc_top - ve_800
    let vctl_now = vctl_800
    let vprop_now = vctl_800 + 0.005
  end
  if ic = 16
    let vprop_now = vctl_800 - 0.005
  end
  if ic = 17
    let vctl_now = vctl_800 + 0.005
    let vprop_now = vctl_800
  end
  if ic = 18
    let vctl_now = vctl_800 - 0.005
  end

  alter vb4 dc = floor(code/16)*vsup
  alter vb3 dc = (floor(code/8) - 2*floor(code/16))*vsup
  alter vb2 dc = (floor(code/4) - 2*floor(code/8))*vsup
  alter vb1 dc = (floor(code/2) - 2*floor(code/4))*vsup
  alter vb0 dc = (code - 2*floor(code/2))*vsup
  alter vc dc = vctl_now
  alter vp dc = vprop_now

  tran 10p 40n
  let vdiff = v(outp) - v(outn)
  meas tran ta when vdiff=0 rise=1 td=12n
  meas tran tnext when vdiff=0 rise=2 td=12n
  meas tran tb when vdiff=0 rise=last
  meas tran iavg avg i(vdd) from=ta to=tb
  meas tran vhi max v(outp) from=ta to=tb
  meas tran vlo min v(outp) from=ta to=tb
  let cycles = floor((tb - ta)/(tnext - ta) + 0.5)
  let {$scratch}.t_now = (tb - ta)/cycles
  let {$scratch}.p_now = -iavg*v(vdd)[0]*1000
  let {$scratch}.hi_now = vhi*1000
  let {$scratch}.lo_now = vlo*1000
  setplot $scratch
  let f_now = 1e-6/t_now
  let freq[ic] = f_now
  let period[ic] = t_now
  if ic < 13
    let idx = ic + 1
    set name = $names[$&idx]
    echo "$name = $&f_now"
  end
  if ic = 14
    let vco_f800_mhz = f_now
    let vctl_800_mv = vctl_now*1000
    let ve_800_mv = ve_800*1000
    let vco_power_mw = p_now
    let vout_hi_mv = hi_now
    let vout_lo_mv = lo_now
    print vco_f800_mhz vctl_800_mv ve_800_mv vco_power_mw vout_hi_mv vout_lo_mv
  end
  let ic = ic + 1
end

let kvprop_ppm_per_mv = (period[15] - period[16])/period[14]/10*1e6
let kvctl_ppm_per_mv = (period[17] - period[18])/period[14]/10*1e6
print kvprop_ppm_per_mv kvctl_ppm_per_mv

* monotonic tuning of band 16
let monotonic_b16 = 0
if freq[3] < freq[9]
  if freq[9] < freq[4]
    if freq[4] < freq[10]
      if freq[10] < freq[5]
        let monotonic_b16 = 1
      end
    end
  end
end
print monotonic_b16

* gate capacitance on vprop and vctl at V_e = 0.2 V, where vprop's time constant is longest, in band 0, in band 3,
* whose quarter-unit stacks carry most gate area for their conductance, and in band 31
set bands = ( 0 3 31 )
foreach code $bands
  alter vb4 dc = floor($code/16)*vsup
  alter vb3 dc = (floor($code/8) - 2*floor($code/16))*vsup
  alter vb2 dc = (floor($code/4) - 2*floor($code/8))*vsup
  alter vb1 dc = (floor($code/2) - 2*floor($code/4))*vsup
  alter vb0 dc = ($code - 2*floor($code/2))*vsup
  alter vc dc = vc_top - 0.2
  alter vp dc = vc_top - 0.2
  alter vc acmag = 0
  alter vp acmag = 1
  ac lin 1 1e6 1e6
  let {$scratch}.c_now = abs(imag(i(vp)))/(2*pi*1e6)*1e15
  setplot $scratch
  let c_vprop_b{$code}_ff = c_now
  alter vp acmag = 0
  alter vc acmag = 1
  ac lin 1 1e6 1e6
  let {$scratch}.c_now = abs(imag(i(vmeasc)))/(2*pi*1e6)*1e15
  setplot $scratch
  let c_vctl_b{$code}_ff = c_now
end
print c_vprop_b0_ff c_vprop_b3_ff c_vprop_b31_ff c_vctl_b0_ff c_vctl_b3_ff c_vctl_b31_ff
.endc
.end
