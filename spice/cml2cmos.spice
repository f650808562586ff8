.subckt cml2cmos inp inn ck vdd vss

* tail bias
xrbias vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=20   $ about 40 ua into the diode, from the supply
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ l above minimum for mirror accuracy
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ six times the diode
ctail tail vss 5f   $ estimated wire

* input pair
xmpair1 outn inp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ switches fully on 0.4 v differential
xmpair2 outp inn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrload1 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=2.2   $ about 3 kohm, 0.85 v swing at 280 ua and a pole near 5 ghz
xrload2 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=2.2
cwoutp outp vss 5f   $ estimated wire
cwoutn outn vss 5f   $ estimated wire

* ac coupling into self-biased inverters
xccp outp gatep sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ about 105 ff, high-pass near 60 mhz with the feedback resistor
xccn outn gaten sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmsp1 midp gatep vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ trip point near mid-supply, about 25 ua each at rest
xmsn1 midp gatep vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp2 midn gaten vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn2 midn gaten vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfbp midp gatep vss sky130_fd_pr__res_xhigh_po_0p35 l=35   $ about 260 kohm, divided by the inverter's gain
xrfbn midn gaten vss sky130_fd_pr__res_xhigh_po_0p35 l=35
cwgp gatep vss 2f   $ estimated wire
cwgn gaten vss 2f   $ estimated wire
cwmp midp vss 3f   $ estimated wire
cwmn midn vss 3f   $ estimated wire

* second inverters with cross-coupled keepers
xmbp1 bufp midp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fan-out of three into the driver
xmbn1 bufp midp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp2 bufn midn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn2 bufn midn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp1 bufn bufp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ keepers at 0.4 of the inverters pull the two edges together
xmkn1 bufn bufp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkp2 bufp bufn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmkn2 bufp bufn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwbp bufp vss 3f   $ estimated wire
cwbn bufn vss 3f   $ estimated wire

* output driver and its dummy
xmop ck bufn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ about 33 ff of presc23, dcc and wire
xmon ck bufn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdp dummy bufp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ balances the load on bufp
xmdn dummy bufp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwck ck vss 10f   $ estimated wire
.ends
