tb_pump pump currents, charge per window and proportional step in each direction

.include ../spice/pump_i.spice
.include ../spice/pump_p.spice
.include ../spice/lpf.spice
.include ../spice/vco.spice

.param vdd=1.8
.param cwire_vprop=0
.param vset0=0.77
.param twin=2.42n
.param bd4=1
.param bd3=0
.param bd2=0
.param bd1=0
.param bd0=0
* the band of the table, and the ring's period at each V_e of the table from the bench's tuning table, or 0 to
* time the ring in a run of its own
.param tableband=11
.param tper020=0 tper040=0 tper060=0
.csparam tableband={tableband}
.csparam tper020={tper020}
.csparam tper040={tper040}
.csparam tper060={tper060}
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* vctl held by the bench through 1 kohm, so each case starts from its own operating point
vset set 0 dc {vset0}
rhold set vctl 1k
vmi vctl vctl_i 0
vmv vctl vctl_v 0
xlpf vctl 0 lpf

* a second array alone for the filter's capacitance at this corner
vcf cf_src 0 dc 0.75 ac 1
vmf cf_src cf 0
xcf cf 0 lpf

* pump_en and up from 20 ns, dn from 50 ns, one window of two ring periods in each
vpe pe_src 0 pwl(0 0 20n 0 20.08n {vdd})
vup up_src 0 pwl(0 0 20n 0 20.08n {vdd} 50n {vdd} 50.08n 0)
vdn dn_src 0 pwl(0 0 50n 0 50.08n {vdd})
vwin win_src 0 pulse(0 {vdd} 23n 80p 80p {twin-80p} 30n)
vpre pre_src 0 dc 0
rpe pe_src pump_en 200
rup up_src up 200
rdn dn_src dn 200
rwin win_src win 200
rpre pre_src preset 200
vlo lo 0 0
vhi hi 0 {vdd}

* band 16 unless the control block moves it, boost 00, alpha 1000
vb4 band4_src 0 {bd4*vdd}
vb3 band3_src 0 {bd3*vdd}
vb2 band2_src 0 {bd2*vdd}
vb1 band1_src 0 {bd1*vdd}
vb0 band0_src 0 {bd0*vdd}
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

* the pumps on their own supply, with isq through an ammeter
xpi vctl_i up dn lo lo win pump_en preset boost1 boost0 band4 band3 band2 band1 band0 isq_i vddp 0 pump_i
vmq isq_i isq 0
xpp vctl isq up dn pump_en boost1 boost0 alpha3 alpha2 alpha1 alpha0 band4 band3 band2 band1 band0 vprop vddp 0 pump_p

* the ring as the load of vctl and vprop
xvco vctl_v vprop band4 band3 band2 band1 band0 outp outn vdd 0 vco
* wire on vprop beyond the ring, none by default since the ring is simulated from its extraction
cwvprop vprop 0 {cwire_vprop}
iac 0 vprop dc 0 ac 1

* cml2cmos input pair as load of the ring
xloadp buf_d1 outp buf_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn buf_d2 outn buf_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rbuf1 vdd buf_d1 2k
rbuf2 vdd buf_d2 2k
xbuftail buf_tail buf_bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbufbias buf_bias 0 0.7
cwoutp outp 0 10f   $ estimated wire to cml2cmos
cwoutn outn 0 10f   $ estimated wire to cml2cmos

* threshold probe, the ring's own definition of v_e (0.1 uA a square at 50 mV), servoed by a bench amplifier
* whose output is filtered to 10 us, so that the servo adds no stiff node to the transient runs
iprobe_t probe_d 0 0.5714u
xprobe probe_d probe_g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
eprobe probe_e 0 vol='v(vdd) - 0.05 + 1000*(v(probe_d) - v(vdd) + 0.05)'
rprobe probe_e probe_g 10meg
cprobe probe_g 0 1p

.ic v(xvco.p1)=1.5 v(xvco.n1)=1.7
.options method=trap klu

.control
set noaskquit
save v(vctl) v(vprop) v(outp) v(outn) i(vmi) i(vmq) i(vmv) i(vmf) i(vddp) v(vdd) v(probe_g) v(cf)
set curplot = new
set scratch = $curplot
let vc_top = 0
let tmp = 0
let cf_pf = 0
let vc_mid_ve_mv = 0
let preset_src_ua = 0
let preset_snk_ua = 0
let vctl_leak_pa = 0
let vco_leak_pa = 0

* top of the window, idle leakage into vctl and the preset level
op
let {$scratch}.vc_top = v(probe_g) - 0.2
let {$scratch}.vctl_leak_pa = -i(vmi)*1e12
let {$scratch}.vco_leak_pa = -i(vmv)*1e12
let {$scratch}.tmp = v(vdd)
setplot $scratch
print vctl_leak_pa vco_leak_pa
alter rhold = 1e12
alter vpre dc = tmp
op
let {$scratch}.vc_mid_ve_mv = ({$scratch}.vc_top - v(vctl))*1000
setplot $scratch

* preset current with vctl held through 10 ohm at either end of the window
alter rhold = 10
let vnow = vc_top - 0.6
alter vset dc = vnow
op
let {$scratch}.preset_src_ua = -i(vmi)*1e6
setplot $scratch
let vnow = vc_top - 0.2
alter vset dc = vnow
op
let {$scratch}.preset_snk_ua = i(vmi)*1e6
setplot $scratch
print preset_src_ua preset_snk_ua
alter rhold = 1k
alter vpre dc = 0

* capacitance of the filter array at 1 MHz
ac lin 1 1e6 1e6
let {$scratch}.cf_pf = real(imag(i(vmf)/v(cf))/(2*pi*frequency))*1e12
setplot $scratch
print cf_pf vc_mid_ve_mv

* pump supply and vprop's small-signal time constant with every load gate on it, in the table's band, pumps idle
setplot $scratch
let bandnow = tableband
let b4 = floor(bandnow/16)
let b3 = floor(bandnow/8) - 2*floor(bandnow/16)
let b2 = floor(bandnow/4) - 2*floor(bandnow/8)
let b1 = floor(bandnow/2) - 2*floor(bandnow/4)
let b0 = bandnow - 2*floor(bandnow/2)
alterparam bd4=$&b4
alterparam bd3=$&b3
alterparam bd2=$&b2
alterparam bd1=$&b1
alterparam bd0=$&b0
reset
let tau = vector(3)
let power = vector(3)
let ve_tau = vector(3)
compose ve_tau values 0.2 0.4 0.6
let k = 0
while k < 3
  setplot $scratch
  let vnow = vc_top - ve_tau[k]
  alter vset dc = vnow
  op
  let {$scratch}.tmp = -i(vddp)*v(vdd)*1e6
  setplot $scratch
  let power[k] = tmp
  ac dec 40 1e6 1e11
  let zmag = abs(v(vprop))
  let zth = zmag[0]/sqrt(2)
  meas ac f3db when zmag=$&zth fall=1
  let {$scratch}.tmp = 1/(2*pi*f3db)
  setplot $scratch
  let tau[k] = tmp
  let k = k + 1
end
let tau_vprop_ns_020 = tau[0]*1e9
let tau_vprop_ns_040 = tau[1]*1e9
let tau_vprop_ns_060 = tau[2]*1e9
let pump_uw_020 = power[0]
let pump_uw_040 = power[1]
let pump_uw_060 = power[2]
print tau_vprop_ns_020 tau_vprop_ns_040 tau_vprop_ns_060 pump_uw_020 pump_uw_040 pump_uw_060

* overdrives of the table in its band, the charge of each window scaled to exactly two ring periods
let ves = vector(3)
let cases = 3
compose ves values 0.2 0.4 0.6
let pers = vector(3)
let pers[0] = tper020
let pers[1] = tper040
let pers[2] = tper060
let qupv = vector(3)
let qdnv = vector(3)
let dvupv = vector(3)
let dvdnv = vector(3)
let per = 0
let c = 0
let bandnow = tableband
while c < cases
  setplot $scratch
  let vnow = vc_top - ves[c]
  let b4 = floor(bandnow/16)
  let b3 = floor(bandnow/8) - 2*floor(bandnow/16)
  let b2 = floor(bandnow/4) - 2*floor(bandnow/8)
  let b1 = floor(bandnow/2) - 2*floor(bandnow/4)
  let b0 = bandnow - 2*floor(bandnow/2)
  let venow = ves[c]
  alterparam vset0=$&vnow
  alterparam bd4=$&b4
  alterparam bd3=$&b3
  alterparam bd2=$&b2
  alterparam bd1=$&b1
  alterparam bd0=$&b0

* ring period with the pumps idle, unless the tuning table gives it
  let per = pers[c]
  if per <= 0
    alterparam twin=2.42n
    reset
    tran 10p 25n
    let vd = v(outp) - v(outn)
    meas tran ta when vd=0 rise=2 td=8n
    meas tran tb when vd=0 rise=3 td=8n
    let {$scratch}.per = tb - ta
    setplot $scratch
  end
  let twinv = 2*per
  let nper = 1 + floor(7e-9/per)
  let qto = 23e-9 + twinv + 1.5e-9
  let qend = qto + 30e-9
  let tstepv = per/125
  if tstepv < 10e-12
    let tstepv = 10e-12
  end
  let tstopv = 68e-9 + (nper + 1)*per
  if tstopv < qend + 1e-9
    let tstopv = qend + 1e-9
  end
  set nper_s = "$&nper"
  set qto_s = "$&qto"
  set qend_s = "$&qend"
  set band_s = "$&bandnow"
  set ve_s = "$&venow"
  alterparam twin=$&twinv

* up then dn, vprop averaged over whole ring periods, charge over each window, at 125 steps a ring period but
* never finer than 10 ps
  reset
  tran $&tstepv $&tstopv
  let vd = v(outp) - v(outn)
  meas tran iq avg i(vmq) from=12n to=18n
  meas tran pa when vd=0 rise=1 td=9n
  meas tran pb when vd=0 rise=$nper_s td=9n
  meas tran vplain avg v(vprop) from=pa to=pb
  let ring_per = (pb - pa)/($nper_s - 1)
  meas tran ua when vd=0 rise=1 td=37n
  meas tran ub when vd=0 rise=$nper_s td=37n
  meas tran vup avg v(vprop) from=ua to=ub
  meas tran da when vd=0 rise=1 td=67n
  meas tran db when vd=0 rise=$nper_s td=67n
  meas tran vdn avg v(vprop) from=da to=db
  meas tran qup integ i(vmi) from=22.5n to=$qto_s
  meas tran qdn integ i(vmi) from=52.5n to=$qend_s
  let i_s_ua = iq/4*1e6
  let q_up_fc = qup*1e15*2*ring_per/{$scratch}.twinv
  let q_dn_fc = -qdn*1e15*2*ring_per/{$scratch}.twinv
  let dvprop_up_mv = (vplain - vup)*1000
  let dvprop_dn_mv = (vdn - vplain)*1000
  let f_ring_mhz = 1e-6/ring_per
  echo pump $band_s $ve_s $&i_s_ua $&q_up_fc $&q_dn_fc $&dvprop_up_mv $&dvprop_dn_mv $&f_ring_mhz
  let {$scratch}.qupv[{$scratch}.c] = q_up_fc
  let {$scratch}.qdnv[{$scratch}.c] = q_dn_fc
  let {$scratch}.dvupv[{$scratch}.c] = dvprop_up_mv
  let {$scratch}.dvdnv[{$scratch}.c] = dvprop_dn_mv
  setplot $scratch
  let c = c + 1
end

* the first band alone, for the block's own checks
setplot $scratch
let q_win_fc = qupv[0]
if qdnv[0] lt qupv[0]
  let q_win_fc = qdnv[0]
end
let q_win_fc_040 = qupv[1]
if qdnv[1] lt qupv[1]
  let q_win_fc_040 = qdnv[1]
end
let q_win_fc_060 = qupv[2]
if qdnv[2] lt qupv[2]
  let q_win_fc_060 = qdnv[2]
end
let q_sign_ok = (qupv[0] gt 0)*(qupv[1] gt 0)*(qupv[2] gt 0)*(qdnv[0] gt 0)*(qdnv[1] gt 0)*(qdnv[2] gt 0)
let q_dn_up_ratio = qdnv[1]/qupv[1]
let dvprop_dn_up_ratio_040 = dvdnv[1]/dvupv[1]
print q_win_fc q_win_fc_040 q_win_fc_060 q_sign_ok q_dn_up_ratio dvprop_dn_up_ratio_040
.endc
.end
