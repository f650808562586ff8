tb_leak leakage onto vctl with both pumps idle, and the charge of one window

.include ../spice/pump_i.spice
.include ../spice/pump_p.spice
.include ../spice/lpf.spice
.include ../spice/vco.spice

.param vdd=1.8
.param cwire_vprop=0
.param vhold0=0.7
* 1 takes the window charge in a transient of its own; the benches read it from tb_pump's table instead
.param charge=1
.csparam charge={charge}
vdd vdd 0 {vdd}

* vctl held by the bench, so i(vhold) is the net current into vctl
vhold vctl 0 dc {vhold0}
vmi vctl vctl_i 0
vmv vctl vctl_v 0
xlpf vctl 0 lpf
iac 0 vprop dc 0 ac 1   $ vprop's impedance, for its time constant

* idle at the operating points, with one up and one dn window in the transient
vpe pe_src 0 pwl(0 0 1n 0 1.08n {vdd})
vup up_src 0 pwl(0 0 1n 0 1.08n {vdd} 16n {vdd} 16.08n 0)
vdn dn_src 0 pwl(0 0 16n 0 16.08n {vdd})
vwin win_src 0 pulse(0 {vdd} 10n 80p 80p 2.42n 12n)
rpe pe_src pump_en 200
rup up_src up 200
rdn dn_src dn 200
rwin win_src win 200
vlo lo 0 0
vhi hi 0 {vdd}
rpre lo preset 1k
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

xpi vctl_i up dn fll fup win pump_en preset boost1 boost0 band4 band3 band2 band1 band0 isq vdd 0 pump_i
xpp vctl isq up dn pump_en boost1 boost0 alpha3 alpha2 alpha1 alpha0 band4 band3 band2 band1 band0 vprop vdd 0 pump_p
xvco vctl_v vprop band4 band3 band2 band1 band0 outp outn vdd 0 vco
* wire on vprop beyond the ring, none by default since the ring is simulated from its extraction
cwvprop vprop 0 {cwire_vprop}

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
save v(outp) v(outn) v(vprop) v(vdd) v(probe_g) i(vhold) i(vmi) i(vmv)

* top of the window, where V_e = 0
op
let top = v(probe_g) - 0.2
let supply = v(vdd)
set top = "$&top"
set supply = "$&supply"
echo "vc_top $top"
destroy

* charge of one up and one dn window at band 16, scaled from the 2.5 ns window to two ring periods
if charge > 0
  foreach ve 0.2 0.4 0.6
    alter vhold dc = $top - $ve
    tran 10p 30n
    let vdiff = v(outp) - v(outn)
    meas tran ta when vdiff=0 rise=1 td=8n
    meas tran tnext when vdiff=0 rise=2 td=8n
    meas tran tb when vdiff=0 rise=last
    meas tran qup integ i(vmi) from=9.5n to=14n
    meas tran qdn integ i(vmi) from=21.5n to=26n
    let period = (tb - ta)/floor((tb - ta)/(tnext - ta) + 0.5)
    let q_up_fc = qup*2*period/2.5e-9*1e15
    let q_dn_fc = -qdn*2*period/2.5e-9*1e15
    let period_ps = period*1e12
    echo "charge $ve $&q_up_fc $&q_dn_fc $&period_ps"
    destroy
  end
end

* time constant of vprop with every load gate on it, at the lowest, middle and top band
foreach band 0 16 31
  alter vb4 dc = floor($band/16)*$supply
  alter vb3 dc = (floor($band/8) - 2*floor($band/16))*$supply
  alter vb2 dc = (floor($band/4) - 2*floor($band/8))*$supply
  alter vb1 dc = (floor($band/2) - 2*floor($band/4))*$supply
  alter vb0 dc = ($band - 2*floor($band/2))*$supply
  foreach ve 0.2 0.4 0.6
    alter vhold dc = $top - $ve
    ac dec 40 1e6 1e11
    let zmag = abs(v(vprop))
    let zcorner = zmag[0]/sqrt(2)
    meas ac fcorner when zmag=$&zcorner fall=1
    let tau_ns = 1e9/(2*pi*fcorner)
    echo "tau $band $ve $&tau_ns"
    destroy
  end
end

* net current into vctl with the shares of the ring and of pump_i, swept from V_e = 0.6 to 0.2 V in each band
* the sweep stops 10 mV past its last point, so that rounding cannot drop it
let low = $top - 0.6
let high = $top - 0.19
set low = "$&low"
set high = "$&high"
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vb4 dc = floor($band/16)*$supply
  alter vb3 dc = (floor($band/8) - 2*floor($band/16))*$supply
  alter vb2 dc = (floor($band/4) - 2*floor($band/8))*$supply
  alter vb1 dc = (floor($band/2) - 2*floor($band/4))*$supply
  alter vb0 dc = ($band - 2*floor($band/2))*$supply
  dc vhold $low $high 0.2
  let net = i(vhold)*1e9
  let ring = -i(vmv)*1e9
  let pump = -i(vmi)*1e9
  let k = 0
  foreach ve 0.6 0.4 0.2
    let net_na = net[k]
    let ring_na = ring[k]
    let pump_na = pump[k]
    echo "leak $band $ve $&net_na $&ring_na $&pump_na"
    let k = k + 1
  end
  destroy
end
.endc
.end
