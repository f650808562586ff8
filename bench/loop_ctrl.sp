* Supplies, straps, ref, reset and ctrl through d_cosim with its kit input and output cells: the part that
* the loop bench's two closed runs share (bench/tb_loop.sp on transistors, bench/tb_settle.sp for settling).
* The deck that includes it sets vdd, band4 to band0 and tref, and holds the loop between these nets. The relock
* strap stays low unless a run sets relock to the supply.

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vlogic vlogic 0 {vdd}

* straps: band from the parameters (16 by default), P = 8, S = 0, resume, and relock, which takes precedence
.param relock=0
vhigh high 0 {vdd}
vlow low 0 0
vband4 b4strap 0 {band4}
vband3 b3strap 0 {band3}
vband2 b2strap 0 {band2}
vband1 b1strap 0 {band1}
vband0 b0strap 0 {band0}
vrelock relockstrap 0 {relock}

* ref: one early edge arms the swallow counters, then 50 MHz from two cycles before tref
varm refarm 0 pulse(0 {vdd} 1n 50p 50p 2n 1)
vref refsource refarm pulse(0 {vdd} {tref-40n} 50p 50p 9.95n 20n)
rref refsource ref 50

* reset is high for the first picosecond, so that ctrl sees it fall and drives its straps at once. It is
* released 50 ns before tref, and ctrl then raises pump_en on the third ref edge, the one at tref.
vreset resetsource 0 pwl(0 {vdd} 1p {vdd} 2p 0 {tref-50n} 0 {tref-50n+100p} {vdd})
rreset resetsource reset 1k


* ctrl input cells
xinref ref 0 0 vlogic vlogic refin sky130_fd_sc_hd__inv_1
xinfb fbd 0 0 vlogic vlogic fbin sky130_fd_sc_hd__inv_1
xinup upd 0 0 vlogic vlogic upin sky130_fd_sc_hd__inv_1
cwrefin ref 0 10f   $ estimated wire to ctrl
cwfbin fbd 0 10f   $ estimated wire to ctrl
cwupin upd 0 10f   $ estimated wire to ctrl

aread [refin fbin upin reset b4strap b3strap b2strap b1strap b0strap high low low low low high relockstrap low]
+ [dref_n dfb_n dup_n drst_n dband4 dband3 dband2 dband1 dband0 dp3 dp2 dp1 dp0 ds dresume drelock didle] toctrl
.model toctrl adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* ctrl, most significant bit first, with the register port idle and every output to a pin inverted here and
* again by its kit inverter
actrl [didle didle didle didle didle didle didle didle didle didle didle didle didle didle didle
+ drelock dresume ds dp3 dp2 dp1 dp0 dband4 dband3 dband2 dband1 dband0 ~dup_n ~dfb_n drst_n ~dref_n]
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

* ctrl's outputs are zero until its first evaluation, about 0.15 ns in, so the pins that its straps and reset
* values set high are held high for the operating point. Otherwise the replica bias settles for band 0, and at
* ss the ring stalled for 28 ns after the band changed.
.ic v(b4)={band4} v(b3)={band3} v(b2)={band2} v(b1)={band1} v(b0)={band0} v(p3)={vdd} v(a3)={vdd}
