tb_loop_beh closed loop on the behavioural blocks at 800 MHz

.include behavioural/beh_bbpd.sp
.include behavioural/beh_pump_i.sp
.include behavioural/beh_pump_p.sp
.include behavioural/beh_lpf.sp
.include behavioural/beh_vco.sp
.include behavioural/beh_cml2cmos.sp
.include behavioural/beh_presc23.sp
.include behavioural/beh_swallow.sp

.param vdd=1.8
.param tref=1 tenable=1
vdd vdd 0 {vdd}

* band 16, P = 8, S = 0, default alpha, b = 1
vb4 b4 0 {vdd}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vp3 p3 0 {vdd}
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
vs s 0 0
va3 a3 0 {vdd}
va2 a2 0 0
va1 a1 0 0
va0 a0 0 0
vboost1 boost1 0 0
vboost0 boost0 0 0
vfll fll 0 0
vfup fup 0 0
vpreset preset 0 0
valign align 0 0

* reference and pump enable through their drivers' impedance
vref refsource 0 pulse(0 {vdd} {tref} 50p 50p 9.95n 20n)
rref refsource ref 50
cref ref 0 20f
ven ensource 0 pulse(0 {vdd} {tenable} 100p 100p 1 2)
ren ensource pump_en 1k

xbbpd ref fb fbb up dn vdd 0 beh_bbpd
xpumpi vctl up dn fll fup win pump_en preset boost1 boost0 b4 b3 b2 b1 b0 isq vdd 0 beh_pump_i
xpumpp vctl isq up dn pump_en boost1 boost0 a3 a2 a1 a0 b4 b3 b2 b1 b0 vprop vdd 0 beh_pump_p
xlpf vctl 0 beh_lpf
xvco vctl vprop b4 b3 b2 b1 b0 outp outn vdd 0 beh_vco
xbuffer outp outn ck vdd 0 beh_cml2cmos
xprescaler ck mc q vdd 0 beh_presc23
xswallow q ref align p3 p2 p1 p0 s mc fb fbb win vdd 0 beh_swallow

* V_e = 0.4 V gives 800 MHz in band 16
.ic v(vctl)=0.75
.options method=trap

.control
let cycles = 60

* open loop: fb edges to place ref on, and a window to enable the pumps after
tran 2p 60n
let level = v(vdd)[0]/2
set half = "$&level"
meas tran fb_edge when v(fb)=$half rise=2
meas tran fb_next when v(fb)=$half rise=3
meas tran win_end when v(win)=$half fall=2
let period = fb_next - fb_edge
let first = fb_edge + 5*period + 100p - 25p
let ten = win_end + 2*period + 2n
set period = "$&period"
set first = "$&first"
set ten = "$&ten"

* proportional and integral period steps with the bbpd holding up
alterparam tenable = $ten
reset
tran 2p 110n
let ring = v(outp) - v(outn)
let t0 = $ten - 10n
let t1 = $ten + 3n
let t2 = $ten + $period + 1n
meas tran before when ring=0 rise=1 from=$&t0
meas tran before_end when ring=0 rise=9 from=$&t0
meas tran prop when ring=0 rise=1 from=$&t1
meas tran prop_end when ring=0 rise=9 from=$&t1
meas tran int when ring=0 rise=1 from=$&t2
meas tran int_end when ring=0 rise=9 from=$&t2
let tbefore = before_end - before
let tprop = prop_end - prop
let tint = int_end - int
let dtp_ppm = 1e6*(tbefore - tprop)/tbefore
let ratio_pct = 100*(tprop - tint)/(tbefore - tprop)
set dtp_ppm = "$&dtp_ppm"
set ratio_pct = "$&ratio_pct"

* closed loop: ref 100 ps behind the fb edges that the open loop predicts
alterparam tref = $first
let ten = $first - 5n
alterparam tenable = $&ten
let tstop = $first + cycles*20n + 5n
reset
tran 5p $&tstop
let lock_err_ps = 0
let k = 1
while k <= cycles
  meas tran ref_edge when v(ref)=$half rise=$&k
  let from = ref_edge - 10n
  meas tran fb_edge when v(fb)=$half rise=1 from=$&from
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
echo dtp_ppm = $dtp_ppm
echo ratio_pct = $ratio_pct
echo start_err_ps = $&start_err_ps
echo lock_err_ps = $&lock_err_ps
.endc
.end
