tb_temphold preset level and ring frequency at both ends of the temperature range

.include ../spice/pump_i.spice
.include ../spice/pump_p.spice
.include ../spice/lpf.spice
.include ../spice/vco.spice

.param vdd=1.8
.param vhold0=0.7
vdd vdd 0 {vdd}

* vctl held by the bench for the frequency runs, released to the preset buffer for vc_mid
vhold hold_src 0 dc {vhold0}
rhold hold_src vctl 50
xlpf vctl 0 lpf

* pumps idle as during the band search, preset from vpre
vlo lo 0 0
vhi hi 0 {vdd}
vpre pre_src 0 dc 0
rpre pre_src preset 1k
rpe lo pump_en 1k
rwin lo win 1k
rup lo up 1k
rdn lo dn 1k
rfll lo fll 1k
rfup lo fup 1k

* band code, boost 00, alpha 1000
vb4 band4_src 0 {vdd}
vb3 band3_src 0 0
vb2 band2_src 0 0
vb1 band1_src 0 0
vb0 band0_src 0 0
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

xpi vctl up dn fll fup win pump_en preset boost1 boost0 band4 band3 band2 band1 band0 isq vdd 0 pump_i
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

* threshold probe as tb_vco defines it (0.1 uA a square at 50 mV), servoed by a bench amplifier so that one operating point gives it
iprobe_t probe_d 0 0.5714u
xprobe probe_d probe_g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
eprobe probe_g 0 vol='v(vdd) - 0.05 + 1000*(v(probe_d) - v(vdd) + 0.05)'

* a start near the ring's balanced point spares the operating points their gmin stepping
.nodeset v(xvco.p1)={vdd-0.15} v(xvco.n1)={vdd-0.15} v(xvco.p2)={vdd-0.15} v(xvco.n2)={vdd-0.15}
.nodeset v(xvco.p3)={vdd-0.15} v(xvco.n3)={vdd-0.15} v(outp)={vdd-0.15} v(outn)={vdd-0.15}
.nodeset v(xvco.rep)={vdd-0.4} v(xvco.vbn)=0.85 v(xvco.ao)={vdd-0.57} v(xvco.am)={vdd-0.48}
.ic v(xvco.p1)=1.5 v(xvco.n1)=1.7
.options method=trap klu

.control
set noaskquit
set num_threads=1
save v(outp) v(outn) v(vdd) v(vctl) v(probe_g)

* preset level as V_e at both ends of the range, with vctl held for the probe and then released
option temp=-40
alter rhold = 50
alter vpre dc = 0
op
let top = v(probe_g) - 0.2
set top = "$&top"
alter rhold = 1e12
alter vpre dc = v(vdd)
op
let vc_mid_ve_mv = ($top - v(vctl))*1000
echo "vc_mid_ve_mv_m40 = $&vc_mid_ve_mv"
destroy all

option temp=125
alter rhold = 50
alter vpre dc = 0
op
let top = v(probe_g) - 0.2
set top = "$&top"
alter rhold = 1e12
alter vpre dc = v(vdd)
op
let vc_mid_ve_mv = ($top - v(vctl))*1000
echo "vc_mid_ve_mv_125 = $&vc_mid_ve_mv"
destroy all
.endc
.end
