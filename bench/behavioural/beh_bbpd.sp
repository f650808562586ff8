.subckt beh_bbpd ref fb fbb up dn vdd vss
.func above(x, y, f) {0.5*(1+tanh((x-f*y)/0.005))}
.func bit(x) {0.5*(1+tanh((x-0.5)/0.02))}

* registers are 100 fF tracking at 100 mS (1 ps), large enough in charge for the timestep control to see each edge

* master follows fb while ref is low, slave takes it once ref is high
bmaster vss m i = 100m*(1-above(v(ref,vss),v(vdd,vss),0.5))*(0.5*(1+tanh(v(fb,fbb)/0.01)) - v(m,vss))
cm m vss 100f
rm m vss 1t
bslave vss s i = 100m*above(v(ref,vss),v(vdd,vss),0.55)*(bit(v(m,vss)) - v(s,vss))
cs s vss 100f
rs s vss 1t

* fb still low at the ref edge means fb is late
bup upx vss v = v(vdd,vss)*(1-bit(v(s,vss)))
rup upx up 100
cup up vss 200f
bdn dnx vss v = v(vdd,vss)*bit(v(s,vss))
rdn dnx dn 100
cdn dn vss 200f
.ends
