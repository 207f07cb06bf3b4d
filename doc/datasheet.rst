==============================
Rathmo sense channel datasheet
==============================

1. Description
==============

Rathmo amplifies and band-limits the differential electrode signal of a
ventricular lead and asserts ``sense`` while the filtered signal exceeds a
200 mV threshold. Three equal OTA-C band-pass sections set a midband gain of
705 between 70 Hz and 200 Hz. A bias block derives every transconductor
current from a PTAT reference and applies a 5-bit f0 trim and a 5-bit gain
trim. The measured figures are in section 1 of the README. The band-pass
sections are simulated as the extracted layout of the drawn first section.

2. Pins
=======

The pins of the top cell ``rathmo`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - Differential electrode signal, coupled off chip
   * - thp, thn
     - input
     - Detection threshold, 200 mV differential, centred on vcm
   * - iref
     - input
     - Reference current into the pin, 10 nA x T/300.15 K
   * - f0 to f4
     - input
     - f0 trim code F, f0 the LSB, logic levels from vdd and vss
   * - g0 to g4
     - input
     - Gain trim code G, g0 the LSB
   * - ten
     - input
     - Test buffer enable, high during the production trim and low in use
   * - tp, tn
     - output
     - S3's output through two followers for a tester of 10 MOhm and 30 pF a
       pin, floating while ten is low
   * - sense
     - output
     - High while the filter output exceeds the threshold
   * - vcm
     - output
     - Common-mode reference, about 0.83 V at tt, for gates only
   * - vdd, vss
     - supply
     - 1.6 V to 2.0 V

3. Operating conditions
=======================

The channel is specified from 1.6 V to 2.0 V and from 0 C to 70 C. The
application biases ``inp`` and ``inn`` from vcm, with their common mode within
100 mV of vcm and their DC difference within 5 mV. A larger DC difference
reaches the internal node of S1 with a gain of about 9 and uses up the range
of its OTA3. The benches model each lead with 1 kOhm and apply the 5 mV
difference in the ac, thd and start-up runs. ``sense`` drives one
sky130_fd_sc_hd__inv_1 input.

4. Trim
=======

The part is trimmed once at 27 C and 1.8 V, and the codes are then held over
supply and temperature. The currents follow the laws below.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Code
     - Current
     - Step
   * - F = 0 to 31
     - If = Iref (0.69 + 0.02 F)
     - 2% of f0
   * - G = 0 to 31
     - Ig = If (0.922 + 0.005 G)
     - 1.5% of midband gain

With the part at F = G = 16, small tones at 100 Hz and 140 Hz are applied and
the differential gain of the filter is measured at each between ``tp`` and
``tn``, with ``ten`` high and each pin loaded by the tester. ``rathmo.trim``
estimates f0 from the ratio of the two gains and the midband gain from their
geometric mean, both through the nominal response, and returns the codes.
``ten`` is low in use, where the test buffer draws under 1 nA.

5. Blocks
=========

The blocks of the channel are listed below with their role.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Role
   * - ota_in
     - OTA1, NMOS pair in weak inversion with two triode devices in parallel
       between the sources, k = 1.75, 6.8 nA a side
   * - ota_fb
     - OTA2 to OTA4, PMOS pair driven on its n-wells with gates at vss, same
       degeneration at k = 2.5, 3.4 nA a side, linear range about four times
       that of a gate-driven pair
   * - cmfb
     - Common-mode detector of one node pair, sets the PMOS loads of every OTA
       on it
   * - bpf_core, bpf_section
     - Biquad with gm2 = gm3 = gm4, C1 = 18.2 pF and C2 = 3.2 pF floating plus
       3 pF to vss on each output, and its two common-mode loops
   * - trim_dac
     - Five binary-weighted switched branches, output carries the bits alone
   * - bias
     - Base mirrors, both DACs, cascoded distribution mirrors, vcm and start-up
   * - comparator
     - Two pairs comparing inp with thp and inn with thn, falling-side
       hysteresis of about 16 mV, current-starved output buffer
   * - test_buffer
     - Two two-stage op-amp followers from S3's output to tp and tn, biased
       by an Iref/2 copy from bias that ten gates at the buffer's own diode

6. Verification
===============

Every row is run by ``signoff run signoff/rathmo.toml`` on the schematic at
tt, slow_cold and fast_hot. The command benches in ``benches/channel.py`` run
the trim at 27 C and 1.8 V on the corner's process and mismatch draw, then
measure at the corner with the codes held. The trim run reads the tones at
``tp`` and ``tn`` with ``ten`` high and the tester load on both pins, and
every measurement run has ``ten`` low. The trim run and the measurement run
use the same netlist text in the same order, ``ten``'s level aside, so they
see the same draw.
Both print the DC voltage of S1's internal node at the start code
(``draw_trim_v`` and ``draw_measure_v``). In the sign-off run that made the
README's table, all 30 samples of the threshold row printed equal values in
both runs, for example 15.6766 mV in sample 1 and -12.964 mV in sample 8.

The threshold row finds the trip of a 118 Hz sine in transient. The amplitude
steps in a coarse staircase from 0.75 to 1.35 times the small-signal estimate
and then in a fine one across the bracket found, one step every three cycles.

The common-mode loops are opened at the cmfb inputs by a 1e18 H inductor, and
the loop gain is read at F = 0, 16 and 31 for the output loop (loaded by a
following section) and the internal loop (of a section loaded by the
comparator). The start-up deck ramps the supply in 1 ms at F = 0 and 31 and
compares each node pair's common mode with the operating point of the same
circuit.
