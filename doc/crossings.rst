Crossing corners
================

The sign-off corners are three fixed combinations of process, temperature and supply. tt_27C_1v80 is typical,
ss_125C_1v71 has slow transistors with resistors and capacitors high, and ff_m40C_1v89 has fast transistors with
both low. The specification's ranges allow every other combination too. Before the corners count as closed, each
block's shortest bench is run once, outside CI, at the four crossings below.

====================  ===========  ========================  ===========  ======
crossing              transistors  resistors and capacitors  temperature  supply
====================  ===========  ========================  ===========  ======
ss_m40C_1v71          ss           high                      −40 °C       1.71 V
ff_125C_1v71          ff           low                       125 °C       1.71 V
ff_m40C_1v89_rc_high  ff           high                      −40 °C       1.89 V
ss_125C_1v71_rc_low   ss           low                       125 °C       1.71 V
====================  ===========  ========================  ===========  ======

The first two are sign-off corners moved in temperature and supply with ``signoff sim --at``, and their resistors
and capacitors stay those of the corner. The last two cross the passives against the transistors. Resistor and
capacitor settings are keys of a corner rather than parameters, so these two are corners of their own in
signoff/crossings/txclk_crossings.toml. That configuration includes nothing locked and repeats the three
sign-off corners, which can be run for reference. It is not matched by ``signoff/*.toml``, and ``make signoff``
never runs it.

Benches
-------

Each block runs on the shortest bench that drives it alone with its real load.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - block
     - bench
     - reason
   * - bbpd
     - bench/tb_bbpd.sp
     - the cell's only bench, about 2 minutes
   * - pump_i, pump_p
     - bench/tb_pump.sp
     - Both pumps with lpf and the ring in bands 0, 16 and 31 at three points of the window, in one process of
       17 to 21 minutes beside other runs. bench/tb_step.sp gives the loop constants and is allowed 45 minutes a
       corner.
   * - pump_i (fll path)
     - bench/tb_fll.sp
     - the fll and fup override with pump_en low, in one 60 ns transient
   * - lpf
     - bench/tb_lpf.sp
     - an AC analysis and one step of the array alone
   * - vco
     - bench/tb_vco.sp
     - Bands 0, 16 and 31 at the ends and the middle of the window. The blocks bench tunes all 32 bands.
   * - cml2cmos
     - bench/tb_cml2cmos.sp
     - seven input cases with presc23 and the dcc input as load, under a minute
   * - presc23
     - bench/tb_presc23.sp
     - Both moduli and the alternating case from 100 MHz to 1.75 GHz, about 2.5 minutes. bench/tb_divider.sp
       runs every N through swallow at one frequency each and judges the pair rather than the prescaler's range.
   * - swallow
     - bench/tb_swallow.sp
     - N = 16 and 15 from a clock source at 400 and 480 MHz, under a minute
   * - vctl leakage
     - bench/tb_leak.sp
     - Every band at V_e = 0.2, 0.4 and 0.6 V with both pumps idle, one DC sweep a band, read by bench/leak.py.
       It is run as a command bench of the crossing configuration.

Judged figures
--------------

A run fails when signoff reports an error, when a judged figure is missing or is not a number, or when it lies
outside its limit. Every other figure that a bench prints is kept and not judged. Bands 0 and 31 are the slowest
and fastest bands, and tb_vco gives the range rows at the window's ends.

.. list-table::
   :header-rows: 1
   :widths: 12 38 22 28

   * - bench
     - figure
     - limit
     - source
   * - tb_bbpd
     - sign_p10ps, sign_p100ps, sign_m10ps, sign_m100ps
     - 1, 1, 0, 0
     - up means fb is late
   * - tb_bbpd
     - t_resolve_p1ps_ns, t_resolve_m1ps_ns
     - at most 1 ns
     - block budget
   * - tb_bbpd
     - offset_ps
     - −3 to 3 ps
     - block budget
   * - tb_bbpd
     - skew_error_ps
     - at most 0.5 ps
     - the bench places its skews
   * - tb_pump
     - q_sign_ok
     - 1
     - up discharges vctl
   * - tb_pump
     - q_win_fc, q_win_fc_040, q_win_fc_060
     - at least 1 fC
     - charge per window
   * - tb_pump
     - q_dn_up_ratio, and dvprop_dn_mv_040 over dvprop_up_mv_040
     - 0.9 to 1.1
     - matched up and dn paths
   * - tb_pump
     - tau_vprop_ns_020, tau_vprop_ns_040, tau_vprop_ns_060
     - at most 0.5 ns
     - vprop time constant
   * - tb_fll
     - fll_ok
     - 1
     - project row fll_pump
   * - tb_lpf
     - lpf_c_pf, lpf_step_c_pf
     - 200 to 400 pF
     - filter capacitance
   * - tb_lpf
     - plate_m2_ratio
     - 1.98 to 2.02
     - m= honoured on the kit's capacitor
   * - tb_vco
     - f_b0_ve020_mhz, f_b31_ve060_mhz
     - at most 400, at least 800 MHz
     - osc_fmin, osc_fmax
   * - tb_vco
     - f_b0_ve040_mhz, f_b31_ve040_mhz
     - at most 400, at least 800 MHz
     - project rows osc_bottom_mid, osc_top_mid
   * - tb_vco
     - the other seven tuning points, monotonic_b16
     - printed and positive, 1
     - the ring oscillates and tunes
   * - tb_cml2cmos
     - duty_400_pct, duty_800_pct
     - 42 to 58 %
     - block budget
   * - tb_cml2cmos
     - the duty of the other five cases
     - printed
     - the buffer toggles
   * - tb_presc23
     - ratio and bad cycles of all 15 cases
     - 2, 3 or 2.5, and 0
     - counting
   * - tb_swallow
     - bad_periods, clk_per_fb for N = 16 and 15
     - 0, 8 and 7 ± 0.125
     - counting
   * - tb_swallow
     - win_clk, win_start_clk
     - 1 ± 0.15, 2 ± 0.3 clk cycles
     - divider_count's 0.3 and 0.6 ring periods
   * - tb_swallow
     - fb_duty
     - 40 to 60 %
     - block budget
   * - tb_swallow
     - mc_clk_n15, mc_max_n16
     - 1 ± 0.15 clk cycles, at most 171 mV
     - one divide-by-3 cycle for S = 1 and none for S = 0
   * - leak
     - leak_pct
     - at most 10 %
     - project rule on leakage onto vctl

Signs at 1 and 3 ps are printed and not judged, because a skew inside the offset budget may decide either way. The
matching limit of the pumps and the leakage rule come from the review of the first transistor loop.

Running
-------

``make crossings`` runs bench/crossings.py. It starts one ``signoff sim`` for each bench and crossing, at most two
at once (one on a machine with fewer than eight cores), each in its own folder under build/crossings/runs. The
benches ratio_ends and tuning_curves run at places of their own, given below, instead of the crossings. It then
judges every stored run again, writes build/crossings/summary.md and build/crossings/figures.csv, and exits
non-zero when a crossing run failed or was never made. A stored run whose cells, bench files or configuration have
changed since is reported stale and fails. Comments in SPICE files are left out of that comparison.

The script takes these options through ``CROSSINGS_FLAGS``:

===============  ==========================================================
option           effect
===============  ==========================================================
--bench NAME     this bench only (repeatable)
--crossing NAME  this crossing, sign-off corner or place only (repeatable)
--reference      the three sign-off corners as well
--summary        judge the stored runs again without running anything
===============  ==========================================================

For example, ``make crossings CROSSINGS_FLAGS="--bench tb_vco --bench leak"`` repeats the ring's benches after a
change to the ring and keeps the other runs. The 36 runs of the first nine benches took 28 minutes of wall time
and 54 CPU minutes with two processes.

Loop constants at the window's ends
-----------------------------------

The blocks bench fits the proportional step ΔTp/T and the ratio ΔTi/ΔTp at 800 and 400 MHz only, with vctl trimmed
to the target in the band that ctrl's search picks. A band chosen at one temperature holds its target at the other
with V_e moved toward an end of the window, where the square-law device of pump_i and the triode loads of the ring
no longer track. The command bench ratio_ends therefore runs bench/tb_step.sp with vctl held at V_e = 0.2 and
0.6 V in bands 0 and 31, at both ends of the temperature range at each sign-off corner:

============  ==============  ===========  ======
place         process corner  temperature  supply
============  ==============  ===========  ======
tt_m40C_1v80  tt_27C_1v80     −40 °C       1.80 V
tt_125C_1v80  tt_27C_1v80     125 °C       1.80 V
ss_m40C_1v71  ss_125C_1v71    −40 °C       1.71 V
ss_125C_1v71  ss_125C_1v71    125 °C       1.71 V
ff_m40C_1v89  ff_m40C_1v89    −40 °C       1.89 V
ff_125C_1v89  ff_m40C_1v89    125 °C       1.89 V
============  ==============  ===========  ======

Each place keeps its corner's supply, resistors and capacitors, and only the temperature is moved with ``--at``.
The deck's held mode (``hold = 1``, with ``bandhold`` and ``vehold``) sets vctl to vc_top − vehold from the
threshold probe, measures the ring's period there with the pumps idle, and then times the window to two of those
periods and the time step to 1/125 of one. The sign pattern and the fit (``txmeas step`` from 40 to 281 ns) are
those of the trimmed runs, and the trimmed runs themselves (``hold = 0``) are unchanged. Each case writes
tb_step_b<band>_ve0<V_e in 10 mV>.txt (tb_step_b31_ve060.txt, for example), so the four cases of a place run side
by side in one folder, a process each, as many at once as the machine has cores.

Each case prints ratio_pct and dtp_ppm with its label (ratio_pct_b31_ve060, for example), and bench/crossings.py
judges them against the int_ratio row (6.25 % ± 30 %, 4.375 to 8.125 %) and the prop_step row (300 ppm ± 30 %,
210 to 390 ppm). The bench also prints dtp_sign_ok, dti_sign_ok, fit_rms_ppm, drift_ratio_pct, f_mhz and vctl_mv
for each case, which are kept and not judged, and writes tables/ends.txt. A case that cannot be run or fitted
prints none of its figures, so its place fails. build/crossings/summary.md gives the result as one table:

=====================  ==============  ============  ============  ============  ============  ============  ============
figure                 row             tt_m40C_1v80  tt_125C_1v80  ss_m40C_1v71  ss_125C_1v71  ff_m40C_1v89  ff_125C_1v89
=====================  ==============  ============  ============  ============  ============  ============  ============
ratio_pct_b0_ve020     4.375 to 8.125
dtp_ppm_b0_ve020       210 to 390
ratio_pct_b0_ve060     4.375 to 8.125
dtp_ppm_b0_ve060       210 to 390
ratio_pct_b31_ve020    4.375 to 8.125
dtp_ppm_b31_ve020      210 to 390
ratio_pct_b31_ve060    4.375 to 8.125
dtp_ppm_b31_ve060      210 to 390
=====================  ==============  ============  ============  ============  ============  ============  ============

A figure outside its row is marked "(out)", and a figure that was not printed reads "none".

One place is run alone with ``signoff sim signoff/crossings/txclk_crossings.toml ratio_ends --corner tt_27C_1v80
--at temp=-40``. That run (ends_tt_m40, on the schematic cells of 9431ace) took 237 s of wall time and 575 CPU
seconds, of which the case in band 31 at V_e = 0.6 V took 236 s.

Tuning curves
-------------

The command bench tuning_curves runs the tuning runs of bench/tuning.py in all 32 bands at V_e = 0.2, 0.3, 0.4, 0.5
and 0.6 V, 160 points shared among as many processes as the machine has cores, and finds the preset level as the
blocks bench does. It writes tables/tuning.txt, tables/ring.txt and tables/preset.txt in its run folder and prints
tuning_points, preset_ve_mv, vco_fmin_mhz and vco_fmax_mhz. It runs at the three sign-off corners, for example
with ``make crossings CROSSINGS_FLAGS="--bench tuning_curves"``. At tt_27C_1v80 alone (``signoff sim
signoff/crossings/txclk_crossings.toml tuning_curves --corner tt_27C_1v80``, run curves_tt on the schematic cells
of 9431ace) it took 147 s of wall time and 608 CPU seconds.

doc/plot_tuning.py draws doc/tuning.png from one run folder a corner, given in the order of the panels::

    /usr/bin/python3 doc/plot_tuning.py build/crossings/runs/tuning_curves/tt_27C_1v80/signoff/spec/tuning_curves/* \
        build/crossings/runs/tuning_curves/ss_125C_1v71/signoff/spec/tuning_curves/* \
        build/crossings/runs/tuning_curves/ff_m40C_1v89/signoff/spec/tuning_curves/*

Each panel shows f against V_e in every band, with 400 and 800 MHz and the preset's V_e marked, and is titled with
its folder's name, temperature, supply and the ring's netlist as signoff named it (schematic or extracted). The run
folders are printed at the foot of the figure and in the PNG's description. A blocks run's folder can be plotted
too, but its table holds only the window's ends in most bands, so those bands are drawn as straight lines, and the
preset's V_e is then read from the pump bench's tables/filter.txt. The script needs Debian's python3-matplotlib
and python3-numpy, which CI does not install.

First run
---------

The first run was made on the cells as committed in 75b3bd4, which are schematics with estimated wire loads,
simulated by ngspice 45 through ``signoff sim``. No figure below comes from the model or from an extracted layout.
The leakage bench was the version of bench/leak.py and bench/tb_leak.sp that was in the working tree at the time.
tb_bbpd, tb_pump, tb_swallow and the leakage bench were also run at the sign-off corners, to tell a failure that is
new at a crossing from one already met at a sign-off corner.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - bench
     - ss_m40C_1v71
     - ff_125C_1v71
     - ff_m40C_1v89_rc_high
     - ss_125C_1v71_rc_low
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - tb_bbpd
     - fail
     - fail
     - fail
     - fail
     - pass
     - fail
     - fail
   * - tb_pump
     - fail
     - fail
     - fail
     - fail
     - fail
     - fail
     - fail
   * - tb_fll
     - pass
     - pass
     - pass
     - pass
     - not run
     - not run
     - not run
   * - tb_lpf
     - pass
     - pass
     - pass
     - pass
     - not run
     - not run
     - not run
   * - tb_vco
     - fail
     - fail
     - fail
     - fail
     - not run
     - not run
     - not run
   * - tb_cml2cmos
     - pass
     - pass
     - pass
     - pass
     - not run
     - not run
     - not run
   * - tb_presc23
     - pass
     - pass
     - pass
     - pass
     - not run
     - not run
     - not run
   * - tb_swallow
     - fail
     - pass
     - pass
     - fail
     - pass
     - fail
     - pass
   * - leak
     - pass
     - fail
     - pass
     - fail
     - fail
     - fail
     - pass

The main figures of the same run are given below. A dash marks a bench that was not run at that corner.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - figure
     - ss_m40C_1v71
     - ff_125C_1v71
     - ff_m40C_1v89_rc_high
     - ss_125C_1v71_rc_low
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_m40C_1v89
   * - bbpd offset (ps)
     - −6.50
     - 10.0 or more
     - 1.35
     - −5.55
     - 0.45
     - −5.55
     - 1.35
   * - bbpd slower resolution of ±1 ps (ns)
     - 0.98
     - 0.45
     - 1.22
     - 0.65
     - 0.73
     - 0.65
     - 1.22
   * - charge per window at V_e = 0.2 V (fC)
     - 2.01
     - 2.30
     - 2.17
     - 2.22
     - 2.12
     - 2.23
     - 2.16
   * - dn over up integral charge
     - 1.126
     - 0.925
     - 0.941
     - 1.108
     - 1.019
     - 1.109
     - 0.941
   * - vprop step up and dn at V_e = 0.4 V (mV)
     - 0.540, 0.283
     - 0.697, 0.475
     - 0.720, 0.409
     - 0.621, 0.408
     - 0.642, 0.397
     - 0.626, 0.407
     - 0.723, 0.409
   * - longest vprop time constant (ns)
     - 0.21
     - 0.36
     - 0.21
     - 0.30
     - 0.25
     - 0.30
     - 0.21
   * - lpf capacitance (pF)
     - 336.6
     - 265.3
     - 336.6
     - 265.3
     - −
     - −
     - −
   * - band 0 at V_e = 0.2 and 0.4 V (MHz)
     - 365, 588
     - 213, 347
     - 390, 659
     - 195, 319
     - −
     - −
     - −
   * - band 31 at V_e = 0.4 and 0.6 V (MHz)
     - 1297, 1714
     - 786, 1107
     - 1478, 2080
     - 717, 988
     - −
     - −
     - −
   * - cml2cmos duty over all cases (%)
     - 48.4 to 48.9
     - 50.6 to 51.4
     - 49.6 to 50.1
     - 50.0 to 50.2
     - −
     - −
     - −
   * - presc23 bad cycles over all cases
     - 0
     - 0
     - 0
     - 0
     - −
     - −
     - −
   * - earliest win start (clk cycles)
     - 1.677
     - 1.812
     - 1.844
     - 1.684
     - 1.782
     - 1.684
     - 1.844
   * - largest leakage onto vctl (nA)
     - 0.024
     - 3837
     - 5.69
     - 168
     - 20.2
     - 168
     - 5.69
   * - leakage over the pump's average current (%)
     - 0.017
     - 2494
     - 3.76
     - 112
     - 13.9
     - 112
     - 3.76

fll passed at every crossing, with 1.46 to 4.17 fC a window for fup high and 1.57 to 4.39 fC for fup low.

Failures of the first run
-------------------------

Each failure is listed with what it means for the design. Whether a case is mended and kept as a row of the
project, or listed as unmet, is decided for each one.

Phase detector offset, fast and hot at low supply
    At ff_125C_1v71 the bisection for the offset ended at +10 ps, the end of its span, and a fb edge 10 ps late was
    decided as dn. The offset is therefore more than 10 ps, against 1.35 ps at ff_m40C_1v89. The ref delay chain
    and the fb replica path drift apart when fast transistors run hot at low supply. The loop would lock with fb
    more than 10 ps behind ref, which adds directly to the lock error of the tr_lock rows (30 ps) and shifts the
    balance that the lock detector reads.

Phase detector offset, slow transistors
    The offset is −6.50 ps at ss_m40C_1v71 and −5.55 ps at ss_125C_1v71_rc_low, against 3 ps. The second equals
    the sign-off ss corner's, which is already listed as a missed block budget. Cold makes it 1 ps worse.

Phase detector resolution at 1 ps
    At ff_m40C_1v89_rc_high a 1 ps input took 1.22 ns to resolve, against 1 ns. The sign-off ff corner gives the
    same figure, because its 1.35 ps offset leaves a +1 ps input 0.35 ps from the threshold. The decision still
    comes before the window, which opens two prescaler cycles after fb. Since the sign is held for the whole
    reference cycle, the delay only moves the start of the proportional step.

Phase detector bench stops slow and cold
    At ss_m40C_1v71 tb_bbpd stopped with "timestep too small" at the falling ref edge 32 ns into its power run, so
    bbpd_power_uw is void there. The decision and offset cases ran to the end. A copy of the bench with gear
    integration stopped at the same instant. The cause has not been traced to the circuit or to the solver.

Unequal proportional steps
    The dn step of vprop is 0.52 to 0.68 of the up step at every crossing, and 0.57 to 0.65 at the sign-off
    corners, against a match within 10 %. The worst case is ss_m40C_1v71, with 0.283 mV against 0.540 mV. A
    bang-bang loop with unequal steps settles where the up and dn decisions offset the difference, which moves the
    phase at lock and makes the proportional step depend on the pattern of decisions. This narrows the margin of the
    prop_step and int_ratio rows. The slow and cold crossing is somewhat worse than any sign-off corner.

Unequal integral charge, slow transistors
    The dn window delivers 1.126 times the charge of the up window at ss_m40C_1v71 and 1.108 times at
    ss_125C_1v71_rc_low (1.109 at the sign-off ss corner), against 1.1. The integral path then drifts by the
    excess in every pair of opposite decisions, and the integral step differs by direction.

Bottom band too fast at vc_mid when cold
    Band 0 runs at 588 MHz at ss_m40C_1v71 and 659 MHz at ff_m40C_1v89_rc_high at V_e = 0.4 V, against 400 MHz.
    The project row osc_bottom_mid is already missed at tt and ff and listed. Slow transistors miss it too when
    cold, and the ring's resize must cover ss at −40 °C as well.

Top band too slow at vc_mid when hot
    Band 31 runs at 786 MHz at ff_125C_1v71 and 717 MHz at ss_125C_1v71_rc_low at V_e = 0.4 V, against 800 MHz
    (osc_top_mid). The ss figure equals the sign-off corner's, which is listed. The ff figure is new. A band search
    at vc_mid finds no band for 800 MHz there, though band 31 reaches 800 MHz at V_e of about 0.41 V, inside the
    window. The range rows osc_fmin and osc_fmax are met at every crossing.

Window start at the top of the divider's range, slow transistors
    With a 480 MHz clock (960 MHz from the ring) win starts 1.677 clock cycles after fb at ss_m40C_1v71 and 1.684 at
    ss_125C_1v71_rc_low, against 2 ± 0.3. The sign-off ss corner gives the same 1.684. The window is still exactly
    one clock cycle wide, so it spans one divide-by-2 cycle and the charge per window is unchanged. It is the fb
    edge that arrives 0.32 clock cycles (about 670 ps) later than the window's. The divider's own rule on the window
    start has no margin left at slow corners near 1.2 times the top frequency. bench/tb_divider.sp, which applies
    that rule through presc23, was not run at the crossings.

Leakage onto vctl when hot
    At ff_125C_1v71 the off band switches of the ring push 3837 nA into vctl in band 0 at V_e = 0.6 V, 2494 % of the
    integral pump's average current. At ss_125C_1v71_rc_low it is 168 nA, or 112 %. The same bench gives 13.9 %
    at tt and 112 % at the sign-off ss corner, and the cold crossings pass. Hot, vctl drifts faster than the
    integral path corrects, and the loop cannot hold lock in the low bands. The crossings must be run again once no
    off device of the ring has a large voltage across it on vctl or vprop.

Figures not judged
------------------

At ss_m40C_1v71 the pump bench puts the preset level vc_mid at V_e = 0.237 V, near the slow end of the window, and
vprop sits 109 mV above vctl at V_e = 0.4 V, where the other crossings give −24 to −27 mV. Neither figure has a
limit, but both bear on the temperature-following vc_mid that is still to be built.

Second run
----------

The second run was made on the cells of ab78253, with the ring's held band switches, the second pump design and
pump_p's held switches, as schematics with estimated wire loads simulated by ngspice 45 through ``signoff sim``.
No figure below comes from the model or from an extracted layout. The detector, ring, buffer, prescaler, divider
and filter runs were started on 5b42486, whose files for those benches are the same as in ab78253, and the pump,
fll and leakage runs were made again on ab78253. ``--summary``, run in a checkout of ab78253, judged none of the
36 runs stale. Two pump runs first passed the configuration's 30-minute time-out while a sign-off run shared the
machine and were run again. The four pump runs that passed took 16.6 to 21.1 minutes. The sign-off corners were not run here, since the
blocks bench runs the same benches there in CI. The runs took 179 CPU minutes.

====================  ============  ============  =====================  ====================
bench                 ss_m40C_1v71  ff_125C_1v71  ff_m40C_1v89_rc_high   ss_125C_1v71_rc_low
====================  ============  ============  =====================  ====================
tb_bbpd               fail (2)      fail (2)      fail (1)               fail (1)
tb_pump               pass          pass          pass                   pass
tb_fll                pass          pass          pass                   pass
tb_lpf                pass          pass          pass                   pass
tb_vco                fail (1)      fail (1)      fail (1)               fail (1)
tb_cml2cmos           pass          pass          pass                   pass
tb_presc23            pass          pass          pass                   pass
tb_swallow            fail (1)      pass          pass                   fail (1)
leak                  pass          pass          pass                   pass
====================  ============  ============  =====================  ====================

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - figure
     - ss_m40C_1v71
     - ff_125C_1v71
     - ff_m40C_1v89_rc_high
     - ss_125C_1v71_rc_low
   * - bbpd offset (ps)
     - −6.50
     - 9.99
     - 1.36
     - −5.56
   * - bbpd slower resolution of ±1 ps (ns)
     - 0.98
     - 0.45
     - 1.22
     - 0.65
   * - charge per window at V_e = 0.2 V (fC)
     - 2.13
     - 1.93
     - 1.74
     - 2.19
   * - dn over up integral charge
     - 0.967
     - 0.973
     - 0.948
     - 0.982
   * - dn over up vprop step at V_e = 0.4 V
     - 0.996
     - 1.011
     - 0.989
     - 1.004
   * - vprop time constant at V_e = 0.2 V, band 16 (ns)
     - 0.27
     - 0.38
     - 0.25
     - 0.33
   * - longest vprop time constant (ns)
     - 0.35
     - 0.66
     - 0.36
     - 0.66
   * - band 0 at V_e = 0.2 and 0.4 V (MHz)
     - 365, 588
     - 214, 348
     - 390, 659
     - 195, 319
   * - band 31 at V_e = 0.4 and 0.6 V (MHz)
     - 1297, 1714
     - 786, 1107
     - 1478, 2080
     - 717, 988
   * - earliest win start (clk cycles)
     - 1.677
     - 1.812
     - 1.844
     - 1.684
   * - largest leakage onto vctl (nA)
     - 0.0818
     - 0.147
     - 0.0644
     - 0.201
   * - leakage over the pump's average current (%)
     - 0.0714
     - 0.156
     - 0.0359
     - 0.159
   * - fll charge a window, fup high and low (fC)
     - −1.63, 1.54
     - −3.97, 4.01
     - −3.25, 3.10
     - −2.53, 2.48

The pumps now meet their matching and the leakage its rule at every crossing. The largest leakage onto vctl is
0.147 nA at ff_125C_1v71 (0.156 % of the pump's average current), where the first run gave 3837 nA. The integral
charges of dn and up differ by 1.8 to 5.2 % and the vprop steps by 0.4 to 1.1 %. fll passed at every crossing, with
−1.63 to −3.97 fC a window for fup high and 1.54 to 4.01 fC for fup low.

The detector, the ring and the divider are the cells of the first run, and their figures and failures are the
same: the detector's offset at ss_m40C_1v71 (−6.50 ps), ff_125C_1v71 (+10 ps or more, with a fb edge 10 ps late
decided as dn) and ss_125C_1v71_rc_low (−5.56 ps), its 1.22 ns resolution of a 1 ps input at ff_m40C_1v89_rc_high
and the stop of its power run at ss_m40C_1v71, the bands at vc_mid at all four crossings, and the window start at
the top of the divider's range at the two slow crossings. Each stays listed in signoff/pending.
