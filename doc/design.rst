txclk design
============

txclk multiplies a 50 MHz reference by N = 8 to 16 and gives 400 to 800 MHz for the half-rate serializer of a
0.8 to 1.6 Gb/s uplink. It is a bang-bang ring PLL in SKY130 at 1.8 V ±5 % from −40 to 125 °C. Both pump currents
are derived from the control voltage, so that they track the oscillator's gain. The period steps per reference
cycle are then fixed fractions of the period over bands, corners and N (Toifl, Moreira, Marchioro and Placidi,
"Analysis of parameter-independent PLLs with bang-bang phase-detectors", sections 4 and 5).

Loop
----

The ring's loads are pfet_01v8_lvt in triode with their gates on the control voltage. With the swing held at
V_sw by the replica bias, a load conducts as β_L·V_e, where V_e = vdd − vctl − \|V_tp\| − V_sw/2. The period is
T = K·C_r/(β_L·V_e), so (1/T)·dT/dvctl = −1/V_e. A lower vctl makes the ring faster.

A share φ = P/s of every load has its gate on vprop rather than vctl, where s = 4 + band is the load's number of
units and P = 1 + band[1] + band[2] + 2·band[3] + 4·band[4] the number of them on vprop (Loads). φ is 1/4 in the
bands that are multiples of 4 and lies between 0.20 and 0.33 in the others. vprop is the gate of a diode-connected
pfet_01v8_lvt made of the loads' own fingers and scaled with P, which carries c′·I_P ± b·α·I_S. I_P comes from a
square-law replica scaled with P and I_S from the square-law device scaled with s (below), so I_S/I_P = s/P in
every band. With V_D the diode's overdrive, vprop moves by V_D·(s/P)·b·α/(2c′), and the proportional step is

    ΔTp/T = φ·(s/P)·(b·α/(2c′))·V_D/V_e = (b·α/(2c′))·V_D/V_e

in every band. A diode and bias scaled with s would move vprop by V_D·b·α/(2c) and make ΔTp/T follow φ, 0.20 in
band 1 against 0.33 in band 2. The ring's gates on vprop and the diode's transconductance both grow with P, so
vprop's time constant falls with the band only through the fixed wiring and switches on vprop, and it is longest in
bands 0 and 1, where P = 1 (Pumps). The sign comes from the phase detector and is held for a whole reference cycle.
up (fb late) raises the diode current and lowers vprop.

The integral pump takes its current from a long-channel square-law device whose gate is on vctl and whose source
is at vdd, so that I_S = (β_S/2)·(V_e + V_sw/2)². It delivers b·m·I_S onto the loop filter during win, a window of
exactly two ring periods in every reference cycle. The charge is then proportional to I_S·T, and
ΔTi/T = b·m·β_S·K·C_r/(β_L·C_f)·((V_e + V_sw/2)/V_e)². up discharges vctl. When the diode matches the square-law
device, V_D = V_e + V_sw/2, and in this first-order picture both steps and their ratio follow
(V_e + V_sw/2)/V_e, 1.5 times from one end of the window to the other. On the ring the ratio moves by 20 % at most
from one end to the other in the operating bands at tt and ff, because the ring's period does not follow 1/V_e
exactly (Pumps).

Every band-scaled device (ring loads, replica load and square-law device) is a base of 4 units and binary segments
of 1, 2, 4, 8 and 16 units switched by the band code, so its strength is 4 + band units and the ratio of the pumps to
the loads holds in every band. The diode and its square-law replica follow the loads' units on vprop instead, with a
base of 1 unit and segments of 1, 1, 2 and 4 units on band[1] to band[4]. The ring's unit is one pfet_01v8_lvt
finger of 0.42/0.35 µm (Ring).

======================  ==========================  =====================================================
constant                value                       note
======================  ==========================  =====================================================
k0 = ΔTp/T              300 ppm                     6 ps of output phase a reference cycle for every N
r0 = ΔTi/ΔTp            1/16                        at b = 1 and the default α trim
b                       1, 4, 16                    boost = 00, 01, 1x; scales both pumps
φ                       P/s, 0.20 to 0.33           share of each load on vprop (Loads)
V_sw                    0.4 V                       held by the replica bias
control window          V_e from 0.2 to 0.6 V       each band's span is taken over it
C_f                     about 300 pF                at least 1 fC a window at V_e = 0.2 V
======================  ==========================  =====================================================

Band segments and leakage
-------------------------

In the ring, the segments are switched at their gates, on nine gate nets (ctl1, ctl2 and prop2 to ctl16 and prop16),
since the 1-unit segment has no finger on vprop. A segment's gates reach vctl, or vprop for its fingers on vprop,
through two transmission gates in series, and are pulled to vdd through two PMOS devices in series when the segment
is off. The middle node of the pair that is off is held by a unity-gain copy of vctl inside the cell. An off device
on vctl or vprop therefore has its gate far beyond its threshold and sees only the copy's offset, 0.15 V at most (at
ff, 125 °C and 1.71 V in band 0, run ring_hold of this work). The devices that see vdd leak into the copy, whose tail
of 10 to 15 µA sinks that leakage. Near V_e = 0.2 V vprop sits near 1 V, where the NMOS of a pair is cut off by its
body effect and the lvt PMOS alone passes vprop. There the pairs of the 2-, 4-, 8- and 16-unit segments add 0.18 to
0.20 ns at tt and 0.26 to 0.27 ns at ss to the time constant of their gates, and at V_e = 0.6 V 0.07 ns or less. The
pairs on vctl add 0.07 to 0.85 ns, which the loop filter does not notice. These are series time constants of the
schematic, from the admittance of vprop and vctl at 1 and 100 MHz with one segment on (runs ring2_segrc_CORNER of
this work). vprop's own time constant depends on pump_p's diode and is taken by bench/tb_leak.sp.

pump_p's diode segments are switched at their gates in the same way, with the middle of an off pair held by a
follower of the steering dummy, which sits at vprop, so that vprop carries no more gates. The follower's tail comes
from a resistor rather than from I_S, whose share is too small in band 0 when hot. An off segment would still pass
its own channel current onto vprop, since its drain would have vdd − vprop across it, and in the earlier diode
scaled with s the 248 lvt fingers that were off in band 0 passed 54 % of the diode's current at ff with 125 °C and
1.71 V (Design failures). Each segment therefore also reaches vprop through a regular-threshold transmission gate in
its drain, and its drain is held at vdd while it is off. What reaches vprop with both pumps idle is then the leakage
of the off drain switches, at most 1.6 nA at tt, 65 nA at ss_125C_1v71 and 1.5 µA at ff with 125 °C and 1.71 V, in
bands 0 and 1, where 256 of the diode's fingers are off (bench/tb_vprop_leak.sp, schematic of the pumps with the
P-scaled diode, runs vl_CORNER of this work). At the hot ff point that is 0.40 % of the diode's current and moves
vprop by 0.94 mV. vprop is held by the diode rather than integrated, so the leakage is a small offset that the
integral path takes up, not a drift.

The net current into vctl with both pumps idle is a leakage that the integral pump must undo. It is held to
10 % of the pump's average current at the same band and V_e, which is the charge of one window at b = 1 over a
20 ns reference period. A positive leakage is compared with the charge of an up window and a negative one with
that of a dn window. bench/tb_leak.sp measures the leakage at every band and at V_e = 0.2, 0.4 and 0.6 V from DC
operating points, and bench/leak.py writes tables/leak.txt and prints leak_max_na and leak_pct. The largest
leakage over every band and V_e is given below from the schematic, each run by bench/leak.py at one corner.
What remains at 125 °C flows out of vctl through the junctions of the switches and of pump_i.

==================================  ==================  ============
run                                 leak_max_na (nA)    leak_pct (%)
==================================  ==================  ============
tt_27C_1v80                         0.027               0.015
ss_125C_1v71                        0.36                0.31
ff_m40C_1v89                        0.027               0.014
ss_125C_1v71 at −40 °C              0.044               0.031
ff_m40C_1v89 at 125 °C and 1.71 V   0.45                0.48
tt_27C_1v80 at 125 °C               0.39                0.37
==================================  ==================  ============

These runs predate the drawn ring and pump_p's replica on vctl. With both, the blocks bench reads 0.054, 0.24 and
0.052 nA (0.032, 0.24 and 0.033 %) at tt, ss and ff (runs blk_v4_CORNER of this work, Pumps), and the points at
other temperatures have not been run again.

Ring
----

The ring has four differential stages. Each stage is an input pair of nfet_01v8 (32/0.15 µm in 16 fingers) on a tail
of 12/0.5 µm, with a load on each output. The cell holds no fixed capacitor and no estimated wire load, so the wiring
of the ring comes from the drawn ring's extraction. The input pairs set most of a node's fixed capacitance, and their
width places the range (below). Every figure in this section is from the schematic of spice/vco.spice, loaded by
cml2cmos's input pair and 10 fF of wire on outp and outn as in bench/tb_vco.sp. Parallel fingers are written as m
copies of the drawn finger, as the joined extracted netlist has them, because the kit's ss and ff models take a
device of width w with nf fingers for a wider device (Design failures, Ring layout).

Loads
~~~~~

A load unit is one pfet_01v8_lvt finger of 0.42/0.35 µm. A load has a base of 4 units and segments of 1, 2, 4, 8 and
16 units on band[0] to band[4], all of them plain unit fingers from the output to vdd. The base and the 4-, 8- and
16-unit segments have a quarter of their fingers on vprop, the 2-unit segment one of its two, and the 1-unit segment
none.

==================  ================  ================
part of a load      fingers on vctl   fingers on vprop
==================  ================  ================
base                3                 1
1-unit segment      1                 0
2-unit segment      1                 1
4-unit segment      3                 1
8-unit segment      6                 2
16-unit segment     12                4
==================  ================  ================

In band b a load has 1 + band[1] + band[2] + 2·band[3] + 4·band[4] of its 4 + b units on vprop, so the share φ moves
with the band. It is exactly 1/4 in the bands that are multiples of 4, 0.20 to 0.33 in bands 1 to 7 (1 unit of 5 in
band 1, 2 of 6 in band 2) and 0.23 to 0.29 from band 8 up. pump_p's diode is therefore scaled with the loads' units
on vprop rather than with all their units, which keeps ΔTp/T independent of φ.

A band's added units bring their conductance with little capacitance of their own (channel and overlaps), while the
input pairs, the next stage's gates and the junctions of the off fingers stay the same. Every band is therefore
faster than the band below it at every V_e, by 1.96 % or more at V_e = 0.4 V (Range and tuning). The 1- and 2-unit
segments were first built from quarter units, stacks of four fingers in series, which did not hold this (Design
failures, Ring with loads of 4 + band units).

Replica bias
~~~~~~~~~~~~

The replica half-stage has one load identical to a ring load, with the same fingers on vprop, an input device like
the ring's with its gate at vdd, and a tail like the ring's. An amplifier holds the replica's output rep at vref by
moving vbn, the gate of every tail. vref lies V_sw below vdd, from a string of two res_xhigh_po_0p69 resistors and an
nfet_01v8 diode that carries 20 µA at tt, and V_sw is 0.38, 0.41 and 0.44 V at ss, tt and ff. Over every band and the
whole control window the replica holds rep within 10 mV of vref at each corner. The ring's own swing, the high level
of outp less its low level, is 0.23 to 0.30 V, because a node does not settle within a half period. It is smallest at
V_e = 0.2 V and does not collapse anywhere in the window.

The loop's gain from vbn to rep is the tails' transconductance over the replica node's conductance. At V_e = 0.2 V
the loads reach saturation at V_DS = V_sw, and rep's conductance is only their output conductance. The gain there is
19 at ff in band 0, against 2.7 in band 31 at V_e = 0.6 V, and the poles of vbn and rep, which scale with the
current, are lowest in band 0. The loop is compensated in three ways:

- The diode xma6 that sets vbn is a copy of a tail. vbn's pole in band 0 is then near 150 MHz at ss and 300 MHz at
  ff, against 45 MHz at ff with a diode of a tenth of a tail.
- A share of the amplifier's tail current (xmatailb, on vbn, a twentieth of a tail's current) follows the ring's
  current. The amplifier's transconductance then grows with the band, and the crossover stays about the same over
  the bands at a given corner and V_e. The fixed part (xmatail, from the reference) starts the loop from vbn = 0.
- ao's dominant capacitor is a cap_mim_m3_1 of 22 × 22 µm (about 1 pF) in series with a res_high_po_0p69 of 2.4 µm
  (about 1.5 kΩ at tt), whose zero near 100 MHz takes back the phase of the rep and vbn poles in band 0.

The loop gain below was taken in AC with the loop broken at the gate of xma5, which is fed from ao through 1 GH and
from the test source through 1 F, while a copy of xma5 and xma6 on ao keeps its load (runs ring2_loop_CORNER of this
work). The phase margin is least in band 0 at V_e = 0.2 V. Above 90°, the zero's lead exceeds the lag of the poles at
the crossover.

=======================  ===========  ===========  ===========  ===========  ===========  ===========
loop gain                tt, band 0   tt, band 31  ss, band 0   ss, band 31  ff, band 0   ff, band 31
=======================  ===========  ===========  ===========  ===========  ===========  ===========
crossover at V_e = 0.2   73.3 MHz     81.2 MHz     33.2 MHz     33.7 MHz     151.2 MHz    237.6 MHz
phase margin at 0.2      69.0°        107.3°       76.1°        101.4°       56.0°        104.1°
gain margin at 0.2       15.3 dB      13.8 dB      18.7 dB      18.6 dB      11.3 dB      10.7 dB
crossover at V_e = 0.6   51.0 MHz     47.7 MHz     23.4 MHz     22.7 MHz     119.3 MHz    107.2 MHz
phase margin at 0.6      98.7°        107.8°       95.3°        102.2°       99.4°        114.2°
gain margin at 0.6       17.2 dB      18.1 dB      21.2 dB      22.5 dB      12.7 dB      15.2 dB
=======================  ===========  ===========  ===========  ===========  ===========  ===========

A transient from the operating point, started as in bench/tb_vco.sp, shows that the period settles. The mean period
over consecutive 20 ns windows from 40 to 200 ns changes by no more than the figures below, against the 2 ppm per 20
ns allowed beside an integral step of about 19 ppm per reference cycle (runs ring2_drift_CORNER of this work, 5 ps
steps, 2 ps above 900 MHz). The bands are 0 to 4 and the band that gives 800 MHz near V_e = 0.4 V (band 5 at tt, 12
at ss and 2 at ff). Below 0.3 ppm the figures are at the resolution of the runs. The largest, in band 0 at ff and V_e
= 0.6 V, changes sign from one window to the next, as the resolution does and a settling period does not.

=========  ============  ============  ============  ============  ============
V_e        tt, 0 to 4    tt, band 5    ss, 0 to 4    ss, band 12   ff, 0 to 4
=========  ============  ============  ============  ============  ============
0.2 V      0.37 ppm      0.25 ppm      0.23 ppm      0.53 ppm      0.74 ppm
0.6 V      0.39 ppm      0.13 ppm      0.97 ppm      0.72 ppm      1.38 ppm
=========  ============  ============  ============  ============  ============

With vdd ramped from 0 in 200 ns, vbn = 0 at the start and vctl and vprop held at 0.7 V, the ring oscillates and the
replica holds V_sw in band 0 and in band 31 at tt, ss and ff (runs ring2_startup_CORNER of this work).

Range and tuning
~~~~~~~~~~~~~~~~

An extracted ring runs at 0.45 to 0.8 of its schematic. The bare schematic is sized so that an extraction factor of
0.55 to 0.8 still puts the top band at ss above 800 MHz and the bottom band at ff below 400 MHz at the preset level,
whose V_e is about 0.50 V at ss and 0.28 V at ff. The top band at ss must therefore reach 1.45 GHz at V_e = 0.5 V,
and the bottom band at ff must stay below 500 MHz at V_e = 0.28 V. The drawn ring runs at 0.74 of the schematic at
every corner (Ring layout). The figures below are from the tuning runs ring2_tune_CORNER of this work (every band at
V_e = 0.2, 0.4 and 0.6 V, 30 ns at 10 ps steps, the frequency from the whole cycles after 10 ns), with the two target
points run in the same way.

================================================  ============  ============  ============  ============
figure                                            tt_27C_1v80   ss_125C_1v71  ff_m40C_1v89  target
================================================  ============  ============  ============  ============
lowest frequency, band 0 at V_e = 0.2 V (MHz)     228.4         148.0         332.0         ≤ 400
highest frequency, band 31 at 0.6 V (MHz)         3121          2033          4425          ≥ 800
least step between adjacent bands at 0.4 V (MHz)  44.0          29.3          61.4          > 0
least overlap of adjacent bands (%)               84.5          83.9          84.5          ≥ 25
span, band 31 over band 0 at V_e = 0.4 V          5.86          5.99          5.74
band 31 at V_e = 0.5 V (MHz)                      2680.0        1744.4        3803.0        ≥ 1450 at ss
band 0 at V_e = 0.28 V (MHz)                      287.1         184.6         416.7         ≤ 500 at ff
================================================  ============  ============  ============  ============

Every band is faster than the band below it at V_e = 0.2, 0.4 and 0.6 V at each corner, which ctrl's band search
assumes, and band 31 is the fastest. The least step at V_e = 0.4 V lies between bands 30 and 31 at every corner,
2.00, 2.04 and 1.96 % at tt, ss and ff, and the steps grow to 22 % between bands 0 and 1. The least overlap lies
between bands 0 and 1.

======  ======  ======  ======  ======  ======  ======  ======  ======  ======
band    tt 0.2  tt 0.4  tt 0.6  ss 0.2  ss 0.4  ss 0.6  ff 0.2  ff 0.4  ff 0.6
======  ======  ======  ======  ======  ======  ======  ======  ======  ======
0       228     384     561     148     245     355     332     556     813
1       280     469     683     181     299     433     406     678     988
2       330     551     801     214     352     509     478     796     1156
3       379     630     914     246     403     581     549     909     1319
4       427     707     1024    277     453     652     617     1020    1475
5       473     782     1130    307     501     721     684     1127    1626
6       519     855     1233    337     548     787     749     1231    1773
7       564     926     1333    366     595     852     813     1332    1915
8       608     996     1430    395     640     915     875     1430    2053
9       651     1064    1525    423     684     977     937     1527    2187
10      693     1130    1617    451     727     1037    997     1620    2317
11      735     1195    1707    478     769     1096    1056    1712    2444
12      775     1258    1794    505     811     1153    1113    1801    2568
13      816     1320    1879    531     851     1209    1170    1889    2688
14      855     1380    1962    557     891     1263    1226    1974    2805
15      894     1440    2043    583     930     1317    1281    2058    2919
16      932     1498    2122    608     968     1369    1335    2140    3030
17      969     1555    2200    633     1005    1420    1388    2220    3139
18      1006    1611    2275    657     1042    1470    1440    2299    3245
19      1043    1665    2349    681     1078    1518    1491    2376    3348
20      1079    1719    2421    705     1114    1566    1542    2451    3450
21      1114    1772    2492    728     1148    1613    1591    2525    3548
22      1149    1823    2561    751     1183    1659    1640    2597    3645
23      1183    1874    2628    774     1216    1704    1689    2669    3739
24      1217    1924    2695    797     1249    1748    1736    2738    3832
25      1250    1973    2759    819     1282    1791    1783    2807    3922
26      1283    2021    2823    841     1313    1833    1829    2874    4010
27      1316    2068    2885    862     1345    1875    1875    2940    4097
28      1348    2114    2946    884     1376    1915    1920    3005    4181
29      1379    2160    3005    905     1406    1955    1964    3068    4264
30      1411    2204    3064    925     1436    1994    2007    3131    4345
31      1441    2248    3121    946     1465    2033    2050    3192    4425
======  ======  ======  ======  ======  ======  ======  ======  ======  ======

The frequencies are in MHz at the V_e of each column. The swing of outp and the replica's V_sw are given below in mV,
from the same runs.

=====  =====================  =====================  =====================
band   tt, V_e 0.2/0.4/0.6    ss, V_e 0.2/0.4/0.6    ff, V_e 0.2/0.4/0.6
=====  =====================  =====================  =====================
0      242, 261, 273          234, 249, 258          247, 269, 284
8      247, 266, 278          237, 251, 259          255, 278, 292
16     250, 269, 279          237, 251, 258          259, 281, 294
31     252, 269, 278          237, 248, 251          263, 285, 297
V_sw   400 to 410             371 to 384             431 to 441
=====  =====================  =====================  =====================

Supply and gate loads
~~~~~~~~~~~~~~~~~~~~~

The cell's supply current (ring, replica, bias, reference and the copy of vctl) at 400 and 800 MHz is given below in
the bands that give them nearest V_e = 0.35 V (runs ring2_current_CORNER of this work, interpolated to the frequency
between points 30 mV apart). At ff band 0 gives 400 MHz only at V_e = 0.265 V. At tt and 800 MHz the cell takes 1.09
mW against the budget of 4.0 mW.

=================  ==========  ======  ======
point              current     band    V_e
=================  ==========  ======  ======
tt, 800 MHz        0.608 mA    7       0.334
tt, 400 MHz        0.297 mA    1       0.331
ss, 800 MHz        0.676 mA    14      0.348
ss, 400 MHz        0.317 mA    4       0.343
ff, 800 MHz        0.578 mA    3       0.343
ff, 400 MHz        0.288 mA    0       0.265
=================  ==========  ======  ======

bench/tb_vco.sp gives the gate capacitance on vprop and on vctl at V_e = 0.2 V from the admittance at 1 MHz, with the
switches and the cell's own junctions on those nets (runs tb_vco_CORNER of this work, ``signoff sim``). For each unit
of a load on vprop (1, 2 and 9 in bands 0, 3 and 31), vprop carries 21.9 to 26.4 fF, so with pump_p's diode scaled
with those units vprop's time constant hardly moves with the band. bench/tb_vco.sp took 117 s of CPU time at tt (the
user time of ``signoff sim``).

=================  ============  ============  ============
gate load (fF)     tt_27C_1v80   ss_125C_1v71  ff_m40C_1v89
=================  ============  ============  ============
vprop, band 0      23.1          24.3          21.9
vprop, band 3      50.1          51.5          48.7
vprop, band 31     235.3         237.6         233.2
vctl, band 0       35.4          35.1          35.7
vctl, band 3       65.2          64.8          65.4
vctl, band 31      285.4         281.1         288.6
=================  ============  ============  ============

Pumps
-----

pump_i's square-law device has 4 + band units in ms and four times as many in mq, whose copy isq = 4·I_S feeds
pump_p's step reference. Each unit is a stack of 12 of the loads' 0.42/0.35 µm fingers in series, 4.2 µm long, which
keeps the loads' short-channel threshold at every corner and temperature. Against the loads' conductance the stack's
current moves by 3 % between ss and ff, where a single device of 0.42/4.2 µm moves by 24 % at V_e = 0.4 V and by 43 %
at 0.2 V (device sweeps of this work at each corner's temperature, schematic). The segments are switched in their
drains, so that no off device has vctl on its drain. The mirrors are made of identical units of I_S/13, and b = 1
takes one of them (m = 1/13).

pump_p's diode has 32 of the loads' fingers for each unit of the loads on vprop, a base of 32 and segments of 32,
32, 64 and 128 fingers on band[1] to band[4]. Its bias comes from a second square-law replica made of the same
stacks as pump_i's, 8 for each unit on vprop with the same drain switches, so that its output isp is 8·I_P and
I_P/I_S = P/s at every corner. The replica is placed in pump_p, which takes vctl as a port, rather than in pump_i.
The diode's bias is then made beside the diode and leaves the cell on no wire of its own, isq keeps a single job,
and only pump_p's ports change. The replica's stacks put only their gates on vctl. The sink that carries c′·I_P is
a mirror of isp with 264 units of 2·I_P (c′ = 528, so that each diode finger carries 16.5 times a stack unit's
current as before), which holds vprop 6 mV below to 58 mV above vctl over the bands and the window at the three
corners. Its ratio to the reference diode is c′/8 = 66, and the sink's gate-drain capacitance would come back onto
vprop multiplied by it, so the sink has a cascode and both the cascode's gate vcas and isp are held by MIM
capacitors of 7 pF. With 1.8 pF the sink's current still followed vprop over tens of ns, and at ss the step fit
read that slow part as integral step (Design failures). vcas comes from a regular-threshold device fed from the
step reference, which keeps the sink's drain at 0.08 to 0.22 V in every band. The step is 16 + α units of
7·b·I_S/768 from isq, so α = 0.22 at the default trim (alpha = 1000) and 0.15 to 0.28 over the trim, and b·α/(2c′)
is 207 ppm at b = 1.

The drawn ring's extraction puts its own wiring on vprop and on the prop segments' gate nets, so the decks add no
wire of their own (parameter cwire_vprop of bench/tb_pump.sp, bench/tb_leak.sp and bench/tb_step.sp, 0 by
default). vprop's time constant then lies within 0.5 ns in every band, and it is longest in bands 0 and 1, which
have a single unit on vprop. The table gives it from the admittance of vprop at the DC operating point with both
pumps idle, the ring and cml2cmos's input pair on the nets as in bench/tb_pump.sp (runs tau_v4_CORNER of this work,
bands 0 to 12, 14, 16, 24 and 31 at V_e = 0.2, 0.4 and 0.6 V). The same runs give the offset and the sink's drain
above.

=====================  =============  =============  =============
vprop's τ (ns)         tt_27C_1v80    ss_125C_1v71   ff_m40C_1v89
=====================  =============  =============  =============
bands 0, 1 (P = 1)     0.312, 0.309   0.461, 0.458   0.222, 0.220
bands 2 to 5 (P = 2)   0.136, 0.137   0.202 to 0.205 0.098, 0.099
bands 6 to 9 (P = 3)   0.097, 0.098   0.145 to 0.147 0.070
band 31 (P = 9)        0.047          0.072          0.034
=====================  =============  =============  =============

Each figure is at V_e = 0.2 V, where the time constant is longest. At 0.6 V it is 0.147, 0.223 and 0.106 ns in band
0 at tt, ss and ff.

With 32 fingers a unit the time constant at ss in bands 0 and 1 stays below 0.5 ns by 8 %, and the off segments'
switches grow with the diode, so a smaller diode buys little supply (Design failures). The pumps draw 3.31 mW at tt
in the 800 MHz band at V_e = 0.4 V, most of it in the diode, against the 0.5 mW of the budget for the pumps, the
detector and the bias.

The figures below come from the blocks bench, ``signoff sim signoff/txclk.toml blocks`` at each corner (runs
blk_v4_CORNER of this work), with the pumps' schematic and the drawn ring from its extraction. The bands are the
ones that ctrl's search picks at the preset level. The steps come from bench/tb_step.sp with the sign alternating
every reference cycle at the trimmed V_e, the matches and the supply from bench/tb_pump.sp in both operating bands,
and the time constant and the leakage onto vctl from bench/tb_leak.sp. The held cases at the ends of the window in
the same bands come from bench/tb_step.sp's held mode (runs held_CORNER of this work) and the idle current onto
vprop from bench/tb_vprop_leak.sp (runs vl_CORNER of this work, taken with 1.8 pF on isp and vcas, which carry no DC
current).

==================================================  =============  =============  =============
figure                                              tt_27C_1v80    ss_125C_1v71   ff_m40C_1v89
==================================================  =============  =============  =============
band and trimmed V_e for 800 MHz (mV)               11, 378.9      14, 529.4      9, 277.0
ΔTp/T at 800 MHz (ppm)                              302.6          263.1          336.7
ΔTi/ΔTp at 800 MHz (%)                              5.74           6.97           5.80
ΔTp/T, ΔTi/ΔTp in that band at V_e = 0.2 V          357.5, 4.77    357.4, 3.97    353.8, 5.65
ΔTp/T, ΔTi/ΔTp in that band at V_e = 0.6 V          274.8, 6.04    265.4, 7.53    279.5, 6.33
band and trimmed V_e for 400 MHz (mV)               3, 370.8       4, 531.0       2, 278.1
ΔTp/T at 400 MHz (ppm)                              331.4          289.6          353.3
ΔTi/ΔTp at 400 MHz (%)                              4.79           6.69           5.47
ΔTp/T, ΔTi/ΔTp in that band at V_e = 0.2 V          364.9, 4.09    not fitted     367.6, 4.83
ΔTp/T, ΔTi/ΔTp in that band at V_e = 0.6 V          296.4, 5.28    290.0, 6.87    296.7, 5.35
vprop step up / dn, 800 MHz band, V_e = 0.4 V (mV)  0.536 / 0.525  0.556 / 0.551  0.623 / 0.604
worst mismatch of the vprop steps / charges (%)     2.87 / 5.00    1.77 / 3.44    4.74 / 6.12
least charge of a window (fC)                       1.72           1.88           1.63
pump supply, 800 MHz band, V_e = 0.4 V (mW)         3.31           2.63           3.81
longest time constant of vprop in tb_leak (ns)      0.313          0.462          0.223
largest idle current onto vprop (nA)                1.6            65.0           0.33
largest leakage onto vctl (nA, % of the pump)       0.054 (0.032)  0.24 (0.24)    0.052 (0.033)
model's lock from reset, worst N (µs)               36.90          48.06          42.76
==================================================  =============  =============  =============

Every row of the steps, the matches and the leakage is met at the three corners and at both targets, and the
model's lock from reset stays within 50 µs. ΔTp/T spans 263.1 to 353.3 ppm over them, wider than the stretch band
of 255 to 345 ppm, whose upper end it misses at ff for 400 MHz. The spread follows V_D/V_e, since the preset level
puts the operating points near V_e = 0.53 V at ss and 0.28 V at ff. In the held cases at the ends of the window
ΔTi/ΔTp falls below 4.375 % at V_e = 0.2 V at tt in band 3 (4.09 %) and at ss in band 14 (3.97 %). At ss it moves
1.90 times over the window in band 14, more than the 1.86 times between the row's limits, so no m holds both ends
there, and m = 1/13 is set by the lock time (Design failures). The held case at V_e = 0.2 V in band 4 at ss runs at
185 MHz, where a reference cycle's second half holds fewer than two ring edges, and ``txmeas step`` fits no step
there (run held_ss_b4_020 of this work, before the 7 pF capacitors).

ΔTp/T no longer follows φ. Held at V_e = 0.4 V at tt, bands 0, 1 and 2 (φ = 0.25, 0.20 and 0.33) give 336.9, 327.3
and 330.4 ppm and ΔTi/ΔTp of 4.22, 5.35 and 4.61 % (runs held_tt of this work), where a diode scaled with s would
have given steps 0.80 and 1.33 times band 0's in bands 1 and 2.

The noise bench at ss gives vprop 21.4 and 20.5 % of the jitter estimate at 800 and 400 MHz, which is 10.36 and
18.89 ps (run blk_v4_ss). With the pumps alone and vctl held, vprop's noise at 1 MHz in bands 14 and 4 at ss is 11 and
9 % below that of pump_p with the diode scaled with s, and was 7 and 8 % above it with 1.8 pF on isp and vcas
(.noise runs nz_ss of this work, V_e = 0.53 V).

Blocks
------

================  ==========================================================================================
cell              function
================  ==========================================================================================
bbpd              sense-amplifier flip-flop clocked by ref with an SR latch that holds the sign for the cycle
pump_i            square-law replica, integral pump gated by win, fll and fup override, preset buffer
pump_p            diode-referenced proportional input with a 4-bit α trim, scaled by b
lpf               cap_mim_m3_1 array on vctl, with no resistor
vco               four differential stages, split loads, replica bias and band segments
cml2cmos          full-swing clock from the ring's CML output
presc23           TSPC divide-by-2/3
swallow           program and swallow counters (N = 2P + S), fb, fbb, win and divider alignment
================  ==========================================================================================

The top netlist spice/txclk.spice joins the cells. ctrl, the duty-cycle corrector and the ring's layout are not
built yet.

Settling figure
---------------

The model is compared with the loop on its response to a reference phase step of +100 ps and of −100 ps at
800 MHz. Both runs start with the ring trimmed to 800 MHz and ref placed 100 ps behind or ahead of fb, and both
waveforms are read by ``txmeas settle`` from their ref, fb and up columns over the same span from the first
shifted edge. At every reference edge k from the first shifted edge on,
e_k is fb's nearest rising edge minus the ref edge, and s_k is up sampled half a reference period after the edge,
+1 above the level (up) and −1 below it (dn). The command takes two times from these sequences:

- t_cross is the time from the first ref edge to the first crossing of the lock point by e_k, interpolated
  linearly between the two edges around it. The lock point is the mean of the last ten e_k. The proportional
  path sets this time.
- tau_rec is the time constant of the integral path's return. The weighted balance W_k is the running sum of
  +1 for each up and −w for each dn, where w is a dn window's charge over an up window's in the operating band
  at the start V_e (tables/pump.txt, ``--dn-weight``), so W_k follows the charge on the filter and holds still
  in lock. From its value of largest magnitude on, (W_k − W_end)/(W_peak − W_end) is fitted by least squares
  to exp(−(t_k − t_peak)/tau_rec), with W_end its mean over the last ten cycles. A fit that ends at either end
  of its span (a tenth of a cycle to ten times the run) fails.

The command also prints t_rec, the time from the first ref edge to the first edge after the peak of the plain
balance B_k (the running sum of s_k) at which B_k has come within a quarter of the peak's distance from its end
value. t_rec was the settling figure's second time until the step of both signs was run. B_k moves in whole
counts and, with unequal up and dn windows, drifts in lock by about one count in 30 to 60 cycles, so the
quarter threshold falls where B_k moves one count in several cycles and its end value depends on the run's
length. At tt the model gave t_rec = 580 ns for +100 ps and 800 ns for −100 ps from mirror-image balances that
ended at −2.3 in both cases (loop bench tables of main at tt, schematic).

The lock point and the end value are used rather than zero because the detector's offset, an imbalance between
fb and fbb, and unequal up and dn steps move the phase at which the decisions balance and the balance at which
the integral path holds the frequency. A negative offset lets e_k settle without ever changing sign. The
detector's offset alone is −5.55 ps at ss in tb_bbpd on the schematic. The command also prints balance_peak,
balance_end, balance_last10 (the sum of the last ten s_k), start_err_ps (e_0) and lock_point_ps. A run whose
balance never returns from its peak towards its end value has no settling figure and fails. A loop bench run at
tt with pump_i's win input tied low, outside CI, failed this way: its balance peaked at −40 and ended at −37.9,
while lock_err_ps was 11.1 ps and lock_slope_ps 0.05 ps per cycle (schematic). The agreement of the model for each step is

    settle_err_pct = 100·max(\|t_cross,model − t_cross,tr\| / t_cross,tr, \|tau_rec,model − tau_rec,tr\| / tau_rec,tr)

and the loop bench prints settle_err_pct_pos and settle_err_pct_neg for the two signs and settle_err_pct as the
worse of them, against the specification's 20 %. Both times respond strongly to the loop constants. In the
cycle-by-cycle recurrence of the measurement tests, with ΔTp/T = 261.6 ppm and ΔTi/ΔTp = 7.09 % from the tt
blocks bench and neither offset nor decision delay, a factor of 2 in ΔTp/T moves t_cross and t_rec together by
43.4 % (doubled) and 66.1 % (halved), and a factor of 2 in ΔTi/ΔTp by 36.7 % and 73.3 %. With dn windows of 0.9
times an up window's charge, tau_rec is 280 and 291 ns for the two signs, and a factor of 2 in the proportional
step alone moves it to 517 and 163 ns, and in the integral step alone to 152 and 531 ns.

Two closed runs
---------------

One closed run on transistors with ctrl lasts 30 to 70 minutes a corner (1.4 µs at tt and 2.4 µs at ss with
10 to 20 ps steps), so the loop bench follows the specification's two-run scheme, and each of its figures comes
from one of the two runs.

The settling run (bench/tb_settle.sp) keeps bbpd, pump_i, pump_p and lpf on transistors as txclk_core, with ctrl
through d_cosim and the same kit cells around it. A fitted ring and divider (bench/behavioural/fit_ring.sp) stand in
for vco, cml2cmos, presc23 and swallow. The ring's frequency follows its five tuning points in the operating band
(V_e from 0.2 to 0.6 V), with V_e = vc_top − (1 − φ)·vctl − φ·vprop. The share φ and the gate loads on vctl and
vprop are measured on the transistor ring at vc_mid in the same run, and fb's high time and win's place and length
are read by ``txmeas divider`` from the transistor trim run. fb, fbb and win leave through copies of swallow's
output drivers, because the detector's decision point moves with the edges that it sees. The model's tuning table
for the comparison is the same five points, and its steps are the ones that the fitted ring makes with these pumps:
ΔTp/T = φ·S·Δv_prop/f and ΔTi/T = S·q_win/(C_f·f), with the slope S at 800 MHz, Δv_prop and q_win from tb_pump in
the operating band and C_f from the same run (305 and 17.6 ppm at tt, where the step bench gives 310.6 and 18.3 ppm
on the transistor ring). The run lasts four times the model's tau_rec from a model run of 150 cycles (0.6 to 3 µs),
and the model's waveform is read over the same span from its own first shifted edge, because the fitted time
constant and the lock point depend on the span. The run gives lock_err_ps, lock_slope_ps and the settling figure. The run of the −100 ps step starts from the same trimmed state and prints its figures
with the suffix _m100ps, and the rows of the specification other than the settling figure are read from the
+100 ps run.

The operating band is the one that ctrl's band search ends on at the corner. Each trial band runs on the
transistor ring (bench/tb_vco.sp) with vctl and vprop at the preset level vc_mid from pump_i's preset buffer, the
search keeps a trial band unless it runs faster than 800 MHz, and it ends on the nearer of the last kept band and
the band above. The first start vctl is the one at which the band's fitted tuning gives 800 MHz, and the
transistor trim must leave V_e within the control window of 0.2 to 0.6 V, or the bench fails. The bench prints
loop_band, preset_ve_mv and trim_ve_mv. The pump, detector and leakage runs characterise only what the model's
step run reads: tb_pump in the operating band, with its windows timed from the fitted ring, tb_bbpd's signs,
offset and decision delay as the blocks bench runs it, and tb_leak's sweep in the operating band.

The transistor run (bench/tb_loop.sp) is the whole loop on transistors with ctrl, started in lock from the trimmed
vctl with the same 100 ps step, for ten reference cycles. ``txmeas track`` reads e_k and s_k as above and counts
the decisions that disagree with the sign of an error beyond 20 ps (a late fb must give up), and gives the
correction sign(e_0)·(e_0 − e_last). ``txmeas divider`` counts the ring cycles in every fb period, rise to rise.
The run also gives power_mw.

Whole loop on transistors
-------------------------

The two closed runs stand in for one run of the whole loop on transistors, which was made once at tt outside CI.
``make whole`` (bench/whole.py) runs bench/tb_loop.sp as the transistor run does, with the drawn ring from its
extraction (capacitance only, parallel fingers joined), bbpd, pump_i, pump_p, lpf, cml2cmos, presc23 and swallow
from the schematic, and ctrl through d_cosim. It starts from a finished loop bench run and takes that run's
netlist, ngspice settings and operating band, the vstart of its last transistor trim run and the +100 ps step
placed as in the transistor run. The run lasts as long as the settling run, and ``txmeas settle`` and
``txmeas lock`` read it over the same span and with the same dn weight.

The loop bench run is loop_tt_0362030 (``signoff sim`` of the loop bench at tt_27C_1v80, commit 0362030, band 12),
and the whole-loop run is whole_tt_61e9e7e, whose changes since 0362030 (the script, the noise bench and the
benches' count of ngspice runs) leave the loop's decks and cells as they were. The settling run keeps bbpd,
pump_i, pump_p and lpf on the schematic with the ring and divider fitted to the extracted ring. The model is read
over the same span as the settling run.

===========================  ==========  ============  =======
figure                       whole loop  settling run  model
===========================  ==========  ============  =======
t_cross (ns)                 227.1       239.2         234.0
t_rec (ns)                   500         580           540
tau_rec (ns)                 198.1       271.3         301.9
lock point (ps)              −1.26       +1.95         −1.02
lock_err_ps                  3.74        6.16
lock_slope_ps (ps a cycle)   −0.163      −0.184
start error (ps)             −102.8      −101
ngspice CPU time (s)         1118        237
===========================  ==========  ============  =======

Against the whole loop, 100·\|a − b\|/b with b the whole loop gives 5.3 % for the settling run's t_cross and
36.9 % for its tau_rec, and 3.0 % and 52.4 % for the model's. Both runs decide dn for the first twelve cycles,
and their phase crosses the lock point in the twelfth. Over the next 10, 15, 20 and 25 cycles both decide up
equally often (8, 11, 14 and 17 times), but in a different order, since the settling run's second decision after
the crossing is dn. tau_rec, fitted to a balance that returns in a dozen whole steps, follows that order. In the
last 30 cycles, where both runs alternate up and dn, the phase moves by 4.75 ps a cycle in the whole loop against
7.79 ps in the settling run. A smaller proportional step would shorten tau_rec in the same direction
(Settling figure), but this one run does not separate it from the order of the decisions. The start vctl differs as well. The transistor trim leaves the ring at −56.4 ppm and the settle trim at
−1.1 ppm, but the model started from −56.4 ppm gives t_cross = 210.3 ns and tau_rec = 306.9 ns over the same span,
so the start error does not explain the difference in tau_rec.

The run was made again on the cells of commit 78624ca, with pump_p's diode scaled with the loads' fingers on vprop
(run whole_tt_78624ca, from the loop bench run loop_tt on the same cells, band 12, 836 CPU s of ngspice, 16 ring
cycles in every fb period). The whole loop gave t_cross 227.3 ns, t_rec 540 ns, tau_rec 232.6 ns and a lock error
of 6.56 ps, the settling run 247.1 ns, 520 ns, 236.4 ns and 6.23 ps, and the model 235.4 ns, 620 ns and 306.5 ns.
Against the whole loop the settling run is 8.7 % off in t_cross and 1.7 % in tau_rec, and the model 3.6 % and
31.8 %: the two closed runs now agree with the whole loop, and the model's slower return remains.

Pull-in run
-----------

Both runs above start within what the proportional path holds alone. The pull-in run (bench/pullin.py) tests the
hand-off from frequency acquisition to the detector, which ctrl relies on. It uses the settling run's testbench and
enters ctrl through its relock (strap boot_relock, deck parameter relock at the supply), so that ctrl aligns the
divider and passes the pumps to the detector at b = 4 from the present vctl. It starts 0.35 % away from 800 MHz,
beyond the largest error that acquisition hands off. The sign is the one whose correction the detector's offset
opposes. tables/bbpd.txt gives the offset as the skew at which the decision flips, and a negative offset decides up
at zero skew, which raises the frequency. The ring therefore starts fast when the offset is negative (ss) and slow
otherwise (tt and ff). The start vctl is the settle trim's, moved by the change of V_e that the fitted ring needs for
the start frequency, and the run prints the error that fb shows before the pumps take over (pullin_start_err_ppm).

The model runs first, as ``txloop step --relock`` on the loop bench's own tables with the start error written into
a copy of start.txt. The fitted divider has no align input, so ref is placed on the fitted divider's edges such
that the first decision (the ref edge at which pump_en rises, four cycles after the relock's third ref edge) sees
the phase error that the model's alignment leaves. From that decision the run lasts 1.25 times the model's time to
lock plus 50 reference cycles, at least 60 cycles and at most 3.6 µs, because the loop on transistors may lock later
than the model, and because after the phase first holds the integral path's overshoot keeps the decisions
one-sided for up to about 50 cycles. The runs therefore last 2.4 to 3.6 µs rather than the 1.5 µs first planned, because
the pull-in itself takes 1.3 to 2.3 µs on transistors and in the model. A run at ff that ended 28 cycles after its lock read a balance of −0.5 over
its last 20 cycles, where the model's balance at ff came back from −0.4 to within 0.1 of zero 50 cycles after its
lock.

Lock is judged on the phase errors e_k from the first decision on. The lock point is the mean of the last ten e_k,
and the lock width is two proportional steps at b = 4, 2·4·ΔTp/T·T_ref (48.8 ps at tt), because each decision
moves the phase by one step a cycle and acts one cycle late. The loop is locked from the first cycle that starts
ten consecutive cycles within the width of the lock point, and each later return beyond the width is a fall. A run
that never locks prints neither a time to lock nor a count of falls, so pullin_hold fails as unmeasured. ctrl's own
locked output needs two or three 64-cycle windows at b = 4 and three at b = 1, 6.4 to 7.7 µs after the first
decision in the model, so it does not rise within the run. The model's time by the same phase rule
(model_pullin_lock_ns) and its locked output (model_pullin_locked_ns) are printed beside the run's pullin_lock_ns.

==============  =================  ========  ==========================================================
row             figure             bound     reason
==============  =================  ========  ==========================================================
pullin_slope    pullin_slope_ps    ±2.4 ps   slope over the last 20 cycles, the settling run's bound at b = 4
pullin_balance  pullin_balance     ±0.5      mean decision over the last 20 cycles, derived below
pullin_hold     pullin_lock_falls  0         no fall after the loop is first locked
==============  =================  ========  ==========================================================

A mean decision m over the last 20 cycles holds a frequency offset of m·b·ΔTp/T on the proportional path. At
b = 4 that is at most 0.12 % at tt (4 × 305 ppm), below the start error, so with no integral path no mean can hold
the loop. Its phase then runs off, and every decision takes the same sign (m = ±1). With the integral path working,
vctl holds the frequency and the decisions dither about zero, where a limit cycle of four cycles leaves at most two
unmatched decisions in 20 (\|m\| ≤ 0.1) once the integral path has settled. The bound of 0.5 lies halfway between
that dither and a pinned sign. Over ten cycles the first run at tt after the loop's band moved to 19 read −0.4, with
the integral path still settling, so the balance is taken over the same 20 cycles as the slope.

The settling run's slope bound of 0.6 ps a cycle is a tenth of the proportional step at b = 1 (about 6 ps a
reference cycle at 800 MHz). At b = 4 the limit cycle moves the phase by about 24 ps a cycle, and the slope of that
dither over ten cycles exceeded 0.6 ps in about two windows of three: over the locked windows of the model's relock
at ff (36 windows) it ranged from −2.97 to +2.12 ps a cycle, and over those of the run at ff (17 windows) from −1.13
to +2.18 ps, and the first runs of this work read 0.954 ps at tt against 1.65 ps in the model. The bound is therefore
scaled with the gear to ±2.4 ps, and the slope is fitted over the last 20 cycles, over which the model's locked
b = 4 span (165 cycles from 3 to 6.3 µs, loop bench tables of these runs) gave at most 0.31, 1.31 and 0.16 ps a
cycle at tt, ff and ss, against 0.69, 3.12 and 0.67 ps over ten cycles. A loop bench run at tt outside CI, with pump_i's two steering
switches onto vctl moved to its dummy in the pull-in run's cells, read a slope of 48.8 ps a cycle and a balance of
+1 (every decision up), and never locked (schematic, fitted ring and divider).

The figures below are from the loop bench at each corner in the whole CI run ci_937b207, on the schematic with the
fitted ring and divider, beside the model's relock from the same start.

=======================================  ============  ==============  =============
figure                                   tt_27C_1v80   ss_125C_1v71    ff_m40C_1v89
=======================================  ============  ==============  =============
detector offset (ps)                     +0.43         −5.59           +1.37
start error, pullin_start_err_ppm        −3635         +3334           −3590
first phase error, run / model (ps)      192 / 181     893 / 867       199 / 181
time to lock, run / model (ns)           1320 / 1320   2280 / 2320     1400 / 1100
model's locked output (µs)               7.70          6.42            6.42
falls, run / model                       0 / 0         0 / 0           0 / 0
pullin_slope_ps, run / model             −0.096 / 0.72 −0.002 / −0.095 0.118 / 0.411
pullin_balance, run / model              0 / 0         0 / 0           0 / −0.1
lock width (ps)                          52.9          45.1            55.3
run length from the first decision (ns)  2650          3600            2375
run's analysis time (s)                  343           475             351
=======================================  ============  ==============  =============

At ss the start vctl gives 0.333 % rather than 0.35 %, still above the largest hand-off of the logic bench
(+0.322 %), and the model's lock time sets a run of 3.9 µs, which the 3.6 µs limit shortens. The run still locks
1.3 µs before its end. At ff the run's operating point first failed to converge and started vctl at 0.742 V
against 0.846 V, so vprop is given vctl's level as a guess, and a run whose vctl starts more than 1 mV from its
target gives no pull-in figures.

Rules for the parts still to be built
-------------------------------------

The following rules come from a second reading of the plan. They bind the parts that are not built yet and are
listed in signoff/pending until they are.

The integral pump delivers its charge in win whenever pump_en or fll is high, and the proportional pump steps
vprop only while pump_en is high. Frequency acquisition therefore runs with pump_en low and fll high, and the
preset and the trim of the loop bench run with both low.

The band search must leave room for temperature. The sizing sweeps show that a load which carries a given
conductance at V_e = 0.4 V and −40 °C needs V_e of about 0.71 V at 125 °C, and the reverse move needs about 0.22 V.
The preset level vc_mid therefore follows temperature, as the last section describes.

Frequency acquisition aligns the divider at the start of every count window, counts in 64-cycle windows while the
error is large, and ends on a zero count error in a 256-cycle window, or on a count of one that a last step at a
learnt gain corrects (doc/ctrl.rst). Accepting a count of one without that step would let an error of up to 0.75 %
through, beyond what the loop captures at b = 4 with the row's lowest loop constants.

The ring is sized so that at vc_mid, at every corner, the top band is above 800 MHz and the bottom band below
400 MHz, and not only at the ends of the control window. Otherwise the frequency step after the search could be
50 %, which takes longer than the lock time allows.

Preset level vc_mid
-------------------

vc_mid is the gate of a replica load (xmrep in pump_i) held in the state of the ring's loads in the replica
half-stage, and forced to a conductance set by resistors. The replica has the W/L of the load's unit and the loads'
length, its source on vdd and its drain at rd. A string of two res_high_po_0p35 resistors and an nfet_01v8 diode
copies the ring's swing reference, so that the drop across its top resistor R_T is the ring's swing V_sw (0.42 V
at tt, within 21 mV of the ring's at every corner). An amplifier holds rd at the string's tap ra by moving vc_mid,
through a follower, because its output cannot reach vc_mid with the input pair's tail near 0.9 V. Into rd flow the
string's current I_T = V_sw/R_T and nine units of a PTAT current I_P = n·U_T·ln 8/R_S, from a core of one unit and
eight (ΔV_GS over R_S). For a load in triode

    β·(V_e + V_sw/2 − V_DS/2)·V_DS = I_T + 9·I_P  at V_DS = V_sw,  so  V_e = (1/R_T + 9·n·U_T·ln 8/(R_S·V_sw))/β

with β the unit's gain factor. V_e follows 1/(µ_p·R) over temperature and process, as the loads' conductance does,
and the PTAT share (about 80 % of the current at 27 °C) raises it further with temperature. The share is needed
because the ring at a given tail current runs about 20 % slower at 125 °C than at −40 °C: a band chosen at one end
needs V_e 2.2 to 2.4 times apart at the two ends, while the loads' conductance moves by 1.68 to 1.72 times. R_S
sets the level.

The string and the amplifier have one operating point, since the string conducts from vdd at any state of the
amplifier. The PTAT core also has a state with no current, and its start-up (xmts1 to xmts3) pulls the core's
PMOS gate down while the core's NMOS gate ng stays low. Once the core runs, ng holds the start-up's middle node
below 14 mV and the start-up device is off. With vdd ramped from 0 in 5 µs, the core and vc_mid reach their
operating points at tt, ss and ff at −40 and 125 °C. On the previous ring the whole loop deck (bench/tb_loop.sp,
band 16, the transistor trim's start) found its operating point at every corner, with vc_mid at 0.752, 0.572 and
0.891 V at tt, ss and ff. Dynamic gmin stepping completed at tt and ss, and at ff true gmin stepping completed after
it failed. The loop deck has not been run with the redesigned ring.

res_high_po is chosen over res_xhigh_po. Its corner spread is ±11 % against ±15 %, and its temperature coefficient
(+0.5·10⁻³/K) is applied by the simulator. res_xhigh_po's model carries a coefficient of about −2.5·10⁻³/K on a
resistor whose value is an expression, and ngspice does not apply it (the simulated value moves by 0.02 % from
−40 to 125 °C), so a level set by it would differ on silicon from every simulated figure by up to 1.5 times over
the temperature range.

The replica is one of the ring's load units (0.42/0.35 µm). The previous replica was two units of 0.42/0.7 µm in
parallel, of the same W/L, and β per W/L is about 18 % lower at 0.35 µm, so R_T, the string's lower resistor and
R_S are now 191, 232 and 117 µm, 1.29 times their previous lengths. Of that, 1.2 times makes up for β and 1.07
times for the rest of the change in the level (runs vcm_CORNER of this work, pump_i alone).

==============================  ==========  ==========  ==========
V_e at vc_mid (mV)              −40 °C      27 °C       125 °C
==============================  ==========  ==========  ==========
tt, 1.80 V                      240.9       354.2       516.5
ss, 1.71 V, res and cap high    225.6       343.8       508.4
ff, 1.89 V, res and cap low     277.0       391.6       560.9
==============================  ==========  ==========  ==========

The −40 and 125 °C columns come from the temphold runs th_CORNER of this work, on the drawn ring from its
extraction with the pumps of this branch (m = 1/16 and 1.8 pF on isp and vcas then, neither of which the
bench exercises, since it holds vctl with the pumps idle), and the 27 °C column from the runs vcm_CORNER
(schematic, pump_i alone). vc_mid's V_e grows 2.14 times from −40 to 125 °C at tt. The temperature hold
reads +41.52, +30.48 and +49.42 mV at tt, ss and ff. The closest cases are band 12 for 800 MHz at tt and
band 15 at ss, chosen at 125 °C, which need V_e = 0.2415 and 0.2305 V at −40 °C, and band 9 for 800 MHz at
ff, chosen at −40 °C, which needs 0.5506 V at 125 °C. On the schematic of the ring with quarter-unit stacks
the hold read −61.5, +37.7 and +6.9 mV (runs thf_CORNER), missed at tt, where the search at −40 °C ended on
band 7 for 800 MHz far below the target (Design failures).

The circuit draws 2.2 µA in the string, 9.1 µA in the replica, 1.3 µA in the PTAT core, 0.5 µA in the start-up's
pull-up and 1.1 µA each in the amplifier's tail and the follower at tt and 27 °C (15.4 µA, 28 µW), and up to
20.1 µA at ff and 125 °C (runs vcmi_CORNER of this work). The preset buffer behind it is unchanged.

====================================  ==============  ==============
preset settling to 5 mV (µs)          two-unit        PNP reference
====================================  ==============  ==============
tt, from vctl = 0.4 / 1.1 V           2.35 / 2.35     2.30 / 2.36
ss, from vctl = 0.4 / 1.1 V           3.14 / 4.10     3.30 / 3.83
ff, from vctl = 0.4 / 1.1 V           1.96 / 1.56     1.85 / 1.65
====================================  ==============  ==============

The settling times were taken with the replica of two 0.42/0.7 µm units, whose level was the same, against the
earlier PNP reference, and were not run again with the single unit. They run from the rise of preset, with pump_i
and the loop filter alone at each corner's temperature. At ss vctl ends 25 mV above vc_mid (12 mV before), because
vc_mid sits 0.09 V lower there and the buffer's output device has less headroom, and from 1.1 V it is still 19 mV
from its end 3 µs after the rise.
