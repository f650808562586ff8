.subckt vco_load out vctl vprop ctl1 prop1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 band0 band1 vdd
xmbase_c out vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.26 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84   $ base of 4 units, a unit being one 0.42/0.35 um finger, three quarters on vctl
xmbase_p out vprop vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ a quarter of every unit on vprop
xms1_c_h ms1_c_1 band0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds the node next to out while the segment is off. left floating, it drifts for hundreds of ns and moves the period
xms1_c_1 out ctl1 ms1_c_1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.26 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84   $ quarter units are four unit fingers in series, to keep the loads' threshold
xms1_c_2 ms1_c_1 ctl1 ms1_c_2 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.26 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xms1_c_3 ms1_c_2 ctl1 ms1_c_3 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.26 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xms1_c_4 ms1_c_3 ctl1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.26 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xms1_p_h ms1_p_1 band0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1_p_1 out prop1 ms1_p_1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1_p_2 ms1_p_1 prop1 ms1_p_2 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1_p_3 ms1_p_2 prop1 ms1_p_3 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1_p_4 ms1_p_3 prop1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2_c_h ms2_c_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2_c_1 out ctl2 ms2_c_1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.52 nf=6 ad=0.3654 as=0.4872 pd=4.26 ps=5.68
xms2_c_2 ms2_c_1 ctl2 ms2_c_2 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.52 nf=6 ad=0.3654 as=0.4872 pd=4.26 ps=5.68
xms2_c_3 ms2_c_2 ctl2 ms2_c_3 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.52 nf=6 ad=0.3654 as=0.4872 pd=4.26 ps=5.68
xms2_c_4 ms2_c_3 ctl2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.52 nf=6 ad=0.3654 as=0.4872 pd=4.26 ps=5.68
xms2_p_h ms2_p_1 band1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2_p_1 out prop2 ms2_p_1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xms2_p_2 ms2_p_1 prop2 ms2_p_2 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xms2_p_3 ms2_p_2 prop2 ms2_p_3 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xms2_p_4 ms2_p_3 prop2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xms4_c out ctl4 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.26 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xms4_p out prop4 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms8_c out ctl8 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.52 nf=6 ad=0.3654 as=0.4872 pd=4.26 ps=5.68
xms8_p out prop8 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xms16_c out ctl16 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=5.04 nf=12 ad=0.7308 as=0.8526 pd=8.52 ps=9.94
xms16_p out prop16 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.68 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
.ends

.subckt vco_stage inp inn outp outn vbn vctl vprop ctl1 prop1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 band0 band1 vdd vss
xloadp outp vctl vprop ctl1 prop1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 band0 band1 vdd vco_load
xloadn outn vctl vprop ctl1 prop1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 band0 band1 vdd vco_load
xminp outn inp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22   $ most of the ring's fixed capacitance, sized for the top band at ss and the bottom band at ff
xminn outp inn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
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

* segment gate switches
* each gate reaches vctl or vprop through two switches in series and vdd through two more. the middle of the off
* pair is held at a copy of vctl, so the off devices on vctl and vprop see about 0.1 v at most, with their gates far off.
xmc1_an cm1 band[0] vctl vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ each as wide as its gate load needs for about 1 ns, since vctl moves slowly
xmc1_ap cm1 bandb0 vctl vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lvt passes vctl up to 1 v at 1.71 v
xmc1_bn ctl1 band[0] cm1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1_bp ctl1 bandb0 cm1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1_hm cm1 bandb0 hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ middle held near vctl while the segment is off
xmc1_hp cm1 band[0] hold vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ with a pmos beside it, since an nmos alone stops passing near 1 v at 1.71 v
xmc1_u1 cu1 band[0] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc1_u2 ctl1 band[0] cu1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc1_hu cu1 band[0] hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up middle held near vctl while the segment is on
xmp1_an pm1 band[0] vprop vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ wider pairs on the quarter-unit segments add more capacitance than they save, since their gates are large
xmp1_ap pm1 bandb0 vprop vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1_bn prop1 band[0] pm1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1_bp prop1 bandb0 pm1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1_hm pm1 bandb0 hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1_hp pm1 band[0] hold vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1_u1 pu1 band[0] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1_u2 prop1 band[0] pu1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1_hu pu1 band[0] hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2_an cm2 band[1] vctl vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2_ap cm2 bandb1 vctl vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2_bn ctl2 band[1] cm2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2_bp ctl2 bandb1 cm2 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2_hm cm2 bandb1 hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2_hp cm2 band[1] hold vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2_u1 cu2 band[1] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2_u2 ctl2 band[1] cu2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2_hu cu2 band[1] hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2_an pm2 band[1] vprop vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2_ap pm2 bandb1 vprop vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2_bn prop2 band[1] pm2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2_bp prop2 bandb1 pm2 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2_hm pm2 bandb1 hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2_hp pm2 band[1] hold vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2_u1 pu2 band[1] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2_u2 prop2 band[1] pu2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2_hu pu2 band[1] hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4_an cm4 band[2] vctl vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4_ap cm4 bandb2 vctl vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4_bn ctl4 band[2] cm4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4_bp ctl4 bandb2 cm4 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4_hm cm4 bandb2 hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4_hp cm4 band[2] hold vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4_u1 cu4 band[2] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4_u2 ctl4 band[2] cu4 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4_hu cu4 band[2] hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4_an pm4 band[2] vprop vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ about 0.2 ns with the segment's gates at v_e = 0.2 v, where the pmos alone passes vprop
xmp4_ap pm4 bandb2 vprop vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp4_bn prop4 band[2] pm4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp4_bp prop4 bandb2 pm4 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp4_hm pm4 bandb2 hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4_hp pm4 band[2] hold vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4_u1 pu4 band[2] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4_u2 prop4 band[2] pu4 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4_hu pu4 band[2] hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc8_an cm8 band[3] vctl vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc8_ap cm8 bandb3 vctl vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc8_bn ctl8 band[3] cm8 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc8_bp ctl8 bandb3 cm8 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc8_hm cm8 bandb3 hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc8_hp cm8 band[3] hold vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc8_u1 cu8 band[3] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc8_u2 ctl8 band[3] cu8 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc8_hu cu8 band[3] hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp8_an pm8 band[3] vprop vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp8_ap pm8 bandb3 vprop vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp8_bn prop8 band[3] pm8 vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp8_bp prop8 bandb3 pm8 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp8_hm pm8 bandb3 hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp8_hp pm8 band[3] hold vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp8_u1 pu8 band[3] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp8_u2 prop8 band[3] pu8 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp8_hu pu8 band[3] hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc16_an cm16 band[4] vctl vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc16_ap cm16 bandb4 vctl vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc16_bn ctl16 band[4] cm16 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc16_bp ctl16 bandb4 cm16 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc16_hm cm16 bandb4 hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc16_hp cm16 band[4] hold vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc16_u1 cu16 band[4] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc16_u2 ctl16 band[4] cu16 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc16_hu cu16 band[4] hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp16_an pm16 band[4] vprop vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmp16_ap pm16 bandb4 vprop vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmp16_bn prop16 band[4] pm16 vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmp16_bp prop16 bandb4 pm16 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmp16_hm pm16 bandb4 hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp16_hp pm16 band[4] hold vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp16_u1 pu16 band[4] vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp16_u2 prop16 band[4] pu16 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp16_hu pu16 band[4] hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* copy of vctl for the held middles, sinking the leakage of the off switches
xmhn hbias nbias vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 10 ua from the swing reference
xmhb hbias hbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmht htail hbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ tail of 10 to 15 ua sinks what the off switches leak, up to ff, 125 c and 1.71 v
xmh1 hfold vctl htail vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt input follows vctl up to 1 v at 1.71 v
xmh2 hold hold htail vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmh3 hfold hfold vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh4 hold hfold vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring
xstage1 outn outp p1 n1 vbn vctl vprop ctl1 prop1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 band[0] band[1] vdd vss vco_stage
xstage2 p1 n1 p2 n2 vbn vctl vprop ctl1 prop1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 band[0] band[1] vdd vss vco_stage
xstage3 p2 n2 p3 n3 vbn vctl vprop ctl1 prop1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 band[0] band[1] vdd vss vco_stage
xstage4 p3 n3 outp outn vbn vctl vprop ctl1 prop1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 band[0] band[1] vdd vss vco_stage

* replica half-stage
xloadr rep vctl vprop ctl1 prop1 ctl2 prop2 ctl4 prop4 ctl8 prop8 ctl16 prop16 band[0] band[1] vdd vco_load
xminr rep vdd reptail vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xmtailr reptail vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* swing reference, 0.4 v below vdd
xr1 vdd vref vss sky130_fd_pr__res_xhigh_po_0p69 l=7.9   $ 20 ua, ratio of r1 to r1 + r2 tracks vdd - vgs
xr2 vref nbias vss sky130_fd_pr__res_xhigh_po_0p69 l=10.6
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swing amplifier
xmatail atail nbias vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ fixed part, so the loop starts with vbn at 0
xmatailb atail vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ a share of the tail follows the ring's current, so the crossover holds over the bands
xma1 am vref atail vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2 ao rep atail vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma3 am am vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4 ao am vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrz ao az vss sky130_fd_pr__res_high_po_0p69 l=2.4   $ zero near 100 mhz takes back the phase of the rep and vbn poles in band 0
xccm az vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ dominant pole of the bias loop
xma5 vbn ao vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ second stage, since vbn sits below the amplifier's output range
xma6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74   $ a copy of a tail, so the vbn pole stays far above the crossover in band 0
.ends
