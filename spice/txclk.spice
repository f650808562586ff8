.subckt txclk ref align band[4] band[3] band[2] band[1] band[0] p[3] p[2] p[1] p[0] s alpha[3] alpha[2] alpha[1] alpha[0]
+ boost[1] boost[0] pump_en fll fup preset ck fb up fbd upd vdd vss

* detector, pumps and filter, with ctrl's copies of fb and up
xcore ref fb fbb win band[4] band[3] band[2] band[1] band[0] alpha[3] alpha[2] alpha[1] alpha[0] boost[1] boost[0]
+ pump_en fll fup preset up vctl vprop fbd upd vdd vss txclk_core

* ring and buffer
xvco vctl vprop band[4] band[3] band[2] band[1] band[0] outp outn vdd vss vco
xbuffer outp outn ck vdd vss cml2cmos

* divider
xprescaler ck mc q vdd vss presc23
xswallow q ref align p[3] p[2] p[1] p[0] s mc fb fbb win vdd vss swallow
cwq q vss 5f   $ estimated wire
.ends

* The part of the loop that the settling run of the loop bench keeps on transistors, where a behavioural ring and
* divider fitted at the same corner stand in for vco, cml2cmos, presc23 and swallow.
.subckt txclk_core ref fb fbb win band[4] band[3] band[2] band[1] band[0] alpha[3] alpha[2] alpha[1] alpha[0]
+ boost[1] boost[0] pump_en fll fup preset up vctl vprop fbd upd vdd vss

* phase detector and pumps
xbbpd ref fb fbb up dn vdd vss bbpd
xpump_i vctl up dn fll fup win pump_en preset boost[1] boost[0] band[4] band[3] band[2] band[1] band[0] isq vdd vss pump_i
xpump_p vctl isq up dn pump_en boost[1] boost[0] alpha[3] alpha[2] alpha[1] alpha[0] band[4] band[3] band[2] band[1] band[0] vprop vdd vss pump_p
xlpf vctl vss lpf

* copies of fb and up for ctrl
* buffered in pairs, so ctrl's input and wire load neither side of the detector's fb and fbb or the pumps' up and dn
xfbout1 fb vss vss vdd vdd fbn sky130_fd_sc_hd__inv_1
xfbout2 fbn vss vss vdd vdd fbd sky130_fd_sc_hd__inv_1
xfbbout1 fbb vss vss vdd vdd fbbn sky130_fd_sc_hd__inv_1
xfbbout2 fbbn vss vss vdd vdd fbbd sky130_fd_sc_hd__inv_1
xupout1 up vss vss vdd vdd upn sky130_fd_sc_hd__inv_1
xupout2 upn vss vss vdd vdd upd sky130_fd_sc_hd__inv_1
xdnout1 dn vss vss vdd vdd dnn sky130_fd_sc_hd__inv_1
xdnout2 dnn vss vss vdd vdd dnd sky130_fd_sc_hd__inv_1
cwfbbd fbbd vss 10f   $ stands in for ctrl's input and wire on fbd
cwdnd dnd vss 10f   $ stands in for ctrl's input and wire on upd

* estimated wire between the blocks
cwup up vss 10f   $ estimated wire to both pumps
cwdn dn vss 10f   $ estimated wire to both pumps
cwisq isq vss 5f   $ estimated wire
cwvctl vctl vss 20f   $ estimated wire from pump_i and lpf to the ring
cwvprop vprop vss 10f   $ estimated wire
cwfb fb vss 5f   $ estimated wire back to bbpd
cwfbb fbb vss 5f   $ estimated wire back to bbpd
cwwin win vss 5f   $ estimated wire to pump_i
.ends
