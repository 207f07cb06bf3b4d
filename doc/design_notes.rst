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

1.8 Comparator
--------------

- The rising trip sat 0.7 to 0.9 mV high, because a pfet of W = 1 um,
  L = 5 um carries 3.4 times the current of the load at the same VSG. The
  second-stage PMOS is sized against the load in simulation (W = 0.5 um,
  L = 6 um against W = 12 um, L = 15 um).
- The first version had a delay of 176 us, set by about 50 fF on a 2.4 GOhm
  node. A load of lower VSG lets a 3 um2 second stage carry the current, and
  the tails were raised from 3 nA to 4 nA. The delay is now 52 us to 56 us.
- With the input common mode 50 mV off vcm the trip moved by 2 mV, because
  the two tails sat 160 mV apart in drain voltage. The tail of pair B is drawn
  1.9% wider, which leaves 0.6 mV to 1.5 mV.
- The hysteresis device of W = 0.8 um, L = 16 um carried 0.31 nA instead of
  0.8 nA (narrow-width loss). It is now W = 2 um.
- A weak-inversion pfet of W = 1 um to 3 um carries about 1.5 nA whatever its
  width, so the starved buffer's pull-up limit is six copies of one unit.
- The design bench came up with ``out`` high inside the hysteresis band. It
  now settles at zero input first.

1.9 Bias and trim DACs
----------------------

- W = 0.42 um at L = 20 um stops the simulation at ss ("Pclm is not
  positive"). NMOS are at least 0.5 um and PMOS at least 2 um wide at that
  length.
- Ratios across model bins or stack depths were far off: a PMOS of W = 4 um
  against W = 2 um gave 0.70 of the ratio (ibc 35% low), and a five-deep NMOS
  stack carried 1.19 times its share (f0 LSB 15% to 20% low). NMOS ratios now
  stay within the W of 7 um and more bin, PMOS ratios are made by counting
  identical stacks.
- Uncascoded weak-inversion NMOS mirrors moved 11%/V with drain voltage, which
  would move the gain by 3.6% over supply. Every sink now has a low-voltage
  cascode.
- The first cascode bias left the bottom devices at 40 mV to 77 mV, in triode,
  with 10% ratio errors. The bias diode is now a stack of ten, which places
  that node at 0.10 V to 0.14 V.
- The block held its all-off state for 100 ms at tt and for ever at slow_cold.
  A start-up device now lifts the cascode bias, and the channel starts in
  21 ms at tt.
- Switches weighted with their bit leaked about 0.14 LSB through their drains.
  Each bit has one minimum switch.
- vcm from threshold-based diode stacks spread by 0.1 V to 0.17 V over the
  corners. It now comes from a PMOS diode with its n-well on vdd.

1.10 Trim procedure
-------------------

- Straight-line interpolation of the band edges erred by 0.5 Hz on a sparse
  grid. The measurement now interpolates dB against log frequency with a
  spline.
- With Q 10% high, the nominal part trimmed to 715.6 instead of 700 to 710,
  because the estimate of 699.7 lay just beyond half a gain step of 1.5%.
  With the 2.2% steps of section 1.17 it trims to 705.0.

1.11 Layout of the first section
--------------------------------

The first section is drawn by ``layout/bpf_section.py`` from the kit's Magic
device generators and measures 547.5 um by 451.8 um. Each device type is one
unit cell, and the four ota_fb rows (OTA3 as three in parallel, and OTA4) are
one cell. C1, C2 and the common-mode capacitors of both node pairs are arrays
of one 0.2 pF MIM unit (W = L = 9.8 um). The matching is drawn as follows.

- OTA1's pair and degeneration are split in halves and interdigitated about
  the centre of their row, with tails and loads in ABBA order.
- Each well-driven pair (ota_fb and ota_int) has one n-well for each input,
  holding its input and degeneration device. The two wells are mirror images
  about the row centre, so their perimeters are equal.
- The mirrors of ota_fb are split in halves, one on each side of the wells,
  so both diodes and both copies share the centre. The mirror and load arrays
  of ota_int are placed in ABBA order about the centre, with the upper and
  lower device of each series pair mirrored across it.
- The tails and loads of ota_fb are single W = 2 um PMOS, placed as mirrored
  pairs next to the wells. They cannot be split: a PMOS of W = 1 um at
  L = 10 um carries 1.6 times the current of a W = 2 um device at the same
  bias (tt and ss), so split loads would no longer copy the cmfb diode, and a
  PMOS under W = 2 um at L = 20 um stops the simulation at ss.
- The ibw diode unit is centred among its four copy units.
- C1 is a checkerboard of 12 by 22 units inside a ring of 72 dummies, and C2
  one of 4 by 4 units inside 20 dummies. The dummies are tied to vss.
  Because an odd count a half has no common-centroid checkerboard, C1 has
  132 units a half, 0.75% under the 133 of its sizing, and
  ``cells/bpf_core.spice`` carries the same count.

These failures were met while the section was drawn.

- The body pin of each device was placed on the guard-ring side with the
  largest x, a value the ring's top and bottom sides share. On the L = 4 um
  devices the pin landed on the top side at the x of the gate pin, so every
  input and degeneration device had its gate on its body. The pin now sits on
  the ring's vertical side.
- The capacitor arrays and the device rows first shared one column of met4
  trunks, and their met3 links crossed it from both sides at any height. Links
  at equal height joined, and LVS found every port shorted to the substrate.
  The arrays and the rows now have trunk columns of their own, joined by met3
  bridges below the layout.
- Magic's capm.11 (a MIM 1.34 um from unrelated metal3) failed where the
  lowest band of the common-mode array sat 1.1 um from the top dummy row of
  C2, because the arrays were stacked by their unit rows and not by their
  drawn extent. They are now stacked by their bounding boxes.
- The dummy MIM units were first left floating with their plates shorted.
  LVS accepts them, but ngspice found the extracted netlist singular at
  those nodes. The dummies are now tied to vss on met2 under the edge row.
- The closed section that gives the f0 figure first shared vcm with the
  opened loops. vcm is a PMOS diode at 0.2 nA, so the drive of either reached
  the other and moved the internal loop's margin by 2 degrees. The closed
  section now has a vcm of its own.

Magic adds 9.1 fF between the plates of every MIM unit, from met4 over the
capm area, to the 199.5 fF of the device model. The capm top plate lies
between those layers, so the figure is probably too high, but it is the
netlist that sign-off simulates. With the coupling of the bands it adds
3.60 pF (6.6%) across C1 and its common-mode share, and 0.35 pF (7.5%) across
C2 and its common-mode share. One section at tt and F = 16 peaks at 115.1 Hz
extracted against 126.8 Hz on the schematic (-9.2%, the section bench in
``signoff run signoff/bpf_section.toml`` and in ``signoff sim
signoff/bpf_section.toml section --corner tt --schematic``), which narrows the
trim margin of the f0 DAC (section 1.17). The schematic figure was 117.5 Hz before the ibw
chain. In an operating point of the schematic section at tt and F = 16,
Iw = 0.085 If gives every ota_fb tail 3.53 nA, where the former W = 0.68 um
copy of If gave 3.16 nA.

Extraction also adds 0.85 pF on intp and 0.82 pF on intn to vss, mostly the
bottom plates of C1, to the 3 pF of each internal common-mode array. The
internal loop crosses over at 1.24 kHz instead of 1.58 kHz on the schematic,
and its margin falls from 77.6 degrees to 73.8 degrees (tt, F = 0). The output
loop now sums twelve load units, since OTA3 is tripled, and its margin is
about 53 degrees on the schematic as well as extracted.

The common-mode loops of the extracted section, opened at the detector gates
of one cmfb and loaded by a second extracted section, give the margins below
(``benches/section_loops.py`` in ``signoff run signoff/bpf_section.toml``,
G = 16, Iw = 0.085 If).

=========== ====== ================= ================== ================
Corner      F      Output loop       Internal loop      Smallest (deg)
=========== ====== ================= ================== ================
tt          0      53.6 at 4.8 kHz   73.8 at 1.24 kHz
tt          31     52.8 at 8.7 kHz   73.0 at 2.16 kHz   52.8
slow_cold   0      56.5 at 4.0 kHz   75.6 at 1.03 kHz
slow_cold   31     56.0 at 7.2 kHz   74.7 at 1.78 kHz   56.0
fast_hot    0      52.0 at 5.7 kHz   72.9 at 1.46 kHz
fast_hot    31     50.9 at 10.4 kHz  72.0 at 2.54 kHz   50.9
=========== ====== ================= ================== ================

The same run gives the extracted section's f0 at F = 16 as 115.1 Hz at tt,
96.0 Hz at slow_cold and 141.2 Hz at fast_hot.
These figures take If = Iref (0.69 + 0.02 F). With the f0 DAC of section
1.17 (If = Iref (0.778 + 0.0295 F)) the sign-off run of ``.ci/run`` gives
smallest margins of 52.3, 55.5 and 50.3 degrees and f0 at F = 16 of
139.9 Hz, 116.9 Hz and 171.8 Hz at tt, slow_cold and fast_hot.

1.12 Threshold sources loading vcm
----------------------------------

The first sweep of S1 against input DC, with the channel at F = G = 16, moved
the peak by +3.7% at +5 mV and by -3.3% at -5 mV, an odd shift that no
symmetric section can give. The section alone, or the channel with the
comparator's inputs on vcm, moved it by under 0.04%. S3's output reaches the
threshold pins through the gate capacitance of the comparator's input pairs,
and the floating threshold sources pass that current into vcm, which the bias
drives from a 0.2 nA diode (about 150 MOhm). The common mode of every section
then follows S3's output, and the internal node's DC offset of S1 turns it
into a differential signal. A resistance from vcm to a fixed source at its
operating point leaves these shifts at +5 mV and -5 mV:

======================== ============ ============
Source resistance of vcm +5 mV        -5 mV
======================== ============ ============
none (bias alone)        +3.72%       -3.29%
10 MOhm                  +0.20%       -0.27%
1 MOhm                   -0.01%       -0.06%
100 kOhm                 -0.03%       -0.04%
======================== ============ ============

The fix is the vcm buffer of the plan, which must hold the source resistance
of vcm at 1 MOhm or less across the pass band. Until it is in, the section
bench reads the section's own working range with the threshold on a fixed
source at the vcm operating point, and the channel rows carry the effect.

1.13 gm servo
-------------

The servo compares a well-driven replica of the ota_fb pair with a
gate-driven replica of OTA1 at nodes ``a`` and ``b``, where the replicas'
differential currents meet. An error amplifier steers current into the ibw
master of the bias, and a fourth ibw copy returns through a diode unit and
three copy units, as in a section, to the replica tails. Both replica inputs
come from one chain of 18 equal NMOS units above vcm with an 18-unit diode on
top, which places the top 5.8 Ut (165 mV at 27 C) above vcm and taps 2 and 14
at 1.39 Ut (36 mV) apart, so the ratio of the two inputs holds over
temperature. These failures were met on the first cut and while it was
reworked.

- The chain's gate sat at vcm + 0.165 V plus an NMOS VGS with 1 V of body
  bias, 1.38 V at 27 C and above 1.5 V at 0 C, so the divider current source
  left saturation and the servo rested at zero current. The chain now sits in
  an isolated p-well on vcm, which puts the gate at 1.32 V at 0 C and 1.8 V.
  A PMOS chain below vcm was tried first and put its gate 30 mV above vss. The
  same chain of low-threshold PMOS left its diode unsaturated at 70 C
  (VSD 40 mV).
- The common mode of ``a`` and ``b`` sat at 0.48 V, 35 mV above the sources
  of the NMOS replica, which ran in triode and gave 10% to 16% more
  differential current than in saturation, more at 70 C. The common-mode
  reference now comes from a follower at the replica's current density, which
  holds ``a`` and ``b`` about 0.11 V above the NMOS sources and 0.2 V below
  the PMOS sources.
- With the replica tail fed from the servo's own diode, while the sections
  took their ibw through the PMOS master of the bias, a change of supply from
  1.6 V to 2.0 V moved K by 2.1% and f0 by 3.2% at 27 C, because the ibw
  copies see 0.39 V of drain and the master its own VSG. The replica chain now
  takes its own ibw copy, and supply moves K by 0.22% and f0 by 1.2%.
- With both replica tails and ``a`` and ``b`` near vss, the error amplifier
  has no gate drive and the servo rests at a second state. A detector on
  ``a`` drives the chain until ``a`` rises above about 0.35 V, and a 0.2 nA
  leak keeps the chain alive. A larger leak (0.6 nA) exceeded the servo's own
  demand and held the error amplifier at one end.
- ngspice's operating point falls into a high-current state (vcm near
  1.05 V, 5 uA to 8 uA of supply) at 0 C from 1.8 V up, after gmin and source
  stepping fail, while a 1 ms supply ramp in transient settles at the working
  point (vcm 0.911 V, 440 nA at 0 C and 2.0 V). The loop opened at the error
  amplifier converges, so the closed loop defeats the stepping. The drift
  bench starts every point from the solution at 27 C and 1.8 V.
- The well replica's tails were single ota_fb tail units (W = 2, L = 20).
  Only the source degeneration carries the difference of the two tails to
  ``a`` and ``b``, and the replica's Gm is 3.5 per volt of its tail current,
  so 1.9% of tail mismatch is 5.4 mV at the well input. A hand run of the
  replica alone (tails, pair and degeneration, drains held at 0.55 V, wells
  165 mV apart, tt, fixed seeds 1 to 20 of the kit's mismatch) gave 5.69 mV
  sigma of input offset. Each tail and the master are now four stacks of
  four units, the same W/L at 16 times the area (1920 um2 of gate in all),
  which gives 1.34 mV sigma on seeds 1 to 40, and 2.00 mV with three stacks
  of three. The sinks on ``a`` and ``b`` (XMLA, XMLB) and the NMOS replica
  are not in this figure.

1.14 f0 DAC centre
------------------

With the servo the schematic trimmed tt to F = 21 and slow_cold to about 31.
The f0 DAC base and unit are both scaled by 1.22 (base 0.843 Iref, the unit
mirror at 0.122 Iref), so the DAC law keeps its shape. The schematic now trims
to F = 11 at tt, F = 23 at ss with high capacitance and F = 1 at ff with low
capacitance. The extraction of the drawn section lowers f0 by 7.7%, about 4
codes, which puts the extracted part near F = 15, 27 and 5. The spread of 22
codes between ss and ff leaves no centre at which the schematic and the
extracted section both keep 4 codes at both ends, so the schematic's fast_hot
code missed its margin, which section 1.17 corrects.

1.15 Section drift with the servo
---------------------------------

K and f0 of S1 with the whole bias, trimmed at 27 C and 1.8 V and the code
then held, are listed below (``benches/blocks/section_drift.py``, schematic,
no mismatch). The first cut is the servo as first committed, run at tt with
F = 12 and G = 31, where G was already at its end. Its points at 0 C found no
working operating point, and the one at 2.0 V sat in the high-vcm state.

====== ====== ================ ================ ================ ================
Temp   Supply First cut, tt    With servo, tt   With servo, ss   With servo, ff
(C)    (V)    K / f0 (Hz)      K / f0 (Hz)      K / f0 (Hz)      K / f0 (Hz)
====== ====== ================ ================ ================ ================
0      1.6    no op            8.881 / 118.56   8.884 / 116.67   8.880 / 119.13
0      1.8    no op            8.872 / 119.31   8.876 / 117.38   8.870 / 119.89
0      2.0    8.431 / 116.60   8.861 / 120.02   8.867 / 118.06   8.859 / 120.62
27     1.6    8.357 / 116.75   8.941 / 117.91   8.944 / 117.01   8.942 / 117.45
27     1.8    8.313 / 118.02   8.933 / 118.62   8.937 / 117.69   8.932 / 118.18
27     2.0    8.266 / 119.29   8.922 / 119.31   8.927 / 118.35   8.919 / 118.90
70     1.6    8.061 / 121.11   8.941 / 117.67   8.959 / 117.83   8.920 / 116.26
70     1.8    8.059 / 121.93   8.945 / 118.31   8.968 / 118.40   8.909 / 117.13
70     2.0    8.047 / 122.80   8.922 / 119.23   8.960 / 119.09   8.837 / 118.73
====== ====== ================ ================ ================ ================

The largest moves from the 27 C, 1.8 V point are these.

=========== ============ ============= ============ ============
Corner      Codes (F, G) K (%)         f0 (%)       Limit K, f0
=========== ============ ============= ============ ============
First cut   12, 31       -3.20         +4.05        1.2, 3
tt          11, 11       -0.80         +1.18        1.2, 3
ss          23, 11       -0.78         +1.19        1.2, 3
ff          1, 11        -1.06         +2.07        1.2, 3
=========== ============ ============= ============ ============

Over these points vcm moves from 0.912 V (0 C, 2.0 V) to 0.730 V (70 C,
1.6 V), while K stays within 1.1%. Without the servo the vcm share alone was
+2.2% and -3.1% a section (section 1.16), so the replicas, which sit on vcm
with the sections, take that share out as well. A run with vcm held fixed was
not made.

1.16 Gain drift of the well-driven transconductor
-------------------------------------------------

The first cut trimmed to a midband gain of 858.7 at slow_cold and 551.9 at
fast_hot. An earlier entry gave the section's drift as +3.0% at 0 C and -3.7%
at 70 C from kappa_w alone, which cubed gives about 770 and 630 and does not
explain the measured spread. A decomposition at tt with the codes held
(F = 18, G = 14) splits the drift of K a section as follows.

========================================== ========= ========= ====== ======
Part                                       0 C       70 C      1.6 V  2.0 V
========================================== ========= ========= ====== ======
kappa_w of ota_fb, ideal PTAT currents     +3.1%     -3.8%
vcm from the bias, -1.74 mV/K              +2.2%     -3.1%
pb copy of the section (W = 0.68 um)       under 0.2% under 0.2% +1.3%  -1.2%
========================================== ========= ========= ====== ======

The bias currents held their ratios within 0.4%. A comment in the bias block
said that the vcm diode's well tie compensates the threshold at ff and 70 C,
but kappa_w of the ota_fb device is flat against well voltage in the kit
(0.1429 to 0.1433 from 0.75 V to 0.87 V), so the claim was removed. The gm
servo of sections 1.13 and 1.15 replaces the pb copy with the ibw chain and
holds K within 1.1% and f0 within 2.1% over the whole range.

1.17 Trim ranges against process and mismatch
---------------------------------------------

With the servo and the drawn section, f0 follows the NMOS replica's gm over
the extracted capacitance, and the f0 DAC of 2% steps left the process and
capacitor spread 22 of its 31 codes. On the 30 threshold samples at tt the
trimmed G had a mean of 20.9 and a sigma of 4.9 codes, and one sample (seed
22) lay beyond the gain DAC's plus or minus 7.7%. Both DACs were widened and
centred, and the trim procedure's laws follow them.

========= ===================================== ===================================
DAC       Before                                Now
========= ===================================== ===================================
f0        If = Iref (0.843 + 0.0244 F)          If = Iref (0.778 + 0.0295 F)
Gain      Ig = If (0.922 + 0.005 G)             Ig = If (0.8685 + 0.007 G)
========= ===================================== ===================================

The f0 unit is a PMOS copy of L = 16.5 um and the gain unit one of
L = 14.3 um, against L = 20 um before. Measured on the bias alone at tt, the
laws are 0.7778 + 0.02953 F and 0.8692 + 0.00697 G (slow_cold 0.7792 +
0.03004 F, fast_hot 0.7753 + 0.02903 F). The gain step is 2.2% of the midband
gain, so the trimmed gain lies within 1.1% of the target, and the f0 step
is 2.2% to 3.8% of f0. The channel's ac bench (``signoff sim
signoff/rathmo.toml ac -j 3``, extracted section) trims to F = 15, 25 and 6
and G = 17 at tt, slow_cold and fast_hot.

These ranges held the nominal parts but not the mismatch samples of the
trim proof; section 1.27 widens both DACs again.

1.18 Operating point of the servo at ff
---------------------------------------

At ff, 27 C and 1.8 V the channel's operating point failed gmin and source
stepping and settled in a state with no signal gain (a trimmed gain
estimate of 8e-5), while the old DAC currents converged. A shunt of
1e14 Ohm on every node (``rshunt``, 0.02 pA at 1.8 V) lets Newton's method
reach the working state, which the start-up bench reaches from a supply
ramp. It is set for every sign-off simulation and for the project's own runs.
The state without gain was no DC solution but the residue of ngspice's
transient fallback (section 1.22).

1.19 Supply current
-------------------

With the servo, the tripled OTA3 and the extracted section the channel drew
about 500 nA at tt against the 400 nA of the supply row. The first reading of
the cause, that every current of a section follows If and so could only fall
with the section's capacitors, was wrong: two thirds of the current flowed in
branches that set no gm. ``benches/blocks/branches.py`` runs the channel at
27 C and 1.8 V with every device current saved and sums each device with a
channel end on vdd into the block that owns it; the branches add up to the
supply source within 0.03 nA. Before is commit 3428f65 at F = 14, G = 17
(499.5 nA), after is commit e57696e at F = 14, G = 16 (263.8 nA), both at tt
on the schematic section.

============================================ ========= ========
Branch (nA)                                  Before    After
============================================ ========= ========
OTA1                                         15.45     18.16
OTA2 (ota_int)                               14.64     6.99
OTA3 tails                                   21.75     6.92
OTA3 copies and loads                        23.18     12.11
OTA4 tails                                   7.25      3.46
OTA4 copies and loads                        7.73      6.05
Output cmfb                                  7.31      6.02
Internal cmfb                                7.31      6.03
ibf, ibg and ibw into the section            25.02     4.88
Local references (pb)                        3.62      1.73
One section                                  133.3     72.35
Bias                                         45.34     14.27
gm servo with ifs, ibwr and pw               25.06     14.59
Comparator with ibc                          23.19     11.71
vcm buffer                                   6.15      6.17
Channel                                      499.5     263.8
============================================ ========= ========

The levers, in the order they were taken:

- The section references arrive at a fraction of what they set, each ratio
  counted in equal units: XMF is one ota_fb tail unit at If/8, XMG one OTA1
  tail unit at Ig/4, and the third If copy of the bias (nf) that only built
  the gain reference is two stacks at If/4. The bias masters run at a quarter
  (If and Ig) and the comparator feed at Iref/2.
- The ``ota_fb`` pairs run at half their output current behind 2:1 copies of
  equal units, so the cell draws three times its output current instead of
  four (section 1.30).
- OTA2 runs at half its gm with C1 cut from 132 + 132 to 42 + 42 units, and
  OTA3 takes two ota_fb units instead of three.
- Each cmfb loop's tail is two ibf units a side (If/4), which holds 51 degrees
  on the output loop and 65 degrees on the internal one, extracted.

The noise of S1 chose among them. ``benches/blocks/noise_split.py --roles``
runs ``.noise`` of the trimmed channel and splits the input-referred noise
from 1 Hz to 1 kHz by the device groups of S1 (same commits and codes as the
table, schematic):

============================= ============ ============
S1 group (uV rms)             Before       After
============================= ============ ============
Each ota_fb mirror            8.71 (x4)    8.16 (x3)
OTA1 pair                     7.19         7.22
OTA1 loads                    5.39         5.81
OTA2 mirrors                  3.34         4.54
Each ota_fb load              3.81         3.35
Each ota_fb pair              2.41         3.44
Each ota_fb degeneration      1.76         2.68
Total input noise             22.96        20.81
============================= ============ ============

The feedback OTAs' mirrors dominate, so taking one ota_fb unit out of OTA3
lowered the noise while it saved current, and the 2:1 copies had to keep
their mirror noise (section 1.30). OTA1 was left at its current: its pair is
the second source, and its gm sets K with C2.

The supply row, run at 1.8 V and 27 C on each corner's process and
passives, reads 297.25 nA at slow_cold (``signoff sim signoff/rathmo.toml
supply --corner slow_cold``, extracted section, trimmed F = 19, G = 16),
against 400 nA. The stretch of 250 nA at tt is missed by
about 14 nA on the extracted section, while the schematic section, which
trims to F = 11 without its wiring capacitance, reads 242.08 nA. One step
toward it was tried on the schematic and not adopted: the internal cmfb with
one tail unit a side (If/8) and its load master at half W/L, so that the
ota_int loads keep their current, read 226.4 nA at tt (F = 10, G = 15), about
9 nA of it from the three loops and the rest from the code one step lower.
Its loop bench did not run, because the bench finds the detector by the cell
name, and the drawn section would need the cell redrawn. With the extracted
section it would leave the channel near 255 nA, so the comparator feed or the
vcm buffer would also have to give about 5 nA.

1.20 vcm pin under load
-----------------------

The vcm_buffer bench read 186.4 mV at +10 nA on the sweep (``signoff sim
signoff/rathmo.toml vcm_buffer --corner tt``, extracted section). The point
read is not a DC solution. Newton fails at that sweep step, and ngspice then
takes the end of a short transient as the solution. A separate operating
point at +10 nA after ``reset`` lands in the same place. At that point the S1 input pins
sit at 0.42 V against vcm at 1.02 V, so 60 nA flows in each 10 MOhm return
although the pins drive only gates, and ``a`` and ``b`` of the servo sit
below the NMOS replica's sources. The same state was read on the schematic
channel (110 mV), not on the bias and servo without the sections (0.30 mV).
The bench checks that the input pins lie within 1 mV of vcm at every point
and fails otherwise, so such a point is never read as the pin's error. The
bench is now part of ``benches/channel.py``, with the channel's own input
network, and takes three operating points (no load, 10 nA sourced, 10 nA
sunk) in the two passes of section 1.22. It reads 0.304, 0.363 and 0.263 mV
at tt, slow_cold and fast_hot (``signoff sim signoff/rathmo.toml vcm_buffer
--corner X``, extracted section).

1.21 Range crossings
--------------------

``make crossings`` runs the shortest bench of each block once at ss, 0 C,
1.6 V; ff, 70 C, 1.6 V; ss, 0 C, 1.6 V with low R and C; and ff, 70 C, 2.0 V
with high R and C, on the schematic. Its record is ``doc/crossings.rst``. The
run recorded there was made on the cells of commit 660b11c, before the servo's
replica tails became 4 x 4 arrays. Every figure that a row reads lies inside
its limit: the trims reach F = 7 to 15 and G = 15, the midband gain is 690.7
to 706.2, the smallest loop margins are 51.4 and 74.8 degrees, the DAC leakage
is at most 0.026 LSB and the vcm error at most 0.36 mV. The start-up deck
settled in 17.7 ms and 15.6 ms at the two ss crossings and did not finish
within 30 minutes at the two ff crossings, the same miss as the startup rows
at the sign-off corners.

1.22 Operating point at a gmin of 1e-15 S
-----------------------------------------

The benches set gmin to 1e-15 S, because the default adds picoamperes across
every junction. At that gmin Newton's method, gmin stepping and source
stepping all fail on some draws of the channel, and ngspice then takes the
end of a 10 us transient as the operating point. On THD sample 2 at tt the
trim run's ac analysis read a gain of 8e-7 from such a state, with vcm at
1.10 V, the input pins at 0.59 V and the supply source taking in 11.7 uA.
The first operating point of the same run had converged by source stepping,
so the failure depends on the path and not on a second state of the circuit.

Every channel run now goes in two passes. The first finds the operating
point at the default gmin, where Newton converges, and writes every node
voltage. The second is the measurement at 1e-15 S with those voltages as
``.nodeset`` lines. Sample 2 then trims to F = 12 and G = 26 and gives 0.26%
THD, and its trim run takes 5 s instead of 50 s. The 1e-12 S pass alone read
a tone gain 0.4% below the 1e-15 S run, so only the second pass is measured.
``rathmo/spice.py`` refuses any run whose log shows the transient fallback.
With both, the thd_mismatch row holds on all ten samples, 0.26% to 0.43%
(``signoff sim signoff/rathmo.toml thd --corner tt --samples 10``, extracted
section), and the channel's other figures at fast_hot are unchanged (ac bench,
gain 696.12, F = 6, G = 17).

1.23 Test buffer
----------------

``test_buffer`` brings S3's output to ``tp`` and ``tn`` for the production
trim. Each pin has a two-stage op-amp follower: an NMOS pair at an Iref/2
tail with a PMOS mirror load, a PMOS common-source output stage with an
Iref/2 sink, and 3 pF of Miller capacitance. A PMOS source follower from
0.9 V has no headroom at 1.6 V, and an NMOS follower with its bulk at vss has
a gain of about 1/n, so neither was used. The bias is a copy of the
comparator's Iref/2 diode in ``bias`` (``ibt``). ``ten`` drives an NMOS switch
between that copy and the buffer's own diode, and two PMOS pull-ups on the
output gates. With ``ten`` low the copy rests with its drain at vdd, both
outputs float, and S3 sees about 12 fF on each side (own run at 100 Hz, the
same with ``ten`` high or low). No inverter is needed.

Two sizes of the first cut failed on the buffer alone with ideal bias (own
run). A 10 nA tail with 1 pF of Miller capacitance peaked 5 dB at 11 kHz
into the 30 pF of the tester, because the output pole (gm over 30 pF) sits
near 10 kHz. The Iref/2 tail with 3 pF gives a closed-loop edge of 4.6 kHz
to 4.9 kHz without peaking. An output device of W = 4 um, L = 1 um ran at
a VSG of 0.98 V at slow_cold with 0.95 V in, near strong inversion, and the
gain error at 140 Hz rose to 0.15%. At W = 16 um it reads 0.08%.

The figures below come from ``signoff sim signoff/rathmo.toml test_buffer
--corner X`` (schematic buffer, extracted section). The gain is read in the
channel at F = G = 16 with ``ten`` high and 10 MOhm and 30 pF on each pin, as
the ratio of the pin gain to S3's output gain. The current is read on the
bias, servo and buffer alone, with the buffer on its own supply source and
its bias copy through an ammeter, and the tester still on the pins.

=============================== ========== ============ ============ ===========
Figure                          tt         slow_cold    fast_hot     Limit
=============================== ========== ============ ============ ===========
Gain error at 100 Hz (%)        -0.045     -0.063       -0.037
Gain error at 140 Hz (%)        -0.053     -0.081       -0.037       0.2
Offset, pin less S3 (mV)        -0.15      -0.21        -0.09
Current with ten high (nA)      192.0      194.5        185.4
Current with ten low (nA)       0.0014     0.0009       0.0090       1
=============================== ========== ============ ============ ===========

With ``ten`` high, about 160 nA of the current goes into the two 10 MOhm
loads. With ``ten`` low the input sources see 0.017 pA, which is the
solver's 1e14 Ohm shunts on the two nodes.

Every trimmed bench now trims through the pins, and its measurement runs
have ``ten`` low. The ac bench (``signoff sim signoff/rathmo.toml ac
--corner X``) trims to the same codes as before and as the gains at S3's
output in the same trim run give (``f_code_node``, ``g_code_node``). The
buffer's error in the trim run is 0.04% to 0.07%, against a gain step of
2.2%. On two THD mismatch samples at tt (``signoff sim signoff/rathmo.toml
thd --corner tt --samples 2 -j 2``) the pins and S3's output give the same
codes (F = 16 and 14, G = 18 and 19), the buffer's error is 0.027% to
0.049%, and the THD is 0.27% and 0.31%. The draw check of the trim run and
of the measurement run now agree within 0.2 uV instead of exactly, because
``ten`` moves the operating point within the solver's tolerance.

=========== ============ ============ ============ ============
Corner      f_low (Hz)   f_high (Hz)  gain_mid     F, G
=========== ============ ============ ============ ============
tt          70.53        201.2        699.54       15, 17
slow_cold   68.25        196.7        691.15       25, 18
fast_hot    70.46        198.8        696.09       6, 17
=========== ============ ============ ============ ============

Before the buffer the same runs gave 70.54, 201.2 and 699.5 at tt, 68.26,
196.7 and 691.1 at slow_cold and 70.47, 198.9 and 696.1 at fast_hot. The
supply bench at tt reads 504.31 nA with ``ten`` low (``signoff sim
signoff/rathmo.toml supply --corner tt``), against 504.3 nA before. The
bias and the top level gained devices, so a mismatch seed now draws other
values than before, and the samples of the mismatch rows are new draws.

1.24 Python model of the channel
--------------------------------

``rathmo/model.py`` holds the laws of the reference thesis (Low-power OTA-C
filter applied to a cardiac activity detector): the degenerated pair's gm,
linear range, noise and offset (section 2, equations 2.1, 2.7, 2.15 and 2.18),
the well-driven pair with kappa_w = (n-1)/n, the biquad's K, w0 and Q
(section 4.2), the cascade of three sections and the comparator. The model
bench ``benches/model.py`` trims the channel at 27 C and 1.8 V, runs it at the
corner at that code, and then holds every port and the internal pair of one
extracted section at the channel's operating point, once for each section
position. One node pair at a time is driven at 118 Hz, and the currents into
the held pairs give gm1, gm2 and gm3 with their phase and the conductance left
on each pair. The capacitances are the MIM units and extracted capacitors of
the netlist, with the unit's value from the corner's model, plus what each
pair shows beyond them in the same runs (0.3 pF to 0.55 pF of device
capacitance). The same runs give the noise current of each held pair, the
device currents and slope factors for equation 2.7, and the trim DAC currents
into each section. The output offset of S3 is OTA2's input offset from
equation 2.17 over its device groups with the kit's A_VT, and the comparator's
comes from its two input pairs and load mirror.

Two versions of the model failed before this one.

- The thesis' K = gm1/gm4 with the measured transconductances gave a midband
  gain of 1108.7, 1113.0 and 1085.7 at tt, slow_cold and fast_hot, about
  4 dB high, because the output pair carries 2.3 nS to 3.0 nS beside gm4
  (about 17% of gm4). Most of it is the drain conductance of the mirror
  copies of OTA3 and OTA4 (W = 1 um, L = 20 um, 0.2 nS each) and of OTA1's
  input devices. The device gds on one output node add up to 2.83 nS at tt,
  against 2.72 nS from the admittance. OTA4's gm is taken equal to OTA2's,
  whose inputs sit on the same pair, and the rest is g_out.
- With the conductances but real transconductances the model read 681.2,
  675.4 and 674.7 (-0.23, -0.20 and -0.27 dB), because gm2 and gm3 lag by
  about 0.8 and 0.25 degrees at 118 Hz (inner poles near 8 kHz and 27 kHz).
  That phase acts as negative damping on the output pair and raises each
  section's peak by about 0.9%. Each transconductance now has one inner pole
  fitted to its phase.

The agreement with the transistors is listed below as model against
transistors. The model figures and the transistors' gain and edges come from
``signoff sim signoff/rathmo.toml model --corner X`` (extracted S1 to S3, the
rest schematic). The transistors' noise and threshold figures are those of
the clean-clone run of ``signoff run signoff/rathmo.toml`` at commit c7d3a0b,
at the same codes.

============================ ================ ================ ================
Figure                       tt               slow_cold        fast_hot
============================ ================ ================ ================
Trimmed F, G                 15, 17           25, 18           6, 17
Midband gain                 699.55, 699.55   691.16, 691.15   696.12, 696.12
Model less transistors (dB)  +0.00003         +0.00009         +0.00002
Lower edge (Hz)              70.80, 70.54     68.48, 68.26     70.76, 70.47
Upper edge (Hz)              203.4, 201.2     198.6, 196.7     201.3, 198.9
Input noise (uV rms)         22.45, 22.29     21.43, 21.29     24.09, 23.89
Threshold sigma (%)          3.17, 3.87       3.22             3.15
============================ ================ ================ ================

The midband gain agrees by construction once each element is right, since
the transconductances and their phases are taken at 118 Hz, near the peak.
The row therefore checks that the lumped biquad with its measured elements
stands for the extracted section, and not the weak-inversion laws. Those are
printed beside it: equation 2.7 with the device's own n (about 1.22) gives
gm1 10% to 15% high, and the well-driven law with kappa_w from the device
(0.21) gives gm2 8% to 30% high, where the measured gm2 implies an effective
kappa_w of 0.17 to 0.19. The edges lie 0.3% to 0.4% and 1.0% to 1.2% above
the transistors', because the lumped model holds every element at its value
at 118 Hz. The threshold sigma of the model (S3 output offset 6.0 mV,
comparator 1.56 mV, the 2.14% gain step as a uniform error) leaves out
the error of the trim estimate, which the 30 samples of the threshold row
include. The DAC currents follow their laws within 0.9% (If/Iref 1.2233
against 1.2205 at F = 15, Ig/If 0.9883 against 0.9875 at G = 17, tt).

Because the model is built from the sections alone, a load between sections
is what the row catches. The planted fault ``output_pair_leak`` puts 1 GOhm
between the wires from S2 to S3. The trim absorbs it (G = 22, midband gain
692.2 at tt, inside the gain row), while the model reads 768.5, and the row
misses by +0.91 dB (``signoff sim signoff/rathmo.toml model --corner tt`` with
the patch applied).

A second planted fault, ``int_degeneration_width``, draws the degeneration
devices of ``ota_int`` at W = 64 um instead of 6.4 um, which moves k, gm2, f0
and Q of the model and of the transistors alike. At tt the trim absorbs it
(F = 9, gain 704.2, edges 73.2 Hz and 180.4 Hz), and at fast_hot the f0 trim
ends at F = 0 and the midband gain at 629.2, so the gain row misses
(``signoff sim signoff/rathmo.toml ac --corner X`` with the patch applied).
The same slip made first in ``ota_in`` (degeneration at half width) put the
gain beyond the trim's reach, and a part that the trim refuses gives the
gain row no value, which sign-off does not count as a catch.

``make detection`` runs the model bench at each corner and adds seeded noise
with the model's input-referred density to the test waveform. The result is
``doc/detection.rst`` with its plot ``doc/detection.png``. At every corner no
waveform at 0.5 times the nominal sensitivity and every one from 1.3 times up
is detected, the positive waveform at 1.0 times is detected about half the
time, and a noise record of 600 s with no signal gives no detection (output
noise 14.8 mV to 16.8 mV rms against the 200 mV threshold).

1.25 Start-up deck at tt
------------------------

The start-up deck did not finish within the 30 minutes a run may take at tt.
Through the part of the supply ramp below about 0.9 V, where the channel is
not yet biased, Newton failed again and again at trapezoidal steps of 30 ns to
3 us. Gear integration with the KLU solver carries the ramp through that range,
and the deck now watches 65 ms from the start of the 1 ms ramp, 15 ms past the
50 ms limit, at F = 0 and 31. Its operating point must hold the inputs' mean
within 1 mV of vcm, or the run fails, so a transient fallback never becomes a
reference. At tt the deck reads a settling time of 15.8 ms, 0.002 mV between
the end of the ramp and the operating point, and 10.2 mV from vcm at the
operating point, in 11.7 minutes on a loaded machine (``signoff sim
signoff/rathmo.toml startup --corner tt``, extracted section).

1.26 Trim proof
---------------

``make trimproof`` trims 30 fixed-seed mismatch samples at each corner through
the test pins at 27 C and 1.8 V and measures each at its corner. Its record is
``doc/trimproof.rst``, made on commit a300fcf on the schematic. The band rows
and the threshold hold on every sample at tt, the threshold's 3 sigma spans
-10.6% to +8.9% at tt, -10.9% to +12.1% at slow_cold and -6.5% to +13.0% at
fast_hot, and the following samples miss a row.

- The trimmed F lay about four codes below the nominal part's at every corner
  (F = 9 to 13 at tt against 15). At fast_hot 24 of 30 samples landed at
  F = 1 to 3, fewer than 4 codes from the end, although each still reached
  its f0. The shift was read at first as an effect of mismatch; section 1.27
  finds it in the netlist: the proof ran the schematic section, which has no
  wiring capacitance, and the nominal codes came from the extracted one.
- The midband gain misses on three samples (753.6 and 664.2 at slow_cold,
  662.0 at fast_hot). Seed 3 trims G to 2 or 3 at every corner.
- Three fast_hot samples found no operating point in their trim run, because
  the first pass at a gmin of 1e-12 S fell back to a transient. The first pass
  now tries 1e-10 S and 1e-8 S before it gives up, and sample 8 then trims to
  F = 3 and G = 12 and reads a midband gain of 680.56 at fast_hot (ac bench on
  that sample alone). The record was not rerun.

1.27 Trim laws and DAC ranges for the mismatch spread
-----------------------------------------------------

The trim proof of section 1.26 ran the schematic section, while the nominal
codes of the sign-off runs came from the extracted one. On the whole channel
at 27 C and 1.8 V (``benches/blocks/trim_law.py``, F and G swept by 8 codes
about 16) the extracted section peaks at 121.7 Hz, 97.4 Hz and 152.6 Hz at
tt, ss and ff, and the schematic at 134.0 Hz, 106.1 Hz and 170.1 Hz: the
wiring capacitance lowers f0 by 9% to 10%, four f0 codes. With the sections
extracted, the proof's F range of 1 to 24 over the three corners becomes about
5 to 28, so the old DAC could not hold 4 codes at both ends once the mismatch
spread of about 7% in If was added.

The same bench shows why the low-G and high-G samples missed the gain. The
trim scaled the gain measured at G = 16 by (Ig / If) cubed, but the channel's
midband gain follows (Ig / If) to the power 2.70 to 2.72 and f0 follows If to
the power 0.961 to 0.962 at all three corners, on the schematic and extracted
alike: OTA1 and the servo's replicas sit near moderate inversion, where gm
grows more slowly than the current. A sample that needed G = 2 landed 3.3%
high (728.2 at tt), and one that needed G = 25 landed 2.6% low.

Fixes, all in the bias block and the trim procedure:

- ``rathmo.trim`` scales by the measured powers (F0_POWER = 0.962,
  GAIN_POWER = 2.71).
- The f0 DAC spans the extracted nominal If at ff less 7.5% to the one at ss
  plus 7%, at codes 5 and 26: If = Iref (0.709 + 0.0357 F), base device
  XMNF W = 19.85 um and unit L = 13.64 um.
- The gain DAC spans the needed Ig / If of the proof's samples, 10.3% below and
  7.9% above the nominal, at codes 5 and 26: Ig = If (0.8448 + 0.00878 G),
  base device XMNG W = 23.654 um and unit L = 11.4 um. A gain step is 2.1% to
  2.8%, against 2.2% before.
- ``make trimproof`` runs the section as Magic extracts it (``signoff
  extract``), as the sign-off rows do.

Measured on the bias alone (``benches/blocks/bias_codes.py``) the f0 LSB is
0.3562 nA at tt (0.21% under 0.0357 Iref) and the gain LSB 0.09% over, both
DACs monotonic with a largest DNL of 0.021 LSB, and If and Ig within 0.3% of
their laws at tt and within 0.9% at slow_cold. With the wider f0 range the
common-mode loop keeps 50.2 degrees and the servo 67.4 degrees at fast_hot and
F = 0 and 31 (``signoff sim signoff/rathmo.toml cmfb --corner fast_hot`` and
``servo``). The proof's result is in section 1.28.

1.28 Trim proof with the wider DACs
-----------------------------------

``python3 benches/trimproof.py --jobs 6`` (the command of ``make trimproof``)
on commit 51fc1a6, with S1 to S3 extracted, holds
every row on all 90 samples (record ``doc/trimproof.rst``). The trimmed codes
and the figures span:

========= ======== ======= ============== ============== ============== =====================
Corner    F        G       Midband gain   f_low (Hz)     f_high (Hz)    Threshold 3 sigma (%)
========= ======== ======= ============== ============== ============== =====================
tt        12 to 17 5 to 24 695.6 to 720.2 68.91 to 71.54 196.2 to 203.4 -11.1 to +8.6
slow_cold 20 to 26 6 to 24 673.7 to 713.3 67.19 to 69.88 194.5 to 200.5 -9.9 to +12.1
fast_hot  5 to 9   5 to 23 672.5 to 710.2 68.58 to 71.60 193.7 to 203.7 -10.2 to +12.2
========= ======== ======= ============== ============== ============== =====================

Every code lies at least 5 codes from either end. The midband gain keeps
2.5 above its lower limit of 670 at fast_hot and 3.7 at slow_cold: the trim's
half step and the drift from 27 C to the corner add there, and the gain of
the low samples is the part of the design with the least margin.

1.29 Start-up end offset judged as a unit slip
-----------------------------------------------

The clean-clone ``.ci/run`` of commit 51fc1a6 failed the startup_end row:
sign-off read 0.0024 mV against the 20 mV limit as a figure perhaps not
printed in mV. The deck prints the largest distance between the common mode
at the end of the 65 ms ramp and the operating point as drift * 1e3, in mV;
the ramp settles to a few microvolts (0.0020, 0.0024 and 0.0006 mV at tt,
slow_cold and fast_hot). The bench now names the figure as printed
(``as_printed`` in ``signoff/rathmo.toml``), and the run of commit e96cfca
passes the row with the same values.

1.30 Feedback OTAs behind 2:1 copies
------------------------------------

The ``ota_fb`` pair now runs at half the output current, and each drain
reaches the output through a 2:1 copy of equal units, so the cell draws three
times its output current instead of four. ``benches/blocks/ota_cells.py``
(each cell alone, F = 14, G = 4, ibw at 0.073 If, schematic) gives:

=========== =================== ============ ===================== =============
Cell        gm at 0/27/70 C     Lag at       THD tt/ss/ff (%),     Offset sigma
            (nS)                118 Hz (deg) at the swing          (mV, tt)
=========== =================== ============ ===================== =============
ota_in      153.5/154.8/156.3   0.02         0.070/0.081/0.054,    1.03
                                             22.5 mV
ota_int     7.39/7.90/8.53      1.35 to 1.40 0.674/0.828/0.477,    7.24
                                             200 mV
ota_fb      14.73/15.74/16.98   0.65 to 0.68 0.659/0.812/0.463,    12.0
                                             200 mV
=========== =================== ============ ===================== =============

Offsets are over 30 seeds. ss and ff hold gm within 1% of tt. These failures were met on the way.

- A single W = 2 um unit as the 2:1 mirror device gave 9.8 uV of input noise
  from each ota_fb mirror and 24.9 uV in all at ff. Each mirror unit is now
  two W = 1 um, L = 20 um devices in series (W/L 1/40, 40 um2 of gate): the
  cell's noise current fell from 1.79 to 1.55 pA/rtHz at 118 Hz, the channel
  reads 23.0 uV at ff, and the copy's lag at 118 Hz rose from 0.54 to
  0.67 degrees, under the 1 degree allowed.
- A well-driven pair at half its current keeps more than half its gm (5.6%
  more), and ``ota_int`` at half current gave 0.527 of its gm, which moved f0
  up 5.7% and K down 5%. The trim absorbs both; the DACs were re-centred for
  them (section 1.33).
- Mismatch samples 15 and 25 of ``benches/blocks/section_dc.py`` found no DC
  solution from the kit's start values; the bench now finds each sample in
  two passes, the second started from the nodesets of the first. The largest
  internal pair DC of 32 samples is 74.9 mV at tt, inside the 186 mV range
  of the internal node.
- A nodeset pass at ff (extracted, F = 16, G = 8) hung for more than
  10 minutes in a transient fallback at a gmin of 1e-12 S. The pass was not
  given its own time-out; the benches refuse a transient fallback as before.

1.31 Section references at a fraction
-------------------------------------

The bias delivers every section reference at a fraction of what it sets,
each ratio counted in equal units (``benches/blocks/bias_codes.py``, bias
alone, schematic). These failures were met.

- The gain reference built from one If/8 stack gave Ig/If a sigma of 1.88%
  over 30 samples at tt. Two stacks at If/4 (XMNN W = 28 um) give 1.34%.
- The Iref diode split into four W = 7 um units moved the f0 base by 3.3%
  over the corners, because the units left the W of 7 um and more bin. One
  W = 28 um diode with the comparator feed XMNC at a quarter of its W/L
  (W = 13.48 um, L = 16 um) holds it within 0.05%.
- The bias start-up figure at slow_cold read 60 ms, from trapezoidal ringing
  in the deck. With Gear integration it reads 11.0 ms.
- The masters at a quarter of their current match worse: the ibf copy sigma
  rose from 0.43% to 0.89%. It is recorded and not repaired.

``benches/dac_leak.sp`` applies the present unit inputs at 70 C (f0 DAC
408.1 pA, an LSB of 102.0 pA; gain DAC 59.97 pA, an LSB of 15.0 pA at
F = 0) and reads a leakage of 0.0084 LSB (f0) and 0.054 LSB (gain) at tt,
and at most 0.066 LSB at ff, against 0.1 LSB.

1.32 OTA1 tail unit
-------------------

With the section references at a fraction, OTA1's tails and the XMG diode
were single W = 0.68 um, L = 20 um units, and the gain code of 10 mismatch
samples at tt spread from G = 6 to 26 (sigma 6.24 codes), mostly from the
one-unit diode (13.6 um2). The OTA1 tail unit is now W = 2.72 um, L = 20 um
for XMG, OTA1's six tail devices and the servo's replica diode and tails;
the sigma fell to 2.82 codes on the same samples, and the drawn section passes
DRC and LVS with the wider unit.

1.33 Gain DAC re-centred
------------------------

OTA2 at half gm, OTA3 of two units and the wider OTA1 unit moved the nominal
gain code. The gain DAC is now Ig = If (0.718 + 0.0074 G), base XMNG
W = 20.10 um, L = 8 um, and the unit mirror L = 13.73 um. On the whole channel
with the section extracted (``benches/blocks/trim_law.py``, commit e57696e,
27 C and 1.8 V) the midband gain at G = 16 reads 715.0, 699.4 and 731.6 at
tt, slow_cold and fast_hot, and G = 0 and 31 span 460 to 1030, so the nominal
part trims near G = 16 at every corner. f0 at F = 16 peaks at 124.4, 109.9
and 141.5 Hz. The channel follows If to the power 0.976 to 0.980 and Ig/If
to 2.73 to 2.77, and ``rathmo.trim`` uses 0.978 and 2.75.

1.34 Folded gm servo
--------------------

At ff, 70 C and 2.0 V the PMOS replica of the former servo sat at a V_SD of
85 mV and the DC loop gain fell to 3.5 at F = 0, while the loop margin row
still passed. The NMOS replica's drains are now folded through PMOS diodes of
six units into comparison nodes of their own (cx, cy), the output is three
units gated by cy onto pw, and 20 pF of MIM (100 um by 100 um) on cy sets the
dominant pole. These failures were met.

- With the NMOS replica and the well replica on shared comparison nodes the
  two sources sat about 0.2 V apart at fast_hot, too little for both drains.
  The fold gives each replica its own drain headroom.
- One diode unit and one unit a side fix the NMOS replica at If/2, while the
  well replica at matched drive needs about 1.16 times that. The 1:6 fold
  ratio lets the well replica run near ibw.
- The fold gates, pw and the tail master swing hundreds of mV on sub-nA
  currents, and the servo took 28 ms to start at slow_cold F = 0. A switched
  start-up current into cy, released once the output unit's copy exceeds the
  detector's pull-up, starts it; the switch leaks 1.9e-7 of the output at
  fast_hot once open.
- A start-up sink on the tail master, released by a detector on cy, left a
  second DC state at slow_cold F = 0 (ibw 0.445 nA against 0.482 nA). Nothing
  released by the output detector now touches the replica tail.
- PMOS start-up switches with their n-well on vdd stalled 100 mV short at
  slow_cold from body effect; each switch has its own n-well on its source.
- The divider fed from one ifs copy fell back to a transient operating point
  at slow_cold F = 0; two fold units of nb (Inb/3) converge and start faster.

``signoff sim signoff/rathmo.toml servo --corner fast_hot`` on commit
e57696e (extracted section) reads a loop gain of 109.8, 56.7 degrees of
margin, 8.02 U_T as the least V_DS of the devices meant to be saturated,
replica tails of 0.359 and 0.967 nA, ibw of 0.511 and 1.385 nA and an idle
current of 6.61 and 17.08 nA at F = 0 and 31, each inside its window. The
planted fault ``tests/faults/servo_output_left_out.patch`` leaves the output
device out. The channel then has no DC solution that ngspice finds at
1e-15 S, and the bench first refused the run as a whole, which the fault
check counts as no value rather than a miss. The tail, ibw and idle windows
are now read from a settled transient (3 ms to 6 ms) after each operating
point, the headroom, loop and leak figures are printed only where the
operating point holds the inputs on vcm, and the faulty servo reads
1.3e-5 nA of ibw at F = 0 against the window from 0.39 nA (tt). At slow_cold
and fast_hot the faulty circuit does converge, and the headroom list then
names nodes of the removed output stack, so ngspice reports an error and the
run gives no value. The fix, a headroom list that reads only devices present
in the netlist, is not made; the fault stands in ``signoff/pending``.

1.35 vcm pin under leakage
--------------------------

A DC leakage of 1 nA from the vcm pin to one rail left the trimmed channel
with no DC solution at the benches' gmin. The vcm_buffer bench now sweeps 1,
3 and 10 nA to each rail, each point its own operating point from the kit's
start values in two passes, a transient fallback refused, and the pin carries
2 pF of pad in every bench. On commit 0769001 with the section extracted the
largest move of the pin is 0.304 mV at tt, 0.363 mV at slow_cold and
0.264 mV at fast_hot, against 5 mV. A power-up with 10 nA present from the
start reaches the bench's operating point within 5 uV (slow_cold sunk, tt
sourced); the fast_hot power-up was stopped unfinished. These failures were
met.

- The sweep found its loaded points only from the unloaded solution, because
  the servo's divider at c8638af did not converge at 1e-15 S. The divider's
  feed was changed (section 1.34), and each point now starts from the kit's
  values.
- A first pass at slow_cold stopped at a point with the divider collapsed and
  5.8 uA of supply, which Newton could not hold even from its own nodesets: a
  convergence failure, not a second DC state.

1.36 Start-up deck at fast_hot
------------------------------

The start-up deck at fast_hot did not finish within 45 minutes on an earlier
state of the servo, with six other simulations on the machine, and was not
repeated on that state. With the merged servo (commit cc304b1) the same deck
runs F = 0 in 496 s of CPU alone (55 ms from the 1 ms ramp). Most of that
time goes to the first 0.2 V of the ramp, where the whole channel is below
its thresholds: Newton needs about 27 iterations a time point at steps of
2 ns to 30 ns, and about a quarter of the points are rejected, against
2 iterations a point in a transient from the operating point at full supply.
Over the first 5 us a larger ITL4 left the count unchanged, Gear of order 2
ran at about the same rate, trapezoidal integration halved it (it stalls
further up the ramp, section 1.25), and leaving out the comparator with the
test buffer, two of the sections or the servo cut it by 61%, 37% and 12%.
``signoff sim signoff/rathmo.toml startup --corner fast_hot`` on commit
e57696e (extracted section) reads a settling time of 32.5 ms, the servo's own
19.2 ms, 0.0006 mV between the ramp's end and the operating point and every
servo window met, in 30 minutes of wall time for both codes on a loaded
machine. At slow_cold the deck reads 30.6 ms (servo 26.6 ms). The ``sense``
output pulses while the channel settles after power-up (3.4 ms to 34 ms at
fast_hot and F = 0, with the inputs 5 mV apart), which no row holds.

On a slower machine, where ``python3 -c "sum(range(10**8))"`` takes 3.9 s,
the deck at fast_hot ran F = 0 in about 36 minutes of wall time during the
clean-clone ``.ci/run`` of commit 34e4430, among seven other simulations, and
the bench's time-out of 45 minutes ended it during F = 31, so every start-up
row had no value at fast_hot and the verdict was SIGNOFF FAIL. Alone on the
same machine (``signoff sim signoff/rathmo.toml startup --corner fast_hot``)
F = 0 ended between 31 and 44 minutes after the start, and the same time-out
ended F = 31. The deck and its step control are unchanged; the bench's
time-out, which only ends a hung run, is now 180 minutes.

1.37 Trim proof under 300 nA
----------------------------

``make trimproof JOBS=6`` started on commit 22b842b and ended with HEAD at
71c162d, which its record names; the cells, the trim and the channel benches
it runs are the same at both, the only change between them in its path
being an option of ``rathmo.spice.run`` that is off by default. Every row holds
on all 90 samples (record ``doc/trimproof.rst``).

========= ======== ======== ============== ============== ============== =====================
Corner    F        G        Midband gain   f_low (Hz)     f_high (Hz)    Threshold 3 sigma (%)
========= ======== ======== ============== ============== ============== =====================
tt        11 to 17 9 to 23  697.5 to 716.6 70.56 to 72.96 189.3 to 196.9 -12.3 to +8.1
slow_cold 16 to 22 10 to 25 674.2 to 704.9 69.98 to 72.27 190.8 to 197.4 -10.7 to +11.6
fast_hot  7 to 12  8 to 22  700.9 to 737.0 68.85 to 72.96 183.6 to 198.1 -13.5 to +7.3
========= ======== ======== ============== ============== ============== =====================

Every code lies at least 7 codes from either end. The lowest gain rose from
672.5 to 674.2, but it now sits at slow_cold, and fast_hot reaches 737.0, so
the midband gain spans 674.2 to 737.0 against the aim of 680 to 730. Each
sample is trimmed at 27 C and 1.8 V and measured at its corner with the codes
held; how much of the spread is drift to the corner and how much the trim's
half step was not split out, and nothing was changed for it in this revision.

2. Open design problems
=======================

No row of the specification is open. These
remain:

- The supply stretch of 250 nA at tt is missed by about 14 nA on the extracted
  section (section 1.19). A stretch row gates nothing.
- The planted servo output fault is caught at tt alone (``signoff/pending``).
- ``sense`` pulses for about 30 ms after power-up while the sections settle
  (section 1.36).

3. Working range and offsets of the section
===========================================

OTA2 is ``ota_int``, OTA3 is three ``ota_fb`` with C1 tripled, and the
internal node carries 3 pF to vss on each side. The figures below are from the
schematic at F = G = 16 with the bias as built, where the ota_fb tails still
come from ibf and vcm is not buffered. ``benches/blocks/section_dc.py``
(default arguments, seeds 1 to 32) gives sections 3.1 and 3.2.

3.1 Working range
-----------------

S1 is swept from -60 mV to +60 mV of input DC in 2.5 mV steps, with the
channel around it and the threshold on a fixed source at the vcm operating
point. A section keeps its response while its peak stays within 5% and its
peak gain within 0.5 dB of their values at zero input DC. The gain limit is
met first at every corner, and the peak has moved by 2.2% at that point
(tt). The range is symmetric within 0.01 mV. The internal node levels are
read at the end of the range, on the positive side.

=========== ======== ========== ========== ============= ===========
Corner      Peak     Peak gain  Input DC   Internal pair intp, intn
            (Hz)     (dB)       (mV)       DC (mV)       - vcm (mV)
=========== ======== ========== ========== ============= ===========
tt          113.46   18.79      +-40.4     +-133.4       +81.6, -51.8
slow_cold   84.07    19.21      +-37.8     +-132.9       +84.0, -48.9
fast_hot    153.88   18.24      +-44.7     +-136.5       +80.1, -56.4
=========== ======== ========== ========== ============= ===========

With a gain window of 1 dB the range widens to 50.7 mV of input DC and
166.5 mV on the internal pair at tt. The internal node carries 3.3 times the
input DC (16.5 mV at 5 mV, tt). With the threshold on the vcm pin, as the
channel is built now, the peak leaves its 5% window at +6.6 mV and -7.9 mV of
input DC (internal pair +21.8 mV and -26.2 mV), for the cause given in
section 1.12.

3.2 Offsets over mismatch samples
---------------------------------

Each of 32 fixed-seed mismatch samples at tt is read at the operating point
with the input DC at 0 mV, +5 mV and -5 mV. The output offsets are read at
0 mV. The largest internal pair DC covers all three input levels and every
section.

=========================================== ==================== ==========
Figure                                      Value                Limit
=========================================== ==================== ==========
Output offset sigma, S1                     6.87 mV
Output offset sigma, S2                     6.78 mV
Output offset sigma, S3                     5.67 mV
Output offset sigma, three sections pooled  6.42 mV              6.5 mV
Internal pair DC sigma, S1, S2, S3          8.0, 26.1, 25.9 mV
Largest internal pair DC                    69.5 mV              133 mV
Samples outside the working range           0 of 32              0
Largest internal common mode from vcm       12.8 mV
=========================================== ==================== ==========

The sigma of one section over 32 samples is known to about 13%, so the
individual sigmas of S1 and S2 above 6.5 mV are within that spread of the
pooled figure. The terms of OTA2's input offset are found on the nominal part
by moving the gates of one group's two sides apart by 1 mV and scaling the
output shift by the kit's threshold mismatch for the group's area.

================= ================ ==============
Group             Output per mV    Sigma (mV)
================= ================ ==============
Input pair        -3.68            3.81
Degeneration      0.00             0.00
Tails             -1.10            1.44
Mirror diodes     -5.56            2.09
Mirror copies     +5.58            2.09
Loads             +3.95            3.66
Sum of squares                     6.22
================= ================ ==============

3.3 Comparator offset
---------------------

``benches/blocks/comparator_trip.py`` gives a rising trip offset of
1.62 mV sigma over 30 mismatch samples at tt (mean +0.11 mV, largest
+3.90 mV), against 2 mV. The nominal rising trip lies between 199.3 mV and
201.5 mV at every corner and input common mode of plus or minus 50 mV.

3.4 Threshold budget
--------------------

The terms are referred to the output of S3, where 1% of the threshold is
2 mV. The gain term is the quantization of the gain trim (1.6% steps, uniform
error).

=================================== ============ ============ ===========
Term                                Sigma (mV)   Sigma (%)    Budget (%)
=================================== ============ ============ ===========
Output offset, S1 to S3 pooled      6.42         3.21         3.25
Comparator offset                   1.62         0.81         1.0
Trimmed gain, step quantization                  0.46         0.5
Sum of squares                                   3.34         4.0
=================================== ============ ============ ===========

The threshold run of section 3.6 separates the terms on its own samples. Its
error falls 0.469% for each millivolt of S3 output offset (0.5% expected),
the offset of S3 on those samples has a sigma of 5.87 mV (2.93%), and what
remains once the offset term is removed has a sigma of 1.41% and a mean of
-1.0%. That remainder holds the comparator, the gain quantization and the
error of the trim estimate.

3.5 Common-mode loops
---------------------

``make sim CONFIG=signoff/rathmo.toml BENCH=cmfb`` opens each loop of the
schematic section at F = 0, 16 and 31 with G = 16. The internal loop now
drives the eight load units of ota_int.

=========== ======================== ========================
Corner      Output loop (deg, kHz)   Internal loop (deg, kHz)
=========== ======================== ========================
tt          52.3, 5.8 to 10.3        75.5, 1.5 to 2.6
slow_cold   53.3, 4.7 to 8.3         76.2, 1.2 to 2.1
fast_hot    51.5, 7.0 to 12.5        75.5, 1.9 to 3.2
=========== ======================== ========================

The extracted section was not run, because the layout script places no
ota_int yet and ``signoff/bpf_section.toml`` does not list its schematic.

3.6 Channel at tt
-----------------

These figures are from the schematic channel at tt with the bias as built
(no gm servo, ibw without current, vcm unbuffered), so they are the state
before the servo.

``signoff sim signoff/rathmo.toml thd --corner tt -j 2`` gives a THD of 0.29%
on the nominal part (F = 17, G = 20) and 0.24% to 0.41% on the 10 mismatch
samples of the thd_mismatch row, each trimmed on its own draw, against 1%
(0.7% budget). The output of each sample is 201.5 mV to 203.0 mV.

``signoff sim signoff/rathmo.toml threshold --corner tt --samples 30 -j 2``
trims 29 of 30 samples. The threshold row is therefore not met.

=================================== =====================
Figure (29 samples)                 Value
=================================== =====================
Threshold error, mean               -1.47%
Threshold error, sigma              3.09%
Mean minus and plus 3 sigma         -10.7% and +7.8%
Smallest and largest error          -9.49% and +4.02%
Largest internal pair DC            71.1 mV
Largest internal common mode        12.7 mV
S3 output DC, sigma                 5.87 mV
Trimmed F                           15 to 21
Trimmed G                           12 to 29
Smallest code margin                2 codes
=================================== =====================

Sample 22 stopped in the trim (midband gain estimate 533.9, beyond the gain
DAC), and three samples trim to G = 29. Section 2.4 covers both.

