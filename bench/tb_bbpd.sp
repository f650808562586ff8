tb_bbpd sign, resolution, offset, kickback and power of the bang-bang detector

.include ../spice/bbpd.spice
.param vdd=1.8
.param edge=75p
* 1 runs every case, 0 leaves out the 1 ps skews, the kickback and the power, which the blocks bench does not read
.param full=1
.csparam full={full}
* bisection steps of the offset from its 20 ps span
.param steps=10
.csparam steps={steps}

vdd vdd 0 {vdd}
vpd vdd_pd 0 {vdd}

* reference and divider sources
* fb and fbb fall half a nanosecond after ref so that no breakpoints coincide, which stalled the time step
vrefs refs 0 pwl(0 0 2n 0 {2n+edge} {vdd} 12n {vdd} {12n+edge} 0 22n 0 {22n+edge} {vdd} 32n {vdd} {32n+edge} 0)
vfbs fbs 0 pwl(0 0 1.9n 0 {1.9n+edge} {vdd} 12.5n {vdd} {12.5n+edge} 0 22n 0 {22n+edge} {vdd} 32.5n {vdd} {32.5n+edge} 0)
vfbbs fbbs 0 pwl(0 {vdd} 1.9n {vdd} {1.9n+edge} 0 12.5n 0 {12.5n+edge} {vdd} 22n {vdd} {22n+edge} 0 32.5n 0 {32.5n+edge} {vdd})
rrefs refs ref 200
rfbs fbs fb 200
rfbbs fbbs fbb 200

cwref ref 0 20f $ estimated wire
cwfb fb 0 20f $ estimated wire
cwfbb fbb 0 20f $ estimated wire

xdut ref fb fbb up dn vdd_pd 0 bbpd

* pump switch gates
cwup up 0 10f $ estimated wire
cwdn dn 0 10f $ estimated wire
xlup up 0 0 vdd vdd upl sky130_fd_sc_hd__inv_1
xldn dn 0 0 vdd vdd dnl sky130_fd_sc_hd__inv_1

.options method=trap klu
.tran 2p 25.2013n 0 2p

.control
set noaskquit

* working vectors live in the constant plot, so they survive each new analysis
setplot const
let edge = 75p
let vsup = 0
let vhalf = 0
let skew_zero = 0
let worst_error = 0
let index = 0
let target = 0
let prior = 0
let first = 0
let first_end = 0
let second = 0
let second_end = 0
let decision = 0
let error = 0
let resolve = 0
let pass = 0
let low = 0
let high = 0
let step = 0
let middle = 0
let offset = 0
let hysteresis = 0
let kick_fb = 0
let kick_fbb = 0
let power = 0
let kick_skews = vector(2)
let kick_skews[0] = -700
let kick_skews[1] = 1000
let offsets = vector(2)
let priors = vector(2)
let priors[0] = -100
let priors[1] = 100
let skews = vector(8)
let skews[0] = 1
let skews[1] = -1
let skews[2] = 3
let skews[3] = -3
let skews[4] = 10
let skews[5] = -10
let skews[6] = 100
let skews[7] = -100

* pin skew at a nominal setting of zero
run
let vsup = v(vdd)[0]
let vhalf = vsup/2
meas tran tref when v(ref)=$&vhalf rise=1 td=21n
meas tran tfb when v(fb)=$&vhalf rise=1 td=21n
let skew_zero = (tfb - tref)*1e12

* sign and resolution at each skew
let worst_error = 0
let index = 0
foreach label p1ps m1ps p3ps m3ps p10ps m10ps p100ps m100ps
  let wanted = (full gt 0) + (index gt 1)
  if wanted gt 0
    let target = skews[index]
    let prior = 100 - 200*(target gt 0)
    let first = 2n + prior*1e-12
    let first_end = first + edge
    let second = 22n + (target - skew_zero)*1e-12
    let second_end = second + edge
    alter @vfbs[pwl] = [ 0 0 $&first 0 $&first_end $&vsup 12.5n $&vsup 12.575n 0 $&second 0 $&second_end $&vsup 32.5n $&vsup 32.575n 0 ]
    alter @vfbbs[pwl] = [ 0 $&vsup $&first $&vsup $&first_end 0 12.5n 0 12.575n $&vsup $&second $&vsup $&second_end 0 32.5n 0 32.575n $&vsup ]
    destroy all
    tran 2p 25.2013n 0 2p
    meas tran tref when v(ref)=$&vhalf rise=1 td=21n
    meas tran tfb when v(fb)=$&vhalf rise=1 td=21n
    meas tran vup find v(up) at=25.1n
    let decision = vup gt vhalf
    let error = abs((tfb - tref)*1e12 - target)
    if error gt worst_error
      let worst_error = error
    end

    * the outputs only move when the decision differs from the last one
    if decision eq (prior gt 0)
      let prior = -prior
      let first = 2n + prior*1e-12
      let first_end = first + edge
      alter @vfbs[pwl] = [ 0 0 $&first 0 $&first_end $&vsup 12.5n $&vsup 12.575n 0 $&second 0 $&second_end $&vsup 32.5n $&vsup 32.575n 0 ]
      alter @vfbbs[pwl] = [ 0 $&vsup $&first $&vsup $&first_end 0 12.5n 0 12.575n $&vsup $&second $&vsup $&second_end 0 32.5n 0 32.575n $&vsup ]
      destroy all
      tran 2p 25.2013n 0 2p
      meas tran vup find v(up) at=25.1n
    end
    meas tran tref when v(ref)=$&vhalf rise=1 td=21n
    if vup gt vhalf
      meas tran tout when v(up)=$&vhalf rise=1 td=21n
    else
      meas tran tout when v(dn)=$&vhalf rise=1 td=21n
    end
    let resolve = (tout - tref)*1e9
    echo "sign_{$label} = $&decision"
    echo "t_resolve_{$label}_ns = $&resolve"
  end
  let index = index + 1
end
echo "skew_error_ps = $&worst_error"

* offset by bisection, to 0.02 ps in 10 steps, once after each last decision
let pass = 0
while pass lt 2
  let low = -10
  let high = 10
  let first = 2n + priors[pass]*1e-12
  let first_end = first + edge
  let step = 0
  while step lt steps
    let middle = (low + high)/2
    let second = 22n + (middle - skew_zero)*1e-12
    let second_end = second + edge
    alter @vfbs[pwl] = [ 0 0 $&first 0 $&first_end $&vsup 12.5n $&vsup 12.575n 0 $&second 0 $&second_end $&vsup 32.5n $&vsup 32.575n 0 ]
    alter @vfbbs[pwl] = [ 0 $&vsup $&first $&vsup $&first_end 0 12.5n 0 12.575n $&vsup $&second $&vsup $&second_end 0 32.5n 0 32.575n $&vsup ]
    destroy all
    tran 2p 25.2013n 0 2p
    meas tran vup find v(up) at=25.1n
    if vup gt vhalf
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offsets[pass] = (low + high)/2
  let pass = pass + 1
end
let offset = (offsets[0] + offsets[1])/2
let hysteresis = offsets[1] - offsets[0]
echo "offset_ps = $&offset"
echo "hysteresis_ps = $&hysteresis"

* kickback and power, which the blocks bench does not read
if full gt 0

  * kickback onto the divider outputs while they are settled
  let index = 0
  foreach case early late
    let first = 2n - kick_skews[index]*1e-12
    let first_end = first + edge
    let second = 22n + (kick_skews[index] - skew_zero)*1e-12
    let second_end = second + edge
    alter @vfbs[pwl] = [ 0 0 $&first 0 $&first_end $&vsup 12.5n $&vsup 12.575n 0 $&second 0 $&second_end $&vsup 32.5n $&vsup 32.575n 0 ]
    alter @vfbbs[pwl] = [ 0 $&vsup $&first $&vsup $&first_end 0 12.5n 0 12.575n $&vsup $&second $&vsup $&second_end 0 32.5n 0 32.575n $&vsup ]
    destroy all
    tran 2p 25.2013n 0 2p
    meas tran kfb pp v(fb) from=21.6n to=22.8n
    meas tran kfbb pp v(fbb) from=21.6n to=22.8n
    let kick_fb = kfb*1e3
    let kick_fbb = kfbb*1e3
    echo "kick_fb_{$case}_mv = $&kick_fb"
    echo "kick_fbb_{$case}_mv = $&kick_fbb"
    let index = index + 1
  end

  * power over one reference cycle with a change of decision
  let first = 2n - 100p
  let first_end = first + edge
  let second = 22n + (10 - skew_zero)*1e-12
  let second_end = second + edge
  alter @vfbs[pwl] = [ 0 0 $&first 0 $&first_end $&vsup 12.5n $&vsup 12.575n 0 $&second 0 $&second_end $&vsup 32.5n $&vsup 32.575n 0 ]
  alter @vfbbs[pwl] = [ 0 $&vsup $&first $&vsup $&first_end 0 12.5n 0 12.575n $&vsup $&second $&vsup $&second_end 0 32.5n 0 32.575n $&vsup ]
  destroy all
  tran 2p 41.0013n 0 2p
  meas tran ipd avg i(vpd) from=21n to=41n
  let power = -ipd*vsup*1e6
  echo "bbpd_power_uw = $&power"
end
.endc

.end
