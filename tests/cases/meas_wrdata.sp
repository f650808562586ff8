meas_wrdata format of wrdata with one scale and vector names

v1 a 0 pulse(0 1.8 1n 100p 100p 2.4n 5n)
r1 a b 1k
c1 b 0 100f

.control
set wr_singlescale
set wr_vecnames
tran 50p 12n
let vdiff = v(a) - v(b)
wrdata meas_wrdata.txt v(a) v(b) vdiff
.endc
.end
