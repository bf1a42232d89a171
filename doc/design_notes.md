<!-- ======================================================================= -->
<!-- design_notes.md  Design failures met, with cause and fix                -->
<!-- ======================================================================= -->

# ALFRIC design notes

## 1 Circuits

Each entry below is a failure that a simulation showed, its cause and the fix that went in.

1. **Comparator hysteresis.** The first StrongARM comparator fed its regeneration nodes straight into the SR latch gates and showed over 10 mV of hysteresis. The gate load on each node depended on the state that the latch held. Static inverters now buffer both regeneration nodes, so they see equal loads whatever the latch holds, and a NOR SR latch follows them.
2. **Kickback on the thresholds.** Each comparator sees vout on one input and a ladder tap on the other, and the StrongARM's kickback moved the high-impedance tap. The thresholds are decoupled with about 2 pF each, which settles the tap in 22 ns.
3. **Sub-DAC too slow at mid-rail.** A transmission gate passing Vcm (0.8 V) at 1.62 V has both devices near threshold, and the bottom plate of C1 or C2 did not reach the reference within the amplify phase. Each reference level now has its own switch with LVT devices, sized for the mid-rail level.
4. **Trim step tied to the replica's offset.** With the replica driven by a fixed 10 mV, its own offset scales every trim step (about 10% a millivolt), and equal unit currents give unequal offset steps as the input pair unbalances. The trim bits now select the replica's input voltage, vtp - vtn = (2c + 1) x 3.125 mV, from taps of the reference ladder through a 32:1 transmission-gate tree, and the replica drives the folding branches through fixed 1:4 mirrors. The replica's offset becomes a constant that the trim removes, and its curvature follows the input pair's.
5. **Clock forwarded from the sequencer.** A phase clock forwarded by the logic arrived after the phase selects and raced them in clockgen. The clock generator takes the clock from the pin's buffer instead. The d_cosim model then had 5 ns of delay, which placed the select changes inside the non-overlap gap, until item 21 replaced that reliance with retiming in the clock generator.
6. **Comparator strobe race.** At an input of 1.26 V the high comparator decided correctly and then flipped as the strobe fell, which gave code 151 for an input that should give 245 (dc bench at tt). The tail switch and the reset PMOS shared the strobe, so for a moment both conducted with the regeneration nodes at mid-rail. An internal delay chain now gates the tail with the strobe AND its delayed copy and the reset with the strobe OR its delayed copy, so the tail is off before reset starts and reset ends before the tail turns on.
7. **Start-up pull-up stops ngspice at ss_cold.** A single 0.42 x 20 um PMOS as the bias start-up pull-up falls in a kit bin whose pclm is negative at ss and -40 C; ngspice stops with a fatal parameter error and every bench that holds the bias fails there. Two 0.42 x 10 um devices in series now stand for it.
8. **MDAC switches open at ss_cold.** At 1.62 V and -40 C the settle bench's residue crept by tens of millivolts a microsecond and the doubling error reached 78% (sign-off run on the committed design). A standard transmission gate passing 0.8 V there measures 83 kOhm, and 780 kOhm at 1.05 V, since both devices sit at threshold. The MDAC core's switches are now LVT on both sides, 2/4 um at the summing node (6 kOhm) and 4/8 um on the bottom plates (2.5 kOhm at worst); settling at ss_cold went to 393 ns.
9. **Sub-DAC charge on the summing node.** The doubling error through C2 was 0.94% at tt while that through C1 was 0.007% (mdac bench, 2 samples). At the end of each amplify phase the sub-DAC switch opened the bottom plate of the transferring capacitor with the normal enable, while its top plate stayed on the summing node until the next phase select arrived 5 ns later. The sub-DAC switch's channel charge moved that bottom plate by about 50 mV and the residue held on Cf took a share of it. C1's and C2's summing-node switches now open with the early enable as their amplify phase ends, before the bottom plate is let go, and C2's closes with the early enable in B. The C2 doubling error went to 0.027 to 0.042% at tt, ss_cold and ff_hot (mdac bench, 2 samples each).
10. **Trim step over mismatch samples.** With the ladder-driven replica the nominal step is 0.786 LSB, but over 4 mismatch samples at tt the largest step was 0.817 to 0.880 LSB against 0.8 (trimdac bench with four mismatch samples in two earlier sign-off runs). Printing each step against its ladder level step showed three causes. The two tails had separate references and small units, so their currents differed by a few percent and so did the two pairs' curves. A mismatch current between the two folding sources must be carried by the two pairs, which then sit at different points of their curves: in the nominal trimdac bench at tt a planted 0.5 uA at one folding node tilted the step from 0.971 to 1.027 times its level step across the codes (1 uA: 0.944 to 1.056). The fine ladder units spread the level steps by about +-1.6%. Two further attempts were measured and not taken in. Tail units 8/4 on the op-amp's reference diode for both tails, folding sources at W/L 32 and l=2, and fine ladder units of four unit resistors each gave 0.798 to 0.809 LSB over the 4 samples, but the larger tail devices lowered the phase margin at ss_cold from 66.9 to 63.4 deg and slowed settling there from 393 to 535 ns (loop and settle benches). With 4/2 tail units the phase margin (66.0 deg) and settling (386 ns) came back, but the step was 0.803 to 0.815 LSB and the range fell to 11.96 LSB at one sample. The committed design is unchanged and the row stays open in signoff/pending.
11. **Op-amp reference kicked after an input below VRL.** In `make reset-check` the conversion after an input of 0.1 V gives the clean code 216, but its offset read from the digits and last residue is 0.085 LSB above that of the clean conversion of the same input. Scratch runs at tt with the reset check's deck and stimulus traced it. The offset of that input moved by at most 0.005 LSB after inputs of codes 5, 40 and 251, by -0.021 LSB after an input above VRH and by +0.085 LSB after each of two inputs below VRL. Below VRL the residue leaves the op-amp's range and, against a clean conversion, the summing node ends 280 mV and the input pair's tail 190 mV higher. When cycle 0 of the next conversion pulls them back, vcmf, the op-amp's + input behind the 1.5 us vcm filter, is knocked 1.1 mV low (most likely through the gate capacitance of the + input devices) and recovers with the filter's time constant. Auto-zero stores the offset while vcmf is still 0.2 to 0.4 mV low, and the rest of the recovery shows in the residue. The filter is now one 12.5 kOhm resistor with the 7.5 pF capacitor (73 to 121 ns over the corners, item 17 and the ladder bench). `make reset-check` then passes all 11 checks: the conversion after the input below VRL reads the clean code 216 with the same offset as the clean conversion (+0.646 LSB both).
12. **Input pair halved at an end trim code.** At code +15 or -16 the input pair carries 97 mV of imbalance, and the first op-amp, biased near weak inversion, kept 0.54 of its balanced transconductance at ss_cold, so settling reached 770 to 860 ns. More overdrive alone reached only 0.71 and left the tail node under 0.1 V at code -16. Each pair's tail is now split in two halves with a res_high_po between the two source nodes, which carries no current at balance and so costs no headroom. The input and auxiliary pairs are degenerated alike. The loop bench gives gm_ratio 0.894 at ss_cold and 0.94 to 0.97 elsewhere, against 0.8.
13. **Folding sources starved by the tail and the auxiliary pair.** The tail plus the auxiliary pair's high side (34.7 uA) exceeded the folding source (29.7 uA) at ss_cold, foldp collapsed and the residue overshot by 190 mV. The folding sources are now 16 times a w=16 l=2 reference, about 142 uA a side at tt, and the loop bench prints fold_ratio, 1.47 at worst (ss_cold, code +15) against 1.3.
14. **Gain lost to the cascodes.** The first redesign had 74 to 79 dB at tt, because the standard PMOS cascodes (Vth about 1.07 V at l=1) pushed the folding sources into triode with 0.15 V across them. The cascodes and their bias diode are now LVT. At the hot corners the gain then fell to 70 to 75 dB, because the long cascode-bias diode of the bottom mirror rose with temperature and left the mirror 15 to 50 kOhm of output resistance. A narrow short diode, a wider mirror and wider cascodes give 90.0 dB at ss_hot and 86.0 dB at ff_hot over 0.3 to 1.3 V at both end codes (opamp bench).
15. **Folding current halved by unequal lengths.** Moving the folding sources to l=2 while their reference diode stayed at l=1 halved the folding current, fold_ratio fell to 0.6 and the phase margin to 36 deg. The reference and the output load now use l=2 as well.
16. **Trim step tilted by folding-source mismatch.** A mismatch current at one folding node is carried by the two pairs at different points of their curves and tilts every step (1 uA planted at foldp tilted it 0.9%). Both tails now take their gate from one diode of four w=8 l=2 units in one array with the 48 tail units, eight times the old unit area, and the folding sources at l=2, the wider bottom mirror and a longer degeneration resistor cut the tilt to 0.2 to 0.85%. The fine ladder units are four unit resistors each (two parallel pairs in series), which keeps every tap ratio over temperature and halves the unit mismatch. trimdac bench, four samples at every corner: largest step 0.7815 to 0.7949 LSB, range 12.000 to 12.161 LSB.
17. **Trim tree open at ss_cold.** Each transmission gate of the tree measured 368 kOhm at 0.9 V at ss_cold, and an NMOS-only LVT tree measured 530 kOhm per w=1 device there, from threshold plus body effect. The sign bit now splits the taps at vcm: LVT PMOS (w=16 l=0.35) pass the upper half and LVT NMOS (w=4 l=0.15) the lower half, each only where it conducts well. The worst source impedance of vtp is 21.8 kOhm at ss_cold (1738 kOhm before), the tree has 75 MOS instead of 144, and vtp and vtn carry 2 pF each, so the folding collapse of the old op-amp kicked vtp - vtn by 0.45 mV instead of 4.2 mV.
18. **A long PMOS outside the model's bins.** A pfet_01v8 of w=0.42 l=20 stops ngspice at ss with a non-positive pclm, as item 7 found at l=20, and lengths above 20 um have no bin. The comparator's idle clear uses w=0.55 l=20.
19. **Comparator latch without an operating point.** With the strobe low both NOR inputs are low, and the operating point put q = qb = 0.90 V at tt and 0.77 V at ss_cold with 31 uA through the latch. Four skewed latches (weak holding devices on either side, a weak pull-down on q at l=2 and l=8) each landed on a state that depended on the solver's path, some still in the middle, and the pull-downs drew tens of uA. A held decision and the operating point are the same DC condition, so a bistable latch keeps its middle solution. An idle clear now pulls q low only after about 4 us without a decision: two long PMOS charge a 2 pF node that sa and sb empty at every decision. At the operating point the node sits at vdd and the latch has one solution, q = 0 and qb = vdd at every corner (comparator bench). Discharging the node from the strobe raised the kickback by 20 mV, so the decision outputs discharge it. The decision time rose by 0.5 to 0.9% from the added drain capacitance on q.
20. **Strobe outlasting the gap.** In the first retimed clock generator the strobe end and the gap end were two inverter thresholds on one RC ramp, and the thresholds moved apart over the corners: the strobe ended 1.04 ns after the gap at ss_cold. The gap now ends a second short RC ramp after the strobe-end crossing, so the strobe always ends first.
21. **Break-before-make resting on the logic's delay.** The clock generator gated the selects with its enables, which is safe only when a select changes after the enable has fallen. With the sequencer model's delay at a flip-flop's 0.5 ns, pa and pb pulsed to the rail for 2.4 ns at every phase change, c1o and c2o stayed closed 0.5 ns into the next phase and az led smp by 0.3 ns (clockgen bench, bbm_min -0.40 ns at tt). Each select now passes a clocked inverter that is transparent only while the clock is low and after the strobe has ended, so a new select reaches the decode after every enable has fallen and the comparators have decided. With the latch opening at the strobe's start instead, fbk and c1x closed while the comparators regenerated, and the residue held in each B phase read 56 to 63 mV low at ss_cold and ss_hot (settle bench). bbm_min is now 4.15 ns at tt and 4.15 to 6.51 ns over the corners, with selects 0 to 1 ns after the edge.
22. **Retimed phase left between the rails.** In the first trim bench with mismatch samples, sample 2 at ss_cold read the op-amp offset as +0.27, +0.12 and -0.03 LSB in three conversions at one trim code, and no bisection found the transition. Its residues doubled in every A phase but not in B phases: phase_a stayed at 0.75 V for the first half of each B phase and only fell when the clock went low, so C2 kept sampling instead of transferring. The pull-down of each retiming latch was gated by the gap's RC ramp itself, which ends the gap when it reaches mid-supply, so at ss_cold its n device barely conducted inside the gap. Without mismatch the same node stopped at 0.43 V (clockgen bench, retime_error_v 0.66 V at ss_cold). The pull-down now takes tail_top, the full-swing end of the strobe before the RC, and the phases reach their rails within the gap (retime_error_v 0.145 V at ss_cold, C2 transfers double again in that sample). The clockgen bench prints the largest distance of a retimed phase from its select 100 ns after each rising edge, and the project row retime_level holds it.
23. **Trim factor above 63/128.** The trim bench reads the op-amp's auto-zero level at the end of the sampling cycle next to each conversion's offset, and their ratio between trim codes 0 and 8 codes away is 0.4977 to 0.4993 over the 16 runs of the sign-off run of commit 0931259, not 63/128 = 0.4922 (schematic). With every digit equal the ratio is 0.4974 from codes -16 to +15 (scratch run at tt). Each sampling capacitor's top plate carries about 1% of its capacitance in switch junctions and wiring, which charges from vcm to the summing node's level in every transfer and adds that charge to the offset's. The trimdac bench scales its sweep by 63/128, so its trim_step and trim_range read about 1.05% low on the schematic; its largest step of 0.795 LSB is about 0.805 LSB at the input, and the trim bench's mean step over eight codes reaches 0.8027 LSB in sample 1. The factor will move again with the drawn core's parasitics, so the trimdac bench is not rescaled by a figure from another run; the item stands in signoff/pending.
24. **Comparator latch settled in its other state by a long step.** With looser truncation tolerances the lower comparator's settled StrongARM latch went from oa 1.80 V, ob 0.03 V to 0.28 V, 1.70 V in one 0.90 ns step about 16 ns into the strobe, with vout 254 mV from the threshold. A retry after a rejected step restarts Newton from a point where the latch is in reset, and with its tail conducting the latch has two solutions there. A NOR of sa and sb now opens a series switch under the tail once a side has decided, so the settled latch only holds charge until the reset. It costs 2% more Newton iterations at the default settings, the decision at 1 mV takes 2.48 ns for 2.35 ns at tt and 4.21 ns for 4.00 ns at ss_cold, and the kickback on 20 kOhm fell from 490 to 403 mV at tt (comparator bench). At reltol 2e-3 the upper comparator still flipped this way, because the NOR reopened the tail, so that setting stays out.
25. **Doubling error through C1 above the limit.** The mdac bench gives 0.046 to 0.097% through C1 at ff_hot over its eight mismatch samples, against 0.07%, and 0.069% there without mismatch, while C2 stays below 0.023%. The worst figure comes every time from the region of C1's second A transfers. Their two points carry offsets about 0.1 mV apart, which over the 0.1 V between the points reads as a slope error, so the offset of a transfer seems to depend on the phases before it. The cause is not found (make mdac runs on the clock generator before the change of item 22).
26. **C1 rejoining the summing node in the A to B gap.** After the change of item 22 each B transfer at tt added 0.6 to 9.0 mV to the residue, depending on the residue, against about 3.6 mV for an A transfer, and the mdac bench read 0.7 to 3.3% through C2 at tt and up to 3.4% at ff_hot (`make mdac` at tt and ff_hot with eight samples), where it had read under 0.023% before. The retimed phase_a now falls in the gap 0.5 ns before phase_b rises, and c1x = !b & !c1v & !(a & !en_e) closed for those 0.5 ns, so C1's switch put its channel charge on the summing node just before the B transfer. Before the change phase_a fell 4 ns after phase_b rose, by the slowness of item 22. c1x now also stays open while the raw sel_b is high in the gap, which can only open it earlier.
27. **Auto-zero switch leaking at ff and low supply.** At ff, 1.62 V and 125 C with low passives (make crossings) the settle bench gives 988 ns: the PMOS half of the auto-zero switch has its gate at vdd only 0.32 V above vout at 1.30 V and leaks 1.2 nA into the summing node, so the residue ramps at about 1.2 mV/us through the phase. A T-switch of 4/8 and 8/16 um pairs with its midpoint clamped to vcm removes the ramp and keeps 66.5 deg in the sampling loop, but with both pairs opening together it moved the residue by -8 mV. Item 36 opens the outer pair after the inner one and takes the T-switch into the circuit.
28. **Output-stage load near saturation at ff and low supply.** At the same crossing the op-amp's gain falls to 84.9 dB at code -16 with the output at 1.30 V, because the output stage's PMOS load sits 92 mV above its saturation voltage. Not fixed (doc/crossings.md, section 3.2; signoff/pending).

29. **Comparator decision turned over after the tail cut-off.** With ngspice's truncation tolerance at 3 and a 20 ns step limit (section 3 item 9), the trim search of ff_hot sample 3 converted at trim code -4 to code 128 instead of 125. D2 was wrong: the upper comparator decided correctly 5.7 ns into the strobe with vout 140.6 mV below th_hi, its tail cut off, and its n side (da, db, tail, tsrc, ob) floating at 0.246 V. About 11 ns into the strobe one step of 0.57 ns came back with oa at 0.85 V and ob at 1.07 V, which reopened the tail through the NOR of item 24, and the latch settled in its other state while the strobe was still high. oa's charge can drain into the floating tail nodes, so the cut-off latch still had two solutions. The SR latch now follows two keep nodes, which the reset precharges and which sa or sb can discharge only while the other one is still high, so only the first decision of a strobe reaches q (10 MOS more in each comparator). With the same settings that search now converts at code -4 to 125 with the digits of trtol 1 and the last residue within 0.1 mV, and ends on trim code 0 as with trtol 1 (scratch session of ff process, low passives, 1.8 V, 27 C, mismatch sample 3). The comparator bench at tt, ss_cold and ff_hot keeps its offsets within 0.001 mV; the decision at 1 mV takes up to 0.07 ns longer, the supply rises from 1.92 to 2.19 uA at tt, and the kickback on 20 kOhm is 378 mV at tt (403 mV before).
30. **Settle bench levels changed before the last switch opened.** The settle bench changed its forced sub-DAC levels 3 ns after the clock edge, before the ended phase's sub-DAC switch opens at ss_hot (about 4.5 ns), as the mdac bench once did (section 2 item 18). In the kick frame this moved C1's bottom plate off VRL before it started sampling, which made the kick smaller than the one the bench means to apply. With the levels changed 10 ns after the edge, the settling time at ss_hot is 548.7 ns (kick at code +15) for 534 ns before (step at code +15); ss_cold gives 501.1 ns, tt 381.4 ns and ff_hot 500.8 ns (signoff sim settle, schematic, commit b9745d3).
31. **C1's carried offset follows the previous sub-DAC level.** The C1 miss of item 25 comes from the pair of carried transfers in region 0, whose two transfers follow a B phase at level -1 and a B phase at level +1. Their offsets differ by 0.10 to 0.25 mV over the eight ff_hot samples, and over the 0.1 to 0.18 V between the points that difference reads as a slope error of up to 0.1%. With both transfers of that pair after the same B level, samples 1 and 2 read 0.029 and 0.026% for 0.096 and 0.062%, and C1's offset-free regions stay at 0.0025 to 0.030% (scratch decks of the mdac bench at ff_hot, schematic). C2's carried offset follows the previous A level by 0.01 to 0.04 mV. At the converter's input the effect is a few hundredths of an LSB, because a residue error after the first transfer counts half at the input and later ones less. The mdac bench now fits every region from transfers of one history, their place in the frame and the level before them, and refuses a region that mixes two. Three history frames at code 0 read the effect itself at inputs within 10 mV of each other, printed as history_offset_c1_uv and history_offset_c2_uv: 128 and 9.4 uV at tt, 12.1 and 0.5 uV at ss_cold, 32.7 and 4.2 uV at ss_hot and 155 and 12.8 uV at ff_hot without mismatch (make mdac plan, schematic).

32. **Doubling error read from a fifth of each region.** The worst C1 figure of the earlier plan, 0.0657% at ss_hot in sample 1 at code +15, was the slope between two inputs 80 mV apart in a region 375 mV wide, and no fitted point came within 50 mV of either reference, where the op-amp's gain is lowest. A pair that close reads tens of microvolts of offset scatter as slope. The bench now fits every sub-DAC region of each capacitor at trim codes 0, +15 and -16 from three points or more that span at least 80% of the region's width, and an outer region must reach a residue beyond 0.48 V at its input or output. mdac_post.py refuses a region that misses any of these. Only the first transfer of a frame can reach a reference at an end code whose offset pushes that region's output inward, so each code needs about 40 phases, 122 in all (26 frames, 96.5 us). A region's points share their kind (first or carried) and the previous sub-DAC level, but no longer their place in the frame: in the reference run at tt (reltol 1e-5, 5 ns step), points at the second and fourth transfer of a frame lie within 8 uV of their region's line, as do those of one place. The history frames of item 31 are gone. The offset of a carried transfer moves by about 8 mV between mismatch samples (ss_cold, samples 1 and 2, scratch deck), so each frame keeps its residues inside their level's range and within 0.515 V for 12 mV of offset, and a residue that the offset pushes up to 125 mV past a threshold still counts as a point of its level's line, as the converter corrects it. Without mismatch the reference runs give 0.0093% through C1 and 0.0044% through C2 at tt, and 0.0174% and 0.0076% at ss_hot (scratch copies of the deck, schematic). The worst region of the bench's runs, C1 at code +15 in region -1 at ss_hot in sample 1, reads 0.0429% at reltol 5e-4 and 0.0465% in a copy cut to the +15 frames at reltol 1e-5 with a 5 ns step.
33. **Op-amp gain at the fast, hot corners.** The opamp bench gave 85.998 dB at ff_hot (code -16, 0.30 V out) and 84.90 dB at the crossing ff, 1.62 V, 125 C (code -16, 1.30 V out), against 86 dB. Printed operating points of a scratch copy showed two causes. At 0.30 V out the output NMOS XMO is within two Vdsat of the triode edge (0.15 V at ff_hot) and its output conductance triples. The first stage could not make up for it, because its NMOS cascode XMNCP had only 94 mV above its Vdsat of 0.19 V, with out1 held at the Vgs of XMO (0.63 V), and its conductance of 40 uS set the first stage's output resistance. Neither widening nor lengthening XMO helped (83.3 to 86.0 dB over twelve sizes at ff_hot), since any lower Vdsat of XMO also lowers out1, and neither did moving vbnc (76.6 to 86.0 dB). At 1.30 V out and 1.62 V the PMOS load XMOL was 92 mV above its Vdsat of 0.228 V. The cascodes XMNCP and XMNCN are now 96/1 um, and XMOL is 192/2 um on a reference of its own (XMBO, XMPO, 10 uA), six times XMPO as before, which lowers its Vdsat to about 0.16 V. The opamp bench then gives 88.66 dB at ff_hot, 91.32 dB at ss_hot, 95.94 dB at ss_cold and 96.32 dB at tt, and 88.04 dB at ff_hot_1v62, and the row gain_end_codes is judged at every corner. The sampling loop's margin is 65.43 deg at ss_cold and 60.71 deg at ss_cold_low_rc (61.06 deg before), settling 543.4 ns at ss_hot and power 0.763 mW at tt (signoff sim, no mismatch, schematic).
34. **Trim step read at an assumed weight.** The trimdac bench scaled its DC sweep of the op-amp offset by 63/128, while the trim bench measured the offset's weight at the input as 0.4977 to 0.4993, because the sampling capacitors' top-plate junctions and wiring add charge from vcm in every carried transfer (item 23). The bench now runs a short transient of the core, clock generator, ladder, bias and sub-DAC through S F A B A at trim codes -8, 0 and +8, reads the auto-zero level and the residues at the end of the offset-free and the first carried A phase, takes the input shift as (21 r4 - 20 r2)/128, prints the slope of that shift over the auto-zero level as weight and scales the sweep by it. Over four samples at every corner the weight is 0.4970 to 0.5001, and trim_step reads 0.8042 LSB at tt in sample 1 with three of 16 runs above 0.8 LSB (trim_range 12.119 to 12.301 LSB), so trim_step stands in signoff/pending. The row trim_levels holds 0.8 LSB at the largest weight, 6.248 mV. The run costs about 60 s of CPU against 13 to 38 s before, because each of the 32 operating points of the sweep needs about 700 Newton iterations under gmin stepping (signoff sim trimdac, schematic).
35. **Repairs tried on the schematic and not taken.** Three changes were simulated and not merged, because each broke another row or the CI budget. (a) Trim step: a string of 324 units (tap step 6.16 mV), fine units of sixteen resistors and input and auxiliary pairs of four times their area (w=16 l=2, degeneration w=2.85 l=41.62) brought trim_step to 0.7844 to 0.7990 LSB and trim_range to 12.082 to 12.167 LSB over four samples at every corner, but settling at ss_hot became 621 ns, the circuit grew from 3936 to 4812 equations, a trimdac run took 216 s and a trim run 696 s for 8 conversions. With a 15 pF vcm filter and the op-amp of item 33 the same pairs settled in 562.3 ns at ss_hot. (b) Auto-zero leakage: a 4 um LVT NMOS with a 28/0.9 um LVT PMOS and a half-size dummy on x leaked at most 26 pA into x over 0.3 to 1.3 V out at ff, 1.62 V, 125 C (1.33 nA before), kept the sampling loop at 62.3 deg at ss_cold_low_rc and moved the residue by +1.5 to -3.6 mV, and the settle bench at that crossing gave 806 ns because the held residue leaves vout at 1.40 V, where the switch still leaks 0.6 nA. The added capacitance on x lowered the offset weight to 0.485 at ff_hot, so trim_range fell to 11.84 LSB there, and one ss_cold sample read a weight of 0.36. (c) vcm filter of 6.25 kOhm and 15 pF: the same time constant with half the kick, settling at ss_hot 501.4 ns (signoff sim settle, with the switch of (b)). None of these was run with the trim and dc benches together, and none is in the circuit. The ss_cold weight of 0.36 in (b) was an error of the bench's integration (section 3 item 12), not of the switch; item 36 mends the leak with a T-switch instead.

36. **Auto-zero switch leaking into the summing node.** At ff, 1.62 V and 125 C with low passives (crossing ff_hot_1v62), the mdac bench without mismatch read 0.184% through C1 and 0.215% through C2, both in region +1 at code 0, where every other region read 0.019% or less, and the settle bench read 988 ns. The PMOS half of the single auto-zero pair (LVT, w=4 l=0.35) sat between x and vfb with its gate at vdd, only about 0.3 V above vout near 1.3 V, and leaked about 1.3 nA into x, which Cf integrated through every amplify phase. The switch is now a T-switch: an inner LVT pair of 4/8 um on x driven by az, an outer pair of 8/16 um on vfb that is closed while fbk is open, and an LVT NMOS (w=1) that holds the middle node azm at vcm while fbk is closed. The inner pair opens with the early enable as before, the outer pair about 20 ns later when fbk closes, so the outer pair's charge never reaches x, and while the switch is open the inner pair has about 0.1 V across it with its gates at the rails. The outer pair was first driven by smp, which opened it only 1 to 4 ns after the inner pair and doubled the load on smp_b beyond the 40 fF of the clockgen bench. The sizes come from the sampling loop's phase margin at ss_cold_low_rc (loop bench, schematic, outer pair on smp): 2/4 and 8/16 um gave 57.6 deg, 3/6 and 12/24 um 64.0 deg, and 4/8 and 8/16 um 66.1 deg, against 60.7 deg for the single 2/4 um pair. The committed switch gives 0.0194% (C1) and 0.0092% (C2) at ff_hot_1v62 in the mdac bench, 500.9 ns there in the settle bench (the clock glitch of README section 4), 544.5 ns at ss_hot, and 66.09 deg at ss_cold_low_rc and 70.97 deg at ss_cold in the loop bench (signoff sim, schematic, no mismatch). The larger inner pair adds charge and capacitance on x and lowers the offset weight by 0.2 to 1.0%: over four samples at every corner the trimdac bench reads weights of 0.4929 to 0.4963 for 0.4968 to 0.4984 with the single pair, trim_range 12.085 LSB at worst for 12.128 LSB, and trim_step 0.8031 LSB at worst with one of 16 runs above 0.8 LSB for 0.8047 LSB and five (the same bench with Gear, section 3 item 12). Two benches changed with the switch. In F and A the loop bench held x at its operating point through 10 GOhm from vfb; without the leaking PMOS the junction leakage of the switches on x then pulled the op-amp off its operating point at ss_hot and ff_hot_1v62, and the flip and amplify loops had no unity-gain crossing. The hold is now 100 MOhm, which leaves the margins of the single pair as they were (65.435 deg at ss_cold). In the mdac bench the new offset moved C2's region +1 at code -16 to 298.6 mV of the 300 mV that the fit needs in the first sample at tt and ss_cold, since its lowest point was the third carried transfer of a frame. That region's frame at +0.3575 V now starts at +0.335 V, whose offset-free transfer puts a point at 172.6 mV in every sample. The switch's own charge moved the untrimmed offset to -1.165 to +0.337 LSB over the sign-off run's 16 runs (-0.919 to +0.305 LSB before), and `make far-trim` for a die that reads 11 LSB high now ends on trim code -15 with the transition -0.447 LSB (+-0.125) from the ideal, outside the target's 0.4 LSB (signoff/pending, far_trim).

37. **vin driven from a high source impedance.** At tt, untrimmed, with 47 kOhm and 10 pF at the pin, inputs alternating between 0.307 V and 1.291 V converted to 250, 6 and 251, where the ideal codes of the source voltages are 253, 1 and 253, because the pin had not reached the source voltage when the sampling phase ended. Through 100 ohm with 10 pF the same inputs convert within 1 LSB. Every bench drives vin through 100 ohm with 10 pF, and README section 2 now gives that drive for the pin. A higher source impedance has not been characterised.

## 2 Logic and simulation

1. **Redirection inside .control.** In an ngspice `let` expression, `>` redirects the output to a file. Comparisons in control blocks use `gt` and `lt`.
2. **Vectors lost after an operating point.** An `op` in a control block starts a new plot, and the transient's vectors are no longer found by name. Benches read each vector before the next analysis, or name its plot.
3. **Unknown bits in Icarus 13.** `$isunknown` on a concatenation of outputs reported x for known bits. The testbench copies the outputs into one vector first and tests that.
4. **Seeded random numbers.** `$urandom(seed)` reseeds the generator on every call and returned one value again and again. The testbench keeps its seed in a variable and draws with `$random(seed)`, which updates it.
5. **vlnggen output name.** `ngspice vlnggen` names its library after the first .v source and wrote `.so` for SystemVerilog sources. The Makefile ran it in its own folder and renamed the result; the library is now built by Verilator directly with the project's own shim (item 10).
6. **No reset edge at time zero in Verilator.** An asynchronous reset that is low from time zero gives no falling edge, so the registers kept their initial values until the first clock. The sequencer releases rst_n through two flip-flops and holds the sampling phase until the second one is set.
7. **Trim search end.** A usual successive-approximation search keeps a bit while the read-back is below 128 and ends on the largest code that reads 127, a whole step away from the intended side. The search ends on the lowest trim code that reads 128 or more at the test input, with higher trim codes raising the output code, and a sixth decision checks the neighbour where the fifth one left it.
8. **Stale netlist in a scratch deck.** A scratch deck included an old copy of the cell netlist after the cell had changed and simulated the old circuit. Decks include the cells through the sign-off command's netlist or by a path inside the project.
9. **Converter bench without the sequencer library.** In a checkout where `make cosim` had not run, the dc bench failed with "read-back without its valid strobe (bits 'xxxxxxxx')", because ngspice only logged that it could not open the d_cosim library. The converter session now checks for the library before loading the circuit and stops with a message that names it and `make cosim`.
10. **Outputs of the sequencer lost now and then.** In the sign-off run of one commit, one trim run had a conversion with no valid strobe, and in another a conversion read code 11 where the same conversion earlier in that session had read 127. The sign-off run of the next commit, with the same circuit and logic, did not fail, nor did a lone trim bench at tt in the first run's folder, so the failure was not reproduced. Valgrind on a deck with two transients of a small d_cosim model showed d_cosim branching on memory that it allocates and never sets; its source shows that this memory is its record of the outputs it has driven, with which it compares each output it is given, while the output nodes start at ZERO. When the record happens to hold ONE, a rise to ONE is not driven and the node stays low until the output falls again, so whether a select or valid is lost depends on what the memory held before. This fits both failures; that it caused them is not shown. With a test aid that makes such memory read ONE, the library that ngspice's vlnggen builds lost the first sampling, flip and amplify phases of a conversion. The sequencer's library is now built by Verilator directly with the project's shim (rtl/alfric_cosim_shim.cpp), which reports every output, all ZERO, at its first step, so the record matches the nodes before any output changes; with the same aid it gives the same edges as without it (tests/test_cosim_shim.py). The shim also keeps its record of driven outputs per instance, where ngspice's shim keeps one for all instances in the library.
11. **Disagreeing read-backs out-voted.** The trim search took the majority of the conversions of each decision, and its unit test asserted that a read-back 3 codes off was out-voted, so a tester with a flaky read-back trimmed on a garbled code. Noise near the transition moves a read-back by a code, never by three. A decision whose conversions differ by more than 2 codes now aborts the search and restores the trim pins, and the unit tests assert the abort for spreads of 3 to 7 codes and the vote for spreads of 1 and 2.
12. **Loop syntax in control blocks.** `${name}_b` is not expanded inside a `foreach` of an ngspice control block. The clockgen bench builds its per-switch vectors by name instead.
13. **Runs of one bench collide.** Two `signoff sim` runs of the same bench in one checkout share their output folder and empty each other's results. Each concurrent run takes its own `--out`.

14. **Settle bench's own check failed at the slow corners.** The first version of settle_post.py required the residue held in each B phase to end within 0.1 V of +0.5 V, and failed at ss_cold and ss_hot with +0.347 V at code -16. C2 samples vout without auto-zero, so the held residue carries the op-amp's offset with the trim shift, up to about 0.15 V at an end code. The check now allows 0.25 V there and keeps 0.1 V on the two steps, which start from an auto-zeroed flip.
15. **Mismatch draws of scratch decks.** A deck copied out of a sign-off run folder and run by hand in ngspice drew other mismatch samples than the same deck under signoff, because the kit's Monte Carlo parameters depend on the compatibility mode. A scratch deck repeats the sign-off draw only with `set ngbehavior=hsa` in its .spiceinit.
16. **Transient in the op-amp's gain bench.** A slewing and settling transient at the end codes stopped with 'timestep too small' and cost 167 s, so the opamp bench is DC only. Its servo that sets the output level has a gain of 1000, because a unity servo let the end codes' 97 mV input shift move the output levels by as much.
17. **mdac bench points of two kinds.** The first phase plan of the mdac bench fitted offset-free and offset-carrying C1 transfers in one region and gave C1 slopes 0.7% to 63% off. Only the first A transfer after a flip is free of the op-amp offset, because C1 stays on the summing node from F into that A phase, while every later transfer starts from a capacitor that sampled with its top plate at vcm. Each region's pair of points is now one kind of transfer, and the post script stops with an error when a region mixes them.
18. **Forced sub-DAC levels changed too early.** In the mdac bench the forced levels first changed 3 ns after the clock edge, as in the settle bench. At ss_hot the last phase's sub-DAC switch opens about 4.5 ns after the edge, so the change drove C1's bottom plate from VRL to VRH with its top plate floating, to 1.9 V at a 1.62 V supply, and charge leaked into the summing node: C2 read 5.66% at code +15 and the residue came out 14 mV low. The levels now change 10 ns after the edge, inside the strobe, in the settle bench too (section 1 item 30).
19. **Startup figure read as missing its prefix.** At ff, 1.98 V and -40 C the startup bench printed settle_us = 0.00043, which signoff took for a figure without its unit's prefix and left unjudged. The startup bench now lists settle_us as printed.

## 3 Simulation time and method

1. **Conversion time.** One conversion on transistors first took 47 s of CPU time at tt with a 5 ns step limit, about two thirds of it in device evaluation. The step limit was dropped (the clock edges and the logic events set the breakpoints) and the KLU solver was selected. Device bypass halved the evaluation time but changed a residue by 0.3 V and moved the code, so it is not used.
2. **Comparator latch flipped by the trapezoidal rule.** In `make reset-check` the conversion after an input below VRL gave code 182 for 215: the high comparator's StrongARM latch, settled with its inputs, tail and reset gates static, flipped in one time step about 12 ns into the strobe, and the trapezoidal ringing on its output showed in the waveform. A 2 ns step limit did not help. With Gear integration the same run gives 216, equal to the clean conversion of that input, and clean_low and after_above_vrh read back. The converter sessions now use Gear, which costs about a quarter more CPU time (reset check 476 s against 379 s). In the sign-off run before the change two trim runs at tt ended on a last residue beyond +-0.5 V and two gave trimmed offsets near -2.7 LSB with untrimmed offsets near 0; with Gear the trim bench at tt, ss_cold and ss_hot (4 samples each) gave trimmed offsets of -0.399 to +0.221 LSB.
3. **Sign-off time-out on a slower machine.** An earlier CI run of the whole configuration, repeated on a slower machine, took 12325 s and failed only because two of the 32 mdac runs passed the sign-off tool's 30-minute time-out; the other 30 took 20 to 28 minutes (about 7 on the earlier machine). Each run ends by its own step count and the time-outs only guard against a hung tool, so they are set from the measured runs with room for a machine twice as slow (patience = 2). The residue amplifier and trim benches, 48 runs, are not in the sign-off run until their cost is counted against the CI budget.
4. **Reset overhead in every conversion.** Each conversion of the dc and trim benches was a transient of its own from reset, 12.4 us and an operating point for 10 us of conversion. The sequencer converts without pause once reset is released, so the converter session now runs its conversions back to back in one transient. ngspice halts it in cycle 9 of each conversion (`stop when time > ...`), the code is read, the input and trim pins are changed with `alter` while the next sampling cycle is still 0.2 us away, and `resume` continues. A change of supply or temperature starts a fresh transient. The second of two conversions at 0.9 V cost 38.3 s of CPU time at tt (`make`), and the dc bench at tt took 11 minutes for its 13 conversions.
5. **Integration settings that break conversions.** Three settings cut the CPU time of a conversion and were measured against the default (Gear, reltol 1e-3, chgtol 1e-14, largest step 10 ns) with `tools/convert.py` at tt. The trapezoidal rule cost 37.6 s against 41.8 s but changed the digits of the second conversion at 0.9 V (D1 from +1 to 0), so the latch problem of item 2 is not gone. A charge tolerance of 1e-13 C cost 23.1 s and moved the last residue at 0.9 V by 1.9 mV, but at 0.342 V it gave code 12 for the ideal 10 with a last residue of -796 mV, where the default gives code 10 and -7.4 mV (digit 5 became +1 for -1). 3e-13 C cost 14.0 s and moved the last residue by 11 mV. A largest step of 20 ns or 40 ns with chgtol 1e-13 gave codes 154 and 55 for 153. None of these is used. The break at 0.342 V was traced in a scratch deck that saved the high comparator's nodes: in the gap after the rising edge at 9.5 us both comparators decided correctly (vout 255 mV below th_hi), and 19.4 ns into the strobe, as the next phase's switches closed, the fully regenerated StrongARM latch went from oa 1.80 V, ob 0 V to oa 0.6 V, ob 1.5 V in a single step of 0.55 ns and stayed there. A latched StrongARM holds no current and cannot be turned over by a few millivolts at its inputs, so this is the integration step jumping between the latch's two solutions, as the trapezoidal rule did in item 2, not a weakness of the comparator. With the default tolerance the steps at that instant stay small enough. A log of every attempted time point showed how it happens: a step of 2.4 ns that crossed the strobe's fall was rejected, and the retry of 0.55 ns, about ten times the latch's regeneration time, started Newton from the rejected attempt's node voltages, in which the comparators were in reset, and converged on the other state. 5e-14 C still gave code 154 for 153 at 0.9 V. A scratch testbench with a breakpoint source 0.8 ns before each strobe fall kept every code at 0.342, 0.9 and 1.26 V with chgtol 1e-13 and cost 20 to 21 s a conversion, with last residues within 2 to 3.3 mV of the default. The breakpoint time is fixed to the tt strobe, which moves with the gap delay at other corners, and the cost is still above the 15 s budget, so it is not in the benches.
6. **Settle bench cost.** The settle bench must hold a rising and a falling 0.5 V step and the kick of a sampling capacitor at three trim codes within 90 s of CPU. Six frames of S F A B at 1 us a phase (24.5 us) cost 125 s at tt with reltol 1e-4, and 88 s at reltol 3e-4, where the settling time at code +15 moved from 432 to 500 ns, so that tolerance is too loose for a 0.1 mV window. The bench now runs S and F at 0.5 us, leaves B out of the falling-step frames (15.5 us in all), uses KLU and a largest step of 20 ns: 90 s at tt, with every figure within 5 ns of the same deck at a 10 ns step (103 s) and a 5 ns step (99 s).
7. **Conversion cost after the repairs.** The clock generator's RC delays switched on both clock edges and cost about 45% of a conversion. With the sequencer model's delay at 0.5 ns the old generator cost 82.0 s a conversion at tt (scratch copy, loaded machine), against 38.2 s with 5 ns. The retimed generator, whose delays start on the rising edge alone, was tried in three forms with `make` at tt, each giving code 153 for 0.9 V: selects changing at the strobe's start (48.6 s), the same with a 5 ns model delay (40.5 s), and selects changing after the strobe (47.3 s), which is the committed one. With the repaired op-amp, the split trim tree and the comparators' idle clear added, the second conversion of `make` costs 58.9 s on an idle machine, and 46.9 s in a scratch copy whose sequencer model has 5 ns of delay. The 0.5 ns model delay thus costs about 12 s a conversion, and the new clock generator, op-amp, ladder and idle clear together about 9 s against the first converter at 5 ns (38.2 s). The budget of 20 s is not met and stands in signoff/pending; the sign-off run still fits its time (README, section 6).
8. **mdac bench cost.** The bench needs two points of one kind of transfer in each sub-DAC region of each capacitor at three trim codes, because only a frame's first A transfer is free of the op-amp offset: twelve frames and 61 phases, 48.55 us. Its cost follows the phases, about 400 time points each, most within 50 ns after each clock edge. At reltol 2e-4 it costs 206 to 271 s a run under load (179 s at tt with two runs at a time), within 0.0024% of a run at reltol 1e-5 with a 5 ns step (491 s). reltol 1e-4 cost 199 s, 3e-4 cost 159 s at the bound of 0.003%, 1e-4 with trtol 25 cost 132 s with figures 0.0042% off, and Gear cost 283 s. The 32 runs would take about 2 CPU-hours, so the bench runs from `make mdac` outside the sign-off run. A profile of that deck at tt (169.7 s, 123,111 Newton iterations) gave 307 accepted and 107 rejected points a phase, the rejections set by the truncation error and not by Newton, and the points spread over the clock edge, the strobe, the forced levels and the switches closing. Moving the deck's select, input and trim changes onto the clock's own corners saved 4% of the points, and a step limit of 100 ns instead of 20 ns saved a few percent more with the figures within 0.00014%. With matched histories (section 1 item 31) the plan grew to 17 frames and 85 phases (64.5 us). Against a run of that plan at reltol 1e-5 with a 5 ns step (504 s at tt), reltol 2e-4 agrees region by region within 0.0013% at tt and 0.0015% at ff_hot and within 0.0044% at ss_hot in one region (0.0027% in the printed figures), at about 250 s a run and 150,000 to 162,000 iterations. reltol 3e-4 was 0.0044% off at tt, reltol 5e-4 0.0096% in one region at ff_hot while the printed worst agreed within 0.0012%, and chgtol 1e-13 with reltol 1e-4 (120 s) moved every carried offset by 0.15 to 0.45 mV and one C2 region by 0.023%. The 32 runs take about 2.2 CPU-hours, against the sign-off run's 200 CPU-minutes in all, so the bench stays in `make mdac`. The whole-region plan of section 1 item 32 holds 122 phases (96.5 us), because a search over frames of one to four transfers, with the residues kept in range for 12 mV of offset, found no plan of fewer than about 40 phases for any trim code. Without mismatch it costs 169 s at tt and 131 s at ss_hot at reltol 1e-3, but its regions then lie up to 0.0065% from a run at reltol 1e-5 with a 5 ns step at tt (C1, region 0, code 0) and 0.0032% at ss_hot. reltol 5e-4 agrees within 0.0024% at tt and costs 291 s there. In a short deck of three frames reltol 2e-3 moved one residue at code -16 by 38 mV and trtol 20 moved residues by 3 to 40 mV, so neither is tried on the bench. The bench runs at reltol 5e-4 and costs 253 to 347 s a run at tt and ss_hot and 372 to 514 s at ff_hot (signoff sim, commit f71624d), above the 240 s that the sign-off run can hold, so it stays in `make mdac`.
9. **Truncation tolerance with XSPICE devices.** ngspice lowers trtol from 7 to 1 in any circuit with XSPICE devices, so the d_cosim sequencer holds every step of the converter to a seventh of the usual truncation error; `.options trtol` does not change it, the control variable xtrtol does. xtrtol 3 with a largest step of 20 ns (without one, ngspice limits the step to tstep, 10 ns) cut a conversion at tt from 27,382 to 21,038 Newton iterations, with every code and digit of 0.342, 0.9, 1.26, 0.614063 and 0.749609 V unchanged at tt, ss_cold and ff_hot and the last residues within 1.3 mV, and a clock cycle took about 350 accepted time points against 555. In the sign-off run of a fresh clone with these settings, the trim search of ff_hot sample 3 converted at trim code -4 to a last residue of -795 mV and code 128 instead of 125, stopped on code -4 and left the trimmed offset at -3.30 LSB. The same session with trtol 1 and no step limit gives 125 there, so both settings are withdrawn and the conversion keeps its earlier cost. xtrtol 5 and 7 had already changed a late digit at 1.26 V, and without the comparator change of section 1 item 24 xtrtol 7 gave codes 151, 64 and 160 for 153, 10 and 153. The cause was a comparator decision turned over after its tail cut-off (section 1 item 29). With the keep nodes of that item, xtrtol 3 and a 20 ns step limit are used again: the codes and digits of the five inputs are unchanged at tt, ss_cold and ff_hot with last residues within 0.92 mV, the ff_hot sample 3 search ends on trim code 0 as with trtol 1, `make reset-check` passes 11 of 11, and the second conversion of `make` took 35.3 s against 45.0 s for the earlier tree run beside it (22% less, two runs on a lightly loaded machine), about 29 s on the scale of the 37.1 s measured before. Looser settings were measured on the same five inputs with the new comparator against the earlier tree at its defaults. xtrtol 5 (31% fewer Newton iterations) and xtrtol 7 (41% fewer) keep every code but move the last residue by up to 2.06 mV at tt and 6.9 mV at ff_hot. xtrtol 3 with reltol 2e-3 moves it by 2.72 mV at tt. xtrtol 3 with chgtol 1e-13 (54% fewer) gives code 55 for 80 at 0.614063 V, because one 0.94 ns step across the strobe's fall, the tail's cut-off, the reset and the precharge of the keep nodes left both SR latches in their other state. None of these is used.
10. **Step limit of the clock generator bench.** A largest step of 2 ns in the clockgen bench, whose `tran 0.2n` limits the step to 0.2 ns, cut its CPU at tt from 91.9 to 16.2 s, but the transitions that no source breakpoint marks were stepped over: the rise time of az read 1.68 ns for 0.39 ns, its fall time was not found, break-before-make read 3.77 ns for 4 ns and retime_level 0.575 V for 0.223 V. The bench keeps its 0.2 ns step, and so does the comparator bench.
11. **Profile of a conversion by substitution.** Each block of the converter was replaced in turn by an ideal stand-in in a scratch copy of the `make` deck (tt, 1.8 V, 27 C, trim code 0, 0.9 V, a 22.5 us transient holding reset and two conversions, run in batch ngspice with the committed session's settings). Every stand-in kept code 153 in both conversions. The variants of one group ran side by side with a copy of the unchanged deck, because the CPU time of one and the same deck varied from 99.8 to 139.6 s between runs at other times on this machine. The following table gives each block's share as the CPU saved against the unchanged deck of its group (105.2 s and 108.0 s), with the Newton iterations of the transient (48,660 unchanged), which do not depend on the machine.

   | Replaced by a stand-in | CPU | Saved | Iterations |
   |---|---|---|---|
   | clock generator (XSPICE gates, latches and bridges with the same decode, 3 ns strobe lead, 15 ns strobe, 20 ns gap) | 57.6 s | 45% | 32,617 |
   | both comparators (sampling flip-flop on the strobe's rising edge) | 72.5 s | 31% | 40,459 |
   | ladder (behavioural thresholds, vtp, vtn and vcmf at vcm) | 83.9 s | 20% | 49,734 |
   | sub-DAC (behavioural level and two switches) | 89.7 s | 15% | 47,666 |
   | op-amp (one-pole transconductor, 80 dB, 53 MHz) | 98.9 s | 8% | 48,967 |
   | sequencer model delay 5 ns for 0.5 ns | 101.3 s | 6% | 47,116 |
   | bias (two 10 uA sources) | 105.2 s | 3% | 48,482 |

   The shares overlap, because every device is evaluated at each iteration that any block causes, so they add up to more than the whole. Device evaluation took about three quarters of the transient (ngspice's `rusage`), and a micro deck of 200 devices gave about 1.5 us an iteration for every MOS size and type in the converter and 0.11 us for a resistor unit, so the per-iteration cost follows the device count: clock generator 144 MOS, comparators 126, ladder 75 MOS and 507 resistor units (each with an inner node and two parasitic capacitors, which also enlarge the matrix), sub-DAC 78, op-amp 53. The clock generator also sets a third of the iterations and 42% of the rejected time points (2,905 against 1,683 with its stand-in), from its RC ramps and the edges it spreads over the first 30 ns of each cycle. A histogram of the accepted time points over the clock cycle gave 343 a cycle, about 230 of them in the first 30 ns after the rising edge and 46 in the 5 ns after the falling edge, where the stand-in needs 15: the generator's ramp, gap and retiming nodes all switch on the falling edge although no switch moves there. The shared-library session of `make` cost 8% more CPU than the batch deck in the same period (112.7 s against 104.5 s for the same 22.5 us), which bounds the cost of its status callback, output logging and read-back. No cut in the circuit has been made from this profile yet.
12. **Trapezoidal steps in the trimdac bench's weight transients.** With the T-switches tried for section 1 item 36, the trimdac bench read the offset weight as 0.35 to 0.36 at ss_cold and 0.51 to 0.54 at tt in single mismatch samples, so trim_range read 8.7 LSB there, and the single pair had read 0.748 at ff_hot in sample 2. In a copy at ss_cold without mismatch that read 0.5128, the offset-free residue at trim code +8 came out 3.1 mV high. One trapezoidal step of 2.76 ns across the end of the gap left the retiming node phase_s, which floats in the clock-high half, at 0.78 V, where steps of 0.05 ns keep it at -0.04 V, and az then closed for about 4 ns in F. A step limit of 2 ns or 5 ns still read 0.511 and 0.480, reltol 1e-4 read 0.4970 and Gear 0.4971, at 44 s and 33 s of CPU for the three transients against 21 s. The bench now integrates with Gear, as the converter sessions do (item 2). Over four samples at every corner the weights of one corner then lie within 0.0007 of each other, and ff_hot sample 2 reads 0.4981 to 0.4984 with the single pair, like the other samples.
