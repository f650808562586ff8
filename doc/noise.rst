Phase noise estimate
====================

ngspice has no periodic noise analysis, and its devices are silent in a transient. The phase noise of txclk is
therefore estimated from two kinds of simulation of the kit's devices. Charge kicks on the free-running ring give its
impulse sensitivity function (ISF), and ``.noise`` with the ring held at points of its cycle gives the noise of
each device at that point. Every figure in this document is such an estimate, from the schematic with estimated
wire loads, and no phase noise here was simulated directly.

The noise bench writes tables/noise.txt for the loop model. Each row holds the free-running phase noise that one
source alone gives the ring at one frequency, as the 1/f² part at 1 MHz offset and the 1/f³ corner. The loop model
turns the rows into seeded period noise inside the closed loop, with the bang-bang dither, and integrates the
jitter.

======  ====================================================================================================
source  content
======  ====================================================================================================
ring    channel noise of the ring's loads, input pairs and tails, and of the band switches on the load gates
vprop   noise voltage on vprop from pump_p's diode and mirrors and from the isq copy in pump_i
vbn     noise voltage on the tail bias from the replica amplifier and its swing reference
vctl    noise voltage on vctl from pump_i, idle and during win, on the loop filter
======  ====================================================================================================

Operating points
----------------

Both frequencies are taken where ctrl would run the loop at ss_125C_1v71. The band search runs at the preset level
vc_mid, which pump_i's preset buffer gives at the corner in bench/tb_temphold.sp, with vprop held equal to vctl.
As in ctrl, the bits of the band code are set from the top, a trial band is kept unless the ring runs faster than
the target, and the search ends on whichever of the last kept band and the band above it runs nearer the target.
The band that the deck chooses is checked against bench/search.py over the same trial frequencies. Secant steps on
vctl then bring the ring to the target, starting at vc_mid in the chosen band, where the search has already
measured it. V_e is taken from the threshold probe of the tuning table, and the bench fails when the trimmed V_e
lies outside the control window of 0.2 to 0.6 V. The band and both values of V_e are printed.

=========  ====  =================  ===============  ================  ================
frequency  band  V_e at vc_mid (V)  trimmed V_e (V)  ring power (mW)   ring (MHz)
=========  ====  =================  ===============  ================  ================
800 MHz    31    0.420              0.455            2.094             800.71
400 MHz    4     0.420              0.417            0.856             400.40
=========  ====  =================  ===============  ================  ================

The ring runs in bench/tb_isf.sp with vctl on the lpf cell through 50 Ω, vprop through 1 kΩ for the output
resistance of the pump_p diode, and cml2cmos with an inverter load on its output.

Impulse sensitivity
-------------------

One transient at each frequency carries 48 triangular current kicks, 20 ps wide at the base and six periods apart.
The kicks are 0.2 fC on p1 at 24 phases spread evenly over the cycle, 0.4 fC on p1 beside every third of them at
the same phase, and 0.2 fC on the tail of the first stage at 16 phases. The delay that a kick leaves is read from
lines fitted to the crossings of outp − outn between kicks, two periods after each kick, and met at the kick. In a
trial run at 800 MHz, fits that started one to five periods after each kick gave the same delays within 2 %. The
delays from rising and falling crossings differ by 10 fs rms at 800 MHz and 35 fs rms at 400 MHz, about 2 % of the
delays themselves, and their mean is used. The phase of a kick is counted from the preceding rising crossing of
outp − outn, the same reference as the bias points below.

The ISF is expressed as the delay per unit charge, h in s/C (1 ps/fC is 1000 s/C), and fitted with 8 harmonics on
p1 and 7 on the tail. Its mean over the cycle is a small difference of large samples, which 16 or 24 kicks resolve
poorly. The mean is therefore taken from four short runs in which a static current of +5 or −5 µA flows into p1
or into the tail, since a dc current I moves the frequency by −f·h_dc·I. The other outputs and tails take the ISF of p1
and of the first tail, delayed by their own lag behind p1 in the free-running waveform. The lags come out at
multiples of 1/8 cycle within 0.003.

======================================  ==========  ==========
ISF                                     800 MHz     400 MHz
======================================  ==========  ==========
p1, rms (ps/fC)                         2.395       5.812
p1, mean from static currents (ps/fC)   −0.120      −0.507
p1, mean of the kicks (ps/fC)           −0.213      −0.613
tail, rms (ps/fC)                       1.419       3.813
tail, mean from static currents         0.127       0.185
tail, mean of the kicks                 0.059       0.108
0.4 fC kicks against 0.2 fC kicks       0.9919      0.9985
======================================  ==========  ==========

The last row is the least-squares ratio of the delays of the 0.4 fC kicks, halved, to those of the 0.2 fC kicks at
the same phases, so the kicks are small enough to be linear. The kick transient takes 100 time steps a period. A run
at 800 MHz with 200 steps a period moved the rms ISF of p1 by 0.8 % and that of the tail by 6 %.

Device noise of the ring
------------------------

bench/tb_isf.sp holds the eight ring outputs and the four tails by voltage sources at the voltages that they have
at 24 points of the free-running cycle, and holds vctl, vprop and vbn as well, so that only the ring's own devices
reach the held nodes. The currents into the holds are summed through current-controlled sources whose gains are
the ISF of each node at that point. ``.noise`` on that sum gives, for each device d, H_d²·S_d, where S_d is the
device's noise current and H_d its effective ISF, the ISF of each node weighted by the share of the device's noise
current that reaches it. This holds for the input pairs, whose noise leaves an output and enters a tail, and for the
band switches, whose noise reaches the loads through their gates.

The white part of the ring is the cycle mean W = ⟨Σ_d H_d²·S_d,white⟩, which gives a timing diffusion of W/2 and

    L(1 MHz) = f0²·W / (2·(1 MHz)²)

The flicker part needs the mean of the signed product, M_d = ⟨H_d·S_d,flicker^0.5⟩, since flicker noise reaches the
phase through the dc term of the effective ISF. Two more senses at each point, one with fixed weights G (1 on the
outputs and 2 on the tails) and one with H + λG, give G_d²·S_d and (H_d + λG_d)²·S_d. G_d keeps its sign over the
cycle, so H_d·S_d^0.5 with a constant sign follows from the three. The flicker part of L is f0²·Σ_d M_d(f)²/(2f²),
and the corner is the offset at which it equals the white part, interpolated on a log-log scale between the sweep's
points at 0.1, 1 and 10 MHz. The corner is where the two parts meet, not an extrapolation of the value at 1 MHz,
because the kit's flicker noise does not fall exactly as 1/f.

=================================  ==========  ==========
share of the ring's noise          800 MHz     400 MHz
=================================  ==========  ==========
input pairs, white                 54.1 %      45.1 %
loads, white                       28.2 %      23.8 %
tails, white                       17.2 %      30.9 %
band switches and bias, white      0.5 %       0.2 %
tails, flicker at 1 MHz            60.2 %      44.7 %
input pairs, flicker at 1 MHz      32.3 %      32.1 %
loads, flicker at 1 MHz            7.5 %       23.2 %
=================================  ==========  ==========

The ring's corner is low because a device's flicker reaches the phase only through the cycle mean of its effective
ISF weighted by its own noise. The ISF of the outputs is nearly odd over half a cycle and its mean is small, so the
tails' flicker, through the tail's dc term, is the largest share.

Sources outside the ring
------------------------

vprop, vbn and vctl act on the ring as frequency modulation. Their noise voltage is taken from ``.noise`` on the
node itself, with both pumps in bench/tb_noise.sp and the ring held at the last of its 24 points, and the part of
each device that the kit models as flicker is separated from the rest. The ring's gain to each node comes from
tb_isf with the node moved by ±5 mV. vbn is forced through a 1 Ω source for its gain, which opens the replica loop.
The phase noise of a voltage noise S_v on a node of gain K is

    L(f) = K²·S_v(f) / (2f²)

vprop is taken as the mean of the up and dn states. vctl is taken with the integral pump idle and during win, the
latter weighted by the share 2·f_ref/f0 of every reference cycle that win takes. Its gain includes vprop following
vctl through isq, by 0.825 at 800 MHz and 1.083 at 400 MHz in a dc sweep. The noise on vctl is integrated by the
loop filter, so it falls as 1/f² and its L as 1/f⁴. Its row gives the value at 1 MHz, which overstates it above
1 MHz and understates it below.

=====  ==================  ==================  =====================================
node   gain at 800 MHz     gain at 400 MHz     white and flicker noise at 1 MHz, 800 MHz
=====  ==================  ==================  =====================================
vctl   −1014 MHz/V         −591 MHz/V          0.13 and 0.075 nV/√Hz
vprop  −346 MHz/V          −197 MHz/V          15 and 44 nV/√Hz
vbn    479 MHz/V           217 MHz/V           21 and 32 nV/√Hz
=====  ==================  ==================  =====================================

Results
-------

The table is tables/noise.txt from one run of the blocks bench (``signoff sim signoff/txclk.toml blocks``) at
ss_125C_1v71, on the schematic with estimated wire loads and with the ring's band segments switched through held
series pairs. Every value is an estimate of the free-running phase noise that one source alone gives the ring. The
other tables of this document and the checks below come from the same run. The run with 200 steps a period used the
earlier band switches, and the levels at 100 kHz and the flicker slope below come from an earlier run of the bench.

=======  ======  ====================  ===========
f (MHz)  source  1/f² part at 1 MHz    1/f³ corner
=======  ======  ====================  ===========
800      ring    −90.8 dBc/Hz          15.1 kHz
800      vprop   −109.0 dBc/Hz         13.6 MHz
800      vbn     −103.1 dBc/Hz         3.78 MHz
800      vctl    −138.6 dBc/Hz         240 kHz
400      ring    −92.3 dBc/Hz          4.74 kHz
400      vprop   −107.3 dBc/Hz         6.52 MHz
400      vbn     −113.4 dBc/Hz         4.30 MHz
400      vctl    −141.7 dBc/Hz         70.8 kHz
=======  ======  ====================  ===========

Below 1 MHz the flicker of vprop and vbn matters as much as the ring. At 100 kHz and 800 MHz the noise sweep itself
gives about −71 dBc/Hz for each of vprop and vbn against −70 dBc/Hz for the ring. The kit's flicker noise falls as
f^−0.84, so a 1/f³ line through the corner overstates the flicker part below the corner, by 3.4 dB at 100 kHz for
vprop at 800 MHz, and understates it above.

Checks
------

A seeded transient checks the white part. The noise of the first stage's load, input device and tail at one held
point of the cycle is taken from ``.noise`` and injected on every stage as sampled white currents (trrandom, held
for 1/16 of a period). Each current flows where its device's noise flows, from output to tail for the input
devices. The ring's period jitter over 300 periods, after 30 periods of settling, gives a timing diffusion of
1.751·10⁻¹⁵ s against 2.009·10⁻¹⁵ s from the ISF for the same sources, a ratio of 0.871.

The ratio is a variance estimated from 299 independent periods, so the length of the run alone leaves √(2/299) =
8.2 % rms. The row noise_check_800 holds it within 0.67 to 1.33, four times that spread either way. A noise level
off by a factor of 2 moves the ratio to 0.5 or 2, and an ISF off by 2 moves it to 0.25 or 4, so either fails the
row. A copy of bench/noise.py with the prediction doubled, run outside CI on the files of an earlier run with the
same figures, gave 0.436. The seeded run alone, repeated outside CI with seeds 2 and 3 at the same operating point
within 1 µV of vctl, gave 1.894·10⁻¹⁵ s and 1.879·10⁻¹⁵ s, ratios of 0.943 and 0.935. With the noise held for 1/32
of a period, as in the bench before its CPU time was cut, seed 1 gave 0.963 in a run of the blocks bench, and seeds
2 and 3 gave 1.008 and 0.943 against that run's prediction of 2.041·10⁻¹⁵ s. The shorter hold therefore reads about
6 % lower, which is within the spread above.

isf_linearity_F is 1 + a·q for a kick that delays the edges by h·q·(1 + a·q), so its distance from 1 is the
relative error of the ISF that the 0.2 fC kicks measure. The rows isf_linearity_800 and isf_linearity_400 hold it
within 0.95 to 1.05, a bias of at most 5 % in the ISF and 0.4 dB in the ring's phase noise.

A noise plot of vctl, vprop or vbn in which a transistor lists its channel noise but no 1/f noise, or whose flicker
part is not positive, fails the bench, and so do held runs of the ring whose devices show no 1/f noise. A plot that
lost its flicker vectors would otherwise enter the table as white noise alone.

The figure of merit L(1 MHz) − 20·log(f0/1 MHz) + 10·log(P/1 mW), with the ring's power including the replica
bias, is −145.6 dB at 800 MHz and −145.0 dB at 400 MHz.

Left out
--------

The estimate leaves out the noise of cml2cmos, presc23, swallow, the phase detector and the supply, and the
correlation between sources. The device noise is quasi-static, taken at the bias of each held point, and induced
gate noise is not modelled. In tb_isf, vprop comes from a source through 1 kΩ rather than from pump_p, and
vctl from a source through 50 Ω onto the filter. The band switches' noise reaches the loads through their gates at the 1 MHz transfer, not at the
harmonics of the ring. The ISF of the other stages is that of the first, delayed, so the extra load of the buffer
on the last stage is not seen in their ISF. The ring's layout is not drawn, so no figure is from an extracted
netlist.

Running the bench
-----------------

bench/noise.py runs at ss only. ``noise_run`` first takes vc_mid from the preset run and then starts three ngspice
processes one after the other: tb_isf for the operating points, gains, kicks and the seeded run, tb_isf again for
144 noise analyses of the held ring, and tb_noise for ten analyses of the other nodes. ``noise`` reads their logs
and files, prints the figures below as ``name = value`` and writes tables/noise.txt. Both ``.noise`` decks select
the sparse solver, because KLU refuses a noise analysis. Every noise analysis writes its whole plot, since ngspice
looks up a list of named vectors far more slowly than it writes all of them. In a separate run of ``noise_run`` that
gave the same figures as the run above, the preset run and the three ngspice processes took 319 CPU seconds.

=======================  ==========================================================
figure                   meaning
=======================  ==========================================================
ring_l1m_dbc_F           1/f² part of the ring's phase noise at 1 MHz, at F MHz
ring_corner_khz_F        1/f³ corner of the ring
SOURCE_l1m_dbc_F         the same for vprop, vbn and vctl
SOURCE_corner_khz_F      their corners
ring_fom_db_F            figure of merit of the ring
isf_linearity_F          0.4 fC kicks against 0.2 fC kicks
noise_check_ratio_800    seeded run against the ISF
noise_band_F             band chosen by the search at vc_mid
noise_ve_mv_F            trimmed V_e (mV)
=======================  ==========================================================
