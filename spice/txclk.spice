.subckt txclk ref align band[4] band[3] band[2] band[1] band[0] p[3] p[2] p[1] p[0] s alpha[3] alpha[2] alpha[1] alpha[0]
+ boost[1] boost[0] pump_en fll fup preset ck fb up vdd vss

* phase detector and pumps
xbbpd ref fb fbb up dn vdd vss bbpd
xpump_i vctl up dn fll fup win pump_en preset boost[1] boost[0] band[4] band[3] band[2] band[1] band[0] isq vdd vss pump_i
xpump_p isq up dn pump_en boost[1] boost[0] alpha[3] alpha[2] alpha[1] alpha[0] band[4] band[3] band[2] band[1] band[0] vprop vdd vss pump_p
xlpf vctl vss lpf

* ring and buffer
xvco vctl vprop band[4] band[3] band[2] band[1] band[0] outp outn vdd vss vco
xbuffer outp outn ck vdd vss cml2cmos

* divider
xprescaler ck mc q vdd vss presc23
xswallow q ref align p[3] p[2] p[1] p[0] s mc fb fbb win vdd vss swallow

* estimated wire between the blocks
cwup up vss 10f   $ estimated wire to both pumps
cwdn dn vss 10f   $ estimated wire to both pumps
cwisq isq vss 5f   $ estimated wire
cwvctl vctl vss 20f   $ estimated wire from pump_i and lpf to the ring
cwvprop vprop vss 10f   $ estimated wire
cwfb fb vss 5f   $ estimated wire back to bbpd
cwfbb fbb vss 5f   $ estimated wire back to bbpd
cwwin win vss 5f   $ estimated wire to pump_i
cwq q vss 5f   $ estimated wire
.ends
