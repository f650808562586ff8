* Ring, buffer and divider of the loop bench's settling run, fitted at the run's own corner.
*
* The ring runs at f(V_e) through the five points that the loop bench measured on the transistor ring in the
* operating band (straight beyond the end points, as the loop model takes its table), with
* V_e = vc_top - (1 - phi)*vctl - phi*vprop, the shares in which the ring's loads see vctl and vprop
* (doc/design.rst). Its loads on vctl and vprop are the gate capacitance measured on the same ring.
* The divider counts n ring cycles from rise to rise of fb; fb is high for fb_high of them, and win is high for
* win_len ring cycles from win_from cycles after fb rises, all measured on the transistor divider in the loop
* bench's own run at the same corner.
*
* The phase is kept as theta, in ring cycles against fref*time, so that it stays small and the simulator's
* relative tolerances keep it to a small fraction of a cycle over microseconds. Its source is off at the operating
* point, where rtheta alone would set theta to 1e15 times the current.

.subckt fit_ring vctl vprop fb fbb win vdd vss
+ fref=800e6 n=16 vc_top=1.1 phi=0.25
+ ve1=0.2 ve2=0.3 ve3=0.4 ve4=0.5 ve5=0.6 f1=600e6 f2=700e6 f3=800e6 f4=900e6 f5=1000e6
+ fb_high=8 win_from=4 win_len=2 cvctl=100f cvprop=100f

.func chord(x, xa, ya, xb, yb) {ya + (yb - ya)/(xb - xa)*(x - xa)}
* a logic level from an angle's margin, sharp enough that the edges take about 0.1 ns at 800 MHz
.func level(x, sharp) {0.5*(1 + tanh(sharp*x))}

* gate loads of the ring on its controls
cvctl vctl vss {cvctl}
cvprop vprop vss {cvprop}

* frequency through the tuning points
bve ve vss v = {vc_top} - (1 - {phi})*v(vctl, vss) - {phi}*v(vprop, vss)
bfreq vss theta i = 1e-9*u(time - 1f)*((v(ve, vss) < {ve2} ? chord(v(ve, vss), {ve1}, {f1}, {ve2}, {f2}) :
+ v(ve, vss) < {ve3} ? chord(v(ve, vss), {ve2}, {f2}, {ve3}, {f3}) :
+ v(ve, vss) < {ve4} ? chord(v(ve, vss), {ve3}, {f3}, {ve4}, {f4}) :
+ chord(v(ve, vss), {ve4}, {f4}, {ve5}, {f5})) - {fref})
ctheta theta vss 1n
rtheta theta vss 1e15

* angles of the divider: fb rises where the ring has run a whole multiple of n cycles, win is centred on its window
bfbraw fbraw vss v = v(vdd, vss)*level(cos(2*pi*((v(theta, vss) + {fref}*time) - {fb_high}/2)/{n}) - cos(pi*{fb_high}/{n}), 100)
bwinraw winraw vss v = v(vdd, vss)*level(cos(2*pi*((v(theta, vss) + {fref}*time) - {win_from} - {win_len}/2)/{n}) - cos(pi*{win_len}/{n}), 250)

* output stages
* fb, fbb and win leave through copies of swallow's own drivers, because the detector's decision point moves with
* the edges that it sees
xfbi fbraw vss vss vdd vdd fbn sky130_fd_sc_hd__inv_1
xfbx fbn vss vss vdd vdd fbx sky130_fd_sc_hd__inv_1
xmia fbxb fbx vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmib fbxb fbx vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn fbxd vdd fbx vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtp fbxd vss fbx vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfa fb fbxb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfb fb fbxb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmga fbb fbxd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgb fbb fbxd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmka fbb fb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkb fbb fb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmla fb fbb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlb fb fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwfbx fbx vss 3f
cwfbxb fbxb vss 1f
cwfbxd fbxd vss 1f
xwini winraw vss vss vdd vdd winb sky130_fd_sc_hd__inv_1
xmwon win winb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwop win winb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
