tb_cml2cmos duty, delay and power of the cml to cmos buffer

.include ../spice/cml2cmos.spice
.include ../spice/presc23.spice
.param vdd=1.8 freq=800e6 amplitude=0.2 drop=0.2

vdd vdd 0 {vdd}
vload vddl 0 {vdd}

* ring output, 0.4 v swing hanging from vdd
vinp srcp 0 sin({vdd-drop} {amplitude} {freq})
vinn srcn 0 sin({vdd-drop} {-amplitude} {freq})
rinp srcp inp 500
rinn srcn inn 500
cinp inp 0 5f
cinn inn 0 5f

xdut inp inn ck vdd 0 cml2cmos

* loads: presc23 and the dcc input
xpresc ck mc q vddl 0 presc23
vmc mc 0 0
cq q 0 8f
xmlp dccin ck vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmln dccin ck 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cck ck 0 10f
cdcc dccin 0 5f

.options method=trap

.control
* cases: frequency in mhz, single-ended amplitude and common-mode drop from vdd in v
compose mhz values 800 400 1200 300 1450 800 800
compose amplitude values 0.2 0.2 0.2 0.2 0.2 0.1 0.2
compose drop values 0.2 0.2 0.2 0.2 0.2 0.1 0.3
let k = 0
while k < 7
  let f = mhz[k]*1e6
  let a = amplitude[k]
  let d = drop[k]
  alterparam freq = $&f
  alterparam amplitude = $&a
  alterparam drop = $&d
  reset
  let tstop = 40/f
  let tstep = 1/(f*400)
  tran $&tstep $&tstop

  let half = v(vdd)[0]/2
  let cm = v(vdd)[0]-d
  let t0 = 25/f
  meas tran tr1 when v(ck)=$&half rise=1 td=$&t0
  meas tran tr6 when v(ck)=$&half rise=6 td=$&t0
  meas tran tf5 when v(ck)=$&half fall=5 td=tr1
  meas tran tin when v(inp)=$&cm rise=1 td=$&t0
  meas tran tout when v(ck)=$&half rise=1 td=tin
  meas tran idd avg i(vdd) from=$&t0 to=tr6

  let period = (tr6-tr1)/5
  let duty = 100*(tf5-tr1-4*period)/period
  let delay = (tout-tin)*1e12
  let power = -1e3*idd*v(vdd)[0]
  let m = mhz[k]
  set name = $&m
  if k = 5
    set name = half_swing_800
  end
  if k = 6
    set name = low_common_mode_800
  end
  echo duty_{$name}_pct = $&duty
  echo delay_{$name}_ps = $&delay
  if k = 0
    echo cml_power_mw = $&power
  else
    echo cml_power_{$name}_mw = $&power
  end
  let k = k + 1
end
.endc

.end
