.subckt pump_i_stack d g s b units=1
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

.subckt pump_i vctl up dn fll fup win pump_en preset boost[1] boost[0] band[4] band[3] band[2] band[1] band[0] isq vdd vss

* square-law devices, band-scaled like the loads
* each unit is a stack of 12 of the loads' 0.42/0.35 fingers (l = 4.2 um), which keeps the loads' threshold at
* every corner and temperature, so i_s follows their overdrive. against the loads' conductance a single 4.2 um
* device moved i_s by 24 to 43 % between ss and ff, the stack by 3 %.
xms sq vctl vdd vdd pump_i_stack units=4   $ base of 4 units, source at vdd
xmq isq vctl vdd vdd pump_i_stack units=16   $ four times ms, isq = 4 i_s
xms1 ds1 vctl vdd vdd pump_i_stack units=1   $ segment of band[0]
xmq1 dq1 vctl vdd vdd pump_i_stack units=4
xms2 ds2 vctl vdd vdd pump_i_stack units=2
xmq2 dq2 vctl vdd vdd pump_i_stack units=8
xms4 ds4 vctl vdd vdd pump_i_stack units=4
xmq4 dq4 vctl vdd vdd pump_i_stack units=16
xms8 ds8 vctl vdd vdd pump_i_stack units=8
xmq8 dq8 vctl vdd vdd pump_i_stack units=32
xms16 ds16 vctl vdd vdd pump_i_stack units=16
xmq16 dq16 vctl vdd vdd pump_i_stack units=64
xmws1 sq band[0] ds1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ drain switches, no leakage path onto vctl
xmwq1 isq band[0] dq1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 um a unit keeps mq saturated at v_e = 0.6 V
xmws2 sq band[1] ds2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmwq2 isq band[1] dq2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmws4 sq band[2] ds4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwq4 isq band[2] dq4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmws8 sq band[3] ds8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwq8 isq band[3] dq8 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmws16 sq band[4] ds16 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmwq16 isq band[4] dq16 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pump mirrors, one unit is i_s/13
* every ratio is made of repeated identical units, because the kit shifts a device's threshold at ss and ff by an
* amount that depends on its total width, which moved a 37:1 mirror of single devices by 7 % at ss
xmn0 sq sq vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=13   $ m = 1/13 sets r0 on the drawn ring
xmu1 su sq vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ b = 1, l = 4 keeps its drain on vctl from pulling it off the diode
xmu4 tu4 sq vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3   $ 3 more for b = 4
xmu16 tu16 sq vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12   $ 12 more for b = 16
xmgu4 su en4 tu4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ gear switches on the drains, the current sets no drop
xmgu16 su boost[1] tu16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnp p0 sq vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8   $ 8 i_s/13 to the pmos side
xmp0 p0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8   $ 8 units of 2/4, one unit is i_s/13
xmd1 sd p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ b = 1
xmd4 td4 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3   $ 3 more for b = 4
xmd16 td16 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12   $ 12 more for b = 16
xmgd4 sd en4b td4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgd16 sd en16b td16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering
xmsu_on vctl dis su vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ smallest switch, least injection
xmsu_off dummy disb su vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ equal to the vctl switch, su stays put
xmsd_on vctl chgb sd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd_off dummy chg sd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy held at vctl
* every steering edge moves su and sd by the dummy's offset from vctl and puts that charge on vctl, so the
* buffer has the gain to hold it within 30 mV over the window
xmft ft p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=18   $ 1.38 i_s, above the 16 units of b = 16
xmf1 fa vctl ft ft sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ lvt input keeps the tail saturated with vctl near 1 V
xmf2 dummy dummy ft ft sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmf3 fa fa vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ mirror load, dummy can sink or source the tail
xmf4 dummy fa vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 0.2 pF holds dummy through a steering edge

* vc_mid from a load replica forced to a resistor-defined conductance
* the replica carries the string's current and nine ptat units at the string's top drop, the ring's swing, so
* beta*v_e = (i_s + 9*i_p)/v_sw. the ptat share gives the ring the extra slope it needs over temperature.
xmrep rd vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ the ring's load unit
xrtop vdd ra vss sky130_fd_pr__res_high_po_0p35 l=191
xrbot ra rn vss sky130_fd_pr__res_high_po_0p35 l=232   $ ratio of the ring's swing reference
xmrn rn rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrk rd rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ conductance share

* ptat share, delta vgs of one unit and eight over r_s
xmtp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtn2 pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xrts ns vss vss sky130_fd_pr__res_high_po_0p35 l=117   $ sets v_e near 0.35 V at tt
xmtk rd ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9   $ 9 i_p, about 80 % of the replica's current

* start-up of the ptat core
xmts1 ts vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.5 uA
xmts2 ts ng vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmts3 pg ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pulls the core on until ng rises

* replica amplifier, rd held at ra
xmat rt rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1 rm rd rt vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2 ro ra rt vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma3 rm rm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma4 ro rm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcro ro vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ dominant pole of the replica loop
xmaf vdd ro vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ follower, since ro cannot reach vc_mid with the pair's tail near 0.9 V
xmas vcm rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset buffer, its input held high while idle so that no current leaks onto vctl
xmin vci preset vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip vci presetb vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiu vci preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ reference of the buffer tail, 5 uA at tt since this device takes 1.3 V
xrb vbp rbb vss sky130_fd_pr__res_high_po_0p35 l=90
xmbe rbb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ off while idle
xmbu vbp preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ tail off while idle
xmbt bt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30   $ 150 uA at tt, so a preset from an end of the window takes longer than 1 us
xmb1 ba vci bt bt sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48   $ lvt input, vc_mid sits near 0.7 V
xmb2 vctl vctl bt bt sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xmb3 ba ba vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74   $ mirror load sinks the full tail into vctl
xmb4 vctl ba vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xmbd ba presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds the output device off while idle

* controls
xupe up pump_en vss vss vdd vdd upe sky130_fd_sc_hd__and2_1
xdne dn pump_en vss vss vdd vdd dne sky130_fd_sc_hd__and2_1
xfupb fup vss vss vdd vdd fupb sky130_fd_sc_hd__inv_1
xsdis upe fup fll vss vss vdd vdd sdis sky130_fd_sc_hd__mux2_1
xschg dne fupb fll vss vss vdd vdd schg sky130_fd_sc_hd__mux2_1
xdis win sdis vss vss vdd vdd dis sky130_fd_sc_hd__and2_1
xchgb win schg vss vss vdd vdd chgb sky130_fd_sc_hd__nand2_1   $ chgb straight from a gate, so the dn switch opens and closes like the up switch
xdisb dis vss vss vdd vdd disb sky130_fd_sc_hd__inv_1
xchg chgb vss vss vdd vdd chg sky130_fd_sc_hd__inv_1
xen4 boost[1] boost[0] vss vss vdd vdd en4 sky130_fd_sc_hd__or2_1
xen4b en4 vss vss vdd vdd en4b sky130_fd_sc_hd__inv_1
xen16b boost[1] vss vss vdd vdd en16b sky130_fd_sc_hd__inv_1
xpresetb preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1

* estimated wire
cwvctl vctl vss 20f
cwisq isq vss 10f
cwsq sq vss 5f
cwp0 p0 vss 5f
cwsu su vss 2f
cwsd sd vss 2f
cwdummy dummy vss 3f
cwdis dis vss 2f
cwdisb disb vss 2f
cwchg chg vss 2f
cwchgb chgb vss 2f
cwvcm vcm vss 3f
cwrd rd vss 3f
cwro ro vss 2f
cwvci vci vss 3f
cwba ba vss 3f
.ends
