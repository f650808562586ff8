tb_step proportional and integral period steps of the ring through both pumps

.include ../spice/pump_i.spice
.include ../spice/pump_p.spice
.include ../spice/lpf.spice
.include ../spice/vco.spice

.param vdd=1.8
.param vc0=0.787
.param tper=1.25n
.param ten=40n
.param bd4=1
.param bd30=0
vdd vdd 0 {vdd}

* signs held for whole 20 ns reference cycles: settle, six alternating, five up, five down
vup up_src 0 pwl(0 0 40.5n 0 40.58n {vdd} 60.5n {vdd} 60.58n 0 80.5n 0 80.58n {vdd} 100.5n {vdd} 100.58n 0
+ 120.5n 0 120.58n {vdd} 140.5n {vdd} 140.58n 0 160.5n 0 160.58n {vdd} 260.5n {vdd} 260.58n 0)
vdn dn_src 0 pwl(0 0 60.5n 0 60.58n {vdd} 80.5n {vdd} 80.58n 0 100.5n 0 100.58n {vdd} 120.5n {vdd} 120.58n 0
+ 140.5n 0 140.58n {vdd} 160.5n {vdd} 160.58n 0 260.5n 0 260.58n {vdd})
vpe pe_src 0 pwl(0 0 {ten} 0 {ten+80p} {vdd})

* two ring periods 5 ns into every cycle, timed to the nominal period
vwin win_src 0 pulse(0 {vdd} 5n 80p 80p {2*tper-80p} 20n)

rup up_src up 200
rdn dn_src dn 200
rpe pe_src pump_en 200
rwin win_src win 200
vlo lo 0 0
vhi hi 0 {vdd}

* band 16 (31 with bd30 = 1) for 800 MHz, band 0 for 400 MHz, boost 00, alpha 1000, no preset or fll
vb4 band4_src 0 {bd4*vdd}
vb30 band30_src 0 {bd30*bd4*vdd}
rb4 band4_src band4 1k
rb3 band30_src band3 1k
rb2 band30_src band2 1k
rb1 band30_src band1 1k
rb0 band30_src band0 1k
ra3 hi alpha3 1k
ra2 lo alpha2 1k
ra1 lo alpha1 1k
ra0 lo alpha0 1k
rbo1 lo boost1 1k
rbo0 lo boost0 1k
rpre lo preset 1k
rfll lo fll 1k
rfup lo fup 1k

xpi vctl up dn fll fup win pump_en preset boost1 boost0 band4 band3 band2 band1 band0 isq vdd 0 pump_i
xpp isq up dn pump_en boost1 boost0 alpha3 alpha2 alpha1 alpha0 band4 band3 band2 band1 band0 vprop vdd 0 pump_p
xlpf vctl 0 lpf
xvco vctl vprop band4 band3 band2 band1 band0 outp outn vdd 0 vco

* cml2cmos input pair as load of the ring
xloadp buf_d1 outp buf_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn buf_d2 outn buf_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rbuf1 vdd buf_d1 2k
rbuf2 vdd buf_d2 2k
xbuftail buf_tail buf_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbufbias buf_bias 0 0.7
cwoutp outp 0 10f   $ estimated wire to cml2cmos
cwoutn outn 0 10f   $ estimated wire to cml2cmos

.ic v(vctl)={vc0} v(xvco.p1)=1.5 v(xvco.n1)=1.7
.options method=trap

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vctl) v(vprop) v(up) v(dn) v(win) v(pump_en)

set curplot = new
set scratch = $curplot
let fgoal = vector(2)
compose fgoal values 800e6 400e6
let dtp = vector(2)
let rat = vector(2)
let tpsign = vector(2)
let tisign = vector(2)
let tau = vector(2)
let fmeas = vector(2)
let vstart = vector(2)
let fs = vector(3)
let vs = vector(3)
let tmp = 0
let tauv = 0
let m = 0
while m < 2
  setplot $scratch
  let per0 = 1/fgoal[m]
  let bandbit = 1 - m

* vctl for the target frequency, pumps idle, two secant steps from the ring's table value
  let i = 0
  while i < 3
    setplot $scratch
    if i = 0
      let vs[0] = 0.72
    end
    if i = 1
      let vs[1] = vs[0] + 0.01
    end
    if i = 2
      let vs[2] = vs[1] + (fgoal[m] - fs[1])*(vs[1] - vs[0])/(fs[1] - fs[0])
    end
    let vnow = vs[i]
    let tsearch = 20*per0 + 3e-9
    alterparam vc0=$&vnow
    alterparam bd4=$&bandbit
    alterparam ten=1u
    reset
    tran 10p $&tsearch
    let vd = v(outp) - v(outn)
    meas tran ta when vd=0 rise=3
    meas tran tb when vd=0 rise=13
    let {$scratch}.fs[{$scratch}.i] = 10/(tb - ta)
    setplot $scratch
    let i = i + 1
  end
  let vfin = vs[2] + (fgoal[m] - fs[2])*(vs[2] - vs[1])/(fs[2] - fs[1])
  let vstart[m] = vfin

* reference run with the pumps idle, for the vprop step
  let tperv = per0
  alterparam vc0=$&vfin
  alterparam tper=$&tperv
  alterparam ten=1u
  reset
  let tstepv = per0/250
  tran $&tstepv 46n
  linearize v(vprop)
  set refplot = $curplot

* both sign patterns
  setplot $scratch
  if m = 0
    set fname = tb_step_800.txt
  else
    set fname = tb_step_400.txt
  end
  let nedge = floor(0.99*358e-9/per0)
  let tedge = vector(nedge)
  set nedge_s = "$&nedge"
  alterparam ten=40n
  reset
  tran $&tstepv 360n
  set mainplot = $curplot
  wrdata $fname v(outp) v(outn) v(up) v(dn) v(win) v(vctl) v(vprop)

* settling of vprop after the first step against the idle run, as the area above the step
  linearize v(vprop)
  let dvp = v(vprop) - {$refplot}.v(vprop)
  meas tran dvfin avg dvp from=44n to=46n
  let unsettled = 1 - dvp/dvfin
  meas tran tauv integ unsettled from=40.54n to=46n
  let {$scratch}.tau[{$scratch}.m] = tauv

* rising edges, then a least-squares period over every reference cycle
  setplot $mainplot
  let vd = v(outp) - v(outn)
  let k = 0
  while k < $nedge_s
    let kk = k + 1
    meas tran tk when vd=0 rise=$&kk
    let {$scratch}.tedge[k] = tk
    let k = k + 1
  end
  setplot $scratch
  let sn = vector(18)*0
  let si = vector(18)*0
  let st = vector(18)*0
  let sii = vector(18)*0
  let sit = vector(18)*0
  let k = 0
  while k < nedge
    let j = floor(tedge[k]/20e-9)
    let tr = tedge[k] - 20e-9*j
    if tr gt 1.5e-9
      if tr lt 19.5e-9
        let sn[j] = sn[j] + 1
        let si[j] = si[j] + k
        let st[j] = st[j] + tr
        let sii[j] = sii[j] + k*k
        let sit[j] = sit[j] + k*tr
      end
    end
    let k = k + 1
  end
  let tcyc = (sn*sit - si*st)/(sn*sii - si*si)

* alternating cycles 3 to 7, weighted so that a linear drift cancels
  let tslow = (tcyc[3] + 2*tcyc[5] + tcyc[7])/4
  let tfast = (tcyc[4] + tcyc[6])/2
  let dtp[m] = (tslow - tfast)/(tslow + tfast)
  let tpsign[m] = tfast lt tslow

* constant signs, up over cycles 9 to 12 and down over 14 to 17
  let slope_up = (-3*tcyc[9] - tcyc[10] + tcyc[11] + 3*tcyc[12])/10
  let slope_dn = (-3*tcyc[14] - tcyc[15] + tcyc[16] + 3*tcyc[17])/10
  let tmean = (tcyc[9] + tcyc[12] + tcyc[14] + tcyc[17])/4
  let dti = (slope_dn - slope_up)/2/tmean
  let rat[m] = dti/dtp[m]
  let tisign[m] = (slope_up lt 0)*(slope_dn gt 0)
  let fmeas[m] = 1/tcyc[2]
  let m = m + 1
end

setplot $scratch
let vctl_800_mv = vstart[0]*1000
let vctl_400_mv = vstart[1]*1000
let f_800_mhz = fmeas[0]/1e6
let f_400_mhz = fmeas[1]/1e6
let dtp_ppm_800 = dtp[0]*1e6
let dtp_ppm_400 = dtp[1]*1e6
let ratio_pct_800 = rat[0]*100
let ratio_pct_400 = rat[1]*100
let dtp_sign_ok = tpsign[0]*tpsign[1]
let dti_sign_ok = tisign[0]*tisign[1]
let tau_vprop_ns_800 = tau[0]*1e9
let tau_vprop_ns_400 = tau[1]*1e9
print vctl_800_mv vctl_400_mv f_800_mhz f_400_mhz
print dtp_ppm_800 ratio_pct_800 dtp_ppm_400 ratio_pct_400 dtp_sign_ok dti_sign_ok
print tau_vprop_ns_800 tau_vprop_ns_400
.endc
.end
