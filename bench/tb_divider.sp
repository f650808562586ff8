tb_divider division and window of cml2cmos, presc23 and swallow for every n

.include ../spice/cml2cmos.spice
.include ../spice/presc23.spice
.include ../spice/swallow.spice
.param vdd=1.8 n=16 margin=1.2
.param fvco={n*50e6*margin}
.param pv={floor(n/2)}
.param sv={n-2*floor(n/2)}
.param b3={floor(pv/8)}
.param b2={floor(pv/4)-2*floor(pv/8)}
.param b1={floor(pv/2)-2*floor(pv/4)}
.param b0={pv-2*floor(pv/2)}
.param edge=80p

vdd vdd 0 {vdd}
vdiv vdd vdd_div 0
vss vss 0 0

* ring output, 0.4 v swing hanging from vdd
vinp srcp 0 sin({vdd-0.2} 0.2 {fvco})
vinn srcn 0 sin({vdd-0.2} -0.2 {fvco})
rinp srcp inp 500
rinn srcn inn 500
cinp inp vss 5f
cinn inn vss 5f

* reference at fvco/n, first rising edge at 9 ns, and align released by that edge
vrefs refs 0 pulse({vdd} 0 9n {edge} {edge} {0.5/(50e6*margin)} {1/(50e6*margin)})
rrefs refs refd 200
xdref refd vss vss vdd vdd ref sky130_fd_sc_hd__inv_1
cwref ref vss 10f $ estimated wire
valigns aligns 0 pwl(0 0 1n 0 {1n+edge} {vdd})
raligns aligns alignd 200
xdalign alignd vss vss vdd vdd align sky130_fd_sc_hd__inv_1

* divider setting from ctrl
vp3 p3s 0 {b3*vdd}
vp2 p2s 0 {b2*vdd}
vp1 p1s 0 {b1*vdd}
vp0 p0s 0 {b0*vdd}
vs ss 0 {sv*vdd}
rp3 p3s p[3] 1k
rp2 p2s p[2] 1k
rp1 p1s p[1] 1k
rp0 p0s p[0] 1k
rs ss s 1k

* divider chain
xbuf inp inn ck vdd vss cml2cmos
xpresc ck mc q vdd_div vss presc23
xcount q ref align p[3] p[2] p[1] p[0] s mc fb fbb win vdd_div vss swallow

* loads: the dcc input, the bbpd inputs and pump_i's window switches
xmdn dccin ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp dccin ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdcc dccin vss 5f $ estimated wire
xmfn fbi fb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfp fbi fb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmbn fbbi fbb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbp fbbi fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmwn winb win vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp winb win vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=trap klu
.tran 20p 66n

.control
set noaskquit
set pct = _pct ns = _ns
let errors = 0
foreach nn 8 9 10 11 12 13 14 15 16
  alterparam n = $nn
  alterparam margin = 1.2
  reset
  save v(ref) v(fb) v(win) v(vdd)
  tran 20p 66n
  let half = v(vdd)[0]/2
  let tvco = 1/($nn*60e6)
  let swallow = $nn - 2*floor($nn/2)

  meas tran trel when v(ref)=$&half rise=1
  meas tran e1 when v(fb)=$&half rise=1 td=$&trel
  meas tran e2 when v(fb)=$&half rise=2 td=$&trel
  meas tran e3 when v(fb)=$&half rise=3 td=$&trel
  meas tran efall when v(fb)=$&half fall=1 td=$&e2
  meas tran wr when v(win)=$&half rise=1 td=$&e2
  meas tran wf when v(win)=$&half fall=1 td=$&wr

  let count1 = (e2-e1)/tvco
  let count2 = (e3-e2)/tvco
  let width = (wf-wr)/tvco
  let start = (wr-e2)/tvco
  let duty = 100*(efall-e2)/(e3-e2)
  let delay = (e1-trel)*1e9
  echo n_meas_n$nn = $&count1
  echo win_vco_periods_n$nn = $&width
  echo win_start_vco_n$nn = $&start
  echo fb_duty_n$nn$pct = $&duty
  echo release_delay_n$nn$ns = $&delay

  let wrong = 0
  if abs(count1 - $nn) > 0.25
    let wrong = 1
  end
  if abs(count2 - $nn) > 0.25
    let wrong = 1
  end
  if abs(width-2) > 0.3
    let wrong = 1
  end
  if abs(start-4-swallow) > 0.6
    let wrong = 1
  end
  let errors = errors+wrong
end
echo count_errors = $&errors

* supply of presc23 and swallow at 800 mhz, n = 16
alterparam n = 16
alterparam margin = 1
reset
save v(vdd) i(vdiv)
tran 20p 50n
meas tran idiv avg i(vdiv) from=20e-9 to=50e-9
let power = idiv*v(vdd)[0]*1e3
echo divider_power_mw = $&power

* ngspice's own analysis time, which the bench time report reads
rusage time
.endc

.end
