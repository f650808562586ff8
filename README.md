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

Every figure below comes from the CI run of `make signoff` on a clean clone of this revision (`signoff run
signoff/txclk.toml`, benches blocks, loop and temphold), on the schematic with estimated wire loads, simulated by
ngspice 45. None is from an extracted layout, since no block is drawn yet. Lock time and jitter are figures of the
loop model (model/, txloop) run on tables that the same bench measured at the same corner; jitter is an estimate
from the noise bench's impulse sensitivities and device noise, never a transient with noise.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | limit | from |
|---|---|---|---|---|---|
| lowest ring frequency over the bands (MHz) | 283.8 | 195.0 | 390.9 | ≤ 400 | schematic |
| highest ring frequency over the bands (MHz) | 1467 | 991.1 | 2077 | ≥ 800 | schematic |
| least overlap of adjacent bands (%) | 96.2 | 96.2 | 96.2 | ≥ 15 | schematic |
| top band at vc_mid (MHz, project row) | 1057 | 719.0 | 1477 | ≥ 800 | schematic |
| bottom band at vc_mid (MHz, project row) | 471.9 | 319.3 | 659.9 | ≤ 400 | schematic |
| ΔTp/T at 800 MHz (ppm) | 261.9 | 226.2 | 301.3 | 210 to 390 (stretch 255 to 345) | schematic |
| ΔTi/ΔTp at 800 MHz (%) | 7.06 | 8.79 | 7.54 | 4.375 to 8.125 | schematic |
| ΔTp/T at 400 MHz (ppm) | 285.9 | 250.5 | 318.9 | 210 to 390 (stretch 255 to 345) | schematic |
| ΔTi/ΔTp at 400 MHz (%) | 6.23 | 6.07 | 7.54 | 4.375 to 8.125 | schematic |
| step fit's drift against ΔTi at 800 / 400 MHz (%, project rows) | 0.35 / 1.69 | 9.49 / 5.93 | 5.93 / 4.95 | ≤ 25 | schematic |
| vprop step up / dn at V_e = 0.4 V (mV) | 0.642 / 0.397 | 0.627 / 0.407 | 0.723 / 0.409 | match within 10 % | schematic |
| integral charge of one win, up / dn (fC) | 2.78 / 2.83 | 2.82 / 3.12 | 2.91 / 2.74 | match within 10 % | schematic |
| largest leakage onto vctl (nA, and % of the pump current, project row) | 0.027 (0.015 %) | 0.36 (0.31 %) | 0.027 (0.014 %) | ≤ 10 % | schematic |
| lock from reset, worst N and start phase (µs) | 48.2 | 46.8 | 80.3 | ≤ 50 | model |
| integrated jitter 10 kHz to 25 MHz at 800 / 400 MHz (ps rms, estimate) | | 7.86 / 15.07 | | ≤ 15 (stretch 10) at ss | model, estimate |
| bang-bang dither alone at 800 / 400 MHz (ps rms, noiseless run) | | 2.54 / 2.75 | | | model |
| band chosen at one end of the temperature range, margin to the window (mV, project row) | −89.0 | −41.9 | −229 | ≥ 0 | schematic |
| phase detector offset (ps) | 0.45 | −5.55 | 1.35 | budget 3 | schematic |
| transistor loop with ctrl: lock error over the last 10 cycles (ps) | timed out | timed out | 9.33 | ≤ 30 | schematic |
| transistor loop: slope of the phase error (ps a cycle, project row) | timed out | timed out | 0.056 | ±0.6 | schematic |
| settling t_cross / t_rec, transistors (ns) | timed out | timed out | 305 / 500 | | schematic |
| settling t_cross / t_rec, model (ns) | 295 / 680 | 293 / 1200 | 288 / 420 | | model |
| model against transistors, settle_err_pct (%) | timed out | timed out | 16 | ≤ 20 | model and schematic |
| supply power of the analog blocks, locked at 800 MHz (mW) | timed out | timed out | 5.01 | ≤ 20 at tt | schematic |
| logic bench failures / cases, reset test unknown bits | 0 / 15, 0 | | | 0, ≥ 6, 0 | Verilated ctrl and model, Icarus |

In that run the loop bench at tt (closed run 1.36 µs) and ss (2.4 µs, twice the model's settling time) passed its
limit of 60 minutes, with other jobs on the machine, so their loop figures are left out here rather than taken from
another run; the limit is now 100 minutes. Outside CI, with
ctrl in the loop and fbb loaded like fb, the transistor loop gave 8.9 ps at tt and 32.9 ps at ss over the last ten
cycles. The ring of the loop bench runs in band 16 at tt, band 31 at ss and band 5 at ff. At ss the jitter at 800 MHz
comes 76 % from the ring's own noise, 15 % from vbn and 9 % from vprop; at 400 MHz the ring gives 14.6 ps of the
15.07 ps. Power counts every analog block, the buffer included, with ctrl on a supply of its own; the duty-cycle
corrector is not built yet.

The rows of the specification that are not met yet, and every part not built yet, are listed with their reasons in
signoff/pending, which `make signoff` prints.

## Blocks

| cell | file | schematic | bench | layout |
|---|---|---|---|---|
| bbpd | spice/bbpd.spice | yes | bench/tb_bbpd.sp | no |
| pump_i | spice/pump_i.spice | yes | bench/tb_pump.sp, bench/tb_step.sp | no |
| pump_p | spice/pump_p.spice | yes | bench/tb_pump.sp, bench/tb_step.sp | no |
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
simulators and signoff are present, and runs `make test` and `make signoff`.

## Folders

| folder | contents |
|---|---|
| spice/ | leaf cells, the top netlist and the pump cells' generators |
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
