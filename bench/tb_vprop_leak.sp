tb_vprop_leak leakage of pump_p's off band switches onto vprop with the pumps idle, against the diode's own current

.include ../spice/pump_i.spice
.include ../spice/pump_p.spice

.param vdd=1.8
vdd vdd 0 {vdd}

* vprop forced by the bench, so i(vforce) is the net current into vprop
* vctl follows vprop, which keeps the diode's sink near its own operating point
vforce vprop 0 dc 0.8
ectl vctl 0 vprop 0 1

* pumps idle as tb_pump before its first window: pump_en, up, dn and win low
vlo lo 0 0
vhi hi 0 {vdd}
rpe lo pump_en 1k
rup lo up 1k
rdn lo dn 1k
rwin lo win 1k
rpre lo preset 1k
rfll lo fll 1k
rfup lo fup 1k

* band code, boost 00, alpha 1000
vb4 band4_src 0 0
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

* threshold probe as tb_vco defines it (0.1 uA a square at 50 mV), servoed by a bench amplifier so that one operating point gives it
iprobe_t probe_d 0 0.5714u
xprobe probe_d probe_g vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
eprobe probe_g 0 vol='v(vdd) - 0.05 + 1000*(v(probe_d) - v(vdd) + 0.05)'

* channel currents of the diode, its segments and its sink. the @m names need the schematic (signoff sim --schematic)
.options savecurrents klu

.control
set noaskquit
set num_threads=1
set curplot = new
set scratch = $curplot

* top of the window, where V_e = 0
op
let top = v(probe_g) - 0.2
let supply = v(vdd)
set top = "$&top"
set supply = "$&supply"
echo "vc_top $top"
setplot $scratch

* vprop swept from V_e = 0.65 to 0.15 V in each band, 10 mV past the last point so that rounding cannot drop it
* leak is the current into vprop from everything but the channels of the on diode and of its sink, and seg is the
* off segments' own share of it. shift = leak/gm is the rise of vprop that the leakage causes.
let low = $top - 0.65
let high = $top - 0.14
set low = "$&low"
set high = "$&high"
let leak_max_na = 0
let seg_max_na = 0
let leak_pct_max = 0
let shift_max_mv = 0
let worst_band = 0
let band_leak = 0
let band_seg = 0
let band_pct = 0
let band_shift = 0
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b4 = floor($band/16)
  let b3 = floor($band/8) - 2*floor($band/16)
  let b2 = floor($band/4) - 2*floor($band/8)
  let b1 = floor($band/2) - 2*floor($band/4)
  let b0 = $band - 2*floor($band/2)
  set b4 = "$&b4"
  set b3 = "$&b3"
  set b2 = "$&b2"
  set b1 = "$&b1"
  set b0 = "$&b0"
  alter vb4 dc = $b4*$supply
  alter vb3 dc = $b3*$supply
  alter vb2 dc = $b2*$supply
  alter vb1 dc = $b1*$supply
  alter vb0 dc = $b0*$supply
  dc vforce $low $high 0.05
  let net = i(vforce)
  let d0 = @m.xpp.xmd.msky130_fd_pr__pfet_01v8_lvt[id]
  let d2 = @m.xpp.xmd2.msky130_fd_pr__pfet_01v8_lvt[id]
  let d4 = @m.xpp.xmd4.msky130_fd_pr__pfet_01v8_lvt[id]
  let d8 = @m.xpp.xmd8.msky130_fd_pr__pfet_01v8_lvt[id]
  let d16 = @m.xpp.xmd16.msky130_fd_pr__pfet_01v8_lvt[id]
  let sink = @m.xpp.xmncc.msky130_fd_pr__nfet_01v8_lvt[id]
  let diode = d0 + $b1*d2 + $b2*d4 + $b3*d8 + $b4*d16
  let seg = (1 - $b1)*d2 + (1 - $b2)*d4 + (1 - $b3)*d8 + (1 - $b4)*d16
  let leak = net - diode + sink
  let gm = -deriv(diode)
  let shift = leak/gm
  let pct = 100*leak/diode
  let n = length(net)
  let k = 0
  while k < n
    let ve = $top - v(vprop)[k]
    let leak_na = leak[k]*1e9
    let seg_na = seg[k]*1e9
    let diode_ua = diode[k]*1e6
    let gm_us = gm[k]*1e6
    let shift_mv = shift[k]*1e3
    let pct_k = pct[k]
    echo "leak $band $&ve $&leak_na $&seg_na $&diode_ua $&gm_us $&shift_mv $&pct_k"
    let k = k + 1
  end
  let {$scratch}.band_leak = vecmax(abs(leak))*1e9
  let {$scratch}.band_seg = vecmax(abs(seg))*1e9
  let {$scratch}.band_pct = vecmax(abs(pct))
  let {$scratch}.band_shift = vecmax(abs(shift))*1e3
  setplot $scratch
  if band_leak > leak_max_na
    let leak_max_na = band_leak
    let worst_band = $band
  end
  if band_seg > seg_max_na
    let seg_max_na = band_seg
  end
  if band_pct > leak_pct_max
    let leak_pct_max = band_pct
  end
  if band_shift > shift_max_mv
    let shift_max_mv = band_shift
  end
end
print leak_max_na seg_max_na leak_pct_max shift_max_mv worst_band
.endc
.end
