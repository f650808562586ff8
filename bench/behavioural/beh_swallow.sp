.subckt beh_swallow clk ref align p[3] p[2] p[1] p[0] s mc fb fbb win vdd vss
.func above(x, y, f) {0.5*(1+tanh((x-f*y)/0.005))}
.func bit(x) {0.5*(1+tanh((x-0.5)/0.02))}
.func low(x) {0.5*(1-tanh((x-0.5*v(vdd,vss))/0.005))}
.func high(x) {0.5*(1+tanh((x-0.6*v(vdd,vss))/0.005))}

* registers are 100 fF tracking at 100 mS (1 ps), large enough in charge for the timestep control to see each edge

bprogram program vss v = 8*above(v(p[3],vss),v(vdd,vss),0.5) + 4*above(v(p[2],vss),v(vdd,vss),0.5)
+ + 2*above(v(p[1],vss),v(vdd,vss),0.5) + above(v(p[0],vss),v(vdd,vss),0.5)
bswallow swallow vss v = above(v(s,vss),v(vdd,vss),0.5)

* align holds the count at its end, and a ref edge releases it
bhm vss hm i = 100m*low(v(ref,vss))*(above(v(align,vss),v(vdd,vss),0.5) - v(hm,vss))
bh vss h i = 100m*high(v(ref,vss))*(bit(v(hm,vss)) - v(h,vss))
bhold hold vss v = 1 - (1-above(v(align,vss),v(vdd,vss),0.5))*(1-bit(v(h,vss)))

* prescaler cycles counted from 0 to P-1
bnext next vss v = v(hold,vss) > 0.5 ? v(program,vss)-1 : (v(k,vss) > v(program,vss)-1.5 ? 0 : v(k,vss)+1)
bkm vss km i = 100m*low(v(clk,vss))*(v(next,vss) - v(km,vss))
bk vss k i = 100m*high(v(clk,vss))*(v(km,vss) - v(k,vss))

* fb high for the first half, mc for the first S cycles, win in cycle 2
bfm vss fm i = 100m*low(v(clk,vss))*(0.5*(1-tanh((v(next,vss)-v(program,vss)/2+0.25)/0.02)) - v(fm,vss))
bmm vss mm i = 100m*low(v(clk,vss))*(v(swallow,vss)*0.5*(1-tanh((v(next,vss)-0.5)/0.02)) - v(mm,vss))
bwm vss wm i = 100m*low(v(clk,vss))*(0.5*(1-tanh((abs(v(next,vss)-2)-0.5)/0.02)) - v(wm,vss))
bf vss f i = 100m*high(v(clk,vss))*(bit(v(fm,vss)) - v(f,vss))
bm vss m i = 100m*high(v(clk,vss))*(bit(v(mm,vss)) - v(m,vss))
bw vss w i = 100m*high(v(clk,vss))*(bit(v(wm,vss)) - v(w,vss))
chm hm vss 100f
ch h vss 100f
ckm km vss 100f
ck k vss 100f
cfm fm vss 100f
cmm mm vss 100f
cwm wm vss 100f
cf f vss 100f
cm m vss 100f
cw w vss 100f
rhm hm vss 1t
rh h vss 1t
rkm km vss 1t
rk k vss 1t
rfm fm vss 1t
rmm mm vss 1t
rwm wm vss 1t
rf f vss 1t
rm m vss 1t
rw w vss 1t

bfb fbx vss v = v(vdd,vss)*bit(v(f,vss))
rfb fbx fb 100
cfb fb vss 200f
bfbb fbbx vss v = v(vdd,vss)*(1-bit(v(f,vss)))
rfbb fbbx fbb 100
cfbb fbb vss 200f
bmc mcx vss v = v(vdd,vss)*bit(v(m,vss))
rmc mcx mc 100
cmc mc vss 200f
bwin winx vss v = v(vdd,vss)*bit(v(w,vss))
rwin winx win 100
cwin win vss 200f
.ends
