.subckt pump_p_stack d g s b units=1
xm1 n1 g s b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
xm2 n2 g n1 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
xm3 n3 g n2 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
xm4 n4 g n3 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
xm5 n5 g n4 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
xm6 n6 g n5 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
xm7 n7 g n6 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
xm8 n8 g n7 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
xm9 n9 g n8 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
xm10 n10 g n9 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
xm11 n11 g n10 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
xm12 d g n11 b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={units}
.ends

.subckt pump_p vctl isq up dn pump_en boost[1] boost[0] alpha[3] alpha[2] alpha[1] alpha[0] band[4] band[3] band[2] band[1] band[0] vprop vdd vss

* band decode
xminv1_n bandb1 band[1] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv1_p bandb1 band[1] vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv2_n bandb2 band[2] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv2_p bandb2 band[2] vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv3_n bandb3 band[3] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv3_p bandb3 band[3] vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv4_n bandb4 band[4] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv4_p bandb4 band[4] vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* square-law replica of the loads' units on vprop
* the same stacks as pump_i's square-law device, so that i_p/i_s = P/s at every corner. band[0] adds no unit on
* vprop to the loads, and none here.
xmr isp vctl vdd vdd pump_p_stack units=8   $ 8 stacks a unit on vprop, isp = 8 i_p
xmr2 dr2 vctl vdd vdd pump_p_stack units=8   $ band[1]
xmr4 dr4 vctl vdd vdd pump_p_stack units=8   $ band[2]
xmr8 dr8 vctl vdd vdd pump_p_stack units=16   $ band[3]
xmr16 dr16 vctl vdd vdd pump_p_stack units=32   $ band[4]
xmwr2 isp band[1] dr2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drain switches, no leakage path onto vctl
xmwr4 isp band[2] dr4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwr8 isp band[3] dr8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmwr16 isp band[4] dr16 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* diode, scaled with the loads' fingers on vprop
xmd vprop vprop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=32   $ 32 of the loads' fingers a unit on vprop, drains shared in pairs
xmd2 dd2 dg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=32   $ segment of band[1]
xmd4 dd4 dg4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=32   $ band[2]
xmd8 dd8 dg8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=64   $ band[3]
xmd16 dd16 dg16 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=128   $ band[4]

* segment drain switches
* an off segment's own channel current would reach vprop, which at ff, 125 c and 1.71 v was half the diode's current
* in band 0, so the segments also reach vprop through regular-threshold drain switches
xmdd2_n vprop band[1] dd2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 10 um for 32 fingers, so the drop stays below 0.3 V up to V_e = 0.6 V
xmdd2_p vprop bandb1 dd2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdh2 dd2 band[1] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds an off segment's drain at vdd, so it has no voltage across it and no floating node
xmdd4_n vprop band[2] dd4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdd4_p vprop bandb2 dd4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdh4 dd4 band[2] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdd8_n vprop band[3] dd8 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdd8_p vprop bandb3 dd8 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdh8 dd8 band[3] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdd16_n vprop band[4] dd16 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdd16_p vprop bandb4 dd16 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdh16 dd16 band[4] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* segment gate switches
* each gate reaches vprop through two switches in series and vdd through two more. the middle of the off
* pair is held at a copy of vprop, so the off devices on vprop see only its offset, with their gates far off.
xmdg2_an dm2 band[1] vprop vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ wide enough that an on segment follows vprop, or vprop's impedance peaks near 500 MHz
xmdg2_ap dm2 bandb1 vprop vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt passes vprop up to 1.1 v at 1.71 v
xmdg2_bn dg2 band[1] dm2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdg2_bp dg2 bandb1 dm2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdg2_hm dm2 bandb1 hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ middle held near vprop while the segment is off
xmdg2_hp dm2 band[1] hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ with a pmos beside it, since an nmos alone stops passing near 1 v at 1.71 v
xmdg2_u1 du2 band[1] vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as wide as the pair, so the pair's leakage at 125 c leaves the off gate within a few mv of vdd
xmdg2_u2 dg2 band[1] du2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdg2_hu du2 band[1] hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up middle held near vprop while the segment is on
xmdg4_an dm4 band[2] vprop vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdg4_ap dm4 bandb2 vprop vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdg4_bn dg4 band[2] dm4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdg4_bp dg4 bandb2 dm4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdg4_hm dm4 bandb2 hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdg4_hp dm4 band[2] hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdg4_u1 du4 band[2] vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdg4_u2 dg4 band[2] du4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdg4_hu du4 band[2] hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdg8_an dm8 band[3] vprop vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdg8_ap dm8 bandb3 vprop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdg8_bn dg8 band[3] dm8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdg8_bp dg8 bandb3 dm8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdg8_hm dm8 bandb3 hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdg8_hp dm8 band[3] hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdg8_u1 du8 band[3] vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdg8_u2 dg8 band[3] du8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdg8_hu du8 band[3] hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdg16_an dm16 band[4] vprop vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdg16_ap dm16 bandb4 vprop vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdg16_bn dg16 band[4] dm16 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdg16_bp dg16 bandb4 dm16 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdg16_hm dm16 bandb4 hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdg16_hp dm16 band[4] hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdg16_u1 du16 band[4] vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdg16_u2 dg16 band[4] du16 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdg16_hu du16 band[4] hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* c' copy of i_p into the diode
* every ratio is made of repeated identical units, because the kit shifts a device's threshold at ss and ff by an
* amount that depends on its total width
xmn0p isp isp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4   $ isp is 8 i_p, one unit is 2 i_p
xmnc nc isp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=264   $ c' = 528, 16.5 stack units a diode finger hold vprop within 60 mV of vctl
xmncc vprop vcas nc vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=32 ad=9.28 as=9.57 pd=82.56 ps=83.14   $ cascode, or the sink's gate-drain capacitance returns to vprop multiplied by the mirror's ratio
xcisp isp vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60   $ 7 pF, since what the sink's drain still moves on isp returns to vprop multiplied by c'/8

* step reference from isq
xmn0 isq isq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8   $ isq is 4 i_s, one unit is i_s/2
xmnb p0 isq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7   $ 3.5 i_s to the step reference
xcisq isq vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cascode bias from a regular-threshold device near the cascode's current density, so that the sink's drain sits
* about the difference of the two thresholds above ground. the bias follows s and the cascode P, which leaves the
* drain at 0.08 to 0.22 v in every band
xmpc vcas p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xmcb vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60   $ 7 pF holds vcas against the cascode's gate-drain capacitance

* gear, 7 b i_s/64 into n1
xmp0 p0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32   $ one unit is 7 i_s/64
xmpg1 n1 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ b = 1
xmpg4 pg4 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3   $ 3 more for b = 4
xmpg16 pg16 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12   $ 12 more for b = 16
xmsg4 n1 en4b pg4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ gear and trim switches on the drains
xmsg16 n1 en16b pg16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=12   $ one unit is 7 b i_s/768, the same unit as the steps, l = 4 against drain-voltage error in weak inversion
xmn1b p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=12   $ 7 b i_s/64 to the pmos step reference
xmp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=12   $ the dn units' own size

* up step, 16 + alpha units sunk from vprop
xmu16 su n1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=16   $ alpha = 7*24/768 = 0.22 at the default trim
xmu1 tu1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmtu1 su alpha[0] tu1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu2 tu2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=2
xmtu2 su alpha[1] tu2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu4 tu4 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=4
xmtu4 su alpha[2] tu4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu8 tu8 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=8
xmtu8 su alpha[3] tu8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dn step, 16 + alpha units sourced into vprop
xmdn16 sd p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=16
xmdn1 td1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmtd1 sd alphab0 td1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn2 td2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=2
xmtd2 sd alphab1 td2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn4 td4 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=4
xmtd4 sd alphab2 td4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn8 td8 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=8
xmtd8 sd alphab3 td8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering
xmsu_on vprop upe su vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ smallest switch, least injection
xmsu_off dummy upeb su vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd_on vprop dneb sd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd_off dummy dne sd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy held at vprop, within 10 mV over the window
xmft ft p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16   $ 1.75 i_s, above the largest step at b = 4
xmf1 fa vprop ft ft sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=4.32 ps=6.32   $ lvt keeps the tail saturated with vprop near 1 V
xmf2 dummy dummy ft ft sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.29 as=0.58 pd=4.32 ps=6.32
xmf3 fa fa vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ mirror load, dummy can sink or source the tail
xmf4 dummy fa vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 0.2 pF holds dummy through a steering edge

* copy of vprop for the held middles, taken from dummy so that vprop carries no more gates
xrh hb vss vss sky130_fd_pr__res_xhigh_po_0p35 l=70   $ about 2.7 ua from the supply, since a share of i_s is too small in band 0 when hot
xmhb hb hb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmht htail hb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4   $ 11 ua tail sinks the 3.5 ua that the off switches leak into hold at ff, 125 c and 1.71 v
xmh1 hfold dummy htail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt input follows dummy up to 1.1 v at 1.71 v
xmh2 hold hold htail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmh3 hfold hfold vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh4 hold hfold vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls
xupe up pump_en vss vss vdd vdd upe sky130_fd_sc_hd__and2_1
xdneb dn pump_en vss vss vdd vdd dneb sky130_fd_sc_hd__nand2_1   $ dneb straight from a gate, so the dn switch acts like the up switch
xupeb upe vss vss vdd vdd upeb sky130_fd_sc_hd__inv_1
xdne dneb vss vss vdd vdd dne sky130_fd_sc_hd__inv_1
xen4 boost[1] boost[0] vss vss vdd vdd en4 sky130_fd_sc_hd__or2_1
xen4b en4 vss vss vdd vdd en4b sky130_fd_sc_hd__inv_1
xen16b boost[1] vss vss vdd vdd en16b sky130_fd_sc_hd__inv_1
xalphab0 alpha[0] vss vss vdd vdd alphab0 sky130_fd_sc_hd__inv_1
xalphab1 alpha[1] vss vss vdd vdd alphab1 sky130_fd_sc_hd__inv_1
xalphab2 alpha[2] vss vss vdd vdd alphab2 sky130_fd_sc_hd__inv_1
xalphab3 alpha[3] vss vss vdd vdd alphab3 sky130_fd_sc_hd__inv_1

* estimated wire
cwvprop vprop vss 20f
cwisq isq vss 10f
cwisp isp vss 10f
cwp0 p0 vss 5f
cwn1 n1 vss 5f
cwp1 p1 vss 5f
cwsu su vss 2f
cwsd sd vss 2f
cwdummy dummy vss 3f
cwhold hold vss 10f
cwupe upe vss 2f
cwupeb upeb vss 2f
cwdne dne vss 2f
cwdneb dneb vss 2f
.ends
