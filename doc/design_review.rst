.. ===========================================================================
.. design_review.rst  ALFRIC plan review findings and their coverage
.. ===========================================================================

ALFRIC design review
====================

1 Scope
-------

The plan of ALFRIC was reviewed before design work against the specification
alone, by working concrete cases through it (headroom, range, stability,
start-up, the logic's sequences and the run time of the sign-off). Later
readings of the plan against the specification found R9 to R12 in the trim
DAC and the tester's search, and R15 to R17 in the changed trim scheme,
search and budgets. R13 was found while R9 to R12 were fixed, and R14 came
from the first runs of the whole converter in CI. No case of the reviews was
simulated at the time.

The sign-off run now holds the dc bench at every corner, the power bench at
tt, the startup bench at every corner and the Icarus reset test of the
sequencer. Its conversion, power, bias start-up and logic reset rows were met
in the last run. The mdac, settle, loop, trimdac and trim benches exist but
are not in the sign-off run yet. They come with the step of the architecture
in which the residue amplifier and trim benches run at every corner, and
their rows stand in signoff/pending until then.

2 Findings
----------

The findings are listed in the following table. Severity is that of the
failing case if the fix were missing. The last column gives the test or run
that now covers each case, or the step that brings it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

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
     - The thresholds sit at Vcm +- 0.125 V, which corrects comparator
       offsets up to +-125 mV and gives the uniform transfer
       floor((Vin - VRL)/LSB - 1/4).
     - Unit tests check the ideal algorithm against that formula and the
       +-0.25 V variant's code 127, which is 1.5 LSB wide
       (``make test-unit``, run in CI). The model's DNL rows, which take
       the comparator offsets, are not built.
   * - R1
     - One ladder tap served both the op-amp's + input and the top-plate
       return. This closed a positive loop through each 1 pF capacitor and
       cut the phase margin to about 37 deg.
     - high
     - The top plates return to the vcm pin on their own net, the + input
       takes vcm through an RC filter (vcmf), and the references are driven
       through 100 Ohm with 100 pF.
     - The settle and loop benches, which contain the reference network and
       the separate nets. They are not in the sign-off run yet and come with
       the residue amplifier and trim benches. An earlier version of both
       was run before.
   * - R2
     - The drawn core had no port to the folding nodes, so the trim DAC
       could not move the offset.
     - high
     - The trim DAC sits in mdac_core beside the input pair and drives foldp
       and foldn.
     - The trimdac bench on the schematic, which is not in the sign-off run
       yet and comes with the residue amplifier and trim benches. The
       extracted core comes with the layout, which is not built.
   * - R3
     - A replica driven by one 125 mV ladder unit compressed, so the trim
       step followed process and temperature.
     - high
     - Superseded by R9, R10 and R13. The trim now applies a ladder tap
       voltage to an auxiliary pair equal to the input pair.
     - The trim_range and trim_step rows of the trimdac bench at every
       corner. The bench is not in the sign-off run yet and comes with the
       residue amplifier and trim benches. An earlier version was run
       before.
   * - R4
     - A binary search at one input stops up to a whole step from the
       transition.
     - high
     - The search converts at Vcm + LSB/4 + step/2 and takes each decision
       by majority of N conversions. It aborts on a missing valid, unknown
       bits or a code outside the accepted window, and leaves the trim pins
       unchanged.
     - Unit tests of the procedure on a converter model check the search
       input, the majority vote, an offset exactly between two trim levels
       and garbled read-backs. The trim bench on transistors is not in the
       sign-off run yet and comes with the residue amplifier and trim
       benches.
   * - R5
     - The op-amp offset refers to the input as 63/128, not 1/2.
     - medium
     - A trim step is 6.25 mV at the op-amp input.
     - The factor is part of the trim DAC's design. The trimdac bench, which
       scales its sweep by 63/128, and the trim bench's confirmation of the
       factor from conversions at two codes are not in the sign-off run yet.
       Both come with the residue amplifier and trim benches.
   * - R6
     - Probing at vfb alone missed the flip and sampling loops.
     - medium
     - Only the output stage drives out, and every feedback and load
       connection is on vfb.
     - The loop bench, which breaks out from vfb in the sampling, flip and
       amplify configurations. It is not in the sign-off run yet and comes
       with the residue amplifier and trim benches. An earlier version was
       run before.
   * - R7
     - The sign-off run would have taken about 80 minutes.
     - medium
     - Each trim search runs in one ngspice session, the offset is read in
       one conversion from the digits and the last residue, and the trim
       step comes from a DC sweep scaled by 63/128. Full sweeps are make
       targets.
     - The CPU time of one conversion and the wall time of .ci/run, which
       are recorded in the README with the run that made them.
   * - R8
     - The threshold change is visible at the pins. One code in four
       differs, and the mid-scale transition moves to Vcm + LSB/4.
     - medium
     - The departure is stated in the README, and every bench compares with
       the ideal algorithm.
     - The unit tests of R0, and the dc bench, which compares its eight
       conversions with the ideal algorithm at every corner.
   * - R9
     - A replica driven by a fixed 10 mV turned its own 1 mV offset into a
       10% change of every trim step.
     - high
     - The trim code selects a voltage from ladder taps (vtp against vtn at
       Vcm), which drives the auxiliary pair, so the pair's offset is a
       constant that trimming removes. The trim rows run with four mismatch
       samples at every corner.
     - The trimdac bench with its mismatch samples. It is not in the
       sign-off run yet and comes with the residue amplifier and trim
       benches. An earlier version was run before, and the trim step over
       the samples stays open.
   * - R10
     - Equal trim currents give unequal offset steps over +-97 mV, because
       the input pair's gm falls as it unbalances.
     - high
     - The auxiliary pair equals the input pair in device, size and tail
       current. The input pair then carries the opposite imbalance, and the
       shift equals the tap voltage at every code.
     - Every step of the trimdac bench at every corner. The bench is not in
       the sign-off run yet and comes with the residue amplifier and trim
       benches. An earlier version was run before.
   * - R11
     - A good die with +10 LSB of offset reads about 138 at the first trial,
       outside codes 120 to 135, and the search aborted.
     - high
     - The accepted window is codes 112 to 143, which holds the first trial
       over the whole trim range.
     - Unit tests of the procedure on a converter model with offsets near
       +12 and -12 LSB and codes at both edges of the window. The two
       transistor searches that stand for die offsets of +11 and -11 LSB are
       not built yet and come with the residue amplifier and trim benches.
   * - R12
     - The trim polarity and the side on which the search ends were not
       defined, which can add a whole step of error.
     - high
     - A higher trim code raises the output code, and the search ends on the
       lowest trim code that reads 128 or more at the test input.
     - Unit tests place the offset at many points within one step, in both
       directions, and hold the trimmed residual within half a step. A
       further unit test checks the polarity.
   * - R13
     - Binary-weighted mirrors of 1 to 16 units carry the mismatch of 31
       units across the major carry, about 5.6% of a step at one sigma,
       where every step must lie within 3.3% of the mean.
     - high
     - The steps come from one resistor string, one tap a step.
     - The trimdac bench with its mismatch samples. It is not in the
       sign-off run yet and comes with the residue amplifier and trim
       benches. An earlier version was run before.
   * - R14
     - The first runs of the whole converter passed CI's limit of
       120 minutes. The budget of 20 s a conversion had no measurement
       behind it and no count of the conversions of each bench.
     - high
     - The architecture budgets the CPU time of one conversion from a
       measurement and counts the conversions of each bench before the
       bench is added to the sign-off run.
     - The CPU time of one conversion and the wall time of .ci/run, which
       are recorded in the README with the run that made them.
   * - R15
     - A die inside the trim range near its low end reads 128 or more at
       all five trials. A search of five decisions then ends on code -15
       without converting at -16, and leaves about 1 LSB where -16 leaves
       0.2 LSB.
     - high
     - When all five trials read 128 or more, one more conversion is made
       at code -16. The die is out of range at that end only if -16 still
       reads 128 or more one step below the test input.
     - Unit tests of the procedure on a converter model with mid-scale
       transitions 12.0, 12.4 and 12.7 LSB low, of which the first two end
       on code -16 within half a step and the third is reported out of range
       at that end with code -16 kept, and one 13 LSB low.
   * - R16
     - With beta of 0.476, 83 dB of gain gives a doubling error of 0.0149%,
       not 0.011%. The auxiliary pair lowers the folding-node resistance,
       and an end trim code costs more gain, which a bench at the centre
       code never sees.
     - high
     - The op-amp has 86 dB or more at ss_hot with the auxiliary pair, and
       the doubling, settling and loop figures are taken at an end trim code
       as well as the centre.
     - The mdac, settle and loop benches at the centre and end trim codes.
       They are not in the sign-off run yet and come with the residue
       amplifier and trim benches. Earlier versions were run at the centre
       code only.
   * - R17
     - The offset read from one conversion cannot see the last comparator's
       offset, which moves the mid-scale transition by up to 0.12 LSB at the
       60 mV budget. A die just outside +-1.5 LSB could then pass.
     - medium
     - The trim bench starts from that reading and locates the trimmed
       transition with four more conversions that bisect 0.15 LSB either
       side, within the same session.
     - The trim bench with its mismatch samples. It is not in the sign-off
       run yet and comes with the residue amplifier and trim benches. An
       earlier version was run before.
