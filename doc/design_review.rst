Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan.
They worked concrete cases by hand and with small cycle-by-cycle loop iterations, and ran no circuit. Every
finding below was fixed in the plan, and no requirement was eased. The last column says whether the test or run
that covers a finding exists in the project now. Where it does not, the part is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - exists
   * - R1
     - After the band search the frequency may be 1.6 % plus a band step off, with a random start phase. A bang-bang
       loop captures only about 0.43 % at b = 1, the integral pump alone at b = 16 orbited, and slewing 10 ns at
       6 ps a cycle takes 33 µs.
     - blocks lock time
     - ctrl counts fb over 256 reference cycles and drives the integral pump alone for the cycles that the known gain
       calls for, until one count is left. The divider is aligned at the hand-off, and b scales both pumps, so the
       ratio holds in every gear.
     - lock_time row for N = 8 to 16 at every corner over start phases, and the logic bench case of acquisition
       from ±6 %
     - yes (row lock_time in the blocks bench, logic bench cases of acquisition from +6 % and −6 %)
   * - R2
     - With pfet_01v8 loads, \|V_tp\| near 1 V leaves V_e below zero at the old mid-point, so the ring stalls in every
       band.
     - blocks range and lock
     - Loads, square-law device and diode are pfet_01v8_lvt. The window is V_e from 0.2 to 0.6 V, and vc_mid comes
       from a load replica.
     - sizing sweep window table (``make sizing``), tuning table of the blocks bench at every corner
     - yes
   * - R3
     - The range target used the best extraction factor, so a drawn ring would give 450 to 800 MHz. The divider was
       rated on the ring's top, which can reach 3 GHz at ff.
     - blocks osc_fmax at ss
     - The bare schematic reaches 1.45 GHz at ss, 1.0 GHz with conservative wire loads, and the drawn ring measures the
       real factor. The divider is rated over the range that the sequence can present.
     - osc rows on the extracted ring, divider bench over its range at every corner
     - partly (schematic tuning table and divider bench; no layout)
   * - R4
     - The loop bench started from a table's vctl, where 1 mV is about 2100 ppm, so 1000 ppm of start error left
       368 ps after 50 cycles, and ctrl left reset in preset and search.
     - blocks tr_lock_tt, tr_lock and model_agreement
     - The start vctl is trimmed on the same deck with the pumps off to 100 ppm, ctrl leaves reset in RESUME, and the
       run lasts twice the model's settling time (3 µs at most).
     - loop bench, rows tr_lock_tt, tr_lock and model_agreement
     - yes (ctrl leaves reset in RESUME in both runs of the loop bench; the settling run, with the ring and divider
       fitted at the corner, lasts twice the model's settling time, and the transistor run ten reference cycles)
   * - R5
     - Up against dn over 64 cycles balances while the loop slips by 1 to 6 %, so lock was declared 15.8 MHz off at
       N = 16.
     - blocks lock status
     - Lock also needs the fb count to equal the reference count in three windows. Any count difference is loss of
       lock.
     - logic bench cases of a slipping loop and of calibration that cannot succeed
     - yes (logic bench cases of a slipping loop and of calibration that cannot succeed)
   * - R6
     - Tuning tables of 32 bands at five points, the noise bench at every corner and a loop bench that redid all block
       work came to about 91 minutes on 8 cores.
     - blocks CI
     - Band ends only with more points at the operating bands, many cases per ngspice process, noise at ss only, and
       the loop bench characterises only its band.
     - .ci/run prints each bench's wall time
     - yes
   * - R7
     - A long-channel diode on vprop has a 2 to 6 ns time constant, so only 44 to 79 % of a step arrives when the sign
       changes every cycle, and the ratio rises to 8 to 14 %.
     - margin of the ratio rows
     - The diode is drawn at the loads' length, and vprop settles within 0.5 ns with every load gate on it. ΔTp is
       measured with the sign alternating every cycle.
     - prop_step and int_ratio rows from the step bench
     - yes
   * - R8
     - Calibration failure on an end band code rejects targets that the end band covers at another vctl.
     - blocks lock at ss and ff
     - Calibration fails on its outcome (no lock within 100 µs, or vctl pinned at a window end), never on an end code.
     - logic bench cases of an end band that locks and of a target beyond every band
     - yes
   * - R9
     - A legal write of N or band while locked left the loop slipping with locked still high.
     - blocks lock after a mode change
     - A write to DIV, BAND or resume while enabled restarts from the preset, and swallow loads P and S only at
       terminal count.
     - logic bench case of a change of N while locked; swallow bench
     - yes (logic bench case of a change of N while locked; swallow bench)
   * - R10
     - The plan named no sign for the pumps, and the replica's loads were not split like the ring's, which moves the
       proportional sensitivity by 1.6 to 2 times.
     - margin
     - up discharges vctl and raises the diode current, and the replica's loads are split like the ring's.
     - blocks bench prints the sign of both steps
     - yes
   * - R11
     - The charge per window falls to 0.5 to 0.75 fC at the slow end of the window, and a preset switch for 200 pF in
       1 µs would need under 830 Ω, whose leakage at 125 °C competes.
     - margin
     - At least 1 fC per window over the window (the filter is about 300 pF), and the preset goes through a buffer.
     - pump bench prints the charge per window and the leakage at ss
     - yes (the blocks bench prints the least charge per window, q_win_min_fc, and the leakage onto vctl at every
       corner)

Second reading of the plan
--------------------------

A second reading of the plan and the specification raised five more cases, also without simulation. Each was run
on the shortest bench that shows it, or written into the description of the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - S1
     - A band chosen at −40 °C cannot hold its frequency at 125 °C. The device sweeps show that a load needs V_e of
       about 0.71 V at 125 °C to carry what it carried at V_e = 0.4 V and −40 °C, beyond the window's 0.6 V. The
       reverse move needs 0.22 V, which is inside.
     - blocks the range over temperature without retuning
     - vc_mid will follow temperature, from V_e of about 0.30 V at −40 °C to 0.45 V at 125 °C, so that a band
       chosen at either end stays inside the window at the other.
     - temperature table of ``make sizing``, and the project's row temp_hold (bench temphold at every corner)
     - open, listed (the row misses by 89 mV at tt, 42 mV at ss and 229 mV at ff)
   * - S2
     - With pump_en low for frequency acquisition, a pump_i that also obeys pump_en delivers nothing, so vctl stays
       at vc_mid and the part never locks from cold.
     - blocks lock from reset
     - pump_i delivers in win when pump_en or fll is high, with its sign from fup while fll is high. pump_p steps
       only while pump_en is high.
     - bench/tb_fll.sp, row fll_pump at every corner
     - fixed
   * - S3
     - No transistor bench checked the divider's count, and odd N never ran, so a late mc that turns a divide-by-3
       into a divide-by-2 would lock the loop at the wrong frequency.
     - blocks the output frequency
     - cml2cmos, presc23 and swallow run together for every N from 8 to 16 at 1.2 times the top frequency, and any
       wrong count, window width or window start is an error.
     - bench/tb_divider.sp, row divider_count at every corner
     - fixed
   * - S4
     - A count error of one in 256 cycles lets up to 0.75 % of frequency error through, beyond what the loop
       captures at b = 4 with the lowest loop constants that the rows allow.
     - blocks lock time
     - Frequency acquisition aligns the divider at the start of each count window and accepts only a zero count
       error, or a count of one that a last step at a learnt gain corrects.
     - logic bench case of acquisition from ±6 %, with ctrl
     - yes (hand-off within ±0.33 % over the logic bench's lock grid; logic bench cases of acquisition from ±6 %
       and of the relock from ±0.35 %)
   * - S5
     - A ring sized to reach 800 MHz only at the window's end gives 533 MHz at vc_mid at ss, and acquisition must
       then move the frequency by 50 %, which takes longer than the lock time.
     - blocks lock time
     - The ring is sized so that at vc_mid the top band is above 800 MHz and the bottom band below 400 MHz at every
       corner.
     - rows osc_top_mid and osc_bottom_mid of the blocks bench
     - open, listed (the schematic misses both at some corners)

Findings on the first loop
--------------------------

The first transistor loop was reviewed as landed. Its netlists and benches were read, the loop bench was run at
tt, and leakage and the divider were measured with short benches. Each finding has the test or run in its last
column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - L1
     - Off lvt transmission gates and pull-ups of the ring's band segments had vdd − vctl across them and pushed
       523 nA into vctl at tt with 125 °C (band 16, V_e = 0.4 V), and 3.8 µA at ff with 125 °C and 1.71 V, against
       an integral pump that averages about 100 nA. The only hot CI corner ran band 31, where every segment is on.
     - blocks lock when hot
     - Each segment gate reaches vctl or vprop through two transmission gates in series, and the middle of the
       off pair is held at a buffered copy of vctl, so no off device on vctl has more than the buffer's offset
       across it. The model takes the measured leakage. pump_p's diode segments are switched the same way on vprop,
       where the off segments' own 1.05 µA remains at ff with 125 °C and 1.71 V (bench/tb_vprop_leak.sp, listed as
       vprop_leakage).
     - row leak_share (bench/leak.py in the blocks bench, every band at V_e = 0.2, 0.4 and 0.6 V) at every
       corner, and the leakage bench of ``make crossings``
     - fixed; worst 0.147 nA (0.156 % of the pump current) at ff with 125 °C and 1.71 V, schematic, leakage bench
       of the second crossings run (doc/crossings.rst)
   * - L2
     - The closed run lasted 30 reference cycles from a start within 100 ppm, and the proportional path alone
       holds ±300 ppm, so a loop with a dead or overpowered integral path passed lock_err_ps. The step fit's free
       drift term absorbs a constant leakage.
     - hides L1 and any integral-path fault
     - The loop bench prints the slope of the phase error over the last 10 cycles, the up and dn balance and the
       settling times, and lasts twice the model's settling time. The blocks bench prints the fit's drift.
     - rows tr_slope (±0.6 ps a cycle) and drift_800 and drift_400 (below a quarter of ΔTi/T); a loop bench run
       with pump_i's win tied low, outside CI, lost its settling figure
     - the rows exist and run in every CI run
   * - L3
     - vprop stepped 0.642 mV for up and 0.397 mV for dn at tt, and the integral charge for dn was 1.11 times that
       for up at ss.
     - margin of the step rows and of the model's agreement
     - Both directions are matched within 10 %.
     - rows prop_match and int_match of the blocks bench, which prints each direction's step
     - fixed; every ratio of pump_p and pump_i is built of repeated identical units, and prop_match reads 4.67,
       2.76 and 3.51 % and int_match 5.46, 3.22 and 8.22 % at tt, ss and ff (blocks runs of this work, schematic)

   * - L4
     - The step bench's own estimate and the txmeas fit disagreed at ff and 400 MHz (2.79 % against 7.56 %).
     - trust in the ratio rows
     - The deck's own estimate is gone and the steps come from the txmeas fit alone, whose least-squares fit is
       tested on cycles with a known answer.
     - ctest test_measure (the fit on exact cycles, and patterns that cannot be fitted)
     - fixed
   * - L5
     - The detector's offset of −5.55 ps at ss misses its 3 ps budget.
     - margin of the model's agreement at ss
     - Not mended yet.
     - tb_bbpd in the blocks and loop benches prints bbpd_offset_ps at every corner
     - open, listed (bbpd_offset)
   * - L6
     - Comments that did not match their devices (swallow's ``xmrqp``).
     - readability of the cells
     - The comments of bbpd, cml2cmos and swallow were corrected against their devices; the other cells' comments
       were not read again for this finding.
     - none beyond reading those three cells
     - fixed in bbpd, cml2cmos and swallow
   * - L7
     - pump_i.spice and pump_p.spice were written by generators while the other cells are hand-written.
     - the cells' sources
     - Both cells are hand-written with the reasons for their sizes beside the devices, and the generators are
       removed.
     - the cells themselves; spice/gen/ no longer exists
     - fixed
   * - L8
     - CI took 36 minutes against its 30-minute aim, and the landing CI of the last stop ended with the blocks
       bench at ss and ff past its 60-minute time-out.
     - CI's 120-minute limit, above all on a 2-core machine
     - The threshold sweep that began every tuning, fit and noise run went from 600 points with gmin steps to about
       100, the step bench at 800 MHz uses the 10 ps step of 400 MHz, unused idle and charge runs are gone, the
       blocks and loop benches may run 100 minutes, and every bench runs two processes on any machine of two cores
       (doc/failures.rst, Bench time).
     - .ci/run prints every bench's wall time and its own; a whole run on a clean clone of f133275 took about
       95 minutes on 8 cores, every blocks bench finishing inside its time-out (run ci_f133275)
     - open, listed (ci_time): far from the 30-minute aim, and a 2-core machine would pass 120 minutes

Findings on the corners work
----------------------------

The logic, model and corners work was reviewed as landed: its netlists, benches, ctrl and model were read, a clean
clone ran the whole of CI, and the loop bench ran at four points that CI does not run. Each finding has the test or
run in its last column. T6 to T10 belong to the ring's redesign and the detector's sampler, which come later, and
are listed here with what covers them now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - T1
     - CI took 57, 82 and then 96 minutes on 8 cores, and a clean clone took 486 CPU-minutes, which a 2-core machine
       cannot finish within 120 minutes. The filter fault reruns the whole blocks bench at ss.
     - nothing lands on a 2-core machine
     - Each ngspice run starts only on a free core, and a bench's workers follow the cores it may use. The blocks
       bench takes its step and pump runs in the bands that ctrl picks, with shorter runs, tuning runs at about 100 steps
       of each band's own period and no separate ring-timing runs; the noise bench runs its held-ring noise in the
       faster deck and writes binary plots; the loop bench characterises only its band and what its model reads
       (doc/failures.rst, Bench time).
     - .ci/run prints its wall time and the CPU time of all it ran, and every bench its own wall and CPU time
     - inside the limits on 8 cores: 1727 s and 159 CPU-minutes (run ci_937b207) and 1878 s and 180 CPU-minutes (run ci_36d321b, same code); a 2-core machine was not run, and the missing margin is listed (ci_time)
   * - T2
     - Both closed runs start inside what the proportional path holds alone, and no transistor run tests the
       pull-in from ctrl's hand-off.
     - an integral-path fault passes CI at ss
     - A pull-in run: the settling deck entered through ctrl's relock (align, then b = 4) from 0.35 % off, against
       the detector's offset (doc/design.rst, Pull-in run).
     - rows pullin_slope, pullin_balance and pullin_hold of the loop bench at every corner; a loop bench run at tt
       outside CI with pump_i's steering switches onto vctl moved to its dummy in the pull-in run read a slope of
       48.8 ps a cycle and a balance of +1, and never locked, so it fails all three rows
     - fixed; met at every corner in ci_937b207 (slope −0.096, −0.002 and 0.118 ps a cycle, balance 0, no fall at tt, ss and ff; lock after 1320, 2280 and 1400 ns against 1320, 2320 and 1100 ns in the model)
   * - T3
     - The jitter estimate's self-checks gated nothing, and a noise plot without 1/f vectors entered as zero
       flicker.
     - jitter rows pass on a broken estimate
     - Rows on the seeded check (0.67 to 1.33, four times its 8.2 % run-length spread) and on the impulse
       sensitivity's linearity (within 5 %); a missing 1/f vector fails the bench (doc/noise.rst).
     - rows noise_check_800, isf_linearity_800 and isf_linearity_400 at ss; a copy with the prediction doubled read
       0.436, and one without 1/f vectors failed the bench (outside CI)
     - fixed; met in ci_937b207 (0.871, 0.9919 and 0.9985)
   * - T4
     - The loop bench's band and first vctl and the blocks bench's step and pump bands were committed numbers.
     - loop rows at an operating point that ctrl would not choose
     - Every bench that needs an operating point takes it from ctrl's band search at the corner's preset level
       (bench/search.py), as does the model's jitter run, and fails when the trimmed V_e lies outside 0.2 to
       0.6 V. The loop now runs in band 19 at tt and band 9 at ff, where it ran in bands 16 and 5.
     - the blocks, noise and loop benches print their bands and V_e at every corner
     - fixed; bands 19, 31 and 9 for the loop and 18, 31 and 8 for the step bench at 800 MHz at tt, ss and ff in ci_937b207, where the step bench interpolates its tuning table and the loop bench runs the search's trials
   * - T5
     - ctrl raised cal_fail on a healthy ring once the fine window's count error sat in the one-count bin.
     - no lock from reset after a gain change
     - Only a count error of two or more counts toward a stall (doc/ctrl.rst).
     - logic bench cases pinned and lock_grid (763 points, 735 locked, 28 outside the window in cal_fail, no miss)
     - fixed
   * - T6
     - The detector's sampler regenerates on weak current near its threshold, so dn decisions take up to 7.6 ns in
       the loop at ss and pump_i integrates the previous decision.
     - model_agreement and bbpd_offset at ss
     - A sampler with a defined aperture, ref and fb through identical paths. Not built yet.
     - bench/tb_bbpd_loop.sp (a design bench that no row runs); model_agreement
     - open, listed (model_agreement, bbpd_offset)
   * - T7
     - The band code spans 2.24 times at vc_mid where the corners need 4.1 times, and an extracted ring would miss
       osc_fmax at ss.
     - osc rows fail on the drawn ring
     - The ring's redesign for its layout.
     - rows osc_fmin, osc_fmax, osc_overlap, osc_top_mid and osc_bottom_mid on the extracted ring; signoff/vco.toml
     - met at every corner on the drawn ring: top band at vc_mid 1500, 1307 and 1794 MHz, bottom band 234.9, 207.4 and
       280 MHz at tt, ss and ff (runs fin_blocks_CORNER, commit 78624ca, extracted)
   * - T8
     - vc_mid follows an additive temperature law where the loads need a conductance law.
     - a band chosen cold loses lock hot
     - A triode replica of the load forced to a resistor's conductance, with a PTAT share of its current, since the
       conductance law alone moved V_e 1.6 to 1.7 times over temperature where the ring needs 2.2 to 2.4.
     - row temp_hold
     - met at every corner: 10.9, 25.3 and 5.8 mV at tt, ss and ff (run ci_b074100, schematic)
   * - T9
     - vprop's time constant and the pumps' power share one cause, the loads' length.
     - vprop_time_constant and pump_power budgets
     - The diode follows the loads in the ring's redesign.
     - tb_pump's time constant and power at every corner
     - time constant met (0.461 ns or less in every band, diode scaled with the loads' fingers on vprop); power
       open, listed (pump_power, 3.31 mW at tt)
   * - T10
     - The tracking of ΔTi/ΔTp is shown only at the two operating points.
     - ratio rows after a temperature drift
     - Step bench at V_e = 0.2 and 0.6 V in the end bands at both temperature ends, in the ring's redesign.
     - ``make crossings``, bench ratio_ends at −40 and 125 °C of each corner
     - run, and missed at three places: ΔTi/ΔTp 3.99 % at tt −40 °C and 3.21 % at ss −40 °C in band 31 at
       V_e = 0.6 V, 4.32 % at ff 125 °C in band 0 at 0.6 V; band 0 at 0.2 V too slow to fit when hot (listed,
       crossing_ratio_ends)
   * - T11
     - Worst lock from reset was 45.8 µs at ff against 50 µs, on one set of start phases.
     - lock_time at ff has no margin
     - lock_us is the worst over three sets of start phases, and ctrl hands off after a last step at a gain learnt
       from the first pump step (doc/ctrl.rst).
     - row lock_time, worst over N = 8 to 16 and three phase sets
     - open, listed (lock_margin): worst 34.44, 34.7 and 41.74 µs at tt, ss and ff in ci_937b207
   * - T12
     - model_agreement depended on the step's sign (29 % for −100 ps against 11.5 % for +100 ps at tt), because
       the plain balance drifts in lock with unequal up and dn charges, so its quarter threshold fell where the
       balance moved one count in several cycles.
     - model_agreement may pass by the sign chosen
     - The settling figure takes the fitted time constant of the charge-weighted balance's return, and both signs
       run, the worse judged (doc/design.rst, Settling figure).
     - row model_agreement over both signs
     - open, listed (model_agreement): 27.5, 58.7 and 28.3 % at tt, ss and ff in ci_937b207, where the loop returns faster than the model after +100 ps and slower after −100 ps
