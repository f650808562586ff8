txclk design
============

txclk multiplies a 50 MHz reference by N = 8 to 16 and gives 400 to 800 MHz for the half-rate serializer of a
0.8 to 1.6 Gb/s uplink. It is a bang-bang ring PLL in SKY130 at 1.8 V ±5 % from −40 to 125 °C. Both pump currents
are derived from the control voltage, so that they track the oscillator's gain. The period steps per reference
cycle are then fixed fractions of the period over bands, corners and N (Toifl, Moreira, Marchioro and Placidi,
"Analysis of parameter-independent PLLs with bang-bang phase-detectors", sections 4 and 5).

Loop
----

The ring's loads are pfet_01v8_lvt in triode with their gates on the control voltage. With the swing held at
V_sw by the replica bias, a load conducts as β_L·V_e, where V_e = vdd − vctl − \|V_tp\| − V_sw/2. The period is
T = K·C_r/(β_L·V_e), so (1/T)·dT/dvctl = −1/V_e. A lower vctl makes the ring faster.

A quarter of every load (φ = 1/4) has its gate on vprop rather than vctl. vprop is the gate of a diode-connected
pfet_01v8_lvt at the loads' length that carries c·I_S ± b·α·I_S, so it moves by V_e·b·α/(2c) and the
proportional step is ΔTp/T = b·φ·α/(2c). The sign comes from the phase detector and is held for a whole reference
cycle. up (fb late) raises the diode current and lowers vprop.

The integral pump takes I_S = (β_S/2)·V_e² from a long-channel pfet_01v8_lvt whose gate is on vctl. It delivers
b·m·I_S onto the loop filter during win, a window of exactly two ring periods in every reference cycle. The charge
is then proportional to I_S·T, and ΔTi/T = b·m·β_S·K·C_r/(β_L·C_f) for every V_e, band and N. up discharges vctl.

Every band-scaled device (ring loads, replica loads, square-law device and diode) is a base of 16 units and
binary segments of 1, 2, 4, 8 and 16 units switched by the band code, so its strength is 16 + band units and the
ratio of the pumps to the loads holds in every band.

======================  ==========================  =====================================================
constant                value                       note
======================  ==========================  =====================================================
k0 = ΔTp/T              300 ppm                     6 ps of output phase a reference cycle for every N
r0 = ΔTi/ΔTp            1/16                        at b = 1 and the default α trim
b                       1, 4, 16                    boost = 00, 01, 1x; scales both pumps
φ                       1/4                         share of each load on vprop
V_sw                    0.4 V                       held by the replica bias
control window          V_e from 0.2 to 0.6 V       each band's span is taken over it
C_f                     about 300 pF                at least 1 fC a window at V_e = 0.2 V
======================  ==========================  =====================================================

Blocks
------

================  ==========================================================================================
cell              function
================  ==========================================================================================
bbpd              sense-amplifier flip-flop clocked by ref with an SR latch that holds the sign for the cycle
pump_i            square-law replica, integral pump gated by win, fll and fup override, preset buffer
pump_p            diode-referenced proportional input with a 4-bit α trim, scaled by b
lpf               cap_mim_m3_1 array on vctl, with no resistor
vco               four differential stages, split loads, replica bias and band segments
cml2cmos          full-swing clock from the ring's CML output
presc23           TSPC divide-by-2/3
swallow           program and swallow counters (N = 2P + S), fb, fbb, win and divider alignment
================  ==========================================================================================

The top netlist spice/txclk.spice joins the cells. ctrl, the duty-cycle corrector and the ring's layout are not
built yet.

Rules for the parts still to be built
-------------------------------------

The following rules come from a second reading of the plan. They bind the parts that are not built yet and are
listed in signoff/pending until they are.

The integral pump delivers its charge in win whenever pump_en or fll is high, and the proportional pump steps
vprop only while pump_en is high. Frequency acquisition therefore runs with pump_en low and fll high, and the
preset and the trim of the loop bench run with both low.

The band search must leave room for temperature. The sizing sweeps show that a load which carries a given
conductance at V_e = 0.4 V and −40 °C needs V_e of about 0.71 V at 125 °C, and the reverse move needs about 0.22 V.
The preset level vc_mid will therefore follow temperature, from V_e of about 0.30 V at −40 °C to about 0.45 V at
125 °C, so that a band chosen at either end of the range stays inside the control window at the other.

Frequency acquisition aligns the divider at the start of each 256-cycle count window and accepts only a zero count
error. A one-count acceptance would let an error of up to 0.75 % through, beyond what the loop captures at b = 4
with the row's lowest loop constants.

The ring is sized so that at vc_mid, at every corner, the top band is above 800 MHz and the bottom band below
400 MHz, and not only at the ends of the control window. Otherwise the frequency step after the search could be
50 %, which takes longer than the lock time allows.
