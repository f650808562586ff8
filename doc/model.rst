txclk loop model
================

The loop model is an event-driven C++17 simulator of the whole loop with the Verilated ctrl inside it. It reads the
tables that the block benches write at one corner and nothing else, and it proves lock from reset, estimates jitter
and gives the response to a reference phase step for comparison with the loop bench's settling run. Its events are
the rising edges of the ring, the rising and falling edges of ref, and the sampling and settling of each bbpd
decision. Between events the state is held, except vctl, which is integrated for leakage and the preset at every
event. The library is model/loop.cpp, model/tables.cpp, model/noise.cpp and model/runs.cpp, and the command is
build/model/txloop.

Loop equations
--------------

The ring runs at f(band, V_e,ring) from tuning.txt, linear in V_e between the points of a band and along the end
segments beyond them, and it stops where that line reaches zero. A share φ of every load sits on vprop, so the ring
sees

    V_e,ring = V_e + φ·(vctl − vprop),  with V_e = vc_top − vctl and φ = 1/4.

On the drawn ring φ is P/s, the loads' fingers on vprop over all of their fingers, which is 1/4 in band 0 and
between 0.2 and 0.33 in bands 1 to 7 (doc/design.rst, Loop). The model keeps 1/4, because it takes vprop's step
from the measured ΔTp/T below, so φ cancels from the frequency step that an up or dn decision makes.

With pump_en high, vprop = vctl − s·Δ, where s is the held bbpd sign (+1 for up) and

    Δ = (ΔTp/T)(f) · b · (16 + α)/24 · f / (φ · ∂f/∂V_e).

ΔTp/T is taken from step.txt and interpolated linearly in the ring frequency, held at its end values outside the
table. An up decision therefore raises the ring frequency by exactly b·(16 + α)/24 times the table's step, and dn
lowers it by the same amount. Where step.txt also gives dtp_up_ppm and dtp_dn_ppm, each direction takes its own
step, because a loop that starts from vprop = vctl slews at the step of its own direction and not at the mean of
the two. With pump_en low, vprop equals vctl.

The divider counts ring periods. fb rises at terminal count and stays high for 2·⌊P/2⌋ + S periods, one period
more for odd P. win covers ring periods 4 + S and 5 + S after fb rises, and P and S are latched in cycle 1 and
loaded at terminal count. While align is high the counters hold the cycle-0 state with fb high. They are armed by
the first ref rising edge that sees align low and start on the next ring edge, and the first fb period after the
release is 2P ring periods.

The integral pump moves vctl in each win by b·Q/C_f, half at the end of each of its two ring periods, down for up
and up for dn. The sign comes from fup while fll is high and from the held bbpd sign while pump_en is high, and no
charge moves otherwise. Q is the charge of one win at b = 1 from pump.txt, interpolated in V_e at the measured band
nearest to the present one, and up and dn use their own columns. Beyond the measured V_e points Q follows I_S·T,
that is V_e²/f. For another band, Q is scaled as I_S·T scales, by (4 + band)/(4 + band_pump) · f(band_pump,
V_e)/f(band, V_e), because the square-law device has a base of 4 units beside the band code's segments
(load_base_units in model/tables.hpp). The ring's fixed capacitance does not scale with the band, so its frequency
grows less than in proportion to the units, and ΔTi/T grows with the band (as 71.5 + 4 + band on the nominal ring).

Leakage from leak.txt, interpolated in V_e at the present band, moves vctl continuously by I_leak/C_f. While preset
is high, vctl slews to vc_top − vc_mid_ve at I_preset/C_f. vctl is held between 0 and vdd.

bbpd samples fb at ref + offset_ps and gives up when fb is still low there, so the decision flips where fb lags
ref by offset_ps. The sign settles delay_ns after the ref edge and is held until the next decision settles. It
drives both pumps and ctrl's pd_up. The phase error of a cycle is the fb rising edge minus the nearest ref rising
edge.

ctrl is evaluated at every edge of ref and fb and whenever the bench's pins may have changed, and it sees the held
sign on pd_up. Its outputs act on the
analog side at the instant they change. Verilator resets on an edge of rst_n, so a model that starts in reset
gives ctrl one falling edge of rst_n at time zero.

Tables
------

Every table is measured at the corner of the run and written into $SIGNOFF_DIR/tables/ by the benches. A missing
file, column or constant, a row with the wrong number of fields and a value that is not a finite number each stop
the model with the file, line and column named. The loop bench characterises its operating band alone, so tuning.txt,
pump.txt and leak.txt give one band, pump.txt only at the table points around the operating V_e, and its step.txt
holds the steps that the settling run's fitted ring makes with the pumps (doc/design.rst). A run stops with the band named when it reaches a band that the tables lack. ctrl's outputs
before the model has set vctl (the band it drives for one evaluation out of reset, for one) reach no analog state.

============  ==========================================  ==========================================================
file          content                                     use in the model
============  ==========================================  ==========================================================
ring.txt      vdd_v, temp_c, vc_top_v                     rails and V_e = vc_top − vctl
tuning.txt    band, ve_v, f_mhz                           ring frequency, two or more V_e points for each band
pump.txt      band, ve_v, i_s_ua, q_up_fc, q_dn_fc        charge of one win at b = 1
filter.txt    cf_pf, vc_mid_ve_v, preset_ua (optional)    C_f, the preset level, and the preset current, 300 µA
                                                          from the design where the table gives none
step.txt      f_mhz, band, ve_v, dtp_ppm, dti_ppm,        ΔTp/T for vprop, and ΔTi/T and drift for the check of
              drift_ppm, dtp_up_ppm and dtp_dn_ppm        the tables against each other
              (optional)
bbpd.txt      offset_ps, delay_ns                         sampling offset and decision delay
leak.txt      band, ve_v, leak_na                         net current into vctl with both pumps idle
noise.txt     f_mhz, source, l1m_dbc, corner_hz           jitter, read at the slow corner only
start.txt     band, n, ve_v, freq_err_ppm,                start of the step response, release_ns being the reset
              phase_step_ps, release_ns                   release relative to the first shifted ref edge
============  ==========================================  ==========================================================

Tables::nominal() builds the design's constants in code for the logic bench and the tests, on a ring shaped like
the redesigned one. Its frequency is proportional to V_e, 256 MHz in band 0 at vc_mid, and grows across the bands
as s/(71.5 + s) with s = 4 + band, so band 31 runs at 1588 MHz at vc_mid. These follow an earlier drawing of such a
ring, extracted, at tt, whose fixed capacitance was worth about 71.5 load units. The other constants are
k0 = 300 ppm, r0 = 1/16, C_f = 300 pF, vc_mid at V_e = 0.4 V, vc_top = 1.11 V, a bbpd with no offset and 1 ns delay,
and no leakage. step.txt and pump.txt hold the band whose V_e for 400 and 800 MHz lies nearest vc_mid (bands 2
and 10), with ΔTp/T = k0 and a window charge of r0·k0·C_f·V_e in both, so ΔTi/T = r0·k0 in those two bands.

Commands
--------

==================================================  ================================================================
command                                             prints
==================================================  ================================================================
txloop check --tables DIR                           dti_model_ppm_F beside dti_fit_ppm_F and drift_model_ppm_F
                                                    beside drift_fit_ppm_F at each row of step.txt
txloop lock --tables DIR --seed S                   lock_case_us_nN_sJ_pK for every case, then lock_us for each N
txloop step --tables DIR --wave FILE [--cycles K]   first_ref_ns, release_ns, pump_en_ns, locked_ns and
[--held | --relock]                                 lock_falls when locked rose, start_ve_v and the wave file
txloop jitter --tables DIR --freq MHZ --seed S      jitter_ps_F, dither_ps_F, and source_ps_F_NAME and
[--cycles K]                                        share_pct_F_NAME for each source
txloop nominal --out DIR                            writes the nominal tables with a start.txt for a 100 ps step
==================================================  ================================================================

The model's own ΔTi/T at a row of step.txt is ∂f/∂V_e · Q/C_f / f with Q the mean of the up and dn charges, and
its drift is ∂f/∂V_e · I_leak/(C_f · 50 MHz) / f. A large difference from the fit points at a table that does not
agree with the others.

Lock from reset runs every N from 8 to 16 in three sets of four start phases of ref. The set with seed J (S, S + 1
and S + 2) puts the first ref edge at a point drawn from J in each quarter of the reference period, so the set of
seed S is the same from one run to the next. The filter starts discharged at vctl = 0 V, ctrl is held in reset for
four reference cycles with boot_band = 16 and P and S for N, and lock_us is the time from the release to the rise
of locked. A case fails when locked does not rise within 100 µs, falls again within 10 µs, or when fb and ref
differ by more than one edge over those 10 µs. lock_us is the worst of the twelve cases of each N. A failed case
is printed as ``lock_case_us_nN_sJ_pK = failed`` with its reason, and its N as ``lock_us = failed``, which fails
the lock_time row while the blocks bench goes on to its other figures. Only a case that stops on an error, such as a table that
cannot be read, fails the command.

The step response starts the ring at the V_e that gives n·50 MHz·(1 + freq_err_ppm) in the start band, with ctrl
in reset, its straps set to that band and N, and boot_resume high. The shifted ref follows the sixth fb edge of the
free ring by phase_step_ps, which is negative for a ref ahead of fb, and runs on that grid from the reset release on, so ctrl sees the same ref edges as in
the loop bench's runs. rst_n rises at the release and ctrl resumes tracking. With --relock, boot_relock is high
instead of boot_resume, so ctrl aligns the divider and hands the pumps to the detector at b = 4 and then at b = 1,
as after acquisition, from the frequency error of start.txt. With --held, pump_en is forced high at b = 1 at the
release instead. locked_ns is the first rise of locked within the run, and lock_falls counts its falls after it. The wave file has the header time v(ref) v(fb) v(up) with levels 0 and vdd_v,
each edge drawn 1 ps wide around its time, and txmeas settle computes the settling times from it. The default run
is 150 reference cycles.

Jitter
------

Jitter is estimated with the controls held at b = 1 and the default α, in the band of tuning.txt whose V_e at the
target frequency is nearest vc_mid, with N = f/50 MHz. Each source of noise.txt is given as the free-running phase noise
that it alone gives the ring, L(f) = L_1M·(1 MHz/f)²·(1 + f_c/f). Its white part is a timing error that grows with
variance c·t, with c = L_1M·(1 MHz)²/f0², and it is drawn as a fractional period error of rms √(c·f0) in every
ring period (1.398 ps a period at −90 dBc/Hz and 800 MHz). Its flicker part is a fractional frequency error of
one-sided density S_y = 2c·f_c/f, drawn once a reference cycle as the sum of first-order processes with three
poles a decade from 100 Hz to 25 MHz, each of variance S_y·f·ln 10/3. Each source draws from its own stream,
seeded from the seed and the source's name.

The loop first runs 4000 reference cycles to let the integral path settle. The phase error at each of the next
131072 fb edges is then the output phase sampled at 50 MHz. Its spectrum is taken by Welch's method over segments
of 16384 samples with a Hann window, half overlapped with the mean of each segment removed, and integrated from
10 kHz to 25 MHz, the Nyquist bin included once. jitter_ps_F is the rms of that integral with every source and the
bang-bang dither. dither_ps_F is the same run with no source, and it is not random jitter. The share of a source is
the variance that leaving it out removes from the total, with the draws of the other sources repeated, as a
percentage of the sum of those variances, and source_ps_F_NAME is its square root.

Every jitter figure is an estimate, because the noise comes from device noise and simulated sensitivities rather
than from a noise analysis of the closed loop.

Testbench interface
-------------------

model/loop.hpp is the interface that the logic bench uses. A Loop is built from Tables and a Setup, which chooses
whether ctrl or held controls drive the analog side, the pins of ctrl, the start vctl and the time of the first
ref edge. Each run call returns just after a ref rising edge, so pins set between calls act from that edge on.

=========================================================  ==========================================================
call                                                       use
=========================================================  ==========================================================
pins(), held(), set_drive()                                ctrl inputs, held controls, and which of them drives
apb_write(), apb_read()                                    one APB transfer, returning pslverr
run_cycles(), run_until(), run_to()                        a number of ref cycles, a condition checked after each ref
                                                           edge within a number of cycles, or a time
state()                                                    time, band, N, vctl, vprop, V_e, frequency, phase error,
                                                           held sign, ctrl outputs and the APB response
on_cycle(), on_ref(), record()                             each fb edge with its error, each ref edge, and the edges
                                                           of ref, fb, up, win and pump_en
jump_ref_phase(), set_ref_ppm(), set_ref_jitter()          reference phase and frequency disturbances
scale_ring(), scale_integral(), scale_proportional(),      a target beyond every band, a dead or weak path, and pumps
swap_pump_sign()                                           of the wrong sign
set_noise()                                                noise sources with a seed
=========================================================  ==========================================================

Tests
-----

test_loop checks the table reader on a missing table, a missing column, a garbled number, a short row, a missing
band and a missing constant, and the model against answers known in closed form. They use the nominal tables
unless a case changes them.

======================================================  ===================================================================
case                                                    expected
======================================================  ===================================================================
nominal tables written and read back                    256 MHz in band 0 and 1056 MHz in band 16 at vc_mid, band 31
                                                        as 35/106.5 against band 0's 4/75.5, steps in bands 2 and 10
charge in bands 20 and 16 from band 10                  (24/14)·f10/f20 with band 20 made slower, and 91.5/85.5
divider at N = 8 to 16                                  fb every N periods, win 4 + S periods after fb for 2 periods
integral path alone, ref 6 ns late, b = 1, 4 and 16     ring frequency × (1 − b·r0·k0) per cycle over 40 cycles
fll with fup at b = 16                                  ring frequency × (1 + 16·r0·k0) per cycle
proportional step, α = 0, 8, 15 and b = 1, 4            ±k0·b·(16 + α)/24 on the ring frequency, vprop below vctl on up
steps of 360 ppm up and 240 ppm down in step.txt        +360 and −240 ppm on the ring frequency
slew of a 100 ps step without the integral path         6 ps a cycle, 5.67 ps in the first cycle with a 1 ns delay
first-order loop entered from a 100 ps step             error alternating across the offset (±3 ps), peak-to-peak
                                                        k0·(T_ref − 2·delay) for delays of 1 and 0.2 ns
first-order loop started on lock                        cycle dn, up, up, dn of rms √((k0(T_ref − d))² + (k0·d)²)/√2
preset from 0 V, leakage of 100 nA                      1 V/µs into 300 pF, 3.33 mV in 10 µs
lock from reset through ctrl at N = 8 and 16            locked within 5 to 50 µs
both pumps of the wrong sign                            runaway or lock on the wrong edge, and no lock through ctrl
white noise at −90 dBc/Hz, 800 MHz, free ring           5.59 ps rms between fb edges at N = 16
flicker noise of corner 1 MHz                           A·ln 10 in each of two decades within 15 %
spectrum of ±3 ps, a 5 ps sine and 2 ps white noise     3 ps, 3.54 ps and 2 ps in the band
worst case in both orders, with a failed case           the larger value, and the failed case wherever it is
======================================================  ===================================================================

The txloop tests run each command on the nominal tables, run txmeas settle on the waves of RESUME and of the held
pumps, check that a relock raises pump_en four cycles after its entry and locks without a fall, and check that an
absent tables folder, a frequency that noise.txt lacks, a wrong option, both --held and --relock, and a garbled
number fail with a message. On a hundredth of the filter (tests/cases/loop_filter_hundredth.txt), whose integral
step is six times the proportional one, every lock case must be printed as failed. A tenth of the filter no longer
serves, because on the nominal tables of the redesigned ring some cases at N = 13 to 16 lock after 56 to 96 µs
(txloop lock --seed 1, model).
loop_rate prints the ring edges a second of a held loop, a loop with noise, and ctrl from reset to lock, and asserts
nothing about time.

What the model leaves out
-------------------------

- vprop's own time constant, since the step is taken as complete at the instant the sign settles.
- Switch injection and charge sharing in the pumps, beyond what the table's charge per win holds.
- Metastability, hysteresis and kickback of the bbpd, and its decision time's dependence on the input.
- The delays of cml2cmos, presc23 and swallow, so fb rises on the ring edge that ends the count, and ctrl's clock
  to output delay.
- The ring's frequency beyond the table's points, which follows the end segments, and any settling after a band
  change.
- Supply and substrate noise, temperature change during a run, and the duty-cycle corrector.

The noiseless loop can settle into more than one limit cycle, and the one it enters depends on where it starts. The
dither figure of a noiseless run is therefore the dither of that start, and the noisy runs do not depend on it.
