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

The figures below come from `signoff run signoff/txclk.toml --only spec` on a clean clone of ab78253 (run
val_ab78253, on this 8-core machine with other runs beside it), which runs the blocks, loop, temperature-hold,
divider and fll benches at every corner and the logic bench once. The whole .ci/run on a clean clone of
d069459 (run ci_d069459) gave the same figures. They are figures of the schematic with estimated
wire loads, simulated by ngspice 45. None is from an extracted layout, since no block is drawn yet. Lock time and
jitter are figures of the loop model (model/, txloop) run by the blocks bench on the tables that it measured at the
same corner. Jitter is an estimate from the noise bench's impulse sensitivities and device noise, never a transient
with noise. The loop bench follows the specification's two-run scheme (doc/design.rst), and each of its rows names
the run that it comes from.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_m40C_1v89 | limit | from |
|---|---|---|---|---|---|
| lowest ring frequency over the bands (MHz) | 283.8 | 195.0 | 390.9 | ≤ 400 | schematic |
| highest ring frequency over the bands (MHz) | 1467 | 991.1 | 2077 | ≥ 800 | schematic |
| least overlap of adjacent bands (%) | 96.2 | 96.2 | 96.2 | ≥ 15 | schematic |
| top band at vc_mid (MHz, project row) | 1057 | 719.0 | 1477 | ≥ 800 | schematic |
| bottom band at vc_mid (MHz, project row) | 471.9 | 319.3 | 659.9 | ≤ 400 | schematic |
| ΔTp/T at 800 MHz (ppm) | 310.6 | 290.9 | 313.3 | 210 to 390 (stretch 255 to 345) | schematic |
| ΔTi/ΔTp at 800 MHz (%) | 5.84 | 7.21 | 6.89 | 4.375 to 8.125 | schematic |
| ΔTp/T at 400 MHz (ppm) | 336.0 | 323.3 | 324.5 | 210 to 390 (stretch 255 to 345) | schematic |
| ΔTi/ΔTp at 400 MHz (%) | 5.69 | 5.33 | 7.51 | 4.375 to 8.125 | schematic |
| step fit's drift against ΔTi at 800 / 400 MHz (%, project rows) | 2.34 / 1.06 | 5.42 / 4.65 | 1.77 / 3.28 | ≤ 25 | schematic |
| vprop step up / dn at V_e = 0.4 V (mV) | 0.617 / 0.615 | 0.663 / 0.668 | 0.592 / 0.584 | | schematic |
| worst mismatch of the vprop steps / of the window charges (%, project rows) | 4.67 / 5.46 | 2.76 / 3.22 | 3.49 / 8.21 | ≤ 10 | schematic |
| largest leakage onto vctl (nA, and % of the pump current, project row) | 0.064 (0.037 %) | 0.20 (0.16 %) | 0.064 (0.036 %) | ≤ 10 % | schematic |
| lock from reset, worst N and start phase (µs) | 36.3 | 33.0 | 45.8 | ≤ 50 | model |
| integrated jitter 10 kHz to 25 MHz at 800 / 400 MHz (ps rms, estimate) | | 7.25 / 12.88 | | ≤ 15 (stretch 10) at ss | model, estimate |
| bang-bang dither alone at 800 / 400 MHz (ps rms, noiseless run) | | 3.61 / 3.75 | | | model |
| band chosen at one end of the temperature range, margin to the window (mV, project row) | −27.5 | −15.9 | −67.5 | ≥ 0 | schematic |
| phase detector offset in tb_bbpd (ps) | 0.46 | −5.56 | 1.36 | budget 3 | schematic |
| settling run: lock error over the last 10 cycles (ps) | 6.23 | 16.3 | 12.8 | ≤ 30 | schematic, fitted ring and divider |
| settling run: slope of the phase error (ps a cycle, project row) | 0.28 | −0.15 | 0.34 | ±0.6 | schematic, fitted ring and divider |
| settling run: lock point (ps) | 1.93 | −13.9 | 4.11 | | schematic, fitted ring and divider |
| settling t_cross / t_rec, settling run (ns) | 256 / 520 | 218 / 440 | 241 / 520 | | schematic, fitted ring and divider |
| settling t_cross / t_rec, model (ns) | 247 / 580 | 236 / 620 | 243 / 480 | | model |
| model against the settling run, settle_err_pct (%) | 11.5 | 40.9 | 7.69 | ≤ 20 | model and schematic |
| transistor run: ring cycles a fb period, wrong decisions, correction in 10 cycles (ps) | 16, 0, 69.6 | 16, 0, 69.0 | 16, 0, 71.4 | 16, 0, ≥ 20 | schematic |
| supply power of the analog blocks, transistor run at 800 MHz (mW) | 4.71 | 5.08 | 4.77 | ≤ 20 at tt | schematic |
| logic bench failures / cases, reset test unknown bits | 0 / 15, 0 | | | 0, ≥ 6, 0 | Verilated ctrl and model, Icarus |

The ring of the loop bench runs in band 16 at tt, band 31 at ss and band 5 at ff. At ss the jitter at 800 MHz comes
81 % from the ring's own noise, 12 % from vbn and 7 % from vprop, and at 400 MHz 82 % from the ring and 15 % from
vprop. Power counts every analog block, the buffer included, with ctrl on a supply of its own; the duty-cycle
corrector is not built yet. At ss the settling run and the model disagree because the detector locks at −13.9 ps in
the loop against −5.56 ps on its bench, and because its dn decisions near that point take up to 7.6 ns there, so
that pump_i sometimes integrates the previous decision (doc/failures.rst).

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
simulators and signoff are present, and runs `make test` and `make signoff`. A whole .ci/run on a clean clone of d069459 took
5871 s on 8 cores with crossing runs beside it (run ci_d069459), and the landing CI of 5b42486 took 4916 s, far
from the 30-minute aim. A 2-core machine would need more than 120 minutes (signoff/pending, ci_time).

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
