tb_loop closed loop on the transistor blocks at 800 MHz

.include ../spice/txclk.spice
.include ../spice/bbpd.spice
.include ../spice/pump_i.spice
.include ../spice/pump_p.spice
.include ../spice/lpf.spice
.include ../spice/vco.spice
.include ../spice/cml2cmos.spice
.include ../spice/presc23.spice
.include ../spice/swallow.spice

.param vdd=1.8
.param band4=1.8 band3=0 band2=0 band1=0 band0=0
.param vstart=0.720 tref=80n tenable=75n tstop=790n
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* band from the parameters (16 by default), P = 8, S = 0, default alpha, b = 1
vhigh high 0 {vdd}
vband4 b4source 0 {band4}
vband3 b3source 0 {band3}
vband2 b2source 0 {band2}
vband1 b1source 0 {band1}
vband0 b0source 0 {band0}
rb4 b4source b4 1k
rb3 b3source b3 1k
rb2 b2source b2 1k
rb1 b1source b1 1k
rb0 b0source b0 1k
rp3 high p3 1k
rp2 0 p2 1k
rp1 0 p1 1k
rp0 0 p0 1k
rs 0 s 1k
ra3 high a3 1k
ra2 0 a2 1k
ra1 0 a1 1k
ra0 0 a0 1k
rboost1 0 boost1 1k
rboost0 0 boost0 1k
rfll 0 fll 1k
rfup 0 fup 1k
rpreset 0 preset 1k
ralign 0 align 1k

* ref: one early edge arms the swallow counters, then 50 MHz from tref
varm refarm 0 pulse(0 {vdd} 1n 50p 50p 2n 1)
vref refsource refarm pulse(0 {vdd} {tref} 50p 50p 9.95n 20n)
rref refsource ref 50
ven ensource 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
ren ensource pump_en 1k

xpll ref align b4 b3 b2 b1 b0 p3 p2 p1 p0 s a3 a2 a1 a0 boost1 boost0 pump_en fll fup preset ck fb up vdd 0 txclk

* duty-cycle corrector input, an inverter of the size of inv_4, until the corrector exists
xmloadn ckb ck 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.6 ad=0.754 as=0.754 pd=6.38 ps=6.38
xmloadp ckb ck vbench vbench sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwck ck 0 20f   $ estimated wire to the corrector

* vctl from the trim, and a kick to start the ring
.ic v(xpll.vctl)={vstart} v(xpll.xvco.p1)=1.6 v(xpll.xvco.n1)=1.8

* rshunt keeps the floating band-switch gates from making the operating point singular. Without it
* ngspice falls back to a transient operating point, which drops the initial condition on vctl.
.options method=gear klu rshunt=1e12

.tran 20p {tstop}

.control
save v(ref) v(fb) i(vdd) v(vdd)
run
let half = v(vdd)[0]/2
let tend = time[length(time)-1]
let cycles = 35
let lock_err_ps = 0
let k = 1
while k <= cycles
  let edge = k + 1
  meas tran ref_edge when v(ref)=$&half rise=$&edge
  let from = ref_edge - 10n
  meas tran fb_edge when v(fb)=$&half rise=1 from=$&from
  let error = 1e12*(fb_edge - ref_edge)
  if k = 1
    let start_err_ps = error
  end
  if k > cycles - 10
    let lock_err_ps = max(lock_err_ps, abs(error))
  end
  echo cycle $&k error $&error ps
  let k = k + 1
end
let locked = tend - 210n
meas tran supply_current avg i(vdd) from=$&locked to=$&tend
let power_mw = -1000*v(vdd)[0]*supply_current
echo start_err_ps = $&start_err_ps
echo lock_err_ps = $&lock_err_ps
echo power_mw = $&power_mw
.endc
.end
