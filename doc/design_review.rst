=============================
Rathmo plan review findings
=============================

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation,
without circuit simulation. The findings and the second set of cases found
later in the same way are listed below, each with the failing case, its
severity, the fix and the run that covers it. Severity is *blocking* where a
row of the specification fails on some parts, *degrading* where margin is lost.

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
       corner. The Q high case trims to 715.6, a listed miss of the unit test
       (section 2).
   * - R3
     - Internal node DC gain gm1/gm3 = 19.3 lets the previous section's offset
       use up OTA3 of the next section.
     - blocking (some parts)
     - gm3 = gm4. In this design gm2 = gm3 = gm4 and C1 = C2/Q^2, which gives
       the same DC gain of 8.9 and swing of 0.464 of the output.
     - thd row at every corner, threshold row; the mismatch run of the THD
       bench is not built yet (pending ``thd_mismatch``)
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
     - vcm carries no load, benches bias the inputs from a copy of vcm through
       1 kOhm.
     - startup row
   * - C1
     - The trim needs the gain of the filter, but no pin of the top level
       gives S3's output to a tester, and a trip search through sense adds
       17 mV of offset at 3 sigma.
     - blocking (production)
     - A buffered differential test output of S3 with an enable pin that
       removes its current in normal use.
     - not built yet, pending ``test_output``. Until then the benches trim on
       the internal node.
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
     - Proposed: gm3 = 3 gm4 with C1 tripled, and mismatch samples in the THD
       bench.
     - still open, pending ``thd_mismatch``. The THD bench run by hand on six
       mismatch seeds gave 0.25% to 0.41% at tt, and 0.34% to 0.49% on three
       seeds at slow_cold, where the other three failed to trim (section 2.3
       of the design notes). ota_fb has about four times the range the case
       assumed, so the fix was not applied.

2. Trim estimate at Q plus 10%
==============================

The trim unit test with Q 10% high trims the nominal part to a midband gain of
715.6, outside the 700 to 710 that the test asks for, because the estimate of
699.7 lies just beyond half a gain step from the nearest code. It is kept as a
listed miss of the test suite. The specification's 670 to 740 still holds.
