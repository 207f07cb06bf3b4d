=============================
Rathmo plan review findings
=============================

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation,
without circuit simulation (R1 to R8, C1 to C4). A second round read the
first cut as built, with short runs of single blocks, and then revision 2 of
the plan by hand (N1 to N3, B1 to B4). A third round read the channel as
built, with runs at the corners, on mismatch samples and under application
faults; its findings on the servo, the start-up rows, the supply current and
the vcm pin are T2, T3, T4 and T6. The findings are listed below, each with
the failing case, its severity, the fix and the run that covers it.
Severity is *blocking* where a row of the specification fails on some parts,
*degrading* where margin is lost.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Signal and threshold pairs each at 200 mV at the trip, deep in tanh
       saturation, so a 1% tail mismatch moves the trip by 45 mV.
     - blocking
     - The comparator pairs compare inp with thp and inn with thn, so each sits
       near balance at the trip. The threshold is centred on vcm.
     - threshold row (30 samples), detect rows at every corner
   * - R2
     - Gain code set from tones at 70 and 200 Hz turns a 10% Q error into a
       gain of 664 or 751.
     - blocking
     - Tones at 100 and 140 Hz.
     - trim unit tests with Q moved by plus and minus 10%, gain_mid at every
       corner. The Q high case trims to 705.0 with the present gain DAC
       (section 2).
   * - R3
     - Internal node DC gain gm1/gm3 = 19.3 lets the previous section's offset
       use up OTA3 of the next section.
     - blocking (some parts)
     - gm3 = gm4. In this design gm2 = gm3 = gm4 and C1 = C2/Q^2, which gives
       the same DC gain of 8.9 and swing of 0.464 of the output.
     - thd row at every corner, thd_mismatch row (10 samples), threshold
       row and its internal node row
   * - R4
     - A degenerated pair at k = 3.4 compresses the output by 4.6% at the
       200 mV trip level, which a small-signal threshold cannot see.
     - blocking
     - ota_fb drives the n-wells of its pair for a range of about four times,
       and the threshold bench finds the trip with a 118 Hz sine in transient.
     - threshold row
   * - R5
     - The leakage row read the DAC base current along with its bits.
     - blocking
     - trim_dac outputs its bits alone, the base comes from its own mirror.
     - dac_leak row
   * - R6
     - The default gmin of 1e-12 S adds 3 to 6 pA across each drain.
     - degrading
     - Sub-nanoampere decks set gmin to 1e-15.
     - dac_leak deck, which prints the gmin it ran with
   * - R7
     - A capacitive input divider removes the DC feedback of a section, so
       0.5 mV of offset in S1 drives S2 to a rail.
     - blocking
     - No divider. ota_fb keeps its DC transconductance.
     - ac, startup and thd rows read the DC state of every node pair
   * - R8
     - vcm asked to charge the off-chip input network at power-up.
     - blocking
     - Superseded by N2. The vcm pin is buffered and the benches bias the
       inputs from the pin itself.
     - startup row, vcm_drive row
   * - C1
     - The trim needs the gain of the filter, but no pin of the top level
       gives S3's output to a tester, and a trip search through sense adds
       17 mV of offset at 3 sigma.
     - blocking (production)
     - A buffered differential test output of S3 with an enable pin that
       removes its current in normal use.
     - test_gain and test_off rows at every corner; every trimmed bench trims
       through ``tp`` and ``tn`` with the tester load and ``ten`` high, and
       measures with ``ten`` low (design notes 1.23)
   * - C2
     - The startup row passes when a common-mode loop ends stuck near a rail,
       because each node settles to its own final value.
     - blocking
     - The start-up bench takes each reference from the operating point and
       fails when the ramp ends more than 20 mV from it.
     - startup row, project rows startup_end and startup_op
   * - C3
     - A DC difference of 50 mV between inp and inn, allowed by a 100 mV
       common-mode limit, drives the internal node of S1 to its limit.
     - blocking
     - The 100 mV limit applies to the input common mode. The DC difference
       between inp and inn must stay within 5 mV.
     - ac, thd and startup benches run with a 5 mV input difference. A
       section run at tt gave 47.5 mV on the internal node at 5 mV, 144 mV at
       15 mV, and at 50 mV 687 mV with the peak moved to 37.6 Hz.
   * - C4
     - The offset of S2 gives OTA3 of S3 a second harmonic of up to 1.1% of
       200 mV, and the THD row has no mismatch.
     - blocking (some parts)
     - gm3 = 3 gm4 with C1 tripled (see N1), and mismatch samples in the THD
       bench.
     - thd_mismatch row, 10 fixed-seed samples at tt, each at most 1%
   * - N1
     - The internal node of S2 and S3 carries gm1/gm3 = 8.9 times the previous
       section's output offset (about 11 mV sigma). A section at tt with 33 mV
       of input DC moved its peak from 112 Hz to 100 Hz, and collapsed to a
       low-pass at 55 mV.
     - blocking (some parts)
     - OTA2 is its own cell, ``ota_int``, with four times the mirror and load
       area. OTA3 is three ota_fb and C1 is tripled, which keeps f0 and Q and
       divides the internal node's DC gain by three.
     - int_dc row on the 30 threshold samples, with the working range taken
       from the section bench (design notes 3.1)
   * - N2
     - vcm sourced about 0.2 nA and moved about 120 mV from 0 C to 70 C, and
       every bench copied it through an ideal amplifier, which hid both.
     - blocking (application)
     - ``vcm_buffer`` drives the pin with at least 10 nA both ways. The
       benches drive the inputs from a floating source returned to the pin
       through 10 MOhm each, with 1 kOhm leads and 2 pF pads, and apply the
       threshold as a floating source on each side of the pin.
     - every channel bench; the vcm_drive row at every corner
   * - N3
     - The comment on the vcm diode's well tie claimed a compensation that the
       models do not show, and the design notes gave a drift per section that
       did not reproduce the measured gain spread.
     - degrading (record)
     - The claim is removed and design notes 2.1 gives the decomposition at
       tt with the codes held (kappa_w, vcm, supply).
     - design notes 1.16 and the drift table of design notes 1.15
   * - B1
     - The well replica's own offset (4 mV sigma, 10.3 mV with mirrors and
       loads) swamps a 35 mV comparison in the gm servo, and the loop can
       change sign at start-up.
     - blocking
     - The replicas take about 150 mV on the wells and 30 mV on the NMOS gates
       from one divider, the well replica is sized for 2 mV sigma, and a
       start-up path covers the replica offset.
     - trim_codes and trim_codes_mismatch rows (codes at least 4 from either
       end), servo_pm row; the replica's offset is 1.34 mV sigma over 40
       seeds (design notes 1.13); startup rows at every corner
   * - B2
     - The sections' copy chain sat outside the servo loop, so supply moved
       the tails of the sections and not the replica's.
     - degrading
     - The replica tail runs through the same cascoded chain of equal units at
       the same node voltages as the sections' tails.
     - gain_mid at every corner, drift table of design notes 1.15
   * - B3
     - A servo that holds K leaves the drift of gm1 in f0, and an NMOS replica
       biased apart from OTA1 moves that path's drift into K.
     - degrading (band edges)
     - The NMOS replica is fed from If through a copy of OTA1's own diode and
       tail units, so F trims f0 and G trims K independently.
     - f_low and f_high at every corner, drift table of design notes 1.15
   * - B4
     - A 4 mV sigma budget for S3's output offset was out of reach with one
       cell for OTA2 to OTA4 (10.3 mV sigma from pair, mirrors, loads and
       tails).
     - degrading
     - The budget is 6.5 mV sigma, and OTA2 is its own cell with four times
       the mirror and load area, its loads on the internal node's loop.
     - threshold row (30 samples), offset terms in design notes 3.2 and 3.4
   * - T2
     - With the servo's output device removed at tt, ibw fell 23% and every
       start-up row still passed, because the cmfb loops hold the common
       modes whatever the tails carry.
     - blocking
     - The servo bench holds absolute windows on the replica tail, the ibw
       copies and the servo's idle current at F = 0 and 31, and the start-up
       deck reads the same at the end of its ramp.
     - servo_tail, servo_ibw and servo_idle rows, startup_tail, startup_ibw
       and startup_idle rows, fault servo_output_left_out (caught by
       servo_ibw_f0)
   * - T3
     - At ff, 70 C and 2.0 V the PMOS replica sat at a V_SD of 85 mV and the
       servo's DC loop gain fell to 3.5 at F = 0, while its margin row passed.
     - degrading
     - The NMOS replica's drains fold through PMOS diodes into comparison
       nodes of their own, so each replica has its own headroom (design
       notes 1.34).
     - servo_vds (4 U_T or more) and servo_loop_gain (50 or more) rows at
       F = 0 and 31 and every corner
   * - T4
     - The supply row's record named the wrong cause: at tt 500 nA, most of it
       in branches that set no gm (full-size references, 1:1 copies of the
       feedback pairs, full-current masters).
     - blocking
     - Section references at a fraction counted in units, ota_fb behind 2:1
       copies, OTA2 at half gm with C1 cut, OTA3 of two units, bias masters at
       a quarter; branch tables before and after in design notes 1.19.
     - supply row at every corner's process (297.25 nA on ss at 1.8 V and
       27 C), noise row,
       ``benches/blocks/branches.py``
   * - T6
     - A DC leakage of 1 nA from the vcm pin to one rail left the trimmed
       channel with no DC solution at the benches' gmin.
     - blocking
     - The servo's divider converges at 1e-15 S (design notes 1.34, 1.35);
       the pin carries 2 pF of pad in every bench.
     - vcm_drive row, which sweeps 1, 3 and 10 nA to each rail, each point
       its own operating point with a transient fallback refused

2. Trim estimate at Q plus 10%
==============================

With the gain DAC of 1.5% steps, the trim unit test with Q 10% high trimmed
the nominal part to a midband gain of 715.6, outside the 700 to 710 that the
test asks for, because the estimate of 699.7 lay just beyond half a gain step
from the nearest code, and the case was a listed miss. With the 2.2% steps of
design notes 1.17 the same estimate lies inside half a step, the part trims
to G = 16 and 705.0, and the case passes. It still does with the 2.4% steps
and the measured powers of design notes 1.27 (``tests/test_trim.py``).
