tb_loop closed loop on the transistor blocks at 800 MHz with ctrl co-simulated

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
.param vstart=0.720 tref=80n tstop=790n
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vlogic vlogic 0 {vdd}

* straps: band from the parameters (16 by default), P = 8, S = 0, resume
vhigh high 0 {vdd}
vlow low 0 0
vband4 b4strap 0 {band4}
vband3 b3strap 0 {band3}
vband2 b2strap 0 {band2}
vband1 b1strap 0 {band1}
vband0 b0strap 0 {band0}

* ref: one early edge arms the swallow counters, then 50 MHz from two cycles before tref
varm refarm 0 pulse(0 {vdd} 1n 50p 50p 2n 1)
vref refsource refarm pulse(0 {vdd} {tref-40n} 50p 50p 9.95n 20n)
rref refsource ref 50

* reset is high for the first picosecond, so that ctrl sees it fall and drives its straps at once. It is
* released 50 ns before tref, and ctrl then raises pump_en on the third ref edge, the one at tref.
vreset resetsource 0 pwl(0 {vdd} 1p {vdd} 2p 0 {tref-50n} 0 {tref-50n+100p} {vdd})
rreset resetsource reset 1k

xpll ref align b4 b3 b2 b1 b0 p3 p2 p1 p0 s a3 a2 a1 a0 boost1 boost0 pump_en fll fup preset
+ ck fb up fbd upd vdd 0 txclk

* ctrl input cells
xinref ref 0 0 vlogic vlogic refin sky130_fd_sc_hd__inv_1
xinfb fbd 0 0 vlogic vlogic fbin sky130_fd_sc_hd__inv_1
xinup upd 0 0 vlogic vlogic upin sky130_fd_sc_hd__inv_1
cwrefin ref 0 10f   $ estimated wire to ctrl
cwfbin fbd 0 10f   $ estimated wire to ctrl
cwupin upd 0 10f   $ estimated wire to ctrl

aread [refin fbin upin reset b4strap b3strap b2strap b1strap b0strap high low low low low high low]
+ [dref_n dfb_n dup_n drst_n dband4 dband3 dband2 dband1 dband0 dp3 dp2 dp1 dp0 ds dresume didle] toctrl
.model toctrl adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* ctrl, most significant bit first, with the register port idle and every output to a pin inverted here and
* again by its kit inverter
actrl [didle didle didle didle didle didle didle didle didle didle didle didle didle didle didle
+ dresume ds dp3 dp2 dp1 dp0 dband4 dband3 dband2 dband1 dband0 ~dup_n ~dfb_n drst_n ~dref_n]
+ [qpslverr qprdata7 qprdata6 qprdata5 qprdata4 qprdata3 qprdata2 qprdata1 qprdata0 qlocked ~qalign ~qfup ~qfll
+ qdcc_en ~qpump_en ~qpreset ~qboost1 ~qboost0 ~qa3 ~qa2 ~qa1 ~qa0 ~qs ~qp3 ~qp2 ~qp1 ~qp0
+ ~qband4 ~qband3 ~qband2 ~qband1 ~qband0] ctrl
.model ctrl d_cosim(simulation="$ROOT/build/cosim/ctrl_cosim.so" delay=100p)

awrite [qband4 qband3 qband2 qband1 qband0 qp3 qp2 qp1 qp0 qs qa3 qa2 qa1 qa0 qboost1 qboost0 qpreset qpump_en
+ qfll qfup qalign] [oband4 oband3 oband2 oband1 oband0 op3 op2 op1 op0 os oa3 oa2 oa1 oa0 oboost1 oboost0 opreset
+ opump_en ofll ofup oalign] fromctrl
.model fromctrl dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* ctrl output cells
xoband4 oband4 0 0 vlogic vlogic b4 sky130_fd_sc_hd__inv_1
xoband3 oband3 0 0 vlogic vlogic b3 sky130_fd_sc_hd__inv_1
xoband2 oband2 0 0 vlogic vlogic b2 sky130_fd_sc_hd__inv_1
xoband1 oband1 0 0 vlogic vlogic b1 sky130_fd_sc_hd__inv_1
xoband0 oband0 0 0 vlogic vlogic b0 sky130_fd_sc_hd__inv_1
xop3 op3 0 0 vlogic vlogic p3 sky130_fd_sc_hd__inv_1
xop2 op2 0 0 vlogic vlogic p2 sky130_fd_sc_hd__inv_1
xop1 op1 0 0 vlogic vlogic p1 sky130_fd_sc_hd__inv_1
xop0 op0 0 0 vlogic vlogic p0 sky130_fd_sc_hd__inv_1
xos os 0 0 vlogic vlogic s sky130_fd_sc_hd__inv_1
xoa3 oa3 0 0 vlogic vlogic a3 sky130_fd_sc_hd__inv_1
xoa2 oa2 0 0 vlogic vlogic a2 sky130_fd_sc_hd__inv_1
xoa1 oa1 0 0 vlogic vlogic a1 sky130_fd_sc_hd__inv_1
xoa0 oa0 0 0 vlogic vlogic a0 sky130_fd_sc_hd__inv_1
xoboost1 oboost1 0 0 vlogic vlogic boost1 sky130_fd_sc_hd__inv_1
xoboost0 oboost0 0 0 vlogic vlogic boost0 sky130_fd_sc_hd__inv_1
xopreset opreset 0 0 vlogic vlogic preset sky130_fd_sc_hd__inv_1
xopump_en opump_en 0 0 vlogic vlogic pump_en sky130_fd_sc_hd__inv_1
xofll ofll 0 0 vlogic vlogic fll sky130_fd_sc_hd__inv_1
xofup ofup 0 0 vlogic vlogic fup sky130_fd_sc_hd__inv_1
xoalign oalign 0 0 vlogic vlogic align sky130_fd_sc_hd__inv_1
cwb4 b4 0 10f   $ estimated wire from ctrl
cwb3 b3 0 10f   $ estimated wire from ctrl
cwb2 b2 0 10f   $ estimated wire from ctrl
cwb1 b1 0 10f   $ estimated wire from ctrl
cwb0 b0 0 10f   $ estimated wire from ctrl
cwp3 p3 0 10f   $ estimated wire from ctrl
cwp2 p2 0 10f   $ estimated wire from ctrl
cwp1 p1 0 10f   $ estimated wire from ctrl
cwp0 p0 0 10f   $ estimated wire from ctrl
cws s 0 10f   $ estimated wire from ctrl
cwa3 a3 0 10f   $ estimated wire from ctrl
cwa2 a2 0 10f   $ estimated wire from ctrl
cwa1 a1 0 10f   $ estimated wire from ctrl
cwa0 a0 0 10f   $ estimated wire from ctrl
cwboost1 boost1 0 10f   $ estimated wire from ctrl
cwboost0 boost0 0 10f   $ estimated wire from ctrl
cwpreset preset 0 10f   $ estimated wire from ctrl
cwpump_en pump_en 0 10f   $ estimated wire from ctrl
cwfll fll 0 10f   $ estimated wire from ctrl
cwfup fup 0 10f   $ estimated wire from ctrl
cwalign align 0 10f   $ estimated wire from ctrl

* duty-cycle corrector input, an inverter of the size of inv_4, until the corrector exists
xmloadn ckb ck 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.6 ad=0.754 as=0.754 pd=6.38 ps=6.38
xmloadp ckb ck vbench vbench sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwck ck 0 20f   $ estimated wire to the corrector

* vctl from the trim, and a kick to start the ring
.ic v(xpll.vctl)={vstart} v(xpll.xvco.p1)=1.6 v(xpll.xvco.n1)=1.8

* ctrl's outputs are zero until its first evaluation, about 0.15 ns in, so the pins that its straps and reset
* values set high are held high for the operating point. Otherwise the replica bias settles for band 0, and at
* ss the ring stalled for 28 ns after the band changed.
.ic v(b4)={band4} v(b3)={band3} v(b2)={band2} v(b1)={band1} v(b0)={band0} v(p3)={vdd} v(a3)={vdd}

* rshunt keeps the floating band-switch gates from making the operating point singular. Without it
* ngspice falls back to a transient operating point, which drops the initial condition on vctl.
.options method=gear klu rshunt=1e12

.tran 20p {tstop}

.control
set num_threads=1
set xtrtol=7
save v(ref) v(fb) v(up) v(pump_en) i(vdd) v(vdd)
run
let half = v(vdd)[0]/2
let tend = time[length(time)-1]
let cycles = 35
let lock_err_ps = 0
let k = 1
while k <= cycles
  let edge = k + 3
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
meas tran pump_en_rise when v(pump_en)=$&half rise=1
let locked = tend - 210n
meas tran supply_current avg i(vdd) from=$&locked to=$&tend
let power_mw = -1000*v(vdd)[0]*supply_current
echo start_err_ps = $&start_err_ps
echo lock_err_ps = $&lock_err_ps
echo power_mw = $&power_mw
.endc
.end
