tb_settle settling run of the loop at 800 MHz: detector, pumps and filter on transistors with ctrl co-simulated, ring and divider fitted

* The settling run of the specification's two-run scheme. txclk_core holds bbpd, pump_i, pump_p and lpf as in
* txclk; fit_ring stands in for vco, cml2cmos, presc23 and swallow with the tuning points, gate loads and divider
* timing that the loop bench measured at the same corner (bench/loop.py passes them as parameters).

.include ../spice/txclk.spice
.include ../spice/bbpd.spice
.include ../spice/pump_i.spice
.include ../spice/pump_p.spice
.include ../spice/lpf.spice
.include behavioural/fit_ring.sp

.param vdd=1.8
.param band4=1.8 band3=0 band2=0 band1=0 band0=0
.param vstart=0.720 tref=80n tstop=790n
.param vc_top=1.1 phi=0.25 ve1=0.2 ve2=0.3 ve3=0.4 ve4=0.5 ve5=0.6 f1=600e6 f2=700e6 f3=800e6 f4=900e6 f5=1000e6
.param fb_high=8 win_from=4 win_len=2 cvctl=100f cvprop=100f

.include loop_ctrl.sp

xcore ref fb fbb win b4 b3 b2 b1 b0 a3 a2 a1 a0 boost1 boost0 pump_en fll fup preset up vctl vprop fbd upd vdd 0
+ txclk_core
xring vctl vprop fb fbb win vdd 0 fit_ring fref=800e6 n=16 vc_top={vc_top} phi={phi}
+ ve1={ve1} ve2={ve2} ve3={ve3} ve4={ve4} ve5={ve5} f1={f1} f2={f2} f3={f3} f4={f4} f5={f5}
+ fb_high={fb_high} win_from={win_from} win_len={win_len} cvctl={cvctl} cvprop={cvprop}

* vctl from the tuning points
.ic v(vctl)={vstart}
.options method=gear klu rshunt=1e12

.tran 20p {tstop}
.end
