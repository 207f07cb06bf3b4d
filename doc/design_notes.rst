=====================
Rathmo design notes
=====================

1. Design failures
==================

Each failure met while the first cut was built is listed with its cause and
fix. Figures are from the schematic unless stated otherwise.

1.1 Degeneration that did not linearize
---------------------------------------

The first ota_in and ota_fb placed their two triode devices in series between
the sources, each gated from its own input. In weak inversion that structure
only scales the tanh of the plain pair by 1/(1+k): ota_in gave 69 nS instead
of about 130 nS, and its gm fell to 15% at 100 mV, no better than an
undegenerated pair. Equation 2.1 of the reference thesis belongs to the two
devices in parallel between the sources, one gated from each input. With that
connection ota_in gives 129 nS at k = 1.75 and ota_fb keeps 92% of its gm at
200 mV.

1.2 Mirror ratios set by width
------------------------------

A PMOS load of W = 7.1 um against a diode of W = 2 um, both at L = 20 um,
carried 3.75 nA instead of 7.45 nA, because the threshold of the kit's narrow
devices shifts with width. Loads, tails and the cmfb reference are now built
from repeated unit devices of one width.

1.3 Channel length limit of the models
--------------------------------------

The kit's nfet_01v8 and pfet_01v8 have no model beyond L = 20 um, and ngspice
reports "could not find a valid modelname". Longer devices are drawn as series
stacks.

1.4 Common-mode loop of the output pair
---------------------------------------

The output pair of a section carries the loads of OTA1, OTA3 and OTA4, so its
cmfb diode drives eight load gates. With loads of L = 20 um the diode node
pole sat near 5 kHz, and the loop had 13 degrees of margin (16 kHz crossover).
The loads were cut to L = 10 um units, the cmfb reference current raised to
3.4 nA, and 3 pF of MIM capacitance to vss was added on each output. Its
differential share counts as 1.5 pF of C2. The smallest margin over both loops
and F = 0, 16 and 31 is then 53 degrees at tt.

1.5 Inline comments
-------------------

Comments after a device written with ``*`` are not comments in SPICE, and
the sign-off netlist reader took words in them for subcircuit names. Inline
comments use ``$``.

1.6 Envelope overshoot in the threshold search
----------------------------------------------

A 118 Hz sine switched on at full amplitude overshoots in the band-pass
envelope, so the first staircase step asserted sense at 272.6 uV while
275.0 uV did not. The amplitude now ramps up to the first step over five
cycles, and each step starts at a zero crossing.

1.7 ngspice vectors and plots
-----------------------------

Vectors made in the control block belong to the plot that was current, so the
operating-point references of the start-up deck were lost once the transient
ran. They are held in control variables instead.
