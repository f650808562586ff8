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

The figures below come from the whole .ci/run on a clean clone of b074100 (run ci_b074100, on this 8-core machine,
with up to four simulations of the unfinished ring redesign beside it for its first 12 minutes), which runs the blocks, loop, temperature-hold, divider and fll benches at every corner and
the logic bench once. They are figures of the schematic with estimated wire loads, simulated by ngspice 45. None is
from an extracted layout, since no block is drawn yet. Lock time and jitter are figures of the loop model (model/,
txloop) run by the blocks bench on the tables that it measured at the same corner. Jitter is an estimate from the
noise bench's impulse sensitivities and device noise, never a transient with noise. The loop bench follows the
specification's two-run scheme (doc/design.rst), and each of its rows names the run that it comes from.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | limit | from |
|---|---|---|---|---|---|
| lowest ring frequency over the bands (MHz) | 283.2 | 194.7 | 390.2 | ≤ 400 | schematic |
| highest ring frequency over the bands (MHz) | 1466 | 990.3 | 2076 | ≥ 800 | schematic |
| least overlap of adjacent bands (%) | 96.2 | 96.2 | 96.2 | ≥ 15 | schematic |
| top band at vc_mid (MHz, project row) | 1056 | 718.1 | 1476 | ≥ 800 | schematic |
| bottom band at vc_mid (MHz, project row) | 471.2 | 318.8 | 659.0 | ≤ 400 | schematic |
| preset level vc_mid as V_e (mV) | 353.8 | 500.1 | 277.9 | 200 to 600 | schematic |
| bands that ctrl's search picks for 800 / 400 MHz, step bench | 19 / 0 | 26 / 0 | 13 / 0 | | schematic, tuning table |
| ΔTp/T at 800 MHz (ppm) | 318.2 | 296.4 | 304.1 | 210 to 390 (stretch 255 to 345) | schematic |
| ΔTi/ΔTp at 800 MHz (%) | 5.94 | 7.14 | 6.80 | 4.375 to 8.125 | schematic |
| ΔTp/T at 400 MHz (ppm) | 334.9 | 321.6 | 321.4 | 210 to 390 (stretch 255 to 345) | schematic |
| ΔTi/ΔTp at 400 MHz (%) | 5.81 | 5.47 | 6.99 | 4.375 to 8.125 | schematic |
| step fit's drift against ΔTi at 800 / 400 MHz (%, project rows) | 2.12 / 2.29 | 8.64 / 4.74 | 2.04 / 6.22 | ≤ 25 | schematic |
| vprop step up / dn at V_e = 0.4 V in the 800 MHz band (mV) | 0.616 / 0.614 | 0.658 / 0.662 | 0.593 / 0.586 | | schematic |
| worst mismatch of the vprop steps / of the window charges (%, project rows) | 4.62 / 6.16 | 2.75 / 3.27 | 3.55 / 8.70 | ≤ 10 | schematic |
| largest leakage onto vctl (nA, and % of the pump current, project row) | 0.064 (0.037 %) | 0.20 (0.18 %) | 0.064 (0.037 %) | ≤ 10 % | schematic |
| lock from reset, worst N and start phase over three phase sets (µs) | 32.82 | 49.32 | 47.72 | ≤ 50 | model |
| integrated jitter 10 kHz to 25 MHz at 800 / 400 MHz (ps rms, estimate) | | 7.22 / 12.93 | | ≤ 15 (stretch 10) at ss | model, estimate |
| bang-bang dither alone at 800 / 400 MHz (ps rms, noiseless run) | | 3.79 / 3.88 | | | model |
| noise bench's seeded check / ISF linearity at 800 / 400 MHz (project rows) | | 0.858 / 0.993 / 0.978 | | 0.67 to 1.33 / 0.95 to 1.05 | schematic |
| band chosen at one end of the temperature range, margin to the window (mV, project row) | 10.9 | 25.3 | 5.8 | ≥ 0 | schematic |
| phase detector offset in tb_bbpd (ps) | 0.43 | −5.59 | 1.37 | budget 3 | schematic |
| loop band from ctrl's search, trimmed V_e (mV) | 20, 343 | 27, 483 | 13, 274 | 200 to 600 | schematic |
| settling run: lock error over the last 10 cycles (ps) | 6.63 | 16.4 | 12.7 | ≤ 30 | schematic, fitted ring and divider |
| settling run: slope of the phase error (ps a cycle, project row) | −0.11 | 0.26 | 0.13 | ±0.6 | schematic, fitted ring and divider |
| settling run: lock point (ps) | 2.46 | −13.5 | 6.92 | | schematic, fitted ring and divider |
| settling t_cross / tau_rec after +100 ps, run and model (ns) | 249 / 174, 230 / 292 | 222 / 173, 245 / 229 | 283 / 142, 223 / 299 | | schematic, fitted ring and divider; model |
| settling t_cross / tau_rec after −100 ps, run and model (ns) | 233 / 332, 225 / 299 | 285 / 311, 279 / 221 | 206 / 277, 213 / 306 | | schematic, fitted ring and divider; model |
| model against the settling run, settle_err_pct for +100 / −100 ps (%) | 67.6 / 9.87 | 32.2 / 29.0 | 111 / 10.3 | ≤ 20 on the worse | model and schematic |
| pull-in from 0.35 % at b = 4: start error (ppm), time to lock run / model (ns) | −3613, 1600 / 1240 | +3286, 2240 / 2480 | −3573, 1260 / 1120 | | schematic, fitted ring and divider; model |
| pull-in: slope over the last 20 cycles (ps a cycle), mean decision, falls (project rows) | 0.40, −0.1, 0 | −0.054, 0, 0 | 0.041, 0, 0 | ±2.4, ±0.5, 0 | schematic, fitted ring and divider |
| transistor run: ring cycles a fb period, wrong decisions, correction in 10 cycles (ps) | 16, 0, 70.5 | 16, 0, 75.1 | 16, 0, 73.2 | 16, 0, ≥ 20 | schematic |
| supply power of the analog blocks, transistor run at 800 MHz (mW) | 4.70 | 5.08 | 4.65 | ≤ 20 at tt | schematic |
| logic bench failures / cases, reset test unknown bits | 0 / 18, 0 | | | 0, ≥ 6, 0 | Verilated ctrl and model, Icarus |

At ss the jitter at 800 MHz comes 81 % from the ring's own noise, 11 % from vbn and 8 % from vprop, and at 400 MHz
80 % from the ring, 14 % from vprop and 5 % from vbn (bands 26 and 0, as ctrl picks them). Power counts every
analog block, the buffer included, with ctrl on a supply of its own; the duty-cycle corrector is not built yet. The
settling figure is missed at every corner. The transistor loop returns faster than the model after a +100 ps step,
by 41 % at tt and 53 % at ff in tau_rec, most likely because the detector's dn decisions near its threshold are
slow, and at ss the detector also locks at −13.5 ps in the loop against −5.59 ps on its own bench
(doc/failures.rst). vc_mid now follows the loads' conductance, so its V_e is 500 mV at ss and 125 °C and 278 mV at
ff and −40 °C. The worst lock time is 49.32 µs at ss (N = 16) and 47.72 µs at ff (N = 8), inside the 50 µs row but
with far less than the 10 µs of margin aimed for; it was 41.74 µs with the previous vc_mid (run ci_937b207).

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
ngspice run starts only on a free core, so benches side by side share the machine. The whole .ci/run on a clean clone of 937b207 took 1727 s on this 8-core machine and
159 CPU-minutes (run ci_937b207), and on a clean clone of 36d321b, whose code is the same, 1878 s and 180
CPU-minutes (run ci_36d321b), against the 45 minutes and 180 CPU-minutes that it must stay within, so there is no
CPU margin left (signoff/pending, ci_time). On a clean clone of b074100 it took 1873 s and 165 CPU-minutes (run
ci_b074100), with other simulations beside it for its first 12 minutes. A 2-core machine was not run.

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
