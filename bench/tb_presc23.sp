tb_presc23 division ratios and power of the tspc prescaler

.include ../spice/cml2cmos.spice
.include ../spice/presc23.spice
.param vdd=1.8 freq=800e6 sel=0 force=0

vdd vdd 0 {vdd}
vload vddl 0 {vdd}

* ck from cml2cmos, fed like the ring output
vinp srcp 0 sin({vdd-0.2} 0.2 {freq})
vinn srcn 0 sin({vdd-0.2} -0.2 {freq})
rinp srcp inp 500
rinn srcn inn 500
cinp inp 0 5f
cinn inn 0 5f
xbuffer inp inn ck vddl 0 cml2cmos

* dcc input on ck
xmlp dccin ck vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmln dccin ck 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdcc dccin 0 5f

xdut ck mc q vdd 0 presc23

* mc from static cells clocked by q, as the swallow counter makes it
* mc = (toggle and sel) or force, so sel alternates the ratio and force holds divide by 3
vsel selsrc 0 {sel*vdd}
rsel selsrc sel 1k
vforce forcesrc 0 {force*vdd}
rforce forcesrc force 1k
xtoggle q toggle_n 0 0 vddl vddl toggle sky130_fd_sc_hd__dfxtp_1
xtinv toggle 0 0 vddl vddl toggle_n sky130_fd_sc_hd__inv_1
xspare q toggle 0 0 vddl vddl spare sky130_fd_sc_hd__dfxtp_1
xmcgate toggle sel force 0 0 vddl vddl mc sky130_fd_sc_hd__a21o_1
cwq q 0 4f   $ estimated wire to the swallow counter
cwmc mc 0 4f   $ estimated wire

.options method=trap

.control
foreach mhz 800 1200 1750 250 100
  foreach mode 0 1 2
    let f = $mhz*1e6
    let m = $mode
    let s = 0
    let fo = 0
    let expect = 2
    set name = mc0
    if m = 1
      let fo = 1
      let expect = 3
      set name = mc1
    end
    if m = 2
      let s = 1
      let expect = 2.5
      set name = mix
    end
    alterparam freq = $&f
    alterparam sel = $&s
    alterparam force = $&fo
    reset
    let tstop = 70/f
    let tstep = 1/(f*200)
    tran $&tstep $&tstop

    let half = v(vdd)[0]/2
    let t0 = 12/f
    let cycles = vector(17)
    let j = 1
    while j <= 17
      meas tran tq when v(q)=$&half rise=$&j td=$&t0
      let cycles[j-1] = tq
      let j = j + 1
    end
    let length = (cycles[1,16]-cycles[0,15])*f
    let counted = floor((cycles[16]-cycles[0])*f+0.5)
    let ratio = counted/16
    let bad = 0
    let j = 0
    while j < 16
      let n = floor(length[j]+0.5)
      if abs(length[j]-n) > 0.1
        let bad = bad + 1
      end
      if m = 2
        if n < 2
          let bad = bad + 1
        end
        if n > 3
          let bad = bad + 1
        end
      else
        if n ne expect
          let bad = bad + 1
        end
      end
      let j = j + 1
    end
    let tend = cycles[16]
    meas tran idd avg i(vdd) from=$&t0 to=$&tend
    let power = -1e3*idd*v(vdd)[0]
    echo ratio_{$name}_{$mhz} = $&ratio
    echo bad_cycles_{$name}_{$mhz} = $&bad
    if f = 800e6
      echo presc_power_{$name}_mw = $&power
    end
  end
end
.endc

.end
