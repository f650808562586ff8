tb_fll integral pump driven by fll and fup with pump_en low

.include ../spice/pump_i.spice
.include ../spice/pump_p.spice
.include ../spice/lpf.spice
.include ../spice/vco.spice

.param vdd=1.8
vdd vdd 0 {vdd}

* vctl held near the middle of the window through 1 kohm
vset set 0 dc {vdd - 1.08}
rhold set vctl 1k
vmi vctl vctl_i 0
xlpf vctl 0 lpf

* idle, then fll with fup high, then fll with fup low; up stays high so a bbpd sign would push one way only
vfll fll_src 0 pwl(0 0 20n 0 20.08n {vdd})
vfup fup_src 0 pwl(0 0 20n 0 20.08n {vdd} 40n {vdd} 40.08n 0)
vwin win_src 0 pulse(0 {vdd} 4n 80p 80p 2.42n 10n)
rfll fll_src fll 200
rfup fup_src fup 200
rwin win_src win 200
vlo lo 0 0
vhi hi 0 {vdd}
rup hi up 200
rdn lo dn 200
rpe lo pump_en 200
rpre lo preset 200

* band 16, boost 00, alpha 1000
rb4 hi band4 1k
rb3 lo band3 1k
rb2 lo band2 1k
rb1 lo band1 1k
rb0 lo band0 1k
ra3 hi alpha3 1k
ra2 lo alpha2 1k
ra1 lo alpha1 1k
ra0 lo alpha0 1k
rbo1 lo boost1 1k
rbo0 lo boost0 1k

xpi vctl_i up dn fll fup win pump_en preset boost1 boost0 band4 band3 band2 band1 band0 isq vdd 0 pump_i
xpp vctl isq up dn pump_en boost1 boost0 alpha3 alpha2 alpha1 alpha0 band4 band3 band2 band1 band0 vprop vdd 0 pump_p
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

.ic v(xvco.p1)=1.5 v(xvco.n1)=1.7
.options method=trap
.tran 10p 60n

.control
run

* charge of two windows in each phase, positive into vctl
meas tran q_idle integ i(vmi) from=3.5n to=17n
meas tran q_fast integ i(vmi) from=23.5n to=37n
meas tran q_slow integ i(vmi) from=43.5n to=57n
let q_idle_fc = -q_idle*1e15/2
let q_fll_fast_fc = -q_fast*1e15/2
let q_fll_slow_fc = -q_slow*1e15/2
let fll_ok = (q_fll_fast_fc lt -0.5)*(q_fll_slow_fc gt 0.5)*(abs(q_idle_fc) lt 0.2)
print q_idle_fc q_fll_fast_fc q_fll_slow_fc fll_ok

* ngspice's own analysis time, which the bench time report reads
rusage time
.endc
.end
