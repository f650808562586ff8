Ring layout
===========

The vco cell is drawn by layout/vco.py, a klayout.db script that places the kit's layers itself (layer numbers from
the kit's sky130A.lyp and sky130A.map), since the kit's KLayout device generators need a library that is not used
here. ``make layout`` runs it with ``$PYTHON_EXE`` and writes build/layout/vco.gds, which is never committed. Every
device size is in one block of tables at the head of the script, so that a resized schematic is followed by
editing that block.

.. image:: layout.png

The picture was drawn by ``$PYTHON_EXE layout/png.py build/layout/vco.gds doc/layout.png`` from the layout built at
commit d3d12a3, with the kit's layer colours.

Floorplan
---------

The cell is 115 by 98 µm (11270 µm²). The band decode and the segment switches sit on the left, the ring with its
replica in one row on the right, and the swing reference, swing amplifier, vctl copy and the amplifier's MIM
capacitor below the ring.

Each load is one column cell, used nine times (eight ring loads and the replica's). Its fingers are unit fingers
of pfet_01v8_lvt (0.42/0.35 µm) in contacted strips of twelve fingers, grouped in rows by gate net. The gates of
each pair of rows face a channel of met2 gate buses, 0.7 µm apart, that runs across the whole row of columns, so
that every gate net is a single straight bus of about 85 µm. The 1- and 2-unit segments are strips of
quarter-unit chains, four fingers in series from out to vdd, mirrored in turn so that neighbours share their ends.
The middles of a segment's chains are joined on met2 bars beside their rows and on met3 between rows, as the
schematic's nf fingers for each level require. Sources go to met1 vdd rails with well taps between the rows, and
drains to a met2 bar over each row and a met3 strip down the middle of the column.

A stage is two columns over its input pair (16 fingers of 2 µm) and its tail, with the input gates contacted in
the gap between the columns. The four stages are one cell placed four times in the order 1, 2, 4, 3 from the
left, the last two mirrored, so that the row is symmetric about its middle, and the replica half-stage follows at
the right end. Each ring node's link to the next stage runs on met4 in a band under the tails, and every link is
drawn to the length of the longest one, so a shorter link runs on past its end. Every node thus carries the same
length of met3 and met4.

The switch bank holds one slice per band bit, with the decode inverter, the ctl switch (from vctl) and the prop
switch (from vprop). Its outputs, vctl and vprop leave it on met4 and drop on met3 risers to their buses. The
hold, vctl and vprop tracks run through the slices on met3.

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
perimeters. Capacitors are kept as Magic gives them, so the joined netlist holds all of Magic's 1558 fF of wiring,
and it matches the schematic in LVS. It is meant for the loop benches, while signoff/vco.toml judges the ring on
Magic's own netlist.

The wiring capacitance of the nets that the loop depends on, summed over Magic's netlist of commit d3d12a3, is
given below. A ring node is its load column, the drain bar of its input device and its link.

===============================  ==========================
net                              wiring (fF)
===============================  ==========================
p1, n1, p2, n2, p3, n3           36.5, 37.5, 37.6, 37.6, 36.5, 37.4
outp, outn                       37.6, 37.6
rep                              37.3
vctl                             44.5
vprop                            40.5
prop16, prop8, prop4             29.5, 24.5, 26.6
prop2, prop1                     37.4, 31.4
===============================  ==========================

tb_ring (bench/tb_ring.sp) measures the top band at V_e = 0.6 V with vctl behind 50 Ω and the filter, vprop behind
1 kΩ, and the buffer's input pair as load. It also prints the total capacitance on vprop and vctl at that level
from a 1 MHz small-signal run, in band 31 and in band 16. The figures below come from ``signoff sim
signoff/vco.toml tb_ring --corner CORNER`` at commit d3d12a3, on Magic's netlist and with ``--schematic``.

====================================  ============  ============  ============
figure                                tt_27C_1v80   ss_125C_1v71  ff_m40C_1v89
====================================  ============  ============  ============
vco_fmax_mhz, schematic               2768.8        1823.8        3909.1
vco_fmax_mhz, extracted               1993.5        1290.9        2851.9
extracted against schematic           0.720         0.708         0.730
vprop, band 31 / 16, schematic (fF)   366 / 118     383 / 125     380 / 121
vprop, band 31 / 16, extracted (fF)   522 / 182     537 / 190     538 / 186
vctl, band 31 / 16, extracted (fF)    907 / 252     905 / 252     916 / 253
====================================  ============  ============  ============

With the 1 kΩ that tb_ring puts in front of vprop, vprop's extracted capacitance gives time constants of 0.54 ns in
band 31 and 0.19 ns in band 16 at ss, against 0.38 and 0.13 ns on the schematic. The pump's own diode is scaled
with the band (47 units in band 31 against 16 in band 0), so its resistance in band 31 is lower than in band 0.
vprop's time constant with that diode was not simulated here.

Part of the factor at ss and ff is not wiring. The schematic writes each load segment as one device of total width
w with nf fingers, and the kit's ss and ff models treat that as a wider device than the drawn 0.42 µm fingers. On
the layout of commit bd80caa, the extracted netlist with its fingers joined that way ran at 1320.1 MHz at ss and
2806.4 MHz at ff (factors of 0.724 and 0.718), against 1291.0 and 2852.1 MHz with separate fingers. At tt the two
forms agree.

The joined netlist gives the same frequency as Magic's within 0.0002 % at each corner and takes 35 to 41 % of
the CPU time (``signoff sim`` with a configuration whose extracted netlist is build/extracted/vco_joined.spice,
same commit).

==============  =============================  =============================
corner          Magic's netlist                joined netlist
==============  =============================  =============================
tt_27C_1v80     1993.491 MHz, 54.3 s CPU       1993.493 MHz, 19.9 s CPU
ss_125C_1v71    1290.910 MHz, 48.9 s CPU       1290.909 MHz, 20.0 s CPU
ff_m40C_1v89    2851.880 MHz, 57.7 s CPU       2851.880 MHz, 20.2 s CPU
==============  =============================  =============================

Sign-off
--------

``signoff run signoff/vco.toml -j 2`` ends in SIGNOFF PASS at commit d3d12a3: zero violations in the kit's KLayout
deck and in Magic's full rules, LVS matched, and ring_fmax met with 1290.9 MHz at ss against 800 MHz. The run took
126 s of wall time and 184 s of CPU time on this machine. Its fault, tests/faults/load_finger_short.patch, types
one prop16 finger too few in a load row, and LVS catches it in every load.
