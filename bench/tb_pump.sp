tb_pump pump currents, charge per window and proportional step

.include ../spice/pump_i.spice
.include ../spice/pump_p.spice
.include ../spice/lpf.spice
.include ../spice/vco.spice

.param vdd=1.8
.param vset0=0.77
vdd vdd 0 {vdd}

* vctl held by the bench through 1 kohm, so each case starts from its own operating point
vset set 0 dc {vset0}
rhold set vctl 1k
vmi vctl vctl_i 0
vmv vctl vctl_v 0
xlpf vctl 0 lpf

* controls through 200 ohm with 80 ps edges
vpe pe_src 0 pwl(0 0 19n 0 19.08n {vdd})
vup up_src 0 pwl(0 0 19n 0 19.08n {vdd} 40n {vdd} 40.08n 0)
vdn dn_src 0 pwl(0 0 40n 0 40.08n {vdd})
vwin win_src 0 pulse(0 {vdd} 24n 80p 80p 2.42n 21n)
vpre pre_src 0 dc 0
rpe pe_src pump_en 200
rup up_src up 200
rdn dn_src dn 200
rwin win_src win 200
rpre pre_src preset 200
vlo lo 0 0
vhi hi 0 {vdd}

* band 16, boost 00, alpha 1000
vb4 band4_src 0 {vdd}
rb4 band4_src band4 1k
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

* the pumps with isq through an ammeter
xpi vctl_i up dn lo lo win pump_en preset boost1 boost0 band4 band3 band2 band1 band0 isq_i vdd 0 pump_i
vmq isq_i isq 0
xpp isq up dn pump_en boost1 boost0 alpha3 alpha2 alpha1 alpha0 band4 band3 band2 band1 band0 vprop vdd 0 pump_p

* the ring as the load of vctl and vprop
xvco vctl_v vprop band4 band3 band2 band1 band0 outp outn vdd 0 vco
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
iprobe_t probe_d 0 0.5714u
xprobe probe_d probe_g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
eprobe probe_g 0 vol='v(vdd) - 0.05 + 1000*(v(probe_d) - v(vdd) + 0.05)'

.ic v(xvco.p1)=1.5 v(xvco.n1)=1.7
.options method=trap

.control
set noaskquit
save v(vctl) v(vprop) v(outp) v(outn) i(vmi) i(vmq) i(vmv) v(vdd) v(probe_g)
set curplot = new
set scratch = $curplot
let ve = vector(3)
compose ve values 0.2 0.4 0.6
let is_a = vector(3)
let q_up = vector(3)
let q_dn = vector(3)
let per = vector(3)
let dv_up = vector(3)
let dv_dn = vector(3)
let off = vector(3)
let tau = vector(3)
let vc_top = 0
let vtp_mv = 0
let vctl_leak_pa = 0
let vco_leak_pa = 0
let vcmid_ve_mv = 0
let tmp = 0

* window of the ring, idle leakage into vctl and the preset level
op
let {$scratch}.vtp_mv = (v(vdd) - v(probe_g))*1000
let {$scratch}.vc_top = v(vdd) - (v(vdd) - v(probe_g)) - 0.2
let {$scratch}.vctl_leak_pa = -i(vmi)*1e12
let {$scratch}.vco_leak_pa = -i(vmv)*1e12
let {$scratch}.tmp = v(vdd)
setplot $scratch
print vtp_mv vctl_leak_pa vco_leak_pa
alter rhold = 1e12
alter vpre dc = tmp
op
let {$scratch}.vcmid_ve_mv = ({$scratch}.vc_top - v(vctl))*1000
setplot $scratch
print vcmid_ve_mv
alter rhold = 1k
alter vpre dc = 0

let k = 0
while k < 3
  setplot $scratch
  let vnow = vc_top - ve[k]
  alter vset dc = vnow

* small-signal time constant of vprop with every load gate on it
  ac dec 40 1e6 1e11
  let zmag = abs(v(vprop))
  let zth = zmag[0]/sqrt(2)
  meas ac f3db when zmag=$&zth fall=1
  let {$scratch}.tmp = 1/(2*pi*f3db)
  setplot $scratch
  let tau[k] = tmp

  tran 5p 62n
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=1 td=9n
  meas tran tb when vd=0 rise=3 td=9n
  let nrise = 1 + floor(7.5e-9/((tb - ta)/2))
  let nplain = 1 + floor(6.5e-9/((tb - ta)/2))
  meas tran iq avg i(vmq) from=12n to=18n
  meas tran tc when vd=0 rise=$&nplain td=9n
  meas tran vplain avg v(vprop) from=ta to=tc
  meas tran tu1 when vd=0 rise=1 td=32n
  meas tran tu2 when vd=0 rise=$&nrise td=32n
  meas tran vup avg v(vprop) from=tu1 to=tu2
  meas tran td1 when vd=0 rise=1 td=53n
  meas tran td2 when vd=0 rise=$&nrise td=53n
  meas tran vdn avg v(vprop) from=td1 to=td2
  meas tran qup integ i(vmi) from=23.5n to=28n
  meas tran qdn integ i(vmi) from=44.5n to=49n
  let {$scratch}.per[{$scratch}.k] = (tb - ta)/2
  let {$scratch}.is_a[{$scratch}.k] = -iq/4
  let {$scratch}.dv_up[{$scratch}.k] = vplain - vup
  let {$scratch}.dv_dn[{$scratch}.k] = vdn - vplain
  let {$scratch}.off[{$scratch}.k] = vplain - {$scratch}.vnow
  let {$scratch}.q_up[{$scratch}.k] = -qup*(tb - ta)/2.5e-9
  let {$scratch}.q_dn[{$scratch}.k] = -qdn*(tb - ta)/2.5e-9
  setplot $scratch
  let k = k + 1
end

setplot $scratch
let i_s_ua_020 = is_a[0]*1e6
let i_s_ua_040 = is_a[1]*1e6
let i_s_ua_060 = is_a[2]*1e6
let f_ring_mhz_020 = 1e-6/per[0]
let f_ring_mhz_040 = 1e-6/per[1]
let f_ring_mhz_060 = 1e-6/per[2]
print i_s_ua_020 i_s_ua_040 i_s_ua_060 f_ring_mhz_020 f_ring_mhz_040 f_ring_mhz_060

* error of the square law with the source at vdd, against i_s/v_e^2 at 0.4 V
let is_err_pct_020 = 100*((is_a[0]/0.04)/(is_a[1]/0.16) - 1)
let is_err_pct_060 = 100*((is_a[2]/0.36)/(is_a[1]/0.16) - 1)
print is_err_pct_020 is_err_pct_060

* charge into vctl over two ring periods at b = 1, negative when up discharges it
let q_win_fc = abs(q_up[0])*1e15
let q_win_fc_040 = abs(q_up[1])*1e15
let q_win_fc_060 = abs(q_up[2])*1e15
let q_sign_ok = (q_up[1] lt 0)*(q_dn[1] gt 0)
let q_dn_up_ratio = abs(q_dn[1]/q_up[1])
print q_win_fc q_win_fc_040 q_win_fc_060 q_sign_ok q_dn_up_ratio

* proportional step at b = 1 and the default alpha
let dvprop_up_mv_020 = dv_up[0]*1000
let dvprop_up_mv_040 = dv_up[1]*1000
let dvprop_up_mv_060 = dv_up[2]*1000
let dvprop_dn_mv_040 = dv_dn[1]*1000
let dvprop_mv_040 = (dv_up[1] + dv_dn[1])*500
let vprop_offset_mv_040 = off[1]*1000
let tau_vprop_ns_020 = tau[0]*1e9
let tau_vprop_ns_040 = tau[1]*1e9
let tau_vprop_ns_060 = tau[2]*1e9
print dvprop_up_mv_020 dvprop_up_mv_040 dvprop_up_mv_060 dvprop_dn_mv_040 dvprop_mv_040 vprop_offset_mv_040
print tau_vprop_ns_020 tau_vprop_ns_040 tau_vprop_ns_060
.endc
.end
