==============================
Rathmo sense channel datasheet
==============================

1. Description
==============

Rathmo amplifies and band-limits the differential electrode signal of a
ventricular lead and asserts ``sense`` while the filtered signal exceeds a
200 mV threshold. Three equal OTA-C band-pass sections in weak inversion set
a midband gain of 705 between 70 Hz and 200 Hz, and a continuous-time
comparator with hysteresis follows them. A bias block derives every
transconductor current from a PTAT reference current and applies a 5-bit f0
trim and a 5-bit gain trim. A gm servo ties the transconductance of the
well-driven feedback OTAs to that of a gate-driven replica of OTA1, so the
gain holds over temperature and supply. A buffer drives ``vcm`` for the input
bias network, and a test buffer brings S3's output to ``tp`` and ``tn`` for
the production trim.

.. code-block:: text

    inp ──┐   ┌──────┐   ┌──────┐   ┌──────┐   ┌────────────┐
          ├──►│  S1  ├──►│  S2  ├──►│  S3  ├─┬►│ comparator ├──► sense
    inn ──┘   └──┬───┘   └──┬───┘   └──┬───┘ │ └─────┬──────┘
                 │ ibf ibg ibw         │     │ thp thn┘ ibc
                 │                     │     │ ┌─────────────┐
                 │                     │     └►│ test_buffer ├──► tp, tn
    iref ──►┌────┴─────────────────────┴──┐    └──────┬──────┘
    f[4:0]─►│ bias: f0 and gain DACs,     │◄─ ibt ────┘   ten
    g[4:0]─►│ mirrors, vcm reference      │◄─►┌──────────┐
            └──────────┬──────────────────┘   │ gm_servo │
                       └──► vcm_buffer ──► vcm└──────────┘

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
     - Buffered common-mode reference, about 0.83 V at tt, for the input
       bias network and the threshold
   * - vdd, vss
     - supply
     - 1.6 V to 2.0 V

3. Application network and operating conditions
================================================

The channel is specified from 1.6 V to 2.0 V and from 0 C to 70 C. The
electrodes are coupled off chip, and each input is returned to the ``vcm`` pin
through 10 MOhm, so the input common mode sits on vcm. The threshold is a
floating 200 mV differential source centred on vcm. The limits below hold for
every figure of section 4, and the benches apply them as listed.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Condition
     - Limit
     - Bench model
   * - Input common mode from vcm
     - within 100 mV
     - 10 MOhm from each input to the vcm pin
   * - DC difference between inp and inn
     - within 5 mV
     - 5 mV in the ac, thd and start-up runs
   * - Source impedance of each lead
     - 1 kOhm, 2 pF pad
     - 1 kOhm in series, 2 pF to vss
   * - Coupling capacitor of each input
     - large enough that its corner with 10 MOhm, 1/(2 pi x 10 MOhm x C),
       lies well below the lower band edge of section 4
     - none, the source is coupled directly
   * - Load on vcm
     - gates and the 10 MOhm returns, at most 10 nA
     - vcm_drive row at 10 nA each way
   * - Load on sense
     - one sky130_fd_sc_hd__inv_1
     - one inverter
   * - Tester load on tp and tn, ten high
     - 10 MOhm and 30 pF a pin
     - in every trim run

Each input settles on vcm with a time constant of 10 MOhm times its coupling
capacitor, and this settling adds to the start-up time of section 4. Until the
inputs have settled the channel can fail to detect the test waveform and draws
more than its idle current.

A DC difference above 5 mV reaches the internal node of S1 with a gain of
about 9 and uses up the range of its OTA3. ``ten`` must be low in use, where
the test buffer draws under 1 nA and loads S3 with its gates alone.

4. Electrical characteristics
=============================

.. include:: characteristics.rst

The trimmed response at the three corners, the test waveform at tt and the
output noise density come from the same run.

.. image:: ac_response.png

.. image:: detect_tt.png

.. image:: noise.png

5. Trim
=======

The part is trimmed once at 27 C and 1.8 V, and the codes are then held over
supply and temperature. The DAC currents follow the laws below, measured on
the bias block (design notes 1.27), and the channel's f0 and midband gain
follow these currents to the powers 0.978 and 2.75, measured on the whole
channel with the section extracted (``benches/blocks/trim_law.py``).

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Code
     - Current
     - Step
   * - F = 0 to 31
     - If = Iref (0.709 + 0.0357 F)
     - 1.9% to 4.9% of f0
   * - G = 0 to 31
     - Ig = If (0.718 + 0.0074 G)
     - 2.2% to 2.8% of the midband gain

With the part at F = G = 16 and ``ten`` high, small tones at 100 Hz and
140 Hz are applied, and the differential gain of the filter is read at each
between ``tp`` and ``tn`` with the tester load on both pins. ``rathmo.trim``
estimates f0 from the ratio of the two gains and the midband gain from their
geometric mean, both through the nominal response, scales both to every code
by the laws and powers above, and returns the nearest codes.
The tones sit where a Q error of 10% moves the trimmed gain by under 1%.

The trim is proven by ``make trimproof`` on 30 fixed-seed mismatch samples at
each corner, each trimmed through the test pins at 27 C and 1.8 V on the
corner's process and measured at the corner, with S1 to S3 extracted. The
yield of each row, from the record ``doc/trimproof.rst`` (run started on
commit 22b842b, extracted section), is listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - f_low
     - f_high
     - gain_mid
     - threshold
     - code distance
     - int_dc
     - threshold 3 sigma (%)
   * - tt
     - 30 of 30
     - 30 of 30
     - 30 of 30
     - 30 of 30
     - 30 of 30
     - 30 of 30
     - -12.3 to +8.1
   * - slow_cold
     - 30 of 30
     - 30 of 30
     - 30 of 30
     - 30 of 30
     - 30 of 30
     - 30 of 30
     - -10.7 to +11.6
   * - fast_hot
     - 30 of 30
     - 30 of 30
     - 30 of 30
     - 30 of 30
     - 30 of 30
     - 30 of 30
     - -13.5 to +7.3

Every sample holds every row. Over the 90 samples the trimmed F runs from 7 to
22 and G from 8 to 25, and the midband gain from 674.2 (slow_cold) to 737.0
(fast_hot), 4.2 above the lower limit and 3.0 below the upper one (design
notes 1.37).

.. image:: trimproof.png

6. Detection under noise
========================

Transient simulation in ngspice carries no device noise, so the detection
probability comes from the Python model (``rathmo/model.py``), whose
parameters come from the model bench at each corner (``signoff sim
signoff/rathmo.toml model --corner X``, S1 to S3 extracted). ``make
detection`` adds seeded noise with the model's input-referred density to the
test waveform and counts the detections over 400 pulses a point. At every
corner no waveform at 0.5 times the nominal sensitivity is detected, every one
from 1.3 times up is, and a noise record of 600 s without signal gives no
detection. The full record is ``doc/detection.rst`` (commit 0c38652, model).

.. image:: detection.png

7. Blocks
=========

The blocks of the channel are listed below with their role.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Role
   * - ota_in
     - OTA1, NMOS pair in weak inversion with two triode devices in parallel
       between the sources, k = 1.75, three tail units of Ig/4 a side
   * - ota_fb
     - OTA3 (two in parallel) and OTA4, PMOS pair driven on its n-wells with
       gates at vss, degeneration at k = 2.5, linear range about four times
       that of a gate-driven pair; the pair runs at half the output current
       behind 2:1 copies of equal units
   * - ota_int
     - OTA2, the integrator, as ota_fb at half its gm with 1:1 copies and
       four times the mirror and load area for offset
   * - cmfb
     - Common-mode detector of one node pair, sets the PMOS loads of every OTA
       on it
   * - bpf_core, bpf_section
     - Biquad of OTA1 to OTA4 with C1 of 42 + 42 and C2 of 8 + 8 floating
       0.2 pF MIM units, 3 pF to vss on each output and internal node, and
       its two common-mode loops
   * - trim_dac
     - Five binary-weighted switched branches, output carries the bits alone
   * - bias
     - Base mirrors, both DACs, cascoded distribution mirrors, vcm and start-up
   * - gm_servo
     - Well-driven replica of ota_fb against a gate-driven replica of OTA1 from
       one divider on vcm, the NMOS replica folded into comparison nodes of
       its own, 20 pF on the integrating node; sets the ota_fb tails through
       ibw
   * - vcm_buffer
     - Class-AB follower that drives the vcm pin with at least 10 nA each way
   * - comparator
     - Two pairs comparing inp with thp and inn with thn, falling-side
       hysteresis of about 16 mV, current-starved output buffer
   * - test_buffer
     - Two two-stage op-amp followers from S3's output to tp and tn, biased
       by an Iref/2 copy from bias that ten gates at the buffer's own diode

8. Layout of S1
===============

The first section is drawn by ``layout/bpf_section.py`` from the kit's Magic
device generators and measures 483.8 um by 362.9 um. OTA1's pair and
degeneration devices are interdigitated in common centroid, each well-driven
pair sits in two mirrored n-wells, C1 (42 + 42 units) and C2 (8 + 8 units)
are common-centroid checkerboards of 0.2 pF MIM units inside dummy rings, and
the mirrors are in common centroid. ``signoff run signoff/bpf_section.toml``
checks it with Magic DRC, KLayout DRC and netgen LVS, and runs the
common-mode loop margin on the extracted section. S2 and S3 use the same
extracted netlist in every row of section 4.

.. image:: layout_bpf_section.png

9. Verification
===============

Every row is run by ``signoff run signoff/rathmo.toml`` at tt, slow_cold and
fast_hot, with S1 to S3 as the extracted layout of the drawn section. The
command benches in ``benches/channel.py`` run the trim at 27 C and 1.8 V on the corner's process and mismatch draw, then
measure at the corner with the codes held. The trim run reads the tones at
``tp`` and ``tn`` with ``ten`` high and the tester load on both pins, and
every measurement run has ``ten`` low. The trim run and the measurement run
use the same netlist text in the same order, ``ten``'s level aside, so they
see the same draw.
Both print the DC voltage of S1's internal node at the start code
(``draw_trim_v`` and ``draw_measure_v``), which agree within 1 uV on every
sample. Every operating point is found in two passes, first at the default
gmin and then at 1e-15 S from the first pass's node voltages, and a run whose
operating point falls back to a transient is refused (design notes 1.22).

The threshold row finds the trip of a 118 Hz sine in transient. The amplitude
steps in a coarse staircase from 0.75 to 1.35 times the small-signal estimate
and then in a fine one across the bracket found, one step every three cycles.

The common-mode loops are opened at the cmfb inputs by a 1e18 H inductor, and
the loop gain is read at F = 0, 16 and 31 for the output loop (loaded by a
following section) and the internal loop (of a section loaded by the
comparator). The start-up deck ramps the supply in 1 ms at F = 0 and 31 and
compares each node pair's common mode with the operating point of the same
circuit, and reads the servo's replica tail, ibw and idle current at the end
of the ramp against the same absolute windows as the servo bench.

10. Known limitations
=====================

Every row of section 4 is met at every corner. The rows below are met with
the least margin, or are stretch goals that gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Status
   * - Supply current, stretch
     - 250 nA at tt, missed by about 14 nA on the extracted section. The
       schematic section reads 242 nA, and the internal common-mode loop at
       its own tail count would save about 9 nA (design notes 1.19).
   * - Midband gain margin
     - Met on every corner and every trim proof sample, with the lowest
       sample at 674.2 (slow_cold) and the highest at 737.0 (fast_hot)
       against 670 to 740 (section 5).
   * - Common-mode loop phase margin
     - Met at 45 degrees or more at every corner, with 49.6 degrees at
       fast_hot, the least of the design's loops.
   * - Sense after power-up
     - ``sense`` pulses for about 30 ms after the supply ramp while the
       sections settle (design notes 1.36); no row holds it.
