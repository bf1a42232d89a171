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
from the first runs of the whole converter in CI. No case of those reviews was
simulated at the time.

The fourth review read the first converter on transistors as netlists and
waveforms at every corner and found R18 to R28. The fifth review read the
repaired converter with its mismatch benches and found R29 to R35.

The sign-off run now holds the dc and trim benches, the settle, loop,
trimdac, opamp, ladder, comparator, clockgen and startup benches at every
corner, the power bench at tt and the Icarus reset test of the sequencer.
The mdac bench runs from ``make mdac`` and ``make crossings``.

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
     - The settle and loop benches at every corner, which contain the
       reference network and the separate nets.
   * - R2
     - The drawn core had no port to the folding nodes, so the trim DAC
       could not move the offset.
     - high
     - The trim DAC sits in mdac_core beside the input pair and drives foldp
       and foldn.
     - The trimdac bench on the schematic at every corner. The extracted
       core comes with the layout, which is not built.
   * - R3
     - A replica driven by one 125 mV ladder unit compressed, so the trim
       step followed process and temperature.
     - high
     - Superseded by R9, R10 and R13. The trim now applies a ladder tap
       voltage to an auxiliary pair equal to the input pair.
     - The trim_range and trim_step rows of the trimdac bench at every
       corner.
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
       and garbled read-backs. The trim bench runs the search on transistors
       at every corner with four mismatch samples (row offset_trimmed).
   * - R5
     - The op-amp offset refers to the input as 63/128, not 1/2.
     - medium
     - A trim step is 6.25 mV at the op-amp input.
     - The trimdac bench at every corner, which measures the weight in its
       own core transient and scales its sweep by it (R29).
   * - R6
     - Probing at vfb alone missed the flip and sampling loops.
     - medium
     - Only the output stage drives out, and every feedback and load
       connection is on vfb.
     - The loop bench, which breaks out from vfb in the sampling, flip and
       amplify configurations at three trim codes and every corner.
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
     - The trimdac bench with its four mismatch samples at every corner.
   * - R10
     - Equal trim currents give unequal offset steps over +-97 mV, because
       the input pair's gm falls as it unbalances.
     - high
     - The auxiliary pair equals the input pair in device, size and tail
       current. The input pair then carries the opposite imbalance, and the
       shift equals the tap voltage at every code.
     - Every step of the trimdac bench at every corner.
   * - R11
     - A good die with +10 LSB of offset reads about 138 at the first trial,
       outside codes 120 to 135, and the search aborted.
     - high
     - The accepted window is codes 112 to 143, which holds the first trial
       over the whole trim range.
     - Unit tests of the procedure on a converter model with offsets near
       +12 and -12 LSB and codes at both edges of the window, and
       `make far-trim`, two transistor searches at tt whose input stands for
       die offsets of +11 and -11 LSB. Both end inside the trim range (codes
       -14 and +13) with the trimmed transition +0.29 and -0.34 LSB from the
       ideal (README, section 4, run on the final tree).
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
     - The trimdac bench with its four mismatch samples at every corner.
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
     - The settle and loop benches at the centre and end trim codes at
       every corner, the opamp bench's gain at both end codes, and the mdac
       bench at the centre and both end codes with eight mismatch samples.
   * - R17
     - The offset read from one conversion cannot see the last comparator's
       offset, which moves the mid-scale transition by up to 0.12 LSB at the
       60 mV budget. A die just outside +-1.5 LSB could then pass.
     - medium
     - The trim bench starts from that reading and brackets the trimmed
       transition with three conversions within 0.25 LSB (125 mV over 128)
       either side of it, in the same session. A transition outside that
       window fails the bench.
     - The trim bench at every corner with its four mismatch samples, and
       unit tests of the bisection (tests/test_offset.py).
   * - R18
     - At ss_cold with code +15 the 97 mV trim voltage split the input pair
       2.3 to 16.2 uA, its transconductance fell to 0.54 of balanced and
       the loop's unity-gain frequency to half. The tail plus the auxiliary
       pair's high side exceeded the folding source, and settling took 770
       to 860 ns at the end codes.
     - high
     - Both pairs are degenerated alike by a resistor between the two
       halves of a split tail, and the folding sources carry about 2.5
       times the tail.
     - The loop bench at every corner prints gm_ratio (amplify unity-gain
       frequency at either end code against the centre, 0.894 at worst at
       ss_cold) and fold_ratio (1.47 at worst at ss_cold, code +15). The
       settle bench holds its steps at codes 0, +15 and -16 at every corner.
   * - R19
     - The vcm filter (1.5 us) let the input gates kick vcmf in every
       phase, which crept into the residue for the whole phase and stood
       behind the failing reset check.
     - high
     - One 12.5 kOhm res_high_po with the 7.5 pF capacitor, 73 to 121 ns
       over the corners.
     - The ladder bench prints vcmf_tau_ns at every corner. The loop bench
       measures the margin with the new filter at every corner and code.
       ``make reset-check`` was run again; its result is in the README.
   * - R20
     - The two tails had separate diodes and small units, and the fine
       ladder units mismatched by about 0.95%. Four samples gave a largest
       step of 0.817 to 0.880 LSB against 0.8.
     - high
     - Both tails take their gate from one diode fed by one bias output,
       all units w=8 l=2 in one array, and each fine ladder unit is four
       unit resistors.
     - The trimdac bench with four samples at every corner (trim_step and
       trim_range rows).
   * - R21
     - The comparator's SR latch had no defined state at the operating
       point (q = qb = 0.9 V at tt), and KLU aborted on it.
     - high
     - A slow idle clear sets q low after about 4 us without a decision, so
       the operating point has one solution.
     - The comparator bench prints q_op and qb_op at every corner, and
       every converter row starts from that operating point.
   * - R22
     - The trim tree measured 368 kOhm a gate at ss_cold, and the folding
       collapse kicked vtp - vtn by two thirds of a step.
     - medium
     - A split LVT tree (PMOS above vcm, NMOS below) and 2 pF on each of
       vtp and vtn.
     - The ladder bench prints the tree's worst source impedance at every
       corner (tree_kohm), and the settle and trimdac benches run codes
       +15 and -16 at every corner.
   * - R23
     - With the selects a flip-flop's 0.5 ns after the edge, pa and pb
       pulsed and c1o and c2o stayed closed into the next phase.
     - high
     - The clock generator retimes the selects in a latch that opens only
       after the strobe has ended, and the sequencer model's delay is
       0.5 ns.
     - The clockgen bench with the selects 0.5 ns after the edge prints
       bbm_min_ns at every corner, and the dc bench converts with the
       0.5 ns model at every corner.
   * - R24
     - At code -16 and 0.3 V out the gain was 83.6 dB at ss_hot against
       86 dB.
     - medium
     - LVT cascodes, a wider bottom mirror with a short cascode-bias
       diode, and folding sources at l=2.
     - The opamp bench prints gain_min_db over 0.3 to 1.3 V at codes 0, +15
       and -16 at every corner (90.0 dB at ss_hot, 86.0 dB at ff_hot). The
       mdac bench at both end codes comes with the mismatch rows.
   * - R25
     - A conversion cost 38 to 43 s of CPU, 45% of it in the clock
       generator's RC delays, which switched on both clock edges.
     - high (for CI)
     - A clock generator whose delays start on the rising edge alone and
       reset at once on the falling edge, a trim tree of 75 MOS instead
       of 144, and comparators whose keep nodes take one decision a
       strobe, so that ngspice's truncation tolerance for circuits with
       XSPICE devices can be 3 with a 20 ns step limit (29.5 s a
       conversion).
     - The CPU of one conversion (``make``) and the time of ``.ci/run``,
       recorded in the README. The 20 s budget is not met and stands in
       signoff/pending with its attempts.
   * - R26
     - The capacitor that starts sampling joins vout at its old sub-DAC
       level and kicks vout by 339 mV.
     - low
     - None needed; the worst case is measured.
     - The settle bench holds +0.5 V in B while C1 joins vout from VRL, at
       codes 0, +15 and -16 at every corner (kick figures).
   * - R27
     - Codes read low toward the bottom of the range, from the half-step
       band of the trim and a gain error of about 0.5 LSB from the ladder
       current through the 100 Ohm reference sources.
     - low
     - The ladder draws 8.3 to 10.9 uA. The datasheet will state the gain
       error against the reference source impedance, and the model takes
       the reference levels at the pins.
     - The dc bench at every corner. The model's agreement row is not built.
   * - R28
     - The trim search out-voted a read-back 3 codes off instead of
       aborting, so a flaky read-back could set the trim.
     - medium
     - A decision whose conversions differ by more than 2 codes aborts the
       search and restores the trim pins.
     - Unit tests of the procedure assert the abort for spreads of 3 to 7
       codes and the vote for 1 and 2 (``make test-unit``, run in CI).
   * - R29
     - The trimdac bench scaled its sweep by an assumed 63/128 while the
       measured weight is 0.497 to 0.500, so trim_step read 0.795 LSB for
       about 0.805 LSB.
     - high
     - The trimdac bench measures the weight in its own core transient and
       scales by it; trim_levels holds 6.248 mV. The re-centred string and
       larger pairs are not taken yet (design notes, section 1 item 35).
     - trimdac at every corner with four samples. trim_step is missed
       (0.806 LSB) and stands in signoff/pending with three attempts.
   * - R30
     - The doubling error was fitted on a fifth of each region.
     - high
     - Every region is fitted from three points or more over 80% of its
       width, reaching 0.48 V where it can, with one history a region.
     - ``make mdac`` at tt with eight samples and at ss_hot and ff_hot with
       two; unit tests of the fit in CI.
   * - R31
     - 85.998 dB at ff_hot and 84.9 dB at ff, 1.62 V, 125 C, where the gain
       row did not run.
     - high
     - Wider NMOS cascodes and the output load on its own reference.
     - gain_end_codes at every corner (88.66 dB at ff_hot), and 88.04 dB at
       the crossing.
   * - R32
     - The auto-zero PMOS leaks 1.2 nA into x at ff, 1.62 V, 125 C:
       settling 988 ns, doubling 0.22%.
     - high
     - T-switch, outer pair on fbk, middle node clamped to vcm.
     - ``make crossings``: doubling and settling at every crossing of supply
       and temperature.
   * - R33
     - The doubling rows are not judged in CI.
     - high
     - Not fixed. The whole-region plan costs 253 to 514 s a run.
     - doubling_error_c1, doubling_error_c2 and mdac_cost in
       signoff/pending.
   * - R34
     - One conversion costs about 34 s idle and 45 s in a loaded run.
     - high (for CI)
     - Profiled by substitution: clock generator 45%, comparators 31%,
       ladder 20%, sub-DAC 15%, op-amp 8%. No cut made yet.
     - Design notes, section 3 item 11; cpu_per_conversion in
       signoff/pending.
   * - R35
     - The vcm filter's recovery sets the worst settling at ss_hot.
     - medium
     - A 15 pF filter at the same time constant settled in 501.4 ns at
       ss_hot but is not taken yet; the falling-edge glitch is not traced.
     - The settle bench at every corner (543.4 ns at ss_hot).
