# txclk

txclk is the transmit clock PLL of a half-rate serializer for a 0.8 to 1.6 Gb/s uplink. It multiplies a 50 MHz
reference by N = 8 to 16 and gives 400 to 800 MHz in 50 MHz steps, in SKY130 at 1.8 V ±5 % from −40 to 125 °C.
It is a bang-bang ring PLL whose pump currents track the oscillator's gain: the integral pump takes its current
from a long-channel square-law device on the control voltage and acts for exactly two ring periods in every
reference cycle, and the proportional step comes from a diode-referenced input of the ring, a diode scaled with
the loads' fingers on that input. The period steps per reference cycle are therefore fixed fractions of the period
over bands, corners and N. A duty-cycle corrector will follow the buffer.

```
 ref ──┬──────────► bbpd ── up/dn ──┬──────────► pump_i ── b·m·I_S during win ──► vctl ══ lpf (MIM)
       │             ▲ fb, fbb      │             ▲ square-law PMOS on vctl         │
       │             │              │             │ isq = 4·I_S                     │
       │             │              └──► pump_p ◄─┘                                 │
       │             │                    │ diode carries c′·I_P ± b·α·I_S          │
       │             │                  vprop                                       │
       │             │                    ▼                                         ▼
       │             │              vco  four differential stages, loads of 4 + band fingers, about 1/4 on vprop,
       │             │                   replica bias, band[4:0] load segments ──► cml2cmos ── ck ──► (dcc)
       │             │                                                                 │
       │          swallow ◄──── presc23 ◄──────────────────────────────────────────────┘
       │          fb, fbb, win   ▲ mc           ▲ align
       └──► ctrl (SystemVerilog at ref): band, P, S, alpha, boost, fll, fup, align, preset, pump_en, APB
```

## Results

The figures below come from benches run one corner at a time with `signoff sim` on the cells of commit 78624ca
(runs fin_blocks_CORNER, fin_loop_ss_125C_1v71, fin_small_CORNER for temphold, tb_fll, tb_divider and tb_lpf, and
loop_tt on the same cells), with the ring simulated from its drawn layout (Magic's extraction, capacitance only,
parallel fingers joined) and every other block from its schematic with estimated wire loads, by ngspice 45. The
extracted ring runs at 0.741, 0.742 and 0.742 of its schematic at tt, ss and ff (doc/layout.rst). Lock time and
jitter are figures of the loop model run on the tables measured at the same corner; jitter is an estimate from the
noise bench, never a transient with noise. The loop bench's run at ff on these cells stopped in its fitted ring's
start trim (20 ppm was not reached in 8 runs; the trim now stops at 30 ppm), so its ff figures come from the CI
run that follows this commit, and its earlier figures are not repeated here.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | limit | from |
|---|---|---|---|---|---|
| lowest ring frequency over the bands (MHz) | 153.9 | 99.86 | 223.9 | ≤ 400 | extracted ring |
| highest ring frequency over the bands (MHz) | 2317 | 1510 | 3290 | ≥ 800 | extracted ring |
| least overlap of adjacent bands (%) | 84.6 | 84.1 | 84.7 | ≥ 15 | extracted ring |
| top / bottom band at vc_mid (MHz, project rows) | 1500 / 234.9 | 1307 / 207.4 | 1794 / 280 | ≥ 800 / ≤ 400 | extracted ring |
| preset level vc_mid as V_e (mV) | 354.2 | 508.4 | 277 | 200 to 600 | schematic pumps, extracted ring |
| bands for 800 / 400 MHz | 11 / 3 | 14 / 4 | 9 / 2 | | extracted ring |
| ΔTp/T at 800 / 400 MHz (ppm) | 302.6 / 331.4 | 263.1 / 289.6 | 336.7 / 353.3 | 210 to 390 (stretch 255 to 345) | extracted ring, schematic pumps |
| ΔTi/ΔTp at 800 / 400 MHz (%) | 5.74 / 4.79 | 6.97 / 6.69 | 5.80 / 5.47 | 4.375 to 8.125 | extracted ring, schematic pumps |
| mismatch of vprop steps / window charges (%, project rows) | 2.87 / 5.00 | 1.77 / 3.44 | 4.74 / 6.12 | ≤ 10 | schematic |
| leakage onto vctl (% of the pump current, project row) | 0.032 | 0.242 | 0.033 | ≤ 10 | extracted ring, schematic pumps |
| lock from reset, worst N and start phase (µs) | 36.90 | 48.06 | 42.76 | ≤ 50 | model |
| integrated jitter at 800 / 400 MHz (ps rms, estimate) | | 10.36 / 18.89 | | ≤ 15 (stretch 10) at ss | model, estimate |
| band chosen at one end of the temperature range, margin (mV, project row) | 41.52 | 30.48 | 49.42 | ≥ 0 | extracted ring |
| loop filter capacitance (pF, project row) | 300.0 | 336.6 | 265.3 | 240 to 360 | schematic |
| settling run: lock error over the last 10 cycles (ps) | 6.23 | 16.1 | | ≤ 30 | schematic, fitted ring and divider |
| model against the settling run (%) | 29.7 | 51.7 | | ≤ 20 | model and schematic |
| transistor run: correction in 10 cycles (ps), wrong decisions, count errors | 84.89, 0, 0 | 69.49, 0, 0 | | ≥ 20, 0, 0 | extracted ring |
| pull-in slope (ps a cycle), mean decision, falls | 0.037, 0, 0 | 0.84, −0.1, 0 | | ±2.4, ±0.5, 0 | schematic, fitted ring |
| supply power at 800 MHz, transistor run (mW) | 5.62 | 6.24 | | ≤ 20 at tt | extracted ring |

jitter_400 is missed at ss on the drawn ring (18.89 ps, 63 % of it the ring's white noise), where the schematic
ring before its drawing gave 12.93 ps; a ring with longer input pairs and a larger swing gave 9.97 ps but slowed
the lock at ff, and is held back (doc/failures.rst, signoff/pending). model_agreement stays missed until the
detector's sampler is redesigned. The whole loop on transistors at tt (extracted ring, cml2cmos, presc23 and
swallow, ctrl co-simulated; `make whole`, run whole_tt_78624ca on the loop_tt run, 836 CPU s of ngspice) recovered from the
+100 ps step with tau_rec within 1.7 % of the fitted-ring settling run and 31.8 % of the model, and t_cross within
8.7 % and 3.6 % (doc/design.rst, Whole loop on transistors). doc/tuning.png shows every band's tuning curve on the
extracted ring at each corner (runs tuning_curves_CORNER of `make crossings`, commit 78624ca, drawn by
doc/plot_tuning.py), and doc/layout.png the drawn ring.

The rows of the specification that are not met yet, and every part not built yet, are listed with their reasons in
signoff/pending, which `make signoff` prints.

## Blocks

| cell | file | schematic | bench | layout |
|---|---|---|---|---|
| bbpd | spice/bbpd.spice | yes | bench/tb_bbpd.sp, bench/tb_bbpd_loop.sp | no |
| pump_i | spice/pump_i.spice | yes | bench/tb_pump.sp, bench/tb_step.sp | no |
| pump_p | spice/pump_p.spice | yes | bench/tb_pump.sp, bench/tb_step.sp, bench/tb_vprop_leak.sp | no |
| lpf | spice/lpf.spice | yes | bench/tb_lpf.sp | no |
| vco | spice/vco.spice | yes | bench/tb_vco.sp, bench/tb_ring.sp | layout/vco.py (doc/layout.rst) |
| cml2cmos | spice/cml2cmos.spice | yes | bench/tb_cml2cmos.sp | no |
| presc23 | spice/presc23.spice | yes | bench/tb_presc23.sp, bench/tb_divider.sp | no |
| swallow | spice/swallow.spice | yes | bench/tb_swallow.sp, bench/tb_divider.sp | no |
| dcc | | no | | no |

ctrl is rtl/ctrl.sv, with its register map and sequence in doc/ctrl.rst, its Icarus reset test in tb/reset.sh and its
logic bench, closed around the loop model, in tb/logic_bench.cpp. It is co-simulated in the transistor loop through
d_cosim (rtl/ctrl_cosim.sv). It has not been through the OpenROAD flow yet.

spice/txclk.spice joins the cells into the loop and gives ctrl buffered copies of fb and up. Its part txclk_core
holds the detector, the pumps and the filter, which the loop bench's settling run keeps on transistors. It is never
a listed cell. Behavioural models of every block, for bench use only, are in bench/behavioural/, with the ring and
divider that the settling run fits at each corner in bench/behavioural/fit_ring.sp.

## Building and signing off

The project needs these tools:
- `signoff`, the sign-off command installed on the design machines. It is the project's sign-off: only a run whose
  last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.
- ngspice 45 (with vlnggen and d_cosim), the SKY130 PDK under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys,
  CMake, a C++17 compiler, Python 3 and numpy.

The two set-up commands are:

    make signoff    # builds the model, the cosim library and the drawn ring's extraction, runs signoff run on every configuration in signoff/, prints signoff/pending
    make test       # builds and runs the tests of the model and the measurement code, lints ctrl and runs its reset test

signoff/txclk.toml judges the loop's rows with the ring simulated from its layout (Magic's extraction, capacitance
only, with its parallel fingers joined by layout/merge.py), and signoff/vco.toml checks the drawn ring alone: DRC,
LVS, its extraction and the row ring_fmax of bench/tb_ring.sp. `make layout` draws the ring into
build/layout/vco.gds with `$PYTHON_EXE` (KLayout's Python), and `make extracted` extracts it. `make logic` runs the logic bench, `make lint` and `make reset` check ctrl, and `make crossings` runs each block's
shortest bench at the crossing corners (doc/crossings.rst). `make sizing` writes the gm/ID, triode, delay and
control-window tables of the kit's devices to build/sizing/. While designing, one bench runs at one corner with
`signoff sim signoff/txclk.toml BENCH --corner tt_27C_1v80`. .ci/run installs what it uses, checks that the
simulators and signoff are present, runs `make test` and `make signoff`, and prints its wall time and the CPU time
of everything that it ran. Every bench prints its own wall and CPU time, and each ngspice run its CPU time. Each
ngspice run starts only on a free core, so benches side by side share the machine. The whole .ci/run on a clean clone of e516450, with the drawn ring extracted and its own checks in signoff/vco.toml, took 1558 s on this 8-core machine and 169 CPU-minutes (run ci_e516450), against the 45 minutes and 180 CPU-minutes that it must stay within (signoff/pending, ci_time). A 2-core machine was not run.

## Folders

| folder | contents |
|---|---|
| spice/ | leaf cells and the top netlist |
| rtl/ | ctrl and its cosim wrapper |
| tb/ | the Icarus reset test and the logic bench |
| bench/ | ngspice decks, the blocks script and its parts, their tests and bench/behavioural/ |
| sizing/ | gm/ID and delay sweeps of the kit's devices |
| model/ | C++ loop model (txloop), measurement library (txmeas) and their tests |
| signoff/ | the configuration, the locked limits, the pending list and the crossing corners |
| doc/ | design notes, the review table, failure notes and the reference pages of ctrl, the model and the noise bench |
| tests/cases/ | test inputs written by the project |
| tests/faults/ | deliberate test bugs, applied by signoff to a copy |
| layout/ | the ring's layout script (klayout.db), the joiner of its extracted fingers and its plot |

## Documents

- doc/design.rst: the loop, its constants, the blocks and the rules for the parts still to be built
- doc/design_review.rst: the review of the plan and the tests that cover each finding
- doc/failures.rst: design failures with their causes and fixes
- doc/sizing.rst: device sweeps and the control window
- doc/ctrl.rst: ctrl's sequence, registers, reset values and cosim bit order
- doc/model.rst: the loop model's equations, tables, noise and jitter integration
- doc/noise.rst: the noise bench and the phase-noise estimates that feed the jitter estimate
- doc/crossings.rst: the crossing corners and their results
- doc/layout.rst: the drawn ring, its checks, its extraction and the extraction factor
