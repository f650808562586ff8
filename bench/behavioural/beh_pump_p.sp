.subckt beh_pump_p vctl isq up dn pump_en boost[1] boost[0] alpha[3] alpha[2] alpha[1] alpha[0] band[4] band[3] band[2] band[1] band[0] vprop vdd vss
+ beta=4.5e-6 copies=4 ratio=2.4e-3 vtp=0.45 vsw=0.4 rout=2k
.func on(x) {0.5*(1+tanh((x-v(vdd,vss)/2)/0.02))}
.func pos(x) {0.5*(x+sqrt(x*x+1e-6))}

* isq sinks copies*I_S at an nmos diode level
visq isq vss 0.6

bunits units vss v = 4 + 16*on(v(band[4],vss)) + 8*on(v(band[3],vss)) + 4*on(v(band[2],vss)) + 2*on(v(band[1],vss)) + on(v(band[0],vss))
bprop prop vss v = 1 + 4*on(v(band[4],vss)) + 2*on(v(band[3],vss)) + on(v(band[2],vss)) + on(v(band[1],vss))
bgear gear vss v = 1 + 3*on(v(boost[0],vss))*(1-on(v(boost[1],vss))) + 15*on(v(boost[1],vss))
btrim trim vss v = (16 + 8*on(v(alpha[3],vss)) + 4*on(v(alpha[2],vss)) + 2*on(v(alpha[1],vss)) + on(v(alpha[0],vss)))/24
bsign sign vss v = on(v(pump_en,vss))*(on(v(up,vss)) - on(v(dn,vss)))

* diode scaled with the loads' P fingers on vprop carries c'*I_P +- b*alpha*I_S, so vprop = vctl -+ V_e*(s/P)*b*alpha/(2c'),
* and ratio is the diode's relative current step at b = 1 and the default trim where s/P = 4
bvprop drive vss v = v(vdd,vss) - vtp - vsw/2
+ - sqrt(2e-6*pos(1e6*i(visq)/copies)/(v(units,vss)*beta))*sqrt(pos(1 + v(sign,vss)*v(gear,vss)*ratio*v(trim,vss)*v(units,vss)/(4*v(prop,vss))))
rout drive vprop {rout}
.ends
