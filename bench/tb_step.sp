tb_step proportional and integral period steps of the ring through both pumps

.include ../spice/pump_i.spice
.include ../spice/pump_p.spice
.include ../spice/lpf.spice
.include ../spice/vco.spice

.param vdd=1.8
.param cwire_vprop=0
.param vc0=0.787
.param tper=1.25n
.param ten=40n
.param bd4=1
.param bd3=0
.param bd2=0
.param bd1=0
.param bd0=0
* the band of each target and the V_e where the bench's tuning table puts it, the trim's start
.param band800=11 band400=3
.param ve800=0.38 ve400=0.37
.csparam band800={band800}
.csparam band400={band400}
.csparam ve800={ve800}
.csparam ve400={ve400}
* the targets from targetfrom to targetto - 1 of 800 and 400 MHz, so that each can run in a process of its own
.param targetfrom=0 targetto=2
.csparam targetfrom={targetfrom}
.csparam targetto={targetto}
* hold = 1 runs one case instead, vctl held at V_e = vehold in band bandhold and the window timed to the ring's
* own period there
.param hold=0 bandhold=0 vehold=0.4
.csparam hold={hold}
.csparam bandhold={bandhold}
.csparam vehold={vehold}
vdd vdd 0 {vdd}

* signs held for whole 20 ns reference cycles: settle, four alternating, four up, four down
vup up_src 0 pwl(0 0 40.5n 0 40.58n {vdd} 60.5n {vdd} 60.58n 0 80.5n 0 80.58n {vdd} 100.5n {vdd} 100.58n 0
+ 120.5n 0 120.58n {vdd} 200.5n {vdd} 200.58n 0)
vdn dn_src 0 pwl(0 0 60.5n 0 60.58n {vdd} 80.5n {vdd} 80.58n 0 100.5n 0 100.58n {vdd} 120.5n {vdd} 120.58n 0
+ 200.5n 0 200.58n {vdd})
vpe pe_src 0 pwl(0 0 {ten} 0 {ten+80p} {vdd})

* two ring periods 5 ns into every cycle, timed to the nominal period
vwin win_src 0 pulse(0 {vdd} 5n 80p 80p {2*tper-80p} 20n)

* ref marks the reference cycles for the fit and drives nothing
vref ref_src 0 pulse(0 {vdd} 0.46n 80p 80p 9.92n 20n)
rref ref_src ref 200
cwref ref 0 10f

rup up_src up 200
rdn dn_src dn 200
rpe pe_src pump_en 200
rwin win_src win 200
vlo lo 0 0
vhi hi 0 {vdd}

* band set by the control block for each target, boost 00, alpha 1000, no preset or fll
vb4 band4_src 0 {bd4*vdd}
vb3 band3_src 0 {bd3*vdd}
vb2 band2_src 0 {bd2*vdd}
vb1 band1_src 0 {bd1*vdd}
vb0 band0_src 0 {bd0*vdd}
rb4 band4_src band4 1k
rb3 band3_src band3 1k
rb2 band2_src band2 1k
rb1 band1_src band1 1k
rb0 band0_src band0 1k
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
xpp vctl isq up dn pump_en boost1 boost0 alpha3 alpha2 alpha1 alpha0 band4 band3 band2 band1 band0 vprop vdd 0 pump_p
xlpf vctl 0 lpf
xvco vctl vprop band4 band3 band2 band1 band0 outp outn vdd 0 vco
* wire on vprop beyond the ring, none by default since the ring is simulated from its extraction
cwvprop vprop 0 {cwire_vprop}

* cml2cmos input pair as load of the ring
xloadp buf_d1 outp buf_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn buf_d2 outn buf_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rbuf1 vdd buf_d1 2k
rbuf2 vdd buf_d2 2k
xbuftail buf_tail buf_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbufbias buf_bias 0 0.7
cwoutp outp 0 10f   $ estimated wire to cml2cmos
cwoutn outn 0 10f   $ estimated wire to cml2cmos

* threshold probe, the ring's own definition of v_e (0.1 uA a square at 50 mV), servoed by a bench amplifier
* whose output is filtered to 10 us, so that the servo adds no stiff node to the transient runs
iprobe_t probe_d 0 0.5714u
xprobe probe_d probe_g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
eprobe probe_e 0 vol='v(vdd) - 0.05 + 1000*(v(probe_d) - v(vdd) + 0.05)'
rprobe probe_e probe_g 10meg
cprobe probe_g 0 1p

.ic v(vctl)={vc0} v(xvco.p1)=1.5 v(xvco.n1)=1.7
.options method=trap klu

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vctl) v(vprop) v(up) v(dn) v(win) v(pump_en) v(ref) v(vdd) v(probe_g)

set curplot = new
set scratch = $curplot
let fgoal = vector(2)
compose fgoal values 800e6 400e6
let bands = vector(2)
let bands[0] = band800
let bands[1] = band400
let ves = vector(2)
let ves[0] = ve800
let ves[1] = ve400
let vstart = vector(2)
let fs = vector(2)
let vs = vector(2)
let vc_top = 0
let m = targetfrom
if hold = 1
  let m = targetto
end

* top of the control window by the threshold probe
op
let {$scratch}.vc_top = v(probe_g) - 0.2
setplot $scratch

while m < targetto
  setplot $scratch
  let per0 = 1/fgoal[m]
  let bandnow = bands[m]
  let b4 = floor(bandnow/16)
  let b3 = floor(bandnow/8) - 2*floor(bandnow/16)
  let b2 = floor(bandnow/4) - 2*floor(bandnow/8)
  let b1 = floor(bandnow/2) - 2*floor(bandnow/4)
  let b0 = bandnow - 2*floor(bandnow/2)
  alterparam bd4=$&b4
  alterparam bd3=$&b3
  alterparam bd2=$&b2
  alterparam bd1=$&b1
  alterparam bd0=$&b0

* 125 steps a ring period at either target, 10 ps at 800 MHz
  let tstepv = per0/125

* vctl for the target frequency, pumps idle, one secant step from the tuning table's value
  let i = 0
  while i < 2
    setplot $scratch
    if i = 0
      let vs[0] = vc_top - ves[m]
    end
    if i = 1
      let vs[1] = vs[0] + 0.01
    end
    let vnow = vs[i]
    let tsearch = 12*per0 + 3e-9
    alterparam vc0=$&vnow
    alterparam ten=1u
    reset
    tran $&tstepv $&tsearch
    let vd = v(outp) - v(outn)
    meas tran ta when vd=0 rise=3
    meas tran tb when vd=0 rise=11
    let {$scratch}.fs[{$scratch}.i] = 8/(tb - ta)
    setplot $scratch
    let i = i + 1
  end
  let vfin = vs[1] + (fgoal[m] - fs[1])*(vs[1] - vs[0])/(fs[1] - fs[0])
  let vstart[m] = vfin

  let tperv = per0
  alterparam vc0=$&vfin
  alterparam tper=$&tperv

* both sign patterns, written for the fit
  setplot $scratch
  if m = 0
    set fname = tb_step_800.txt
  else
    set fname = tb_step_400.txt
  end
  alterparam ten=40n
  reset
  tran $&tstepv 282n
  wrdata $fname v(outp) v(outn) v(ref) v(up) v(dn) v(win) v(vctl) v(vprop)

  setplot $scratch
  let m = m + 1
end

setplot $scratch
if hold = 0
  let vctl_800_mv = vstart[0]*1000
  let vctl_400_mv = vstart[1]*1000
  let ve_800_mv = (vc_top - vstart[0])*1000
  let ve_400_mv = (vc_top - vstart[1])*1000
  if targetfrom = 0
    print vctl_800_mv ve_800_mv
  end
  if targetto = 2
    print vctl_400_mv ve_400_mv
  end
end

* held case, named by band and V_e in units of 10 mV, so that cases in one folder never share a file
if hold = 1
  setplot $scratch
  let bandnow = bandhold
  let b4 = floor(bandnow/16)
  let b3 = floor(bandnow/8) - 2*floor(bandnow/16)
  let b2 = floor(bandnow/4) - 2*floor(bandnow/8)
  let b1 = floor(bandnow/2) - 2*floor(bandnow/4)
  let b0 = bandnow - 2*floor(bandnow/2)
  alterparam bd4=$&b4
  alterparam bd3=$&b3
  alterparam bd2=$&b2
  alterparam bd1=$&b1
  alterparam bd0=$&b0
  let vecode = floor(100*vehold + 0.5)
  set fname = tb_step_b{$&bandnow}_ve0{$&vecode}.txt
  let vhold = vc_top - vehold
  alterparam vc0=$&vhold
  alterparam ten=1u
  let tperv = 0

* the ring's period, pumps idle, from a coarse run and then at 125 steps of that period
  reset
  tran 200p 14n
  let vd = v(outp) - v(outn)
  meas tran ca when vd=0 rise=1 td=2n
  meas tran cb when vd=0 rise=2 td=2n
  let {$scratch}.tperv = cb - ca
  setplot $scratch
  let tstepv = tperv/125
  let tsearch = 12*tperv + 3e-9
  reset
  tran $&tstepv $&tsearch
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=3
  meas tran tb when vd=0 rise=11
  let {$scratch}.tperv = (tb - ta)/8
  setplot $scratch

  let tstepv = tperv/125
  alterparam tper=$&tperv
  alterparam ten=40n
  reset
  tran $&tstepv 282n
  wrdata $fname v(outp) v(outn) v(ref) v(up) v(dn) v(win) v(vctl) v(vprop)

  setplot $scratch
  let vctl_hold_mv = vhold*1000
  let ve_hold_mv = vehold*1000
  let tper_hold_ps = tperv*1e12
  print vctl_hold_mv ve_hold_mv tper_hold_ps
end
.endc
.end
