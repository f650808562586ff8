Ring layout
===========

The vco cell is drawn by layout/vco.py, a klayout.db script that places the kit's layers itself (layer numbers from
the kit's sky130A.lyp and sky130A.map), since the kit's KLayout device generators need a library that is not used
here. ``make layout`` runs it with ``$PYTHON_EXE`` and writes build/layout/vco.gds, which is never committed. Every
device size is in one block of tables at the head of the script, so that a resized schematic is followed by
editing that block.

.. image:: layout.png

The picture was drawn by ``$PYTHON_EXE layout/png.py build/layout/vco.gds doc/layout.png`` from the layout built at
commit 7369167, with the kit's layer colours.

Floorplan
---------

The cell is 110 by 92 µm (10106 µm²). The band decode and the segment switches sit on the left, the ring with its
replica in one row on the right, and the swing reference, swing amplifier, vctl copy and the amplifier's MIM
capacitor below the ring.

Each load is one column cell of 8.4 by 13.7 µm, used nine times (eight ring loads and the replica's). Its 35
fingers are unit fingers of pfet_01v8_lvt (0.42/0.35 µm) in three contacted rows, grouped by gate net: ctl16 in the
top row, prop16, ctl8 and prop8 in the middle row, and the base with the 1-, 2- and 4-unit segments in the bottom
row. The gates of the top two rows face one channel of met2 gate buses and those of the bottom row another, with
the buses 0.7 µm apart and running across the whole row of columns, so that every gate net is a single straight bus
of about 83 µm. vprop's bus is the one next to the bottom row, which gives it the shortest stubs. Sources go to met1
vdd rails with well taps between the rows, and drains to a met2 bar over each row and a met3 strip down the middle
of the column.

A stage is two columns over its input pair (16 fingers of 2 µm) and its tail, with the input gates contacted in
the gap between the columns. The four stages are one cell placed four times in the order 1, 2, 4, 3 from the
left, the last two mirrored, so that the row is symmetric about its middle, and the replica half-stage follows at
the right end. Each ring node's link to the next stage runs on met4 in a band under the tails, and every link is
drawn to the length of the longest one, so a shorter link runs on past its end. Every node thus carries the same
length of met3 and met4.

The switch bank holds one slice per band bit, with the decode inverter, the ctl switch (from vctl) and the prop
switch (from vprop). band[0]'s slice has no prop switch, since the 1-unit segment has no finger on vprop. The
outputs, vctl and vprop leave the bank on met4 and drop on met3 risers to their buses. The hold and vctl tracks run
through the slices on met3, and vprop's track and the prop side's hold start at band[1]'s slice.

Ports
-----

Every port is labelled on metal in the top cell. Wells and substrate are tied inside the cell.

=========================  =======  ===========================================================
port                       metal    place
=========================  =======  ===========================================================
vctl, vprop                met3     their risers between the switch bank and the ring
band[4] .. band[0]         met4     the input of each decode inverter
outp, outn                 met3     the drain strips of stage 4's loads
vdd                        met4     the bar over the cell, at its right end
vss                        met3     the strap down the cell's right side
=========================  =======  ===========================================================

Extraction
----------

``make extracted`` runs ``signoff extract signoff/vco.toml vco``, which writes Magic's netlist to
build/extracted/vco.spice, and then layout/merge.py, which writes build/extracted/vco_joined.spice. There every set
of parallel fingers of one width becomes one finger with m copies and the mean of their junction areas and
perimeters. Capacitors are kept as Magic gives them, so the joined netlist holds all of Magic's 930 fF of wiring,
and it matches the schematic in LVS. It is meant for the loop benches, while signoff/vco.toml judges the ring on
Magic's own netlist.

The wiring capacitance of the nets that the loop depends on, summed over Magic's netlist of commit 7369167, is
given below. A ring node is its load column, the drain bar of its input device and its link.

===============================  ==========================
net                              wiring (fF)
===============================  ==========================
p1, n1, p2, n2, p3, n3           28.0, 29.0, 29.0, 29.1, 28.0, 28.9
outp, outn                       29.0, 29.1
rep                              28.7
vctl                             43.1
vprop                            32.2
prop16, prop8, prop4, prop2      31.0, 24.2, 26.1, 24.6
ctl16, ctl8, ctl4, ctl2, ctl1    42.2, 34.3, 29.4, 28.8, 27.6
===============================  ==========================

tb_ring (bench/tb_ring.sp) measures the top band at V_e = 0.6 V with vctl behind 50 Ω and the filter, vprop behind
1 kΩ, and the buffer's input pair as load. It also prints the total capacitance on vprop and vctl at that level
from a 1 MHz small-signal run, in band 31 and in band 16. The figures below come from ``signoff sim
signoff/vco.toml tb_ring --corner CORNER`` at commit 7369167, on Magic's netlist and with ``--schematic``.

====================================  ============  ============  ============
figure                                tt_27C_1v80   ss_125C_1v71  ff_m40C_1v89
====================================  ============  ============  ============
vco_fmax_mhz, schematic               3129.1        2034.9        4449.5
vco_fmax_mhz, extracted               2319.8        1510.7        3299.6
extracted against schematic           0.741         0.742         0.742
vprop, band 31 / 16, schematic (fF)   207 / 113     220 / 120     217 / 117
vprop, band 31 / 16, extracted (fF)   329 / 169     340 / 176     340 / 174
vctl, band 31 / 16, schematic (fF)    302 / 170     302 / 170     307 / 172
vctl, band 31 / 16, extracted (fF)    461 / 250     461 / 250     466 / 252
====================================  ============  ============  ============

At 2.5 ps steps the schematic gives 4455.6 MHz at ff and the extracted ring 3302.0 MHz, a factor of 0.741, so the
5 ps step of tb_ring moves the factor by less than 0.001.

With the 1 kΩ that tb_ring puts in front of vprop, vprop's extracted capacitance gives time constants of 0.34 ns in
band 31 and 0.18 ns in band 16 at ss, against 0.22 and 0.12 ns on the schematic. pump_p's diode is scaled with the
loads' fingers on vprop, so its resistance is lowest in band 31. vprop's time constant with that diode was not
simulated here.

The schematic writes parallel fingers as m copies of the drawn finger, as the joined netlist does, so the factor
holds the wiring and the drawn junctions alone. With the load segments written as single devices of width w and nf
fingers, the kit's ss and ff models had moved the ring by about 2 % (Design failures, Ring layout).

The joined netlist gives the same frequency as Magic's within 0.0002 % at each corner and takes 38 to 45 % of
the CPU time (``signoff sim`` with a configuration whose extracted netlist is build/extracted/vco_joined.spice,
same commit, the user time of ``signoff sim`` with other runs beside it).

==============  =============================  =============================
corner          Magic's netlist                joined netlist
==============  =============================  =============================
tt_27C_1v80     2319.816 MHz, 33.3 s CPU       2319.819 MHz, 15.0 s CPU
ss_125C_1v71    1510.690 MHz, 31.8 s CPU       1510.693 MHz, 12.0 s CPU
ff_m40C_1v89    3299.571 MHz, 44.4 s CPU       3299.578 MHz, 19.3 s CPU
==============  =============================  =============================

Sign-off
--------

``signoff run signoff/vco.toml -j 2`` ends in SIGNOFF PASS at commit 7369167: zero violations in the kit's KLayout
deck and in Magic's full rules, LVS matched (224 devices and 11 ports), and ring_fmax met with 1510.7 MHz at ss
against 800 MHz. The run took 83 s of wall time and 138 s of CPU time on this machine. Its fault,
tests/faults/load_finger_short.patch, types one prop16 finger too few in a load row, and LVS catches it in every
load.
