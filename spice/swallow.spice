.subckt swallow clk ref align p[3] p[2] p[1] p[0] s mc fb fbb win vdd vss

* clock buffer
xclkbuf clk vss vss vdd vdd clock sky130_fd_sc_hd__clkbuf_4   $ one clock pin on the prescaler output, drives 16 flops
cwclk clk vss 5f   $ estimated wire
cwclock clock vss 25f   $ estimated wire

* release on a ref edge, then into the clock domain
* the hold is the state of cycle 0 with mc low, so the first period after release is 2p vco periods and
* the divide-by-3 cycle returns from the next terminal count
xalignb align vss vss vdd vdd alignb sky130_fd_sc_hd__inv_1
xarm ref vdd alignb vss vss vdd vdd armed sky130_fd_sc_hd__dfrtp_1
xsync clock armed vss vss vdd vdd run sky130_fd_sc_hd__dfxtp_1
cwalignb alignb vss 1f   $ estimated wire
cwarmed armed vss 3f   $ estimated wire
cwrun run vss 3f   $ estimated wire

* load at terminal count and all through the hold
xload terminal run vss vss vdd vdd load sky130_fd_sc_hd__nand2b_1
xcapture second run vss vss vdd vdd capture sky130_fd_sc_hd__nand2b_1
cwload load vss 3f   $ estimated wire
cwcapture capture vss 3f   $ estimated wire

* p - 1 and s, taken in cycle 1, far from the ref edge at which ctrl changes them
* p[3] needs no gate, because 8 is the only legal code with p[2:0] = 000
xpm0 p[0] vss vss vdd vdd pm0 sky130_fd_sc_hd__inv_1
xpm1 p[1] p[0] vss vss vdd vdd pm1 sky130_fd_sc_hd__xnor2_1
xpz p[1] p[0] vss vss vdd vdd pz sky130_fd_sc_hd__nor2_1
xpm2 p[2] pz vss vss vdd vdd pm2 sky130_fd_sc_hd__xor2_1
xshadow0 clock pm0 capture vss vss vdd vdd last0 sky130_fd_sc_hd__edfxtp_1
xshadow1 clock pm1 capture vss vss vdd vdd last1 sky130_fd_sc_hd__edfxtp_1
xshadow2 clock pm2 capture vss vss vdd vdd last2 sky130_fd_sc_hd__edfxtp_1
xshadows clock s capture vss vss vdd vdd swallow sky130_fd_sc_hd__edfxtp_1
cwpm0 pm0 vss 1f   $ estimated wire
cwpm1 pm1 vss 1f   $ estimated wire
cwpz pz vss 1f   $ estimated wire
cwpm2 pm2 vss 1f   $ estimated wire
cwlast0 last0 vss 3f   $ estimated wire
cwlast1 last1 vss 3f   $ estimated wire
cwlast2 last2 vss 3f   $ estimated wire
cwswallow swallow vss 2f   $ estimated wire

* program counter, p - 1 down to 0
xnext0 count0 vss vss vdd vdd down0 sky130_fd_sc_hd__inv_1
xnext1 count1 count0 vss vss vdd vdd down1 sky130_fd_sc_hd__xnor2_1
xlow count1 count0 vss vss vdd vdd low sky130_fd_sc_hd__or2_1
xnext2 count2 low vss vss vdd vdd down2 sky130_fd_sc_hd__xnor2_1
xmux0 down0 last0 load vss vss vdd vdd next0 sky130_fd_sc_hd__mux2_1
xmux1 down1 last1 load vss vss vdd vdd next1 sky130_fd_sc_hd__mux2_1
xmux2 down2 last2 load vss vss vdd vdd next2 sky130_fd_sc_hd__mux2_1
xcount0 clock next0 vss vss vdd vdd count0 sky130_fd_sc_hd__dfxtp_1
xcount1 clock next1 vss vss vdd vdd count1 sky130_fd_sc_hd__dfxtp_1
xcount2 clock next2 vss vss vdd vdd count2 sky130_fd_sc_hd__dfxtp_1
cwdown0 down0 vss 1f   $ estimated wire
cwdown1 down1 vss 1f   $ estimated wire
cwlow low vss 1f   $ estimated wire
cwdown2 down2 vss 1f   $ estimated wire
cwnext0 next0 vss 1f   $ estimated wire
cwnext1 next1 vss 1f   $ estimated wire
cwnext2 next2 vss 1f   $ estimated wire
cwcount0 count0 vss 4f   $ estimated wire
cwcount1 count1 vss 4f   $ estimated wire
cwcount2 count2 vss 4f   $ estimated wire

* terminal count, registered one cycle ahead
xone count2 count1 count0 vss vss vdd vdd one sky130_fd_sc_hd__nor3b_1
xterminal clock one vss vss vdd vdd terminal sky130_fd_sc_hd__dfxtp_1
cwone one vss 2f   $ estimated wire
cwterminal terminal vss 2f   $ estimated wire

* modulus control
* mc is high through the terminal cycle, so presc23 takes it at the edge that starts cycle 0 and
* stretches that cycle to three ck periods. It settles within one q period of the edge before.
xmcnext one swallow vss vss vdd vdd mcnext sky130_fd_sc_hd__and2_1
xmc clock mcnext vss vss vdd vdd mc sky130_fd_sc_hd__dfxtp_1
cwmcnext mcnext vss 1f   $ estimated wire
cwmc mc vss 10f   $ estimated wire to presc23

* cycle flags and window
xfirst clock load vss vss vdd vdd first sky130_fd_sc_hd__dfxtp_1
xfirstonly load first vss vss vdd vdd firstonly sky130_fd_sc_hd__and2b_1
xsecond clock firstonly vss vss vdd vdd second sky130_fd_sc_hd__dfxtp_1
xwin clock second vss vss vdd vdd win sky130_fd_sc_hd__dfxtp_2   $ pump_i switch gates and their wire
cwfirst first vss 1f   $ estimated wire
cwfirstonly firstonly vss 1f   $ estimated wire
cwsecond second vss 2f   $ estimated wire
cwwin win vss 10f   $ estimated wire to pump_i

* half count, fb falls after the cycle with count = floor((p - 1)/2) + 1
xg1 last2 last1 vss vss vdd vdd g1 sky130_fd_sc_hd__xor2_1
xg2 last2 last1 vss vss vdd vdd g2 sky130_fd_sc_hd__and2_1
xodd last0 vss vss vdd vdd odd sky130_fd_sc_hd__inv_1
xe0 count0 last1 vss vss vdd vdd e0 sky130_fd_sc_hd__xor2_1
xe1 count1 g1 vss vss vdd vdd e1 sky130_fd_sc_hd__xnor2_1
xe2 count2 g2 vss vss vdd vdd e2 sky130_fd_sc_hd__xnor2_1
xhalf e0 e1 e2 vss vss vdd vdd nothalf sky130_fd_sc_hd__nand3_1
cwg1 g1 vss 1f   $ estimated wire
cwg2 g2 vss 1f   $ estimated wire
cwodd odd vss 1f   $ estimated wire
cwe0 e0 vss 1f   $ estimated wire
cwe1 e1 vss 1f   $ estimated wire
cwe2 e2 vss 1f   $ estimated wire
cwnothalf nothalf vss 1f   $ estimated wire

* feedback, half a cycle longer for odd p so that n = 10 is not at 40 %
xfbnext early nothalf load vss vss vdd vdd fbnext sky130_fd_sc_hd__a21o_1
xearly clock fbnext vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1
xlate clock early vdd vss vss vdd vdd late sky130_fd_sc_hd__dfrtn_1
xfbx late odd early vss vss vdd vdd fbx sky130_fd_sc_hd__a21o_2
cwfbnext fbnext vss 1f   $ estimated wire
cwearly early vss 3f   $ estimated wire
cwlate late vss 1f   $ estimated wire
cwfbx fbx vss 3f   $ estimated wire

* fb and fbb, one inverter and one pass gate ahead of matched drivers
xmia fbxb fbx vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ delay near the pass gate's
xmib fbxb fbx vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ delay near the pass gate's
xmtn fbxd vdd fbx vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ always on, stands in for one inverter
xmtp fbxd vss fbx vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ always on, stands in for one inverter
xmfa fb fbxb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ bbpd input and wire
xmfb fb fbxb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ bbpd input and wire
xmga fbb fbxd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as the fb driver
xmgb fbb fbxd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as the fb driver
xmka fbb fb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak cross-coupled pair pulls the crossing together
xmkb fbb fb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak cross-coupled pair pulls the crossing together
xmla fb fbb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak cross-coupled pair pulls the crossing together
xmlb fb fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak cross-coupled pair pulls the crossing together
cwfbxb fbxb vss 1f   $ estimated wire
cwfbxd fbxd vss 1f   $ estimated wire
cwfb fb vss 5f   $ estimated wire to bbpd
cwfbb fbb vss 5f   $ estimated wire to bbpd
.ends
