Design failures
===============

Each note below is a failure met while the blocks were designed, with its cause and its fix. Every figure is from
the schematic with estimated wire loads at tt_27C_1v80 unless a corner is named.

Ring
----

Replica tails stuck at a low current
    The first replica amplifier used pfet_01v8, whose threshold near 1 V kept its output from pulling vbn high
    enough. The amplifier's PMOS devices are now pfet_01v8_lvt.

Ring too fast with too little swing
    With only the loads' own drain capacitance the bare ring ran near 2 GHz with about 0.1 V of swing. A fixed MOS
    capacitor on every ring node brought band 16 at V_e = 0.4 V to 800 MHz, and halving the load unit to one finger
    then cut the ring's power from 3.9 to 1.9 mW and halved the capacitance on vprop.

Replica loop oscillating in the low bands
    At low current the swing loop oscillated with a period of about 15 ns, and the replica node swung from 0.1 to
    1.7 V. The amplifier's current was cut to 5 µA and an 850 fF compensation capacitor was added.

Model bins missed by multi-finger devices
    Runs without the sky130 compatibility mode (ngbehavior=hsa) picked model bins by total width and stopped with a
    negative saturation velocity. Every run now goes through signoff, whose start-up file sets the mode. With it, a
    device of total width w and nf fingers behaves exactly like nf single fingers. A few lvt devices with 0.42 µm
    fingers still fell just below a bin's edge in the pumps, which now use fingers of 0.5 µm or more.

Pumps
-----

Band switches leaking onto vctl
    Gate switches copied from the ring leaked 11 nA onto vctl through off lvt devices. The square-law device in
    pump_i now switches the drains of its band segments, which leaves 0.6 pA. The ring's own gate switches still
    draw 11.6 nA from vctl at 27 °C, and their leakage at 125 °C is not measured yet.

Square-law current starved at the fast end of the window
    The first drain switches of the square-law segments were too narrow, and I_S fell by 18 % at V_e = 0.6 V. They
    are now 1 µm wide for each unit.

Phase detector
--------------

Offset of +74 ps
    The sense amplifier decides about 50 ps after its own clock edge, and the ref buffer was slower than the fb
    buffer. fb and fbb now pass through copies of the clock driver and of the sense amplifier before the input
    pair, which tracks the amplifier's delay over corners.

Offset moving over corners
    With plain inverters as the fb delay, the offset moved by about 7 ps between ss and ff, because the sense
    amplifier's delay changes more than an inverter's. The sense-amplifier copies and sized ref inverters brought
    the offsets to 0.45 ps at tt, 1.35 ps at ff and −5.55 ps at ss. The ss figure still misses the 3 ps budget.

Hysteresis of 3.3 ps
    The NAND latch loaded the two sense-amplifier outputs unequally, depending on the last decision. Each output now
    drives an identical inverter into a NOR latch, and the hysteresis is 0 at every corner.

Buffer and prescaler
--------------------

Duty error at the low end of the range
    The first cml2cmos had a 45 kΩ feedback resistor and 75 fF coupling capacitors. The inverter's Miller gain
    divided the resistor and put the high-pass corner near 280 MHz, which gave a large phase lead at 300 to
    400 MHz. An xhigh_po resistor of about 260 kΩ with 105 fF puts the corner near 60 MHz (62 MHz at tt, 54 MHz at ss in
    the crossings run of doc/crossings.rst).

Prescaler bench stopping at ss
    With ck from a pulse source, tb_presc23 stopped with "timestep too small" at a source breakpoint at ss, 250 MHz
    and mc = 1, while the TSPC's floating first-stage nodes sat outside the rails. The bench now takes ck from
    cml2cmos fed by sine sources, which have no breakpoints, and the case counts 3.

Divider
-------

mc one cycle late
    The first swallow raised mc in cycle 0, but presc23 samples mc before the edge that raises q. mc is now high
    through the terminal cycle, so cycle 0 is the divide-by-3 one. mc is held low during align, so that the cycle
    after release is not divided by 3 by mistake.

Standard-cell counters too slow to simulate
    The first swallow held 43 standard cells, about 620 transistors and 60 % of the whole loop, and the closed loop
    ran at about 30 ms of CPU for each 20 ps time point. The counters were rewritten in kit transistors as static
    master-slave flops and latches with clocked keepers (255 transistors), and tb_divider fell from about 15 to
    4 minutes of CPU a corner with the same counts.

Keepers too weak in the rewritten counters
    The first static flops held their state with plain weak inverters, and one master stuck at 0.68 V because even a
    minimum keeper beat a two-PMOS stack through the pass gate. The keepers are now clocked.

mc too slow after the rewrite
    With the terminal count decoded from the flop outputs, mc rose 982 ps after clk at tt, too close to the end of
    the prescaler's low phase at 960 MHz. The count is now decoded from the next state and retimed by a latch, and
    mc rises 512 ps after clk.

Divider bench skipped its window-start check
    An expression in tb_divider read ``$nn-2`` as a variable name, so the check of the window's start never ran.
    Spaces around the operator fixed it.

Closed loop
-----------

The loop was first closed on the behavioural blocks of bench/behavioural/, and the blocks were then swapped for
transistors one at a time, at tt, in this order: lpf, pump_i, pump_p, bbpd, cml2cmos, presc23, swallow and vco.

Start vctl moved by the transistor integral pump
    With the transistor pump_i and the behavioural pump_p, the transistor I_S was larger than the behavioural
    diode assumed, so vprop moved against vctl and the trimmed start vctl moved by 109 mV. The behavioural pumps now
    pass 4·I_S on isq and use the transistor α trim, so that either side can be swapped alone.

Trim unable to reach 100 ppm
    After presc23 was swapped in, the trim read fb's frequency from three edges with 20 ps time steps, and the result
    jumped by about ±300 ppm between runs whose vctl differed by less than 0.1 mV. The trim now reads the ring's own
    differential output over 60 ns, about 48 periods, and reaches 5 ppm in three runs.

Operating point lost the start vctl
    After swallow was swapped in, the operating point failed in gmin and source stepping, and ngspice's transient
    fallback ignored the initial conditions. vctl started at 0.13 V and fb ran at 121 MHz. rshunt = 1e12 in the loop
    deck lets the operating point converge with the initial conditions kept.

All-transistor loop too slow for CI
    With the standard-cell swallow, one 100 ns trim run of the whole loop took 5 to over 30 CPU minutes. With the
    counters in kit transistors, the whole loop bench at tt (three trim runs of 90 ns and a closed run of 690 ns)
    took 22 minutes of wall time with other runs beside it.

Closed run stopped at ss
    With trap integration the closed run at ss_125C_1v71 stopped with "timestep too small" at a falling edge of
    ref, 131 ns into the run. ngspice blamed the replica amplifier's MOS capacitor, and with that device replaced
    by a MIM capacitor it blamed the pump_en source at the same instant, so no single device was the cause. The loop
    deck now uses gear integration, the same in the trim and the closed runs, and the run goes through.

Step bench without 800 MHz at ss
    The step bench searched for 800 MHz in band 16, which reaches it at ss only with V_e of 0.63 V, beyond the
    window, and the search failed. The bench now uses band 31 for 800 MHz at ss, as the band search would.

Ring band switches (second design)
----------------------------------

Band switches leaking onto vctl when hot
    The off lvt transmission gates and the pull-ups of the ring's segments had vdd − vctl across them. With both
    pumps idle they put 980 nA into vctl at tt and 125 °C, 3.8 µA at ff with 125 °C and 1.71 V, and 168 nA at
    ss_125C_1v71, against an integral pump that averages 100 to 150 nA. Each segment gate now reaches vctl or vprop
    through two transmission gates in series, and the middle of the off pair is held at a buffered copy of vctl.
    The worst case over the bands and the window fell to 0.45 nA (0.48 % of the pump current) at ff with 125 °C and
    1.71 V (bench/leak.py).

Middle nodes of the switches not held near 1 V
    The first holders were NMOS only. At ff with 125 °C and 1.71 V and V_e = 0.2 V (vctl at 1.07 V) they stopped
    passing, a middle node rose to 1.61 V, and 389 nA leaked in band 0. An lvt PMOS now sits beside each holder.

Leakage operating points needing gmin stepping
    The threshold sweep of tb_vco re-solved the whole circuit at every point, and each point needed gmin stepping
    at the ring's balanced DC point, so the first leakage deck took 369 s at tt. A held probe and nodesets near the
    balanced point bring it to 50 to 130 s.

Ring with loads of 4 + band units
---------------------------------

The figures of these notes are from the bare schematic, with no wire load in the cell.

Period drifting after a start while a quarter-unit segment is off
    In the bands where the 1- or 2-unit segment is off, the inner nodes of its stacks lay between off devices.
    After a start from the operating point the node next to the output moved by 13 mV over 200 ns without settling,
    and in band 0 at tt the period drifted by 8.3, 5.0, 3.1 and 2.1 ppm in consecutive 20 ns windows from 40 ns on,
    against 2 ppm allowed. A pfet_01v8 on the band bit held that node at vdd while its segment was off, and the
    drift from 40 ns on fell to 0.3 ppm or less in bands 0 to 2 at tt. The stacks have since given way to plain
    fingers, which have no inner nodes (Quarter-unit stacks slowing the upper bands, below).

Replica loop unstable in band 0
    With the previous bias loop (a vbn diode of a tenth of a tail, 5 µA in the amplifier and 0.85 pF on ao) the
    loads of 4 + band units gave a phase margin of −3° at ff and 6° at tt in band 0 at V_e = 0.2 V, where the loads
    saturate at the replica's swing and the gain from vbn to rep reaches 20. A dominant capacitor of 4.35 pF with a
    diode of a third of a tail raised the margin to 61°, but the crossover fell to 1.8 MHz at ss in band 31 at
    V_e = 0.6 V, and in band 12 at ss, which gives 800 MHz, the period drifted by 42, 20 and 10 ppm per 20 ns at
    V_e = 0.2 V from 40 ns on while vbn settled. vbn's diode is now a copy of a tail, a twentieth of a tail's
    current biases the amplifier from vbn, and a 1 pF MIM capacitor in series with 1.5 kΩ sets the dominant pole
    with a zero near 100 MHz. The margin is 52.9° or more and the crossover 22 MHz or more at tt, ss and ff, and
    the drift from 40 ns on is 0.9 ppm or less.

vprop switches slow near V_e = 0.2 V
    The pairs on vprop, sized for their gate loads like the previous ring's, added 0.40 to 0.44 ns at tt and 0.52
    to 0.57 ns at ss to the time constant of their segments' gates at V_e = 0.2 V, where the NMOS of a pair is cut
    off by its body effect. The pairs of the 4-, 8- and 16-unit segments are now three times wider and add 0.20 and
    0.27 ns. On the quarter-unit segments, pairs twice as wide cut the time constant to 0.27 and 0.38 ns but added
    22 and 39 fF to those segments' loads on vprop, so they were left as they were and added 0.43 and 0.56 ns.
    With plain fingers the 2-unit segment has one finger on vprop in each load, and its pair of 1.5 µm adds 0.19
    and 0.27 ns, as the others do (runs ring2_segrc_CORNER of this work).

Quarter-unit stacks slowing the upper bands
    The 1- and 2-unit segments were built from quarter units, stacks of four unit fingers in series, so that every
    unit split 3:1 between vctl and vprop. A stack carries four fingers of gate area for a quarter unit of
    conductance, and that area reaches the ring node through the stack's channel, so a quarter-unit segment added
    almost as much capacitance to the node as conductance. From band 4 up the four bands of each group lay within
    4.5 % of each other, from band 8 up every band after the first of a group was slower than the band below it,
    and band 28 was the fastest, while ctrl's binary band search needs a frequency that never falls as the code
    rises. The stacks also loaded vprop (185 fF in band 3 for 0.7 units of conductance), and their vprop switches
    stayed slow. The 1- and 2-unit segments are now plain unit fingers, one on vctl for band[0] and one each on
    vctl and vprop for band[1]. φ then moves with the band (0.20 to 0.33 in bands 1 to 7), and pump_p's diode is
    scaled with the loads' fingers on vprop rather than with all their fingers, so that ΔTp/T does not depend on
    φ. Every band is now faster than the one below it at V_e = 0.2, 0.4 and 0.6 V at tt, ss and ff, by 1.96 % or
    more at V_e = 0.4 V (bands 30 and 31 at ff), and band 3 puts 50.1 fF on vprop at tt (runs ring2_tune_CORNER and
    tb_vco_CORNER of this work).

Controller
----------

ref rejected by every SystemVerilog parser
    ref is a keyword of SystemVerilog. The port is declared as the escaped identifier ``\ref``, and netlists, Yosys
    and the Verilated model still name it ref.

Verilated outputs at zero before the first ref edge
    Verilator triggers an asynchronous reset only on an edge, so with rst_n low from time zero the flops kept their
    initial zeros and P read 0. The reset values are now also selected directly by rst_n, and the model gives ctrl
    one falling edge of rst_n at time zero, as the loop bench does.

Acquisition cycling at two counts
    With a fixed 13 cycles of pumping a count, an integral pump 1.5 to 1.8 times its nominal gain overshot until the
    time-out. The pump count is now halved after each change of sign.

Band search misled by a short preset
    The preset lasted 1 µs, while the preset buffer's 71 to 85 µA needs 2.6 to 3.2 µs to bring a discharged filter
    to vc_mid, so the first trial read the ring fast and refused the top bit. At ss every N from 12 to 16 ended in
    band 15 and took up to 81.1 µs to lock (model, blocks runs of this work). The preset now lasts 3 µs.

Acquisition slow on large frequency errors
    Each acquisition step was a 256-cycle window followed by at most 63 counts of pumping at 13 cycles a count, so a
    pull of 13 to 30 % at ff with N = 8 to 10 took four to six windows and 62.6 to 65.0 µs. The period error is now
    computed from the count, pumped with a gain learnt from the pulls so far, in 64-cycle windows while the error is
    large. ff with N = 8 still needs 50.9 µs, because band 0 runs at 571 MHz at vc_mid there.

Wrapped search bound
    A 5-bit sum of 16 + band wrapped, and tt with N = 16 chose band 31. The sum is 6 bits wide.

d_cosim misreading output bits above 31
    The cosim shim tests bits with a shift of an int. The output vector is 32 bits, and pready, which is always
    high, is left out of it.

Pumps (second design)
---------------------

Unequal proportional steps (review finding L3)
    pump_p stepped vprop by 0.642 mV for up and 0.397 mV for dn (61.7 %), and the integral charge for dn was 1.11
    times that for up at ss. Its mirrors were single multi-finger devices of different total widths, and the kit
    shifts a device's threshold at ss and ff by an amount that depends on its total width, while the step mirrors'
    length of 1 µm gave drain-voltage errors in weak inversion. Every ratio is now built of repeated identical units,
    with length 4 µm in the step mirrors. The blocks bench gives prop_match_pct 4.67, 2.76 and 3.51 % and
    int_match_pct 5.46, 3.22 and 8.22 % at tt, ss and ff (runs blk_CORNER of this work, schematic).

vc_mid fixed against temperature
    pump_i's preset level followed the ring's threshold but not its loss of mobility, so a band chosen at −40 °C
    needed V_e outside the window at 125 °C: the temperature hold missed by 89, 42 and 229 mV at tt, ss and ff. The
    second design lowers a load replica by a current from a PNP reference, 298 to 454 mV of V_e from −40 to 125 °C
    at tt, and still misses by 27.6, 15.9 and 68.0 mV (temphold runs th_CORNER, schematic). Its slope of 0.95 mV/°C
    is too shallow for the 0.3 V that the ring needs when hot, and its spread of 74 mV between ss and ff at −40 °C
    comes mostly from the self-biased pair that holds the two PNPs together, whose second drain follows vdd.

Diode segment switches leaking onto vprop when hot
    The gate switches of pump_p's off diode segments had vdd − vprop across them, as the ring's had across vctl.
    With both pumps idle they put 16 nA onto vprop at tt, 172 nA at ss_125C_1v71 and 4.0 µA at ff with 125 °C and
    1.71 V in band 0 at V_e = 0.2 V, 2.9 µA of it through the switches (bench/tb_vprop_leak.sp, schematic). They are
    now held pairs as in the ring, and 1.5 nA, 46 nA and 1.05 µA remain, the off segments' own channel current. The
    series pairs hide part of the segments' gate capacitance, so vprop's time constant is shorter in the bands where
    segments conduct (0.29 against 0.36 ns in band 16 at V_e = 0.2 V and tt, tb_pump) and unchanged in band 0. The
    steps and charges of tb_pump at tt moved by less than 0.05 %.

Third vc_mid design without an operating point in the loop
    A third design held the PNPs with a differential stage, cascoded the output sink, set r1/r2 = 9.1 and
    r1/r3 = 0.095 for 1.7 mV/°C, and added junction diodes on the PNP emitters, because the kit's xhigh_po resistor
    turns negative beyond about 70 V across it and the reference's operating point had settled with qb at −940 V at
    ff and 5 °C. The temperature hold then read +10.9, +25.3 and +5.8 mV at tt, ss and ff (temphold runs
    th3_CORNER). In the whole loop deck at ff_m40C_1v89, however, the operating point failed in gmin and source
    stepping, and the transistor trim run was still running after 27 CPU minutes in a CI run on a clean clone, where
    the second design needs 2.6 minutes. The cell is back at the second design, and the third is kept aside until
    the loop deck's operating point converges with it.

vc_mid from a conductance replica alone
    A replica load forced to k·V_sw/R_top alone, with k = 4, R_top of res_high_po and V_e of 0.352 V at tt and
    27 °C, was the first sizing of the present circuit (Preset level vc_mid in doc/design.rst). Its V_e went from
    269 to 447 mV, 238 to 404 mV and 320 to 511 mV from −40 to 125 °C at tt, ss and ff, and the temperature hold
    missed by 13.5, 30.7 and 47.8 mV (temphold runs cr1_CORNER, schematic, loads at 0.42/0.7 µm). The ring needs V_e
    2.2 to 2.4 times apart between the two ends for a band to hold its frequency, where the replica gave 1.60 to
    1.70, and the resistor's corner spread lowers V_e at ss and raises it at ff, where the rows need the opposite. A
    trial with res_xhigh_po for the whole string, at the same tt level, moved the levels to 262 to 468 mV at tt, 221
    to 410 mV at ss and 322 to 547 mV at ff (operating points only, no temphold run), which leaves the same two
    limits. The present circuit takes about 80 % of the replica's current from a PTAT core instead. At ff the case
    of band 0 for 400 MHz needs V_e = 0.2058 V at −40 °C whatever vc_mid is, so the ring itself caps the margin
    there at 5.8 mV.

vc_mid with a PTAT share, first level
    The first sizing with the PTAT share (R_S of 86 µm) set V_e from 250 to 537 mV, 231 to 519 mV and 289 to 585 mV
    from −40 to 125 °C at tt, ss and ff. The hold read +10.9 and +30.0 mV at tt and ss and missed by 9.5 mV at ff,
    where band 11, chosen at −40 °C, needed 0.6095 V at 125 °C (temphold runs cr2_CORNER, schematic). R_S is now
    91 µm, which lowers every level by about 4 %.

Pumps for loads of 4 + band units
---------------------------------

The figures of these notes are from the schematic, with 250 fF of wire on vprop in the decks.

Square-law device off the loads' threshold
    A single pfet_01v8_lvt of 0.42/4.2 µm has a higher threshold than the loads' 0.35 µm fingers. Its current
    against the loads' conductance moved by 24 % between ss and ff at V_e = 0.4 V and by 43 % at 0.2 V (device
    sweeps of this work at each corner's temperature). Each unit of the square-law device is now a stack of 12 of the
    loads' fingers, which moves by 3 %.

Stacks written with fingers carrying the wrong ratio
    A stack written as devices of nf = 4 carried 4.31 times the current of a single finger at ss, since the kit
    shifts a device's threshold by its total width. Every unit of the stacks and of the diode is now a single finger
    repeated with m.

Slow part of every vprop step
    The diode's current is a copy of isq with a ratio of c/4 = 33, and the sink's gate-drain capacitance came back
    onto vprop multiplied by that ratio. vprop's impedance fell by a third between 1 and 30 MHz in band 0 at ss and
    V_e = 0.4 V (on a draft of the new loads), and the step fit read the slow part of each proportional step as
    integral step. In band 6 at tt, ΔTi/ΔTp read
    12.2 % at V_e = 0.2 V and 5.9 % at 0.6 V. A cascode on the sink and MIM capacitors on its gate and on isq leave a
    slow part below 3 %, and the two ends read 6.0 and 5.8 % (runs h6 and h6w of this work, m = 1/14, on the ring's
    first redesigned netlist).

Cascode bias starving the sink
    A cascode gate held by one diode from a resistor's current left the sink's drain at 0.03 to 0.1 V in the upper
    bands at V_e = 0.6 V, and vprop rose by up to 0.49 V above vctl at ss. The bias now comes from a
    regular-threshold device fed from the step reference near the cascode's current density, which keeps the sink's
    drain at 0.09 to 0.22 V at every current.

vprop's impedance peaking
    With segment switches of the previous diode's widths, whose segments had half the gate area, the gates of the on
    segments lagged vprop, and its impedance peaked by 8 % near 500 MHz in band 6 at tt. The switches are twice as
    wide.

Off diode segments leaking onto vprop when hot
    The diode has eight of the loads' lvt fingers a unit, 248 of them off in band 0. At ff with 125 °C and 1.71 V
    their own channel current was 112.7 µA in band 0 at V_e = 0.15 V, 54 % of the diode's current, and it moved
    vprop by 124 mV. Regular-threshold transmission gates in the segments' drains, with each off segment's drain held
    at vdd, cut it to 1.5 µA (0.39 %, 0.94 mV, bench/tb_vprop_leak.sp, runs vl_old_ffhot and f2_ffhot of this work)
    and add 0.07 ns to vprop's time constant in band 0 at ss.

vprop's time constant above 0.5 ns in the lowest bands
    With the ring's gate load and 250 fF of wire, vprop's time constant at ss in band 0 at V_e = 0.2 V does not fall
    below about 0.65 ns for any diode, because the off segments, the sink and its cascode grow with c. With n of the
    loads' fingers a unit and c = 16·n, the time constant and the pumps' supply at tt in band 8 at V_e = 0.35 V were
    as below (runs tauv and tauw of this work, on a draft of the new loads with the previous ring's stages, before
    the drain switches). n = 20 and n = 28 gave 0.65 ns. n = 8 is used, and the pump_power budget is missed with
    every n.

    =====  ==================  ======================
    n      τ at ss (ns)        pump supply at tt (mW)
    =====  ==================  ======================
    4      1.36                1.22
    6      1.03                1.68
    8      0.87                2.15
    10     0.78                2.61
    =====  ==================  ======================

ΔTi/ΔTp above the row at ss
    At ss the step fit reads 9.39 % at 800 MHz and 8.37 % at 400 MHz, and 9.25 % at V_e = 0.6 V in the 800 MHz
    band, against 8.125 %, while tt and ff lie between 4.53 and 6.73 % (runs fin_CORNER of this work). With an ideal
    step on vprop the ring alone reaches 87 % of its period step within 4 ns at ss and the rest over about 20 ns, as
    its replica loop settles, against 97.6 % at tt (runs rstep of this work). The fit reads the slow part as integral
    step. Not mended in the pumps, since a smaller m for ss would put ff below 4.375 % at V_e = 0.6 V in band 0.

Temperature hold missed at tt with the redesigned ring
    With the level unchanged, the temperature hold reads −61.5, +37.7 and +6.9 mV at tt, ss and ff (runs thf_CORNER
    of this work). At tt the search at −40 °C ends on band 7 for 800 MHz, far below the target, because bands 4 to 7
    run within 4.5 % of each other and band 8 is 1.36 times faster, and band 7 then needs V_e = 0.6615 V at 125 °C.
    vc_mid's V_e moves 2.14 times over the range, against the 2.03 to 2.09 times that the ring's bands need, so the
    miss lies in the band code (Ring with loads of 4 + band units). With the ring's plain unit fingers and its
    extraction the hold reads +41.52, +30.48 and +49.42 mV at the same level (temphold runs th_CORNER of this work).

Pumps for loads of plain unit fingers
-------------------------------------

The figures of these notes are from the schematic of the pumps with the drawn ring from its extraction, and no
wire of the decks' own on vprop.

Proportional step following the loads' share on vprop
    With plain unit fingers in the ring's 1- and 2-unit segments a load has P of its s units on vprop, 1 of 5 in
    band 1 and 2 of 6 in band 2. pump_p's diode and its bias were scaled with s, so vprop moved by the same
    V_D·b·α/(2c) in every band and ΔTp/T followed φ = P/s, which moves from 0.20 to 0.33 over bands 1 to 7. The diode
    and its bias current are now scaled with P, from a square-law replica of P units in pump_p, while the step
    current stays a share of I_S, so ΔTp/T = b·α/(2c′)·V_D/V_e in every band (txclk design, Loop).

ΔTi/ΔTp above the row with m = 1/12
    On the drawn ring the operating bands are higher than on the schematic (11 and 3 at tt against 8 and 2), so
    I_S is larger at the same period, and the integral step grew against the proportional one. With m = 1/12 the
    blocks bench read ΔTi/ΔTp of 8.23 and 6.68 % at 800 and 400 MHz at tt, 9.56 and 8.25 % at ss and 7.54 and
    7.67 % at ff (runs blk_v1_CORNER of this work), against 4.375 to 8.125 %. With m = 1/16 they read 6.63 and
    5.42 %, 8.03 and 6.97 % and 6.04 and 6.21 % (runs blk_v3_CORNER). The ratio did not fall in proportion to m at
    ss, where about 3.4 % of the 8.03 % at 800 MHz did not scale with m, while the window charges of tb_pump fell by
    exactly the ratio of the two m.

Lock time beyond 50 µs at ss with m = 1/16
    The smaller integral step lengthened the model's lock from reset at ss from 45.8 µs (m = 1/12, run blk_v1_ss)
    to 52.58 µs (N = 13, run blk_v3_ss), against 50 µs. txloop lock on the tables of run blk_v3_ss with the window
    charges scaled to other m gave 48.06, 50.14 and 52.34 µs for m = 1/13, 1/14 and 1/15, and the model's lock
    follows the window charges alone, not the fitted integral step. Since ΔTi/ΔTp at ss would have been 9.1 % with
    m = 1/13, no m met both rows until the slow part below was removed. m is now 1/13.

Slow part of the vprop step from the sink at ss
    Of the part of ΔTi/ΔTp that did not scale with m at ss, much came from pump_p. vprop's impedance in band 14 at
    V_e = 0.53 V at ss fell by 1.4 % between 1 and 30 MHz beyond its own pole, because the sink's drain still moves
    isp and vcas through the cascode, and the 1.8 pF on each let the sink's current follow vprop over tens of ns.
    With 7 pF on each the fall is 0.5 %, and tb_step at 800 MHz at ss with m = 1/16 read ΔTp/T of 263.0 against
    253.6 ppm and ΔTi/ΔTp of 6.32 against 8.03 % (runs tau_zboth_ss and stepcap_ss of this work).
    With these capacitors and m = 1/13 the blocks bench reads ΔTi/ΔTp of 5.74 and 4.79 % at 800 and 400 MHz at tt,
    6.97 and 6.69 % at ss and 5.80 and 5.47 % at ff, and the model's lock from reset takes 36.90, 48.06 and 42.76 µs
    (runs blk_v4_CORNER of this work).

ΔTi/ΔTp below the row at the slow end of the window
    With m = 1/13, held at V_e = 0.2 V in the operating bands, ΔTi/ΔTp reads 4.09 % at tt in band 3 and 3.97 % at
    ss in band 14, against 4.375 %, while every operating point and the other ends lie between 4.77 and 7.53 % (runs
    held_CORNER of this work). With m = 1/16 and 1.8 pF in pump_p the same ss band read 4.50 % at 0.2 V and 8.55 % at
    0.6 V. At ss the ratio moves 1.90 times over the window in band 14, more than the 1.86 times between the row's
    limits, so no m holds both ends at ss, and the lock time sets m. Not mended.

Pump supply beyond its budget
    The diode's overdrive must equal V_e + V_sw/2, so its transconductance per finger and its current per finger
    are fixed, and vprop's time constant sets the number of fingers. In band 0 at ss and V_e = 0.2 V, with 32
    fingers a unit on vprop, vprop carries 267 fF: 59 fF from the drawn ring, 73 fF from the off segments' drain
    switches, 20 fF from their gate switches, 20 fF of estimated wire in pump_p and 5 fF from the dummy's input,
    and the rest from the diode, its sink's cascode and the steering (AC runs of this work with each part taken
    out in turn, pump_p of branch pumps, whose diode in band 0 is the same). The switches grow with the diode, so
    by these parts the time constant is about 0.29 ns plus 4.7 ns divided by the fingers a unit, and 0.46 ns was
    simulated with 32. A smaller diode saves supply only in proportion. The pumps draw 3.31 mW at tt in band 11
    (800 MHz) at V_e = 0.4 V (run blk_v4_tt), and 28 fingers, about the fewest that this estimate allows, would still
    take about 2.9 mW against 0.5 mW for the pumps, the detector and the bias. Not mended.

Transistor loop with ctrl
-------------------------

ctrl's fb input moving the lock point
    ctrl's input cell and wire loaded fb but not fbb, which skewed the detector's balanced inputs and moved the lock
    point by +23.8 ps at tt and +26.9 ps at ff. The top netlist now gives ctrl buffered copies of fb and up, and
    buffers fbb and dn the same way.

Ring stalled at the start with ctrl
    d_cosim outputs are zero until ctrl first evaluates, so the operating point had band 0, and at ss band 31 the
    ring stopped from 6 to 34 ns. The deck now sets initial conditions on the pins that ctrl drives high, and rst_n
    falls at 1 ps.

XSPICE tightening the truncation tolerance
    With the bridges in, ngspice cut trtol to 1, which added 55 % more time points and moved the trimmed start vctl by
    0.62 mV at tt. The deck sets xtrtol=7.

Settling figure undefined on transistors
    Defined against zero, neither time could be measured on healthy runs: at tt the loop locked at −6.8 ps and the
    phase error never changed sign, and the balance settled at −6.5 to −8.5 because the up and dn steps differ.
    Both times are now measured against the run's own lock point and end balance (doc/design.rst).

Phase of the fitted ring set by its operating point
    The settling run's fitted ring keeps its phase as a node charged by a current, with a large resistor to ground
    for the operating point. At the operating point that resistor set the phase to 1.2·10¹⁰ cycles, where the
    simulator's relative tolerance is a million cycles, so the phase hardly integrated and the loop barely moved for
    eight reference cycles (model_agreement read 44.9 % at tt). The phase source is now off at the operating point.

ctrl's library missing in an included deck
    After the ctrl periphery moved into bench/loop_ctrl.sp, its d_cosim path kept the literal $ROOT, which the bench
    replaces only in the deck it writes. ngspice printed "Cannot open shared library" and ran on without ctrl. The
    bench now copies its own included parts into the deck, and treats that message as a failed run.

Detector offset in the loop beyond its bench's figure
    With the fitted divider driving fb and fbb through kit inverters, the settling runs locked at +13.6, −0.5 and
    +19.6 ps at tt, ss and ff. With copies of swallow's own drivers they lock at +1.6, −12.3 and +5.4 ps, while
    tb_bbpd, which drives all three inputs through 200 Ω with 75 ps edges, gives offsets of 0.45, −5.55 and 1.35 ps.
    The detector's decision point moves by about 12 ps with the edges of fb against those of ref. The model takes the
    bench's offset, so at ss its lock point is −3.6 ps against −12.3 ps, and model_agreement reads 47.6 % there
    (11.5 % at tt and 13.6 % at ff, loop runs loop2_CORNER of this work). Not mended yet. tb_bbpd driven as the loop
    drives the detector, tried outside CI at ss, found the offset beyond its search span of ±10 ps, with fb 10 ps
    early still deciding up. The detector's ref input should see edges matched to fb's, and its bench should drive
    it as the loop does.

Slow dn decisions near the lock point at ss
    In the settling run at ss (run ci_f133275, schematic) up came 0.64 to 0.74 ns after ref, while dn came 0.94 to
    2.8 ns after it, and twice 6.1 and 8.9 ns after it, once win had opened. pump_i then integrated the previous
    decision, while the up sample that the settling figure reads half a reference period later showed the new one,
    so the balance ended at −4.5 although vctl came back to within one step of its start. Counted from vctl's steps
    instead, t_rec is 480 ns, against 420 ns from up and 620 ns in the model (580 ns with the model's detector
    offset set to the run's lock point of −12.26 ps). bench/tb_bbpd_loop.sp drives the detector through copies of
    swallow's output drivers, with the loop's ref source and txclk_core's pumps as its load. At ss a dn decision
    takes 3.18 ns at −18 ps, 1.06 ns at −20 ps and 0.72 ns at −30 ps, and up decisions take 0.67 to 0.73 ns at −16
    and −14 ps (run bbpdloop_ss of this work, stopped after these six skews). At tt dn decisions from −30 to −16 ps
    take 0.52 to 0.54 ns (run bbpdloop_tt, stopped after these five). With fb and fbb driven as tb_bbpd drives them
    instead, complementary ramps through 200 Ω, dn still took 1.21 ns at −18 ps at ss (run v2_ss), so the divider's
    drivers are not the cause. Before fb's edge inr is high and inl low, so dr discharges from the start of an
    evaluation and outr leads. When the inputs cross just after clk, outl must overtake outr through xmnl, whose
    gate outr has already pulled down, and at ss that takes up to nanoseconds. Doubling the four regeneration
    devices made tb_bbpd slower at ss (1.05 against 0.65 ns at −1 ps, run exp4_bbpd_ss) and was dropped. Not mended.
    The model takes one decision delay for every decision, and the sampler needs inputs that settle before its
    regeneration starts.

Settling figure depending on the step's sign
    On the loop bench's tables at tt the model gave t_rec = 580 ns for a +100 ps step and 800 ns for −100 ps, from
    mirror-image balances. The plain balance counts up and dn decisions alike, while a dn window carries 0.967 of
    an up window's charge at tt, so in lock it drifts by about one count in 30 to 60 cycles. Its end value then
    depends on the run's length, and the quarter threshold falls where it moves one count in several cycles. Two
    runs at tt whose start vctl differed by 0.14 µV flipped one decision and moved t_rec at −100 ps from 780 to
    1820 ns. Zeroing the model's detector offset or delay moved its recovery by less than 1 %. The settling figure
    now takes the fitted time constant of the charge-weighted balance, and both signs run (doc/design.rst). On the
    transistor run the return itself depends on the sign: tau_rec is 231 ns after +100 ps and 362 ns after −100 ps
    at tt, against 292 and 303 ns in the model (runs final_CORNER of the loop work, schematic with the fitted ring
    and divider), and 180 against 338 ns at ss. Late dn decisions near the threshold, as at ss above, are the
    likely cause and are not proven. model_agreement, judged on the worse sign, read 26.4, 22.1 and 58.4 % at tt, ff
    and ss in those runs, where the old figure on the same runs read 11.1, 14.3 and 40.9 %, and 27.5, 28.3 and
    58.7 % in the CI run ci_937b207. It is listed.

Loop band moved by ctrl's search
    With the band taken from ctrl's search at the preset level rather than from a committed table, the loop runs in
    band 19 at tt and band 9 at ff instead of 16 and 5 (band 18 ran at 786.5 MHz and band 19 at 803.1 MHz at tt).
    The transistor loop's ring runs about 2 % faster than the fit deck's at the same vctl, so the first trim now
    scales the fitted step by the first run's error and takes two or three runs instead of one.

Pull-in slope beyond the settling bound at b = 4
    The pull-in run's first rows took the settling run's bound of ±0.6 ps a cycle over ten cycles. At b = 4 the
    dither alone tilts a ten-cycle fit by up to 3.12 ps a cycle in the model's locked span at ff, and the run at tt
    read 0.954 ps. The bound now scales with the gear (±2.4 ps) and the slope is fitted over 20 cycles
    (doc/design.rst, Pull-in run).

Loop model
----------

An unlocked case taken for a crash
    With the filter at a tenth of its plates (the circuit fault), no lock case at ss locked within 100 µs, and
    ``txloop lock`` ended with an error, so the blocks bench stopped before its jitter and signoff read the run as a
    crash rather than a caught fault. A case that never locks is now printed as a failed figure and the bench goes
    on. On a patched clean clone the blocks bench at ss then gave jitter_400 = 19.39 ps against 15 and no value for
    lock_time (run fault_ss of this work, schematic).

Noiseless dither depending on the start
    A first-order loop enters either a two-cycle limit cycle (2.7 ps rms) or a dn, up, up, dn cycle (4.04 ps rms),
    depending on where it starts. The model's tests pin both known answers.

Source shares of zero
    Running a small source alone broke up the limit cycle and lowered the total below the dither. Each share is now
    what leaving that source out removes from the total, with the other sources' draws repeated.

Noise bench
-----------

Kicks that never ended
    A PULSE source with zero width takes ngspice's default width, which is the whole run, so each kick stayed on at
    20 µA and moved the ring's period by 0.16 %. The kicks are now PWL triangles.

Cycle mean of the sensitivity lost in the kicks
    The tail's mean from 16 kicks read 0.007 ps/fC against 0.126 ps/fC from a static current, and the ring's flicker
    corner at 800 MHz read 5.8 kHz instead of 14 kHz. The mean now comes from ±5 µA static currents.

Seeded check lower with a longer hold
    To cut the noise bench's time the seeded check holds each noise sample for a sixteenth of a period instead of a
    thirty-second. noise_check_ratio_800 went from 0.963 to 0.871, a little beyond its 8.2 % run-length spread.
    Over seeds 1 to 3 the shorter hold gave 0.963, 1.008 and 0.943 (mean 0.971) and the longer one 0.871, 0.943 and
    0.935 (mean 0.916), so the longer hold reads about 6 % lower, inside the row's 0.67 to 1.33 (blocks runs at ss
    of the noise work, schematic).

Bench time
----------

Blocks bench past its time-out in CI
    The landing CI of the last stop ran 16 ngspice processes on a machine that gave each about half a core, and the
    blocks bench at ss and ff had not finished after its 60 minutes, so their rows had no value and the filter fault
    seemed to catch nothing (its row failed without the fault too). Run here beside the loop bench and the
    temperature hold, the blocks bench did not finish in 60 minutes at any corner either (runs base_CORNER of this
    work). The largest waste was the threshold probe's sweep of 600 points, which each tuning run, the fitted ring
    and the noise bench's first run began with: the ring's operating point needs gmin steps at every point, so the
    sweep alone took about 5 minutes of a loaded core. It is now a 20 mV sweep and a 1 mV sweep over 40 mV around
    the crossing, which gives the same vc_top. The step bench no longer makes an idle run that only its own
    settling printout used, and measures 800 MHz at the 10 ps step that it uses at 400 MHz; the detector's offset
    search stops at 0.02 ps; the leakage deck no longer simulates a window charge that the benches take from the
    pump table; the decks of the ring, pumps, detector and divider use KLU, which gave the same figures and up to
    15 % less time. A tuning run of 33 cases at tt went from 1323 to 474 s on a loaded machine (runs
    base_blocks_tt_27C_1v80 and new4_blocks_tt_27C_1v80), and the step bench at 800 MHz from 950 to 571 CPU
    seconds at tt (runs step250 and step125). The 10 ps
    step moves ΔTi/ΔTp at 800 MHz from 5.894 to 5.866 % at tt, from 7.342 to 7.227 % at ss and from 6.791 to
    7.003 % at ff, within the rows. Shorter or coarser tuning runs were tried and dropped, because they moved the
    model's lock at ff past its row (bench/tuning.py). The blocks and loop benches may now run 100 minutes, and
    every bench runs two processes on any machine of two cores or more, so that the fault's lone blocks run at the
    end keeps both cores of a 2-core machine busy.

CI past what a 2-core machine finishes
    A clean clone took 486 CPU-minutes and 111 minutes on 8 cores with other runs beside it. Each ngspice run now
    waits for a free core on the machine, and a bench's workers follow the cores that it may use, so that benches
    side by side share the cores. The blocks bench runs tb_pump in one band a process, with the windows timed from
    the tuning table instead of a ring-timing run of its own, and each run stops once its last reading is taken.
    tb_step keeps its 40 ns settling and fits 12 cycles (4 alternating, 4 up and 4 down) at 125 steps a ring
    period. A 20 ns settling was tried and dropped, because the first fitted cycle at ff and 400 MHz was 16 ppm off.
    The tuning runs take about 100 steps a ring period, found from a coarse run, and never less than 10 ps, and a
    case whose step proved too coarse runs again at its measured period (the coarse period read band 25 at
    V_e = 0.6 V 12.5 % low at tt before that rule). The table moved by at most 0.048, 0.045 and 0.058 % against the
    10 ps table at ss, tt and ff. The detector's bench leaves out the 1 ps skews, kickback and power, which no row
    reads, and bisects its offset in 8 steps to 0.08 ps. The noise bench runs its 144 held-ring noise analyses in
    the faster deck, writes whole binary plots, holds the seeded check's noise for a sixteenth of a period and
    measures for fewer periods where the figures need fewer. The loop bench runs tb_pump, tb_bbpd and tb_leak in its
    own band alone. CPU seconds of the blocks bench went from 1729, 1263 and 1275 to 1167, 764 and 780 at ss, tt and
    ff (runs ref_CORNER and final2_ss, final3_tt and final3_ff of the blocks work), with the noise part at ss from
    about 500 to 319 s. The step and pump bands moved to the ones that ctrl's search picks (18 and 0 at tt, 31 and 4
    at ss, 8 and 0 at ff), and with them ΔTp/T at 800 MHz moved from 310.6 to 327.5 ppm at tt and ΔTi/ΔTp at
    400 MHz from 7.51 to 6.99 % at ff, where fitting 12 cycles instead of 15 raised the fit's standard error of the
    ratio from 0.28 to 0.46 points. The worst lock from reset at ff moved from 40.7 to 41.7 µs with the new table
    (model). The loop bench's cuts saved about 150 CPU seconds a corner, and its new runs (the −100 ps settling run
    of about 180 s and the pull-in run of 240 to 360 s) added more, so it took 1441, 1562 and 1564 CPU seconds at tt, ss and ff in the CI run ci_937b207.
    The whole .ci/run on a clean clone of 937b207 then took 1727 s on this 8-core machine with nothing beside it,
    and 159 CPU-minutes (run ci_937b207), against 111 minutes and 486 CPU-minutes before. A second clean clone of
    the same code (36d321b, run ci_36d321b) took 1878 s and 180 CPU-minutes, with every bench about 12 % slower. Its benches took, in CPU
    seconds at tt, ss and ff: blocks 847, 1073 and 885, loop 1441, 1562 and 1564, temphold 246, 227 and 208, tb_fll
    about 30 and tb_divider under 10 each, and the logic bench 36. The two faults took 328 s after them, the filter
    fault's blocks run at ss included. This leaves 14 to 16 minutes of wall time and at most 21 CPU-minutes for the extracted ring,
    tb_ring with its drawn checks, the dcc bench with ten mismatch samples and the flow, which is less than they
    will need. The loop bench is now the largest cost, and its pull-in run (340 to 470 s) and its two settling
    runs (about 180 s each) are where the next cuts must come from. A 2-core machine was not run.

Ring layout
-----------

These notes come from Magic's extraction and from signoff's checks of layout/vco.py, not from the schematic.

Gate buses coupling onto vprop
    With the gate buses 0.42 µm apart, the first drawn ring row (commit f3921a8, with the loads of the previous
    netlist) put 33.1 fF of wiring on vprop and 26.0 fF on prop16, most of it coupling to the neighbouring buses.
    The buses are now 0.7 µm apart, which gave 28.4 and 22.5 fF on the same layout (commit 300402e).

Compensation capacitor under the ring's links
    The swing amplifier's 22 by 22 µm MIM capacitor, first placed beside the bias block, reached up under the met4
    link band of the ring, and LVS found outp, outn and other ring nodes joined through its top plate. The bias
    block's height now includes the capacitor, so the block sits below the band.

Joined fingers moving the ring at ss and ff
    The first layout/merge.py joined each set of parallel fingers into one device of total width with nf fingers.
    tb_ring then ran 2.2 % faster at ss (1320.1 against 1291.0 MHz) and 1.6 % slower at ff (2806.4 against
    2852.1 MHz) than on Magic's netlist, and agreed at tt. The kit's ss and ff models treat w with nf as a wider
    device: one pfet_01v8_lvt of w = 5.04 µm and nf = 12 at 0.6 V gate and 1.7 V drain carried 47.8 µA at ss where
    twelve 0.42 µm fingers carried 46.7 µA, and 81.9 against 83.4 µA at ff. The joiner now writes one finger with
    m copies and the mean junction areas, which agrees within 0.001 % at every corner.

Extracted ring in the blocks bench
----------------------------------

These notes come from the blocks bench on the drawn ring, extracted by Magic with its parallel fingers joined
(``signoff sim signoff/txclk.toml blocks``, branch integ2 at commit 0362030 and after).

Tuning run without a second crossing
    Band 0 at V_e = 0.2 V runs near 100 MHz at ss on the extracted ring (99.9 MHz), where the schematic gave
    194.7 MHz. The tuning run's 14 ns coarse run then held no second rising crossing after its 2 ns start, and the
    whole tuning table failed at ss. The coarse run now lasts 30 ns, at the same 200 ps step, and a ring slower than
    200 MHz runs its fine part for four of its periods after 10 ns instead of stopping at 30 ns. Faster rings run
    exactly as before, since the coarse run's first two crossings and the fine run's length are unchanged for them.

Noise bench finding devices by their schematic paths
    The noise bench picked the ring's loads, input devices and tails, and the first stage's devices of its seeded
    check, by their paths in the schematic (xvco.xstage1.xloadp and so on). The extracted ring is one flat cell of
    devices X0 to X223, so the bench found no transistor under xvco.xstage1.xloadp and the jitter estimate failed at
    ss. It now reads the netlist's nets: a load is a pfet on a ring node, an input device an nfet whose gate is a
    ring node, a stage's tail the other net of its input devices, and a tail device an nfet on a tail with its gate
    on vbn. On the schematic and on the extracted ring alike this finds 88 load devices, 8 input devices, 4 tails
    and 120 others.

Jitter at 400 MHz on the drawn ring
    On the drawn ring, extracted, the jitter estimate at ss reads 18.89 ps at 400 MHz and 10.36 ps at 800 MHz (blocks
    bench, run fin_blocks_ss_125C_1v71 at commit 78624ca), against 12.93 and 7.22 ps on the schematic ring before it
    was drawn; 63 % of the variance at 400 MHz is the ring's white noise and 21 % vprop. Remedies were compared on
    the noise bench with the extraction's netlist edited (estimates): a 20 by 20 µm MIM capacitor on each tail gave
    25.4 ps, since the ring's gain to vbn turned from +597 to −1207 MHz/V; the whole ring at twice its size 15.4 ps;
    input pairs of 0.3 µm alone 16.0 ps; a 0.6 V swing alone 14.1 ps; both together 10.4 ps. Drawn, the last gave
    9.97 and 5.86 ps, but with the replica loop's capacitor grown to 36 by 36 µm, the model's lock from reset at ff
    for N = 16 did not complete in 100 µs (N = 13 to 15 in 50.3 to 55.2 µs), ΔTi/ΔTp at 800 MHz at ss read 8.29 %,
    and isf_linearity_400 0.942. That ring is held back, and jitter_400 stays on signoff/pending, until the
    acquisition, whose time follows where the bands fall against the target, is reworked with the lock margin.
