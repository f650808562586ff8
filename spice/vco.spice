.subckt vco_load out vctl vprop ctl1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 vdd
xmbase_c out vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=5.04 nf=12 ad=0.7308 as=0.8526 pd=8.52 ps=9.94   $ unit is one 0.42 um finger, base of 16 units
xmbase_p out vprop vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=1.68 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26   $ a quarter of every segment on vprop
xms1_c out ctl1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ the 1-unit segment is too narrow to split
xms2_c out ctl2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ half of this segment on vprop, so bands 1 to 3 have a share of 0.24 to 0.28
xms2_p out prop2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4_c out ctl4 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=1.26 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xms4_p out prop4 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms8_c out ctl8 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=2.52 nf=6 ad=0.3654 as=0.4872 pd=4.26 ps=5.68
xms8_p out prop8 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xms16_c out ctl16 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=5.04 nf=12 ad=0.7308 as=0.8526 pd=8.52 ps=9.94
xms16_p out prop16 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.7 w=1.68 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
.ends

.subckt vco_stage inp inn outp outn vbn vctl vprop ctl1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 vdd vss
xloadp outp vctl vprop ctl1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 vdd vco_load
xloadn outn vctl vprop ctl1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 vdd vco_load
xminp outn inp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06   $ weak inversion in the low bands for a full swing
xminn outp inn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmtail tail vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74   $ top band current within 0.3 v of headroom at 1.71 v
.ends

.subckt vco vctl vprop band[4] band[3] band[2] band[1] band[0] outp outn vdd vss

* band decode
xminv0_n bandb0 band[0] vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv0_p bandb0 band[0] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv1_n bandb1 band[1] vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv1_p bandb1 band[1] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv2_n bandb2 band[2] vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv2_p bandb2 band[2] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv3_n bandb3 band[3] vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv3_p bandb3 band[3] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xminv4_n bandb4 band[4] vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv4_p bandb4 band[4] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* segment gates follow vctl or vprop, or are pulled to vdd
xmc1_n ctl1 band[0] vctl vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ on-resistance times segment gate capacitance under 0.1 ns at ss
xmc1_p ctl1 bandb0 vctl vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt passes vctl up to 1 v at 1.71 v
xmc1_u ctl1 band[0] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2_n ctl2 band[1] vctl vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2_p ctl2 bandb1 vctl vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2_u ctl2 band[1] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2_n prop2 band[1] vprop vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2_p prop2 bandb1 vprop vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2_u prop2 band[1] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4_n ctl4 band[2] vctl vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4_p ctl4 bandb2 vctl vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4_u ctl4 band[2] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4_n prop4 band[2] vprop vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_p prop4 bandb2 vprop vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_u prop4 band[2] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc8_n ctl8 band[3] vctl vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc8_p ctl8 bandb3 vctl vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc8_u ctl8 band[3] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp8_n prop8 band[3] vprop vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp8_p prop8 bandb3 vprop vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp8_u prop8 band[3] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc16_n ctl16 band[4] vctl vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc16_p ctl16 bandb4 vctl vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc16_u ctl16 band[4] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp16_n prop16 band[4] vprop vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp16_p prop16 bandb4 vprop vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp16_u prop16 band[4] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring
xstage1 outn outp p1 n1 vbn vctl vprop ctl1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 vdd vss vco_stage
xstage2 p1 n1 p2 n2 vbn vctl vprop ctl1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 vdd vss vco_stage
xstage3 p2 n2 p3 n3 vbn vctl vprop ctl1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 vdd vss vco_stage
xstage4 p3 n3 outp outn vbn vctl vprop ctl1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 vdd vss vco_stage
xmcap_p1 vss p1 vss vss sky130_fd_pr__nfet_01v8 l=2 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ band-independent load, sets 800 mhz at v_e = 0.4 v in band 16
xmcap_n1 vss n1 vss vss sky130_fd_pr__nfet_01v8 l=2 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcap_p2 vss p2 vss vss sky130_fd_pr__nfet_01v8 l=2 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcap_n2 vss n2 vss vss sky130_fd_pr__nfet_01v8 l=2 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcap_p3 vss p3 vss vss sky130_fd_pr__nfet_01v8 l=2 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcap_n3 vss n3 vss vss sky130_fd_pr__nfet_01v8 l=2 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcap_outp vss outp vss vss sky130_fd_pr__nfet_01v8 l=2 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcap_outn vss outn vss vss sky130_fd_pr__nfet_01v8 l=2 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replica half-stage
xloadr rep vctl vprop ctl1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 vdd vco_load
xminr rep vdd reptail vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xmtailr reptail vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* swing reference, 0.4 v below vdd
xr1 vdd vref vss sky130_fd_pr__res_xhigh_po_0p69 l=7.9   $ 20 ua, ratio of r1 to r1 + r2 tracks vdd - vgs
xr2 vref nbias vss sky130_fd_pr__res_xhigh_po_0p69 l=10.6
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swing amplifier
xmatail atail nbias vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ 5 ua keeps the loop's crossover below the rep and vbn poles
xma1 am vref atail vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2 ao rep atail vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma3 am am vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4 ao am vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcc vss ao vss vss sky130_fd_pr__nfet_01v8 l=10 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ dominant pole of the bias loop
xma5 vbn ao vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ second stage, since vbn sits below the amplifier's output range
xma6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ a tenth of a tail

* estimated wire
cwp1 p1 vss 8f
cwn1 n1 vss 8f
cwp2 p2 vss 8f
cwn2 n2 vss 8f
cwp3 p3 vss 8f
cwn3 n3 vss 8f
cwoutp outp vss 8f
cwoutn outn vss 8f
cwvctl vctl vss 20f
cwvprop vprop vss 20f
cwvbn vbn vss 10f
cwrep rep vss 5f
.ends
