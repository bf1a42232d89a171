.. ===========================================================================
.. design_review.rst  ALFRIC plan review findings and their coverage
.. ===========================================================================

ALFRIC design review
====================

1 Scope
-------

The plan of ALFRIC was reviewed before design work against the specification
alone, by working concrete cases through it (headroom, range, stability,
start-up, the logic's sequences and the run time of the sign-off). A second
reading of the plan and the specification added cases C1 to C4. No case of
the reviews was simulated at the time. The last column says which test or
run now covers each case, and whether it has been run.

2 Findings
----------

The findings are listed in the following table. Severity is that of the
failing case if the fix were missing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - Thresholds at Vcm +- 0.25 V sit on the edge of the RSD window. A
       comparator 10 mV high sends a residue above +0.5 V, and the ideal
       8-digit transfer has code 127 1.5 LSB wide.
     - high
     - Thresholds at Vcm +- 0.125 V, which corrects comparator offsets up
       to +-125 mV and gives floor((Vin - VRL)/LSB - 1/4).
     - Unit tests of the ideal algorithm and of the +-0.25 V variant's wide
       code 127 (``make test-unit``, run in CI). The model's DNL rows are
       not built.
   * - R1
     - One ladder tap served both the op-amp's + input and the top-plate
       return, a positive loop through each 1 pF capacitor that cut the
       phase margin to about 37 deg.
     - high
     - Top plates return to the vcm pin on their own net, the + input takes
       vcm through an RC filter (vcmf), references are driven through
       100 Ohm with 100 pF.
     - settle and loop benches, which contain the reference network and
       the separate nets, run at every corner in the whole sign-off run:
       settling 500.7 ns at worst, phase margin 66.9 deg at worst.
   * - R2
     - The drawn core had no port to the folding nodes, so the trim DAC could
       not move the offset.
     - high
     - The trim DAC sits in mdac_core beside the input pair and drives foldp
       and foldn.
     - trimdac bench on the schematic; the extracted core is not drawn yet.
   * - R3
     - A replica driven by a 125 mV ladder unit compressed, so the trim step
       followed process and temperature.
     - high
     - Superseded by C1 and C2: the replica now runs at the input pair's
       current density and sees the same input difference as the pair.
     - trimdac bench (trim_range, trim_step) at every corner.
   * - R4
     - A binary search at one input stops up to a whole step from the
       transition.
     - high
     - Search at Vcm + LSB/4 + step/2, majority of N a decision, abort on a
       missing valid, unknown bits or a code outside the accepted window
       with the trim pins unchanged.
     - Unit tests of the procedure on a converter model, including an offset
       exactly between two trim levels and garbled read-backs; trim bench on
       transistors.
   * - R5
     - The op-amp offset refers to the input as 63/128, not 1/2.
     - medium
     - 6.25 mV a trim step at the op-amp input.
     - trimdac bench scales by 63/128. The confirmation by conversions at four
       codes is not built yet (pending).
   * - R6
     - Probing at vfb alone missed the flip and sampling loops.
     - medium
     - Only the output stage drives out; every feedback and load connection
       is on vfb.
     - loop bench, which breaks out from vfb in the sampling, flip and
       amplify configurations.
   * - R7
     - The sign-off run would have taken about 80 minutes.
     - medium
     - One ngspice session per trim search, offset read from the digits and
       last residue, trim step from a DC sweep, 20 s a conversion.
     - CI wall time and CPU time of a conversion, recorded in the README:
       3596 s and 59 s, both over their aims and listed in signoff/pending.
   * - R8
     - The threshold change is visible at the pins (one code in four, and the
       mid-scale transition moves to Vcm + LSB/4).
     - medium
     - The departure is stated in the README; every bench compares with the
       ideal algorithm.
     - Unit test of R0.
   * - C1
     - A replica driven by a fixed 10 mV turns its own 1 mV offset into a 10%
       change of every trim step.
     - high
     - The trim code selects the replica's input voltage from ladder taps
       (vtp against vtn at Vcm), so its offset is a constant that trimming
       removes.
     - trimdac bench with the project's rows trim_range_mismatch and
       trim_step_mismatch over 4 mismatch samples; the sign-off command
       runs them at tt only, as they name no corners. At tt the range
       held (12.11 to 12.75 LSB) and the step did not (0.817 to 0.880 LSB
       against 0.8), so the case stays open in signoff/pending with three
       recorded attempts. The replica's offset no longer moves the step;
       what remains is the match of the two tails, of the two folding
       sources and of the fine ladder units (design notes, section 1).
   * - C2
     - Equal trim currents give unequal offset steps over +-97 mV, because
       the input pair's gm falls as it unbalances.
     - high
     - The replica runs at the input pair's current density with a
       code-selected input of up to +-97 mV, and its output currents are
       scaled to the pair's width, so the two curves cancel.
     - trimdac bench, run at every corner in the whole sign-off run: step
       0.786 to 0.787 LSB, range 12.18 to 12.19 LSB.
   * - C3
     - A good die with +10 LSB of offset reads about 138 at the first trial,
       outside codes 120 to 135, and the search aborted.
     - high
     - The accepted window is codes 112 to 143, which covers the first trial
       over the whole trim range.
     - Unit tests with offsets near +12 and -12 LSB.
   * - C4
     - The trim polarity and the side on which the search ends were not
       defined, which can add a whole step of error.
     - high
     - A higher trim code raises the output code, and the search ends on the
       lowest trim code that reads 128 or more at the test input.
     - Unit tests of the procedure; trim bench on transistors.
