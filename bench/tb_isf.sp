tb_isf charge kicks on the free-running ring for its impulse sensitivity, and its gain to vctl, vprop and vbn

.include ../spice/lpf.spice
.include ../spice/vco.spice
.include ../spice/cml2cmos.spice

.param vdd=1.8
.param vc0=0.68
.param vp0=0.68
.param band4=1.8 band3=1.8 band2=1.8 band1=1.8 band0=1.8
.param vbn0=0.6
.param rbn=1e12
.param tper=1.25n
.param tfirst=1
vdd vdd 0 {vdd}
vring vring 0 {vdd}

* control inputs
vc ctl_src 0 dc {vc0} ac 1
rc ctl_src vctl 50
xlpf vctl 0 lpf
vp prop_src 0 {vp0}
rp prop_src vprop 1k   $ output resistance of the pump_p diode

* band code from the parameters, band 31 by default
vb4 band4_src 0 {band4}
vb3 band3_src 0 {band3}
vb2 band2_src 0 {band2}
vb1 band1_src 0 {band1}
vb0 band0_src 0 {band0}
rb4 band4_src band4 1k
rb3 band3_src band3 1k
rb2 band2_src band2 1k
rb1 band1_src band1 1k
rb0 band0_src band0 1k

xvco vctl vprop band4 band3 band2 band1 band0 outp outn vring 0 vco

* buffer and its load
xbuf outp outn ck vdd 0 cml2cmos
xmckn ckb ck 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.6 ad=0.754 as=0.754 pd=6.38 ps=6.38
xmckp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwck ck 0 20f   $ estimated wire to presc23 and the corrector

* vbn forced through rbn for the gain to vbn, open otherwise
vbnhold bn_src 0 {vbn0}
rbnhold bn_src xvco.vbn {rbn} noisy=0

* threshold probe as the pump and step benches define it (0.1 uA a square at 50 mV), servoed by a bench
* amplifier whose output is filtered to 10 us, so that one operating point gives it and the transients see no
* stiff node
iprobe_t probe_d 0 0.5714u
xprobe probe_d probe_g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
eprobe probe_e 0 vol='v(vdd) - 0.05 + 1000*(v(probe_d) - v(vdd) + 0.05)'
rprobe probe_e probe_g 10meg
cprobe probe_g 0 1p

.ic v(xvco.p1)=1.5 v(xvco.n1)=1.7
.options method=trap

* the noise analyses need the sparse solver, since KLU refuses them
.options sparse

.control
set noaskquit
tran 5p 40n
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=10
meas tran tb when vd=0 rise=20
let f_ring_mhz = 10e-6/(tb - ta)
meas tran vbn_v avg v(xvco.vbn) from=ta to=tb
print f_ring_mhz
.endc
.end
