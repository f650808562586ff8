# txclk

txclk is the transmit clock PLL of a half-rate serializer for a 0.8 to 1.6 Gb/s uplink. It multiplies a 50 MHz
reference by N = 8 to 16 and gives 400 to 800 MHz in 50 MHz steps, in SKY130 at 1.8 V ±5 % from −40 to 125 °C.
It is a bang-bang ring PLL whose pump currents track the oscillator's gain: the integral pump takes its current
from a long-channel square-law device on the control voltage and acts for exactly two ring periods in every
reference cycle, and the proportional step comes from a diode-referenced input of the ring. The period steps per
reference cycle are therefore fixed fractions of the period over bands, corners and N. A duty-cycle corrector will
follow the buffer.

```
 ref ──┬──────────► bbpd ── up/dn ──┬──────────► pump_i ── b·m·I_S during win ──► vctl ══ lpf (MIM)
       │             ▲ fb, fbb      │             ▲ square-law PMOS on vctl         │
       │             │              │             │ isq = 4·I_S                     │
       │             │              └──► pump_p ◄─┘                                 │
       │             │                    │ diode carries c·I_S ± b·α·I_S           │
       │             │                  vprop                                       │
       │             │                    ▼                                         ▼
       │             │              vco  four differential stages, loads split 3/4 on vctl and 1/4 on vprop,
       │             │                   replica bias, band[4:0] load segments ──► cml2cmos ── ck ──► (dcc)
       │             │                                                                 │
       │          swallow ◄──── presc23 ◄──────────────────────────────────────────────┘
       │          fb, fbb, win   ▲ mc           ▲ align
       └──► ctrl (SystemVerilog at ref): band, P, S, alpha, boost, fll, fup, align, preset, pump_en, APB
```

## Results

The figures below come from the whole .ci/run on a clean clone of 937b207 (run ci_937b207, on this 8-core machine
with nothing beside it), which runs the blocks, loop, temperature-hold, divider and fll benches at every corner and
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
| preset level vc_mid as V_e (mV) | 364.4 | 420.2 | 334.0 | 200 to 600 | schematic |
| bands that ctrl's search picks for 800 / 400 MHz, step bench | 18 / 0 | 31 / 4 | 8 / 0 | | schematic, tuning table |
| ΔTp/T at 800 MHz (ppm) | 327.5 | 291.2 | 320.7 | 210 to 390 (stretch 255 to 345) | schematic |
| ΔTi/ΔTp at 800 MHz (%) | 5.89 | 7.36 | 6.53 | 4.375 to 8.125 | schematic |
| ΔTp/T at 400 MHz (ppm) | 334.9 | 333.4 | 321.4 | 210 to 390 (stretch 255 to 345) | schematic |
| ΔTi/ΔTp at 400 MHz (%) | 5.81 | 5.60 | 6.99 | 4.375 to 8.125 | schematic |
| step fit's drift against ΔTi at 800 / 400 MHz (%, project rows) | 1.51 / 2.29 | 7.01 / 3.72 | 1.87 / 6.22 | ≤ 25 | schematic |
| vprop step up / dn at V_e = 0.4 V in the 800 MHz band (mV) | 0.616 / 0.614 | 0.656 / 0.660 | 0.595 / 0.589 | | schematic |
| worst mismatch of the vprop steps / of the window charges (%, project rows) | 4.62 / 6.16 | 2.57 / 2.80 | 3.40 / 8.70 | ≤ 10 | schematic |
| largest leakage onto vctl (nA, and % of the pump current, project row) | 0.064 (0.037 %) | 0.20 (0.17 %) | 0.064 (0.039 %) | ≤ 10 % | schematic |
| lock from reset, worst N and start phase over three phase sets (µs) | 34.44 | 34.7 | 41.74 | ≤ 50 | model |
| integrated jitter 10 kHz to 25 MHz at 800 / 400 MHz (ps rms, estimate) | | 7.32 / 12.84 | | ≤ 15 (stretch 10) at ss | model, estimate |
| bang-bang dither alone at 800 / 400 MHz (ps rms, noiseless run) | | 3.63 / 3.84 | | | model |
| noise bench's seeded check / ISF linearity at 800 / 400 MHz (project rows) | | 0.871 / 0.9919 / 0.9985 | | 0.67 to 1.33 / 0.95 to 1.05 | schematic |
| band chosen at one end of the temperature range, margin to the window (mV, project row) | −27.5 | −15.9 | −67.5 | ≥ 0 | schematic |
| phase detector offset in tb_bbpd (ps) | 0.43 | −5.59 | 1.37 | budget 3 | schematic |
| loop band from ctrl's search, trimmed V_e (mV) | 19, 352 | 31, 448 | 9, 319 | 200 to 600 | schematic |
| settling run: lock error over the last 10 cycles (ps) | 5.51 | 14.7 | 13.3 | ≤ 30 | schematic, fitted ring and divider |
| settling run: slope of the phase error (ps a cycle, project row) | 0.28 | −0.15 | −0.50 | ±0.6 | schematic, fitted ring and divider |
| settling run: lock point (ps) | 2.21 | −12.3 | 3.99 | | schematic, fitted ring and divider |
| settling t_cross / tau_rec after +100 ps, run and model (ns) | 236 / 234, 221 / 298 | 247 / 180, 237 / 286 | 255 / 231, 225 / 297 | | schematic, fitted ring and divider; model |
| settling t_cross / tau_rec after −100 ps, run and model (ns) | 238 / 355, 233 / 304 | 275 / 338, 270 / 265 | 211 / 251, 207 / 283 | | schematic, fitted ring and divider; model |
| model against the settling run, settle_err_pct for +100 / −100 ps (%) | 27.5 / 14.4 | 58.7 / 21.6 | 28.3 / 12.7 | ≤ 20 on the worse | model and schematic |
| pull-in from 0.35 % at b = 4: start error (ppm), time to lock run / model (ns) | −3635, 1320 / 1320 | +3334, 2280 / 2320 | −3590, 1400 / 1100 | | schematic, fitted ring and divider; model |
| pull-in: slope over the last 20 cycles (ps a cycle), mean decision, falls (project rows) | −0.10, 0, 0 | −0.002, 0, 0 | 0.12, 0, 0 | ±2.4, ±0.5, 0 | schematic, fitted ring and divider |
| transistor run: ring cycles a fb period, wrong decisions, correction in 10 cycles (ps) | 16, 0, 72.9 | 16, 0, 73.4 | 16, 0, 80.5 | 16, 0, ≥ 20 | schematic |
| supply power of the analog blocks, transistor run at 800 MHz (mW) | 4.68 | 5.08 | 4.69 | ≤ 20 at tt | schematic |
| logic bench failures / cases, reset test unknown bits | 0 / 18, 0 | | | 0, ≥ 6, 0 | Verilated ctrl and model, Icarus |

At ss the jitter at 800 MHz comes 79 % from the ring's own noise, 12 % from vbn and 8 % from vprop, and at 400 MHz
82 % from the ring, 14 % from vprop and 4 % from vbn (bands 31 and 4, as ctrl picks them). Power counts every
analog block, the buffer included, with ctrl on a supply of its own; the duty-cycle corrector is not built yet. The
settling figure is missed at every corner. The transistor loop returns faster than the model after a +100 ps step
and slower after −100 ps, most likely because the detector's dn decisions near its threshold are slow, and at ss the
detector also locks at −12.3 ps in the loop against −5.59 ps on its own bench (doc/failures.rst). The worst lock
time at ff has less than the 10 µs of margin aimed for.

The rows of the specification that are not met yet, and every part not built yet, are listed with their reasons in
signoff/pending, which `make signoff` prints.

## Blocks

| cell | file | schematic | bench | layout |
|---|---|---|---|---|
| bbpd | spice/bbpd.spice | yes | bench/tb_bbpd.sp, bench/tb_bbpd_loop.sp | no |
| pump_i | spice/pump_i.spice | yes | bench/tb_pump.sp, bench/tb_step.sp | no |
| pump_p | spice/pump_p.spice | yes | bench/tb_pump.sp, bench/tb_step.sp, bench/tb_vprop_leak.sp | no |
| lpf | spice/lpf.spice | yes | bench/tb_lpf.sp | no |
| vco | spice/vco.spice | yes | bench/tb_vco.sp | no |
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

    make signoff    # builds the model and the cosim library, runs signoff run on every configuration in signoff/, prints signoff/pending
    make test       # builds and runs the tests of the model and the measurement code, lints ctrl and runs its reset test

`make logic` runs the logic bench, `make lint` and `make reset` check ctrl, and `make crossings` runs each block's
shortest bench at the crossing corners (doc/crossings.rst). `make sizing` writes the gm/ID, triode, delay and
control-window tables of the kit's devices to build/sizing/. While designing, one bench runs at one corner with
`signoff sim signoff/txclk.toml BENCH --corner tt_27C_1v80`. .ci/run installs what it uses, checks that the
simulators and signoff are present, runs `make test` and `make signoff`, and prints its wall time and the CPU time
of everything that it ran. Every bench prints its own wall and CPU time, and each ngspice run its CPU time. Each
ngspice run starts only on a free core, so benches side by side share the machine. The whole .ci/run on a clean clone of 937b207 took 1727 s on this 8-core machine and
159 CPU-minutes (run ci_937b207), and on a clean clone of 36d321b, whose code is the same, 1878 s and 180
CPU-minutes (run ci_36d321b), against the 45 minutes and 180 CPU-minutes that it must stay within, so there is no
CPU margin left (signoff/pending, ci_time). A 2-core machine was not run.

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

## Documents

- doc/design.rst: the loop, its constants, the blocks and the rules for the parts still to be built
- doc/design_review.rst: the review of the plan and the tests that cover each finding
- doc/failures.rst: design failures with their causes and fixes
- doc/sizing.rst: device sweeps and the control window
- doc/ctrl.rst: ctrl's sequence, registers, reset values and cosim bit order
- doc/model.rst: the loop model's equations, tables, noise and jitter integration
- doc/noise.rst: the noise bench and the phase-noise estimates that feed the jitter estimate
- doc/crossings.rst: the crossing corners and their results
