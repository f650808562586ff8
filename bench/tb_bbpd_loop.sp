tb_bbpd_loop decisions and resolution times of the bang-bang detector with the loop's own drivers and loads

.include ../spice/txclk.spice
.include ../spice/bbpd.spice
.include ../spice/pump_i.spice
.include ../spice/pump_p.spice
.include ../spice/lpf.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* ref as the loop bench drives it, with ctrl's input cell
vref refsource 0 pulse(0 {vdd} 20n 50p 50p 9.95n 20n)
rref refsource ref 50
xinref ref 0 0 vdd vdd refin sky130_fd_sc_hd__inv_1
cwrefin ref 0 10f

* fb and fbb through copies of swallow's output drivers, from a 100 ps edge
vfbraw fbraw 0 pwl(0 0 19.9n 0 20n {vdd} 29.9n {vdd} 30n 0 39.9n 0 40n {vdd} 49.9n {vdd} 50n 0)
xfbi fbraw 0 0 vdd vdd fbn sky130_fd_sc_hd__inv_1
xfbx fbn 0 0 vdd vdd fbx sky130_fd_sc_hd__inv_1
xmia fbxb fbx 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmib fbxb fbx vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn fbxd vdd fbx 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtp fbxd 0 fbx vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfa fb fbxb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfb fb fbxb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmga fbb fbxd 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgb fbb fbxd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmka fbb fb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkb fbb fb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla fb fbb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlb fb fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwfbx fbx 0 3f
cwfbxb fbxb 0 1f
cwfbxd fbxd 0 1f

* detector, pumps and filter as in txclk, band 16, alpha 8, b = 1, pump_en high and win low
xcore ref fb fbb lo hi lo lo lo lo hi lo lo lo lo lo hi lo lo lo up vctl vprop fbd upd vdd 0 txclk_core
cwfbd fbd 0 10f   $ ctrl's input and wire

.options method=trap klu
.tran 2p 42.5n 0 2p

.control
set noaskquit
set num_threads=1

* working vectors live in the constant plot, so they survive each new analysis
setplot const
let vsup = 0
let vhalf = 0
let base = 0
let prior = 0
let first = 0
let first_end = 0
let second = 0
let second_end = 0
let skew = 0
let decision = 0
let resolve = 0
let before = 0
let after = 0
let pass = 0

* delay from the raw fb edge to the fb pin against ref
run
let vsup = v(vdd)[0]
let vhalf = vsup/2
meas tran tref when v(ref)=$&vhalf rise=2
meas tran tfb when v(fb)=$&vhalf rise=2
let base = (tfb - tref)*1e12
echo "fb_delay_ps = $&base"

* each skew after a decision the other way, fb 100 ps late first and 100 ps early if that decided alike
foreach target -30 -24 -20 -18 -16 -14 -12 -10 -6 0 6
  let prior = 100
  let pass = 0
  while pass lt 2
    let first = 19.9n + (prior - base)*1e-12
    let first_end = first + 100p
    let second = 39.9n + ($target - base)*1e-12
    let second_end = second + 100p
    alter @vfbraw[pwl] = [ 0 0 $&first 0 $&first_end $&vsup 29.9n $&vsup 30n 0 $&second 0 $&second_end $&vsup 49.9n $&vsup 50n 0 ]
    destroy all
    tran 2p 45n 0 2p
    meas tran before find v(up) at=39.5n
    meas tran after find v(up) at=44.9n
    let decision = after gt vhalf
    if decision ne (before gt vhalf)
      let pass = 3
    else
      let prior = -100
      let pass = pass + 1
    end
  end
  meas tran tref when v(ref)=$&vhalf rise=2
  meas tran tfb when v(fb)=$&vhalf rise=2
  let skew = (tfb - tref)*1e12

  * a skew that decided alike after both priors has no transition to time
  if pass eq 3
    if decision gt 0
      meas tran tout when v(up)=$&vhalf rise=1 td=40n
    else
      meas tran tout when v(up)=$&vhalf fall=1 td=40n
    end
    let resolve = (tout - tref)*1e9
    echo "case skew_ps $&skew up $&decision t_resolve_ns $&resolve"
  else
    echo "case skew_ps $&skew up $&decision t_resolve_ns none"
  end
end
.endc
.end
