Device sizing sweeps
====================

The ring loads and the diode of the proportional pump are pfet_01v8_lvt at L = 0.7 µm, and the square-law device
of the integral pump is pfet_01v8_lvt at a long channel. The sweeps below were run to check that choice against the
regular pfet_01v8 and to give the gm/ID, triode and delay figures from which the leaf cells are sized. Every figure here is a
schematic-level device sweep of the kit's own models, with junction areas and no layout parasitics.

The sweeps are run by ``make sizing``, which calls ``/usr/bin/python3 sizing/sweep.py``. The script writes its
ngspice decks, logs and CSV tables to build/sizing/, which is built and never committed. It loads
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` at each process corner, runs ngspice in batch mode with a
single thread, and exits non-zero when ngspice reports an error or any expected value is missing. A full run takes
about 85 s and starts six ngspice processes, one after the other.

Every device is a single finger of W = 4 µm, and currents and conductances are given per µm of width.

======  ===========  ==============
corner  temperature  supply
======  ===========  ==============
tt      27 °C        1.80 V
ss      125 °C       1.71 V
ff      −40 °C       1.89 V
======  ===========  ==============

gm/ID tables
------------

Each device and length has one table a corner, gmid_DEVICE_lL_CORNER.csv (for example
gmid_pfet_01v8_lvt_l0.7_tt.csv). The gate is swept in 10 mV steps from 0 to the corner's supply at a drain-source
voltage of half the supply. PMOS values are magnitudes.

=========  ======  ================================
column     unit    content
=========  ======  ================================
vgs        V       gate-source voltage
id_per_um  µA/µm   drain current per µm of width
gm_id      1/V     transconductance efficiency
gm_gds             intrinsic gain
ft         GHz     gm / (2π·Cgg)
=========  ======  ================================

Cgg is the total gate capacitance, taken from a 1 MHz small-signal analysis at every bias point. The model's own
cgg output leaves out the overlap capacitance and reads about 35 % low at L = 0.15 µm.

The table below gives the bias for gm/ID = 10 V⁻¹ at tt, read on the strong-inversion side.

=============  ======  =======  ==========  ======  ========
device         L (µm)  vgs (V)  id (µA/µm)  gm/gds  ft (GHz)
=============  ======  =======  ==========  ======  ========
nfet_01v8      0.15    0.84     27.5        19      35.3
nfet_01v8      0.3     0.83     14.7        64      11.1
nfet_01v8      0.5     0.80     8.78        112     4.38
nfet_01v8      1       0.77     4.52        146     1.21
pfet_01v8      0.15    0.83     5.02        8.4     7.64
pfet_01v8      0.5     1.13     2.22        108     1.28
pfet_01v8      1       1.17     1.16        336     0.35
pfet_01v8_lvt  0.35    0.42     1.83        16      2.30
pfet_01v8_lvt  0.7     0.58     1.04        40      0.60
pfet_01v8_lvt  4       0.61     0.156       335     0.015
=============  ======  =======  ==========  ======  ========

Note that pfet_01v8 at L = 0.15 µm never reaches the weak-inversion slope of the other devices. Its gm/ID stays
between 14 and 15 V⁻¹ from 0.3 to 0.7 V and rises only in its leakage below 0.2 V.

Load triode table
-----------------

triode.csv holds the pfet_01v8_lvt load at L = 0.7 µm for the three corners, with the source-gate voltage vsg
swept in 5 mV steps. gds_per_um is the drain conductance at \|Vds\| = 50 mV. g_swing_per_um is the large-signal
conductance I/V at \|Vds\| = V_sw = 0.4 V, which is the conductance β_L·V_e that sets the ring's period. Both are in
µS/µm. At the window's ends and middle the load gives:

======  =============  =============  =============
corner  V_e = 0.2 V    V_e = 0.4 V    V_e = 0.6 V
======  =============  =============  =============
tt      18.2 µS/µm     36.3 µS/µm     57.6 µS/µm
ss      14.5 µS/µm     27.3 µS/µm     42.0 µS/µm
ff      23.2 µS/µm     47.8 µS/µm     77.4 µS/µm
======  =============  =============  =============

The conductance is close to linear in V_e. From the slow to the fast end of the window it grows by 3.16 times at
tt against the ideal 3.

Control window
--------------

The effective overdrive of a load is V_e = vdd − vctl − \|Vtp\| − V_sw/2 with V_sw = 0.4 V, and the window is
V_e = 0.2 to 0.6 V. \|Vtp\| is found by the constant-current method at \|Id\| = 100 nA·W/L and \|Vds\| = 50 mV, on
a device of W = 4 µm and L = 0.7 µm. The column vtp_triode is the threshold implied by the swing conductance, from a
straight line through g_swing over the window, and shows how well the simple V_e model fits the device.

The tail of the ring and the integral pump need about 0.35 V below vctl, so ve_max is the largest V_e whose vctl
stays at or above 0.35 V. The window is cut where ve_max is below 0.6 V. The columns vctl 0.2, vctl 0.4 and
vctl 0.6 give vctl in volts for V_e = 0.2, 0.4 and 0.6 V. The run writes window.csv and prints the table.

=============  ================  =======  ==========  =========  =========  =========  ======  ======
device         case              \|Vtp\|  vtp_triode  vctl 0.2   vctl 0.4   vctl 0.6   ve_max  window
=============  ================  =======  ==========  =========  =========  =========  ======  ======
pfet_01v8_lvt  tt 27 °C 1.80 V   0.490    0.519       0.910      0.710      0.510      0.760   full
pfet_01v8_lvt  ss 125 °C 1.71 V  0.413    0.417       0.897      0.697      0.497      0.747   full
pfet_01v8_lvt  ff −40 °C 1.89 V  0.524    0.569       0.966      0.766      0.566      0.816   full
pfet_01v8_lvt  ss −40 °C 1.71 V  0.701    0.708       0.609      0.409      0.209      0.459   cut
pfet_01v8      tt 27 °C 1.80 V   0.998    0.976       0.402      0.202      0.002      0.252   cut
pfet_01v8      ss 125 °C 1.71 V  0.847    0.827       0.463      0.263      0.063      0.313   cut
pfet_01v8      ff −40 °C 1.89 V  1.100    1.072       0.390      0.190      −0.010     0.240   cut
pfet_01v8      ss −40 °C 1.71 V  1.129    1.098       0.181      −0.019     −0.219     0.031   none
=============  ================  =======  ==========  =========  =========  =========  ======  ======

pfet_01v8_lvt keeps the whole window at the three sign-off corners, with vctl at 0.50 V or more at the fast end.
pfet_01v8 loses the upper part of the window at every corner, because its threshold is 0.85 to 1.1 V, and it has
no window at all at the slow and cold crossing. The loads, the square-law device and the diode are therefore
pfet_01v8_lvt.

The slow and cold crossing (ss, −40 °C, 1.71 V) is not a sign-off corner, but it is inside the specified ranges.
There the lvt window ends at V_e = 0.46 V if vctl must stay at 0.35 V or more, so the fast end of each band is
lost and the band overlap must cover it, or the tail and the pump must work with less headroom.

Temperature
-----------

A band that is chosen at one end of the temperature range must still reach its frequency at the other. For each
process the load is set to V_e = 0.4 V at one extreme, and the V_e that gives the same swing conductance, hence the
same frequency, at the other extreme is found. V_e at each temperature uses that temperature's own \|Vtp\|. The
result does not depend on the supply, which moves only vctl. temperature.csv lists every process at 1.71, 1.80
and 1.89 V, and the table below gives 1.71 V.

=======  =============  ==============  ==========  ==========  ========  ==========
process  from, to (°C)  g at V_e = 0.4  V_e needed  vctl, from  vctl, to  edge ratio
=======  =============  ==============  ==========  ==========  ========  ==========
tt       −40, 125       49.7 µS/µm      0.708 V     0.498 V     0.477 V   0.827
tt       125, −40       26.2 µS/µm      0.216 V     0.785 V     0.682 V   1
ss       −40, 125       50.0 µS/µm      0.706 V     0.409 V     0.391 V   0.837
ss       125, −40       27.1 µS/µm      0.216 V     0.697 V     0.593 V   1
ff       −40, 125       47.7 µS/µm      0.701 V     0.586 V     0.571 V   0.830
ff       125, −40       25.1 µS/µm      0.218 V     0.872 V     0.767 V   1
=======  =============  ==============  ==========  ==========  ========  ==========

Edge ratio is the conductance at the nearer window end as a share of the conductance needed.

A band chosen at 125 °C stays inside the window at −40 °C, at V_e = 0.22 V. A band chosen at −40 °C leaves the
window at 125 °C in every process. It needs V_e = 0.70 to 0.71 V, and at the window's fast end it reaches only
83 % of the conductance, which is about 17 % of frequency. In this direction vctl itself moves by only 15 to 21 mV,
because the fall of \|Vtp\| by about 0.29 V nearly cancels the loss of mobility. The excess is in V_e alone, so
headroom is not the limit (vctl stays at 0.39 V or more at 1.71 V). What binds is the pumps' tracking above
V_e = 0.6 V. A loop that keeps its band over temperature must therefore either meet the ratio rows up to
V_e = 0.71 V, or have its band chosen at low temperature nearer the slow end of the window.

FO4 delay
---------

delay.csv holds the delay of an inverter (nfet_01v8 W = 1 µm, pfet_01v8 W = 2 µm, both L = 0.15 µm) driving four
copies of itself, each of which drives an inverter four times its size. Its input comes from an identical inverter
that also drives four loads, so the input edge is an FO4 edge. The delay is the mean of the falling and rising
output delays, taken at half the supply on the second edges of a 500 MHz input.

======  ======  ======  ======  ======  ======
corner  1.62 V  1.71 V  1.80 V  1.89 V  1.98 V
======  ======  ======  ======  ======  ======
tt      83.3    75.6    69.4    64.5    60.4
ss      98.0    89.8    83.2    77.8    73.3
ff      72.5    65.5    59.9    55.5    52.0
======  ======  ======  ======  ======  ======

Delays are in ps. At each corner's own supply the FO4 delay is 69.4 ps (tt), 89.8 ps (ss) and 55.5 ps (ff).

Limits of the sweeps
--------------------

The sweeps cover single devices and one inverter. No differential stage with its tail was swept, so the ring's
stage delay comes from the oscillator bench rather than from these tables. Mismatch was not swept, and the mc
corners were not loaded. The threshold is a constant-current threshold, which is lower than the triode threshold
by up to 45 mV at ff and −40 °C, so V_e at that corner is read about 45 mV high against the conductance.
