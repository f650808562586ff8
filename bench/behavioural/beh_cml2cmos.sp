.subckt beh_cml2cmos inp inn ck vdd vss
bck drive vss v = v(vdd,vss)*0.5*(1+tanh((v(inp)-v(inn))/0.04))
rck drive ck 50
cck ck vss 400f
.ends
