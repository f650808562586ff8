.subckt beh_presc23 ck mc q vdd vss
.func above(x, y, f) {0.5*(1+tanh((x-f*y)/0.005))}
.func bit(x) {0.5*(1+tanh((x-0.5)/0.02))}

* registers are 100 fF tracking at 100 mS (1 ps), large enough in charge for the timestep control to see each edge

* next state a = !a & !b, b = a & mc
bam vss am i = 100m*(1-above(v(ck,vss),v(vdd,vss),0.5))*((1-bit(v(a,vss)))*(1-bit(v(b,vss))) - v(am,vss))
bbm vss bm i = 100m*(1-above(v(ck,vss),v(vdd,vss),0.5))*(bit(v(a,vss))*above(v(mc,vss),v(vdd,vss),0.5) - v(bm,vss))
cam am vss 100f
cbm bm vss 100f
ram am vss 1t
rbm bm vss 1t

* slaves open once ck is high
bas vss a i = 100m*above(v(ck,vss),v(vdd,vss),0.6)*(bit(v(am,vss)) - v(a,vss))
bbs vss b i = 100m*above(v(ck,vss),v(vdd,vss),0.6)*(bit(v(bm,vss)) - v(b,vss))
ca a vss 100f
cb b vss 100f
ra a vss 1t
rb b vss 1t

bq qx vss v = v(vdd,vss)*bit(v(a,vss))
rq qx q 100
cq q vss 200f
.ends
