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

.include loop_ctrl.sp

xpll ref align b4 b3 b2 b1 b0 p3 p2 p1 p0 s a3 a2 a1 a0 boost1 boost0 pump_en fll fup preset
+ ck fb up fbd upd vdd 0 txclk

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

.end
