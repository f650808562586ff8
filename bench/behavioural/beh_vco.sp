.subckt beh_vco vctl vprop band[4] band[3] band[2] band[1] band[0] outp outn vdd vss kvco=2e9 vtp=0.45 vsw=0.4 share=0.25
+ fixed=71.5
.func on(x) {0.5*(1+tanh((x-v(vdd,vss)/2)/0.02))}
.func pos(x) {0.5*(x+sqrt(x*x+1e-6))}

* load units of the band code, a base of 4 and binary segments
bunits units vss v = 4 + 16*on(v(band[4],vss)) + 8*on(v(band[3],vss))
+ + 4*on(v(band[2],vss)) + 2*on(v(band[1],vss)) + on(v(band[0],vss))

* phase in cycles, f proportional to the load conductance over the ring's capacitance, whose fixed part is worth
* fixed load units, with band 16 (20 units) at kvco*V_e
brate vss phase i = 1n*u(time-1f)*kvco*v(units,vss)/(fixed+v(units,vss))*(fixed+20)/20
+ *pos((1-share)*(v(vdd,vctl)-vtp-vsw/2) + share*(v(vdd,vprop)-vtp-vsw/2))
cphase phase vss 1n
rphase phase vss 1t

bp outp vss v = v(vdd,vss) - vsw/2*(1-tanh(4*sin(2*pi*v(phase,vss))))
bn outn vss v = v(vdd,vss) - vsw/2*(1+tanh(4*sin(2*pi*v(phase,vss))))

* gate load of the ring and replica
cvctl vctl vss 0.5p
cvprop vprop vss 0.15p
.ends
