tb_noise device noise of the ring at points of its cycle, and of vprop, vbn and vctl, with both pumps

.include ../spice/pump_i.spice
.include ../spice/pump_p.spice
.include ../spice/lpf.spice
.include ../spice/vco.spice
.include ../spice/cml2cmos.spice

.param vdd=1.8
.param vc0=0.68
.param band4=1.8 band3=1.8 band2=1.8 band1=1.8 band0=1.8
.param upsign=1
.param winlevel=0
vdd vdd 0 {vdd}

* vctl on the filter, held through rc while the pumps are idle
vc ctl_src 0 dc {vc0} ac 1
rc ctl_src vctl 100k noisy=0
xlpf vctl 0 lpf

* vprop and vbn forced through rp and rbnhold for the ring's own noise, open otherwise
vp prop_src 0 {vc0}
rp prop_src vprop 1e12 noisy=0
vbnhold bn_src 0 0.6
rbnhold bn_src xvco.vbn 1e12 noisy=0

* sign held, win low (idle) or high (integral pump on)
vup up_src 0 {upsign*vdd}
vdn dn_src 0 {(1-upsign)*vdd}
vpe pe_src 0 {vdd}
vwin win_src 0 {winlevel*vdd}
rup up_src up 200
rdn dn_src dn 200
rpe pe_src pump_en 200
rwin win_src win 200
vlo lo 0 0
vhi hi 0 {vdd}

* band code from the parameters, band 31 by default, boost 00, alpha 1000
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
ra3 hi alpha3 1k
ra2 lo alpha2 1k
ra1 lo alpha1 1k
ra0 lo alpha0 1k
rbo1 lo boost1 1k
rbo0 lo boost0 1k
rpre lo preset 1k
rfll lo fll 1k
rfup lo fup 1k

xpi vctl up dn fll fup win pump_en preset boost1 boost0 band4 band3 band2 band1 band0 isq vdd 0 pump_i
xpp vctl isq up dn pump_en boost1 boost0 alpha3 alpha2 alpha1 alpha0 band4 band3 band2 band1 band0 vprop vdd 0 pump_p
xvco vctl vprop band4 band3 band2 band1 band0 outp outn vdd 0 vco

* buffer and its load
xbuf outp outn ck vdd 0 cml2cmos
xmckn ckb ck 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.6 ad=0.754 as=0.754 pd=6.38 ps=6.38
xmckp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwck ck 0 20f   $ estimated wire to presc23 and the corrector

* the noise analyses need the sparse solver, since KLU refuses them
.options sparse

.control
set noaskquit
set sqrnoise
op
print v(vctl) v(vprop) v(xvco.vbn)
noise v(vprop) vc dec 1 1e5 1e7
print onoise_spectrum
.endc
.end
