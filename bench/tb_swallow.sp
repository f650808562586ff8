tb_swallow count, window and modulus timing of the program and swallow counters

.include ../spice/swallow.spice
.param vdd=1.8 fclk=400e6 tchange=91n edge=80p

vdd vdd 0 {vdd}
vdut vdd vdd_dut 0
vss vss 0 0

* prescaler output, a pulse through an inverter sized like presc23's output driver
vclks clks 0 pulse({vdd} 0 1n {edge} {edge} {0.5/fclk-edge} {1/fclk})
rclks clks clkd 100
xmcn clk clkd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp clk clkd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwclk clk vss 5f $ estimated wire

* reference, 50 mhz with its first rising edge at 5 ns
vrefs refs 0 pulse({vdd} 0 5n {edge} {edge} 10n 20n)
rrefs refs refd 200
xdref refd vss vss vdd vdd ref sky130_fd_sc_hd__inv_1
cwref ref vss 10f $ estimated wire

* ctrl outputs: align falls after the 5 ns edge, so the 25 ns edge releases
valigns aligns 0 pwl(0 0 12n 0 {12n+edge} {vdd})
raligns aligns alignd 200
xdalign alignd vss vss vdd vdd align sky130_fd_sc_hd__inv_1

* n = 16 (p = 8, s = 0), then n = 15 (p = 7, s = 1) from tchange
vp3 p3s 0 pwl(0 {vdd} {tchange} {vdd} {tchange+edge} 0)
vp2 p2s 0 pwl(0 0 {tchange} 0 {tchange+edge} {vdd})
vp1 p1s 0 pwl(0 0 {tchange} 0 {tchange+edge} {vdd})
vp0 p0s 0 pwl(0 0 {tchange} 0 {tchange+edge} {vdd})
vs ss 0 pwl(0 0 {tchange} 0 {tchange+edge} {vdd})
rp3 p3s p[3] 1k
rp2 p2s p[2] 1k
rp1 p1s p[1] 1k
rp0 p0s p[0] 1k
rs ss s 1k

xdut clk ref align p[3] p[2] p[1] p[0] s mc fb fbb win vdd_dut vss swallow

* loads: the gates that presc23, the bbpd and pump_i present
xmmn mcb mc vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmp mcb mc vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn fbi fb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfp fbi fb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmbn fbbi fbb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbp fbbi fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmwn winb win vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwp winb win vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=trap
.tran 20p 210n

.control
set noaskquit
set pct = _pct ps = _ps mv = _mv mw = _mw ns = _ns
foreach mhz 400 480
  let f = $mhz*1e6
  alterparam fclk = $&f
  reset
  save v(clk) v(ref) v(fb) v(fbb) v(mc) v(win) v(vdd) i(vdut)
  tran 20p 210n
  let half = v(vdd)[0]/2
  let tclk = 1/f
  let tchange = 91e-9

  * release
  meas tran trel when v(ref)=$&half rise=2
  meas tran tfirst when v(fb)=$&half rise=1 td=$&trel
  let delay = (tfirst-trel)*1e9
  echo release_delay_$mhz$ns = $&delay

  * every fb period after release, in clk cycles
  let edges = vector(9)
  let k = 0
  while k < 9
    let kk = k+1
    meas tran tk when v(fb)=$&half rise=$&kk td=$&trel
    let edges[k] = tk
    let k = k+1
  end
  let bad = 0
  let seven = 0
  let k = 1
  while k < 9
    let cycles = (edges[k]-edges[k-1])/tclk
    if abs(cycles-8) < 0.1
      if seven > 0
        let bad = bad+1
      end
    else
      if abs(cycles-7) < 0.1
        let seven = 1
      else
        let bad = bad+1
      end
    end
    let k = k+1
  end
  echo bad_periods_$mhz = $&bad

  * n = 16, second period after release
  let ta = edges[1]
  let tb = edges[2]
  meas tran tfall16 when v(fb)=$&half fall=1 td=$&ta
  let tearly = ta-0.5e-9
  let tlate = tfall16-0.5e-9
  meas tran twr16 when v(win)=$&half rise=1 td=$&ta
  meas tran twf16 when v(win)=$&half fall=1 td=$&twr16
  meas tran mcmax16 max v(mc) from=$&trel to=$&tchange
  meas tran tbf16 when v(fbb)=$&half fall=1 td=$&tearly
  meas tran tbr16 when v(fbb)=$&half rise=1 td=$&tlate
  let clk16 = (tb-ta)/tclk
  let duty16 = 100*(tfall16-ta)/(tb-ta)
  let win16 = (twf16-twr16)/tclk
  let start16 = (twr16-ta)/tclk
  let mc16 = mcmax16*1e3
  let skewr = (ta-tbf16)*1e12
  let skewf = (tfall16-tbr16)*1e12
  echo clk_per_fb_n16_$mhz = $&clk16
  echo fb_duty_n16_$mhz$pct = $&duty16
  echo win_clk_n16_$mhz = $&win16
  echo win_start_clk_n16_$mhz = $&start16
  echo mc_max_n16_$mhz$mv = $&mc16
  echo fb_skew_rise_$mhz$ps = $&skewr
  echo fb_skew_fall_$mhz$ps = $&skewf

  * n = 15, third period after the change
  meas tran tc15 when v(fb)=$&half rise=3 td=$&tchange
  meas tran td15 when v(fb)=$&half rise=4 td=$&tchange
  meas tran tfall15 when v(fb)=$&half fall=1 td=$&tc15
  meas tran twr15 when v(win)=$&half rise=1 td=$&tc15
  meas tran twf15 when v(win)=$&half fall=1 td=$&twr15
  meas tran tmr15 when v(mc)=$&half rise=1 td=$&tc15
  meas tran tmf15 when v(mc)=$&half fall=1 td=$&tmr15
  let tbefore = tmr15-0.95*tclk
  meas tran tclkmr when v(clk)=$&half rise=1 td=$&tbefore
  let tbefore = tmf15-0.95*tclk
  meas tran tclkmf when v(clk)=$&half rise=1 td=$&tbefore
  let clk15 = (td15-tc15)/tclk
  let duty15 = 100*(tfall15-tc15)/(td15-tc15)
  let win15 = (twf15-twr15)/tclk
  let start15 = (twr15-tc15)/tclk
  let mc15 = (tmf15-tmr15)/tclk
  let mclead = (td15-tmr15)/tclk
  let mcrise = (tmr15-tclkmr)*1e12
  let mcfall = (tmf15-tclkmf)*1e12
  echo clk_per_fb_n15_$mhz = $&clk15
  echo fb_duty_n15_$mhz$pct = $&duty15
  echo win_clk_n15_$mhz = $&win15
  echo win_start_clk_n15_$mhz = $&start15
  echo mc_clk_n15_$mhz = $&mc15
  echo mc_lead_clk_n15_$mhz = $&mclead
  echo mc_rise_delay_$mhz$ps = $&mcrise
  echo mc_fall_delay_$mhz$ps = $&mcfall

  * supply of the counters alone
  meas tran idut avg i(vdut) from=$&trel to=210e-9
  let power = idut*v(vdd)[0]*1e3
  echo swallow_power_$mhz$mw = $&power
end
.endc

.end
