Control logic
=============

ctrl is the loop's controller, written in SystemVerilog (rtl/ctrl.sv) and clocked at ref. It presets the control
voltage, searches the band, pulls the frequency in with the integral pump, hands the pumps to the phase detector and
watches the lock. Its reset is asserted asynchronously by rst_n and released on the second ref edge after rst_n
rises. The design has no latch, no initial block and no delay, and it goes through the stock flow as it stands.

fb is counted in its own clock domain by a 12-bit binary counter with a Gray copy, and the Gray count is read at ref
through two flops. The detector's held sign pd_up (high for up, fb late) also passes through two flops. The first
flop of each samples on the falling edge of ref and the second on the rising edge, so the Gray decode and the logic
after it have a whole cycle. Once the divider is aligned, fb and the detector's decision both move near the rising
edge of ref, so every count window opens and closes half a reference cycle away from the fb edge, and the sign is
taken half a cycle after it settles.

The port is named ref in every netlist, but ref is a keyword of SystemVerilog, so the source declares it as the
escaped identifier ``\ref`` (an instance connects it as ``.\ref (net)``, with the space). The Verilated model calls
it ``ref``.

Ports
-----

================================================  =========  =======================================================
port                                              direction  use
================================================  =========  =======================================================
ref, rst_n                                        in         reference clock and asynchronous reset
fb                                                in         divided clock, counted in its own domain
pd_up                                             in         held sign of the detector, high for up (fb late)
boot_band[4:0], boot_p[3:0], boot_s               in         straps, the reset values of BAND and DIV
boot_resume, boot_relock                          in         straps, the reset values of CTRL.resume and CTRL.relock
psel, penable, pwrite, paddr[3:0], pwdata[7:0]    in         APB port at ref
prdata[7:0], pready, pslverr                      out        APB response
band[4:0], p[3:0], s, alpha[3:0]                  out        ring band, divider ratio and α trim
boost[1:0]                                        out        pump gear, 00 for b = 1, 01 for b = 4, 10 for b = 16
preset, pump_en, dcc_en                           out        vctl preset, pumps to the detector, duty correction
fll, fup, align                                   out        integral pump driven by ctrl, its sign (high to raise
                                                             the frequency), and divider alignment to ref
locked                                            out        lock status
================================================  =========  =======================================================

Sequence
--------

Times are in reference cycles of 20 ns. Cycle 0 of each phase starts at the ref edge where ctrl enters it.

==============  =====================================  ========================================================
phase           length                                 outputs
==============  =====================================  ========================================================
preset          150 cycles (3 µs)                      preset high, pumps off
search          up to 5 steps of 70 cycles             preset high, band on trial, align in cycles 0 and 1
acquire         a window of 70 or 262 cycles, then     fll low, boost 10 (b = 16), align in cycles 0 and 1
                10 to 17 cycles of arithmetic
pump            1 to 1023 cycles                       fll high, fup high to raise the frequency, boost 10
hand-off        5 cycles                               align in cycles 0 and 1, pump_en from cycle 4, boost 01
track at b = 4  2 or 3 windows of 64 cycles            pump_en high, boost 01
track at b = 1  64-cycle windows                       pump_en high, boost 00, locked after 3 windows
==============  =====================================  ========================================================

align is high for two cycles, and the divider releases its counters at the next rising edge of ref (cycle 3), so
the first fb edge comes near the rising edge that starts cycle 4. Each count window of the search and of the
acquisition opens at the falling edge in cycle 3 and spans 64 or 256 whole reference cycles from there. Its count is
registered when it closes and acted on one cycle later.

The preset is long enough for the preset buffer to bring a discharged filter to vc_mid before the first count of the
search. The filter tables of the blocks bench give a preset current of 71 to 85 µA at the three corners, which takes
vctl from 0 V to vc_mid in 2.6 to 3.2 µs. A vctl still on its way up makes the ring read fast, so a shorter preset
refuses bits that the settled ring would keep.

The band search is a binary search at vc_mid from the top bit down. Each step sets the next bit on trial, counts fb
over 64 cycles and keeps the bit unless the count exceeds 64, since a higher band code gives a faster ring. Every
band-scaled device has a base of 4 units beside the code's binary segments (LOAD_BASE_UNITS), so a band has
4 + band load units. Its frequency grows less than in proportion to them, because the ring's fixed capacitance does
not scale with the band, so one count also bounds the bands still open beyond the trial. The search stops early
when this bound puts even the slowest open band at a count of 65 or more, and ends on that band, or puts the fastest
open band below 64, and ends on that one. Otherwise it runs all five steps. The last kept trial is then the highest
band that is not faster than the target, within one count (1.6 %), and the last refused trial is the band above it.
The search ends on whichever of the two counted nearer 64, and writes it to BAND.

The search therefore leaves up to half a band step about the target, plus one count. A band adds a quarter of the
units to band 0 and a thirty-fourth to band 30, so the steps are widest in the low bands, where 400 MHz lies. On the
nominal tables (256 MHz in band 0 at vc_mid, growing as s/(71.5 + s) with s = 4 + band) the step from band 2 to
band 3 around 400 MHz is 15.2 %, which leaves up to 8.6 %, and the widest step, from band 0 to band 1, is 23.4 %,
which leaves up to 12.0 %. The logic bench acquires from ±12.0 % (cases acquire_step_plus and acquire_step_minus).

Frequency acquisition counts fb with the divider aligned at the start of every window. A fine window of 256 cycles
counts a frequency within about ±0.2 % as exactly 256. A coarse window of 64 cycles is used instead after a search
that stopped early and after a step from a period error of 3.1 % (two counts of 64) or more, because the step's
gain error alone would leave several fine counts. When the search counted the band that it ends on, acquisition
starts from that count without a window of its own.

A window with count C and error e gives the period error e/C, whatever its length, and the integral pump then runs
alone for the period error times the gain, in cycles at b = 16 per unit of period error. The gain starts at 3333
cycles, from b·r0·k0 = 300 ppm a cycle. The first pull of a period error of 10 % or more uses 3100 cycles instead,
because an overshoot costs twice its length in pumping. For comparison, the model's own integral step and the step
fit put the gain at b = 16 between 234 and 390 ppm a cycle (txloop check on the tables that the blocks bench wrote
at the three corners, model). The gain is learnt from the pumping since a reference window and the period error
that it removed, once that error is 6.3 % from a coarse reference or 0.78 % (two counts) from a fine one. The
reference is the first window, then the first fine window, and then each window at which the gain was learnt, so
every estimate comes from the latest steps and a first pull that ran vctl into a rail does not bias the later ones.
A learnt gain is at least 640 cycles, and a step pumps at most 1023 cycles. When a step of 1.6 % or less, taken from
a fine window, overshoots, the following steps are halved, down to an eighth. STATE reads acquire while the
division and the product are worked out.

A zero count in a fine window ends the acquisition. So does a fine count of one, once the gain has been learnt and
no fine step has overshot: one last step at that gain corrects it, and the hand-off follows the pump without a
further window. That step leaves up to half a count plus its own gain error, and over the lock grid of the logic
bench the pumps pass to the detector within ±0.33 % (model). This is inside what the loop captures at b = 4, about
0.6 % with the lowest loop constants that the step rows allow, and the relock case pulls in from ±0.35 %.

At the hand-off the divider is aligned once more, so that the phase error starts within two ring periods, and the
pumps pass to the detector at b = 4 and then at b = 1. The loop leaves b = 4 after the second window when up and dn
balance within 16 in it, and after the third otherwise. A window in either gear whose fb count is not 64 returns
the loop to frequency acquisition. On the nominal tables the loop locks 23.0 to 34.3 µs after rst_n rises (txloop
lock and the logic bench on the nominal tables, model), after one or two fine windows.

Lock time from reset
--------------------

txloop lock runs ctrl in the loop model from a discharged filter at N = 8 to 16, in three sets of four start phases.
On the nominal tables it gives the times below with ``--seed 1`` (sets of seeds 1, 2 and 3), beside the logic
bench's case lock_every_n, which starts each N once from vctl at V_e = 0.25 V with the first ref edge at time zero,
and the band that the logic bench locked in. Both are figures of the model.

======  ==============================  ==================  ======
N       txloop lock, worst of 12 (µs)   lock_every_n (µs)   band
======  ==============================  ==================  ======
8       29.72                           28.4                2
9       32.34                           32.3                3
10      31.22                           31.2                4
11      34.30                           23.0                5
12      28.72                           28.7                6
13      28.98                           29.0                7
14      28.98                           29.0                8
15      28.98                           29.0                9
16      28.72                           28.7                10
======  ==============================  ==================  ======

The corner figures below are from the model with ``--seed 1`` on the tables that the blocks bench (``signoff sim
signoff/txclk.toml blocks``) wrote at each corner from the schematic with estimated wire loads, with the ring
before its redesign (loads of 16 + band units). They have not been taken again on the redesigned ring.

============  =================  ======
corner        worst lock_us (N)  N = 8
============  =================  ======
tt_27C_1v80   34.4 (14)          29.2
ss_125C_1v71  33.8 (16)          33.7
ff_m40C_1v89  41.7 (8)           41.7
============  =================  ======

At ff_m40C_1v89 the ring reaches 400 MHz only in band 0 at V_e = 0.21 V, and band 0 runs at 571 MHz at vc_mid, so
the integral pump must remove a period error of 30 %. The worst case takes the preset (3 µs), one search step, a
coarse window, a pull of 943 cycles (19 µs), a second coarse window and a short step, one fine window with a count
of one, the last step, and 6.4 to 7.7 µs of tracking, about 42 µs in all. Each fine window costs about 5.4 µs, and
where the frequency falls in the count bins decides whether the fine window reads zero, one or more, so small changes
of the tables move this case by a fine window either way.

Lock and loss of lock
---------------------

The lock detector runs on back-to-back windows of 64 cycles while the loop tracks at b = 1. For each window it
compares the fb count with 64 and sums the detector's decisions (+1 for up, −1 for dn).

- Lock is declared at the end of three consecutive windows in which the count is exactly 64 and \|up − dn\| ≤ 16.
- Once locked, a window whose count is not 64 or whose \|up − dn\| is 48 or more is a loss of lock. locked falls,
  STATUS.lost is set, and the loop returns to frequency acquisition on the same band, without a preset.
- If no lock follows within 2048 cycles of the loss, the sequence starts again from the preset and the band search.

A slipping loop gains or loses an fb edge in some window, so the count rule rejects it even when up and dn balance.
A slip of 0.52 % or more moves a whole count within three windows.

Calibration failure
-------------------

Calibration fails on its outcome, never on the band code. ctrl has no comparator on vctl, so it judges the window
from counts. STATUS.cal_fail is set when any of these holds:

- no lock within 5000 cycles (100 µs) of the start of the sequence (reset release, a restart, en set) or of a loss
  of lock;
- the first count after the preset, taken at vc_mid in the band that the search chose (or in the manual band),
  shows a period error above one half, that is a target below half or above 1.5 times that band's frequency at
  vc_mid. For a ring whose frequency is proportional to V_e, with vc_mid at V_e = 0.4 V, the target then lies
  beyond V_e = 0.2 or 0.6 V. On the tables that the blocks bench wrote at the three corners, band 0 leaves the
  window at 0.59 to 0.68 times its frequency at vc_mid and band 31 at 1.33 to 1.61 times, so the rule refuses no
  target that these rings reach inside the window, except above 1.5 times in band 31 at ff_m40C_1v89, where that
  band runs at 1294 MHz at vc_mid and never has to pull up;
- vctl is inferred to be pinned, when four acquisition steps in a row leave a count error of two or more with the
  same sign and no smaller period error. A count error of one cannot show whether a small step moved the ring, so
  such a step is never a stall.

On a failure the sequencer parks with the pumps off and preset high, so vctl sits at vc_mid and the band stays at
its last value. cal_fail stays set until the next start of the sequence.

RESUME and relock
-----------------

Two entries start from the present vctl and band, with no preset, search or acquisition. ctrl leaves reset through
one of them when its strap is high, and enters it when en is set while its CTRL bit is set. When both are set, the
relock is used.

In RESUME the loop tracks at b = 1 at once. pump_en rises at the third ref edge after rst_n rises, and the first
lock window starts 8 cycles later, once the fb counter runs.

A relock (boot_relock, CTRL.relock) is the warm start after a power-down that kept the band and vctl. It enters the
sequence at the hand-off, exactly as a fine window with a zero count would: the divider is aligned in cycles 0 and 1
after the third ref edge, pump_en rises in cycle 4 at b = 4, and the loop then tracks at b = 1 with the lock
detector. It therefore pulls in from any error that acquisition hands off (within ±0.35 %). A window in either gear
whose count is not 64 returns the loop to frequency acquisition on the same band.

A loss of lock after either entry follows the rules above. Neither entry starts from the preset, so if no lock
follows within 2048 cycles of the entry, the sequence starts again from the preset and the band search.

Registers
---------

The registers are 8 bits wide on an APB port at ref. pready is always high. The read data and pslverr are
registered in the setup phase and hold through the access phase, and a write takes effect at the end of the access
phase. pwdata bits 7 to 5 are ignored.

=======  ======  =====  ===========================================================  ==============
address  name    bits   contents                                                     reset value
=======  ======  =====  ===========================================================  ==============
0x0      CTRL    0      en: runs the sequence                                        1
                 1      dcc_en: enables the duty-cycle corrector                     1
                 2      manual: uses BAND as written and skips the search            0
                 3      resume: starts in RESUME                                     boot_resume
                 4      relock: starts at the hand-off                               boot_relock
0x1      DIV     3:0    P, 4 to 8                                                    boot_p
                 4      S, with 2P + S at most 16                                    boot_s
0x2      BAND    4:0    band code, written in manual mode, the search result after   boot_band
                        a search
0x3      ALPHA   3:0    α trim of the proportional pump                              8
0x4      STATUS  0      locked (read only)                                           0
                 1      lost, sticky, cleared by writing 1                           0
                 2      cal_fail, cleared at the next start of the sequence          0
                 3      searching, high during the band search (read only)           0
                 4      bad_write, sticky, cleared by writing 1                      0
0x5      STATE   3:0    sequencer phase (read only): 0 idle, 1 preset, 2 search,     0
                        3 acquire, 4 pump, 5 hand-off, 6 track at b = 4, 7 track at
                        b = 1, 8 resume, 9 failed
=======  ======  =====  ===========================================================  ==============

A write of DIV with P outside 4 to 8 or 2P + S above 16 answers pslverr, keeps the old value and sets bad_write. An
access to an address above 0x5, or a write to STATE, also answers pslverr, and such a write sets bad_write.

A write to DIV or BAND, or a CTRL write that changes resume or relock, restarts the sequence from the preset in the
same cycle while en stays set, so locked falls at once. Clearing en stops the sequence with every pump off and
preset low, so vctl holds on the filter, and setting it again starts the sequence from the preset, or through
RESUME or a relock when one of them is set.
A write to ALPHA or of dcc_en and manual alone takes effect without a restart. manual is read when the preset ends.

Reset values
------------

While rst_n is low every output is defined, even before the first ref edge: band, p and s follow boot_band, boot_p
and boot_s, alpha is 8, boost is 00, and preset, pump_en, dcc_en, fll, fup, align, locked, prdata and pslverr are 0.
pready is 1. The straps are sampled on every ref edge while the reset is held, so DIV, BAND, CTRL.resume and
CTRL.relock take the values present at the release. The outputs take the reset values from rst_n directly as well
as from the reset flops, because a simulator that starts with rst_n already low sees no edge on it.

Co-simulation wrapper
---------------------

d_cosim reorders the ports of the module that it loads, so the co-simulated module rtl/ctrl_cosim.sv has one input
vector ``in[30:0]`` and one output vector ``out[31:0]``. pready is tied high and left out, because the d_cosim
shim reads output bits with a shift of a 32-bit int, which misreads any bit above 31.

=========  ===========  =========  =======
in bits    port         out bits   port
=========  ===========  =========  =======
0          ref          4:0        band
1          rst_n        8:5        p
2          fb           9          s
3          pd_up        13:10      alpha
8:4        boot_band    15:14      boost
12:9       boot_p       16         preset
13         boot_s       17         pump_en
14         boot_resume  18         dcc_en
15         boot_relock  19         fll
16         psel         20         fup
17         penable      21         align
18         pwrite       22         locked
22:19      paddr        30:23      prdata
30:23      pwdata       31         pslverr
=========  ===========  =========  =======

The d_cosim instance lists its nodes from the most significant bit down: the first of the 31 input nodes is
``in[30]`` (pwdata[7]) and the last is ``in[0]`` (ref), and the first of the 32 output nodes is ``out[31]``
(pslverr). bench/loop_ctrl.sp drives boot_relock from the deck parameter relock, 0 V unless a run sets it to the
supply, and ties boot_resume high, so every run leaves reset in RESUME unless it asks for a relock.

``make cosim`` builds the library with ngspice's vlnggen script into build/cosim/ctrl_cosim.so. vlnggen names its
output after a source ending in ``.v`` only, so with these sources it writes ``.so``, which is renamed.

Verification
------------

``make lint`` runs ``verilator --lint-only -Wall`` on both files and a Yosys synthesis of ctrl with ``check -assert``
and a test for latches. With Verilator 5.046 and Yosys 0.69 it reports no warning and no latch, and read_slang
reads the source with no warning. The reserved bits pwdata[7:5] go to a signal named ``unused_write_bits``, which
Verilator's default rule exempts from the unused-signal warning. The only message that remains is ABC's note during
synthesis that a network is combinational. The synthesis holds 356 flops.

``make reset`` (tb/reset.sh) runs the Icarus testbench tb/reset_tb.sv with every input at a known value, applies and
releases the reset three times (into the sequence, into RESUME and into a relock) and checks every output bit for x or z before
the first ref edge, while the reset is held, after a change of the straps and for 400 cycles after each release. It
also checks the reset values. It prints ``reset_unknown_bits`` and fails on any unknown bit, a wrong reset value, or
a testbench that does not build or finish. With Icarus 13.0 it reports 0 unknown bits and 0 wrong values.

``make logic`` builds the logic bench (tb/logic_bench.cpp) against the loop model with the Verilated ctrl and runs
it on the model's nominal tables, which the model builds from the design's constants. Every case also watches each
reference cycle for a lock that ctrl reports within 200 cycles after a slip, more than 72 cycles after a slip while
locked, or with the phase more than 2 ns off. The bench prints one line a case, ``failures`` and ``cases``. The
results below are from the model, in the run of ``make logic`` on this source.

===================  ==============================================================================
case                 result
===================  ==============================================================================
lock_n8              locked 28.4 µs after the release, band 2
lock_n16             locked 28.7 µs after the release, band 10
lock_every_n         locked at every N from 8 to 16, 23.0 to 32.3 µs after the release (table above)
band_search          bands 2, 5 and 10 for N = 8, 11 and 16, each the highest not above the target or the
                     band above it where that one counted nearer, and bands 0 and 31 after one step for a
                     ring scaled so that band 0 runs at 1.6 times the target at N = 8 and band 31 at 0.69
                     times it at N = 16 (scales of 2.5 and 0.346)
acquire_plus6        from +6 % in manual band 16, three pump steps, hand-off −0.052 % off, locked at 23.3 µs
acquire_minus6       from −6 %, three pump steps, hand-off +0.146 % off, locked at 24.4 µs
acquire_weak_pump    from +6 % with the integral pump at half its gain, four steps, locked at 34.6 µs
acquire_strong_pump  from −6 % with the integral pump at 1.7 times its gain, two steps, locked at 26.8 µs
acquire_step_plus    from +12.0 % in manual band 1 at N = 8, three pump steps, hand-off +0.208 % off, locked
                     at 33.7 µs
acquire_step_minus   from −12.0 % in manual band 0 at N = 8, three pump steps, hand-off −0.118 % off, locked
                     at 39.2 µs
slipping             never locked in RESUME from 1 to 6 % off with no integral path, cal_fail set
loss_phase           lost 56 cycles after a 5 ns reference phase jump, relocked after 12.9 µs
loss_frequency       lost 56 cycles after a 1 % reference step, relocked after 18.8 µs
change_n             N = 16 to 15 while locked, locked low at once, relocked after 28.9 µs
calibration_failure  a ring at a quarter of its speed, cal_fail after 6.2 µs from the first count at vc_mid,
                     never locked
lock_grid            763 points, 756 locked (slowest 81.1 µs, at a ring 1.6 times fast with half the integral
                     gain at N = 10), 7 outside the window ended in cal_fail, no miss
pinned               a dead integral pump in manual band 16 from +6 %, cal_fail after four steps (26.6 µs)
end_band             band 31 locks at V_e = 0.580 V, with no cal_fail
registers            reset values, read-back, four illegal DIV writes refused, bad_write cleared, en cleared and
                     set, relock set and entered with en
resume               pump_en 3 cycles after the release, locked 203 cycles after it
relock               locked 328 to 520 cycles after the release from ±0.2 and ±0.35 %, no preset, acquisition
                     or loss, largest phase error 2.99 ns after the alignment
===================  ==============================================================================

The acquisition cases from ±12.0 % take the widest band step of the nominal tables at vc_mid, from band 0 to band 1,
and start from half of it about the target plus one count, in the band that the search leaves there: the upper band
when the ring is fast and the lower one when it is slow. The scaled-ring cases take their scales from the tables, so
that each keeps its premise on any nominal ring. end_band scales the ring so that band 31 gives 800 MHz at
V_e = 0.58 V.

The lock grid runs lock from reset from a discharged filter at every combination of a ring scaled by 0.45, 0.6 to
1.6 in steps of 0.1, an integral pump scaled by 0.5 to 1.7 in steps of 0.2, and N = 8 to 16, with the start phase
stepping through the four quarters of the reference period. It adds a ring 3.32 times fast at N = 8 for each gain,
which puts band 0 at 425 MHz at V_e = 0.2 V, so that 400 MHz lies below the bottom band's window. Targets that a ring
faster than 1.6 times reaches in band 0 are left out, because at half the gain their pull needs more than 100 µs of
pumping at b = 16. The former fast point of 2.5 times, where 400 MHz now needs V_e = 0.25 V in band 0 of the
nominal tables, stays as the case lock_grid_fast. At the gains of 0.5 and 0.7 it ends in cal_fail after 100.2 µs, a
miss that signoff/pending lists and the bench counts in listed_misses rather than in failures. Note that a scaled ring
also scales the integral step, because the pump's window lasts two ring periods, so the grid spans 0.15 to 3.8 times
the nominal step. For
each point the bench finds from the tables whether some band reaches the target inside the control window (V_e from
0.2 to 0.6 V). Such a point must lock, hold for 1000 cycles within 100 ppm and show no false lock, and any other
point must end in cal_fail without a lock. Every point that does neither is listed with its ring, gain, N, the V_e
and band that the tables give, and what happened. The largest frequency error at a hand-off over the grid is
−0.322 %.

The run reports ``failures = 0``, ``listed_misses = 1`` and ``cases = 22`` in about 3 s of CPU time. A copy of ctrl that declares lock
on the detector's balance alone (tests/faults/ctrl_lock_on_balance.patch) fails the slipping case, which shows that
the case catches the fault that the count rule removes.
