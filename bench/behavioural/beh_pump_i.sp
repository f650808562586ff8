.subckt beh_pump_i vctl up dn fll fup win pump_en preset boost[1] boost[0] band[4] band[3] band[2] band[1] band[0] isq vdd vss
+ beta=4.5e-6 mirror=0.125 copies=4 vtp=0.45 vsw=0.4 gpreset=1m
.func on(x) {0.5*(1+tanh((x-v(vdd,vss)/2)/0.02))}
.func pos(x) {0.5*(x+sqrt(x*x+1e-6))}

bunits units vss v = 4 + 16*on(v(band[4],vss)) + 8*on(v(band[3],vss)) + 4*on(v(band[2],vss)) + 2*on(v(band[1],vss)) + on(v(band[0],vss))
bgear gear vss v = 1 + 3*on(v(boost[0],vss))*(1-on(v(boost[1],vss))) + 15*on(v(boost[1],vss))
bve ve vss v = pos(v(vdd,vctl) - vtp - vsw/2)

* square-law current and its copy for pump_p
bsquare square vss v = v(units,vss)*beta/2*v(ve,vss)*v(ve,vss)
bisq vdd isq i = copies*v(square,vss)

* integral charge in win, a positive current discharges vctl
bint vctl vss i = mirror*v(gear,vss)*v(square,vss)*on(v(win,vss))*(1-(1-on(v(pump_en,vss)))*(1-on(v(fll,vss))))
+ *(on(v(fll,vss))*(2*on(v(fup,vss))-1) + (1-on(v(fll,vss)))*(on(v(up,vss))-on(v(dn,vss))))

* preset to vc_mid at V_e = 0.4 V
bpreset vctl vss i = gpreset*on(v(preset,vss))*(v(vctl,vss) - (v(vdd,vss) - vtp - vsw/2 - 0.4))
.ends
