<!-- ======================================================================= -->
<!-- README.md  ALFRIC 8-bit algorithmic ADC macro on SKY130                 -->
<!-- ======================================================================= -->

# ALFRIC

ALFRIC is an 8-bit, 100 kS/s algorithmic ADC macro on SKY130 for a 1.8 V microcontroller. It converts a single-ended input of 1 V peak to peak around Vcm = 0.8 V with the 1.5-bit-per-cycle redundant signed digit (RSD) algorithm, one digit a clock cycle, ten cycles a conversion at 1.0 MHz. One residue amplifier is reused for every digit. It is a three-capacitor MDAC in which the feedback capacitor Cf holds the residue for the whole conversion, while C1 and C2 take turns: one doubles the residue against the sub-DAC level, and the other samples the op-amp output for the next cycle. A signed 5-bit trim DAC in the op-amp's folding branches removes the offset, and a tester procedure sets it.

## 1 Block diagram

The blocks are hand-written SPICE subcircuits in cells/, and the sequencer with the RSD shift-and-add is SystemVerilog in rtl/, run inside ngspice through d_cosim and Verilator, with the project's own shim between the two (rtl/alfric_cosim_shim.cpp).

```
 vin ──[S]──┬── Cf ──┐                            ┌── comparator hi ──┐
            ├── C1 ──┤ X ──[- opamp ]── out ═ vfb ┼── comparator lo ──┤
            └── C2 ──┘    [+ trimdac]             └── C1/C2 sample    │
 vcm ── top-plate return   ▲    ▲                                     ▼
 vcm ── RC filter (vcmf) ──┘    │ vtp, vtn                     alfric_seq (SV)
 VRH, Vcm, VRL ── ladder ───────┴── th_hi, th_lo                 │      │
 VRH, Vcm, VRL ── subdac ── C1 or C2 bottom plate ◄── hi, lo     │      ▼
 bias ── opamp, trimdac        clk ── clockgen ◄── sel_s/f/a/b ──┘  code[7:0], valid
 trim[4:0] ── ladder tap select
```

## 2 Pins

The macro cells/alfric.sp has the following pins.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | input | 0.3 to 1.3 V, driven through 100 ohm or less with 10 pF at the pin, sampled in cycle 0 |
| vrefh, vcm, vrefl | reference | 1.3 V, 0.8 V and 0.3 V, each driven through 100 ohm or less with 100 pF at the pin |
| clk | input | 1.0 MHz |
| rst_n | input | low holds the sampling phase; release starts a conversion on the third rising edge |
| trim[4:0] | input | signed offset trim code, two's complement |
| code[7:0] | output | result, changes on the falling edge of cycle 9 |
| valid | output | high for one clock period while code is new |

A source of tens of kilohms on vin does not settle the sampling capacitors within the sampling phase and fails.

## 3 Thresholds

The specification places the sub-ADC thresholds at Vcm ± 0.25 V. ALFRIC places them at Vcm ± 0.125 V. At ± 0.25 V the upper threshold sits on the edge of the RSD window, so any outward comparator offset sends the residue beyond the reference, and the ideal 8-digit transfer has a code 127 that is 1.5 LSB wide. At ± 0.125 V every comparator offset up to ± 125 mV is corrected and the transfer is uniform. The change is visible at the pins: the ideal code is floor((Vin - VRL)/LSB - 1/4), with LSB = 1 V/256, so the mid-scale transition lies at Vcm + LSB/4, and one code in four differs by one from the ± 0.25 V variant. Every bench compares with this ideal algorithm (alfric/ideal.py).

## 4 Results

The figures below come from the sign-off run of commit f56841b, which gave every figure of the run of commit 477656d again, every block as its schematic, since no layout is drawn yet (the sign-off run inside `bash .ci/run` on a fresh clone with an empty HOME, exit 0, last line SIGNOFF OPEN). Worst is the worst value over the corners tt, ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C) and, where a row has them, over its mismatch samples. Margin is the distance from the worst value to the limit.

| Row | Limit | Worst (schematic) | Where | Margin | Status |
|---|---|---|---|---|---|
| settling | at most 600 ns | 548.5 ns | ss_hot, kick at code +15 | 51.5 ns | met |
| loop_stability | at least 60 deg | 65.7 deg | ss_cold, sampling loop, code 0 | 5.7 deg | met |
| offset_trimmed | within +-1.5 LSB | +0.339 LSB | tt, sample 2 | 1.161 LSB | met |
| offset_untrimmed | reported | -0.919 to +0.305 LSB | 16 runs | | reported |
| trim_range | at least 12 LSB | 12.000 LSB | ss_cold, sample 3 | 0.0003 LSB | met |
| trim_step | at most 0.8 LSB | 0.806 LSB | ss_cold, sample 2 | -0.006 LSB | missed at the measured weight, in signoff/pending |
| conversion_tt | at most 2 LSB | 1 LSB | tt | 1 LSB | met |
| conversion | at most 2 LSB | 1 LSB | every corner | 1 LSB | met |
| power | at most 1 mW | 0.744 mW | tt | 0.256 mW | met |
| bias_startup | at most 10 us | 0 us | every corner | 10 us | met |
| logic_reset (Icarus) | 0 unknown outputs | 0 | digital | | met |
| doubling_error_c1 | at most 0.07% | 0.0429% | ss_hot, sample 1, code +15, region -1 (`make mdac`, see below) | 0.027% | met where run, ss_cold not run, outside the sign-off run |
| doubling_error_c2 | at most 0.07% | 0.0195% | tt, sample 3, code 0, region +1 (`make mdac`, see below) | 0.051% | met where run, ss_cold not run, outside the sign-off run |
| dnl, missing_codes, sndr, model_agreement | see the specification | not measured | | | the model is not built |
| logic_bench, flow_violations, flow_setup_slack, flow_hold_slack | see the specification | not measured | | | not built |

The configuration adds rows of its own for the repairs of the design review (doc/design_review.rst, R18 to R24) and for the clock generator's retiming and the trim string, which gate the sign-off run like the specification's rows. The following table gives them from the same run.

| Row | Figure | Limit | Worst (schematic) | Where |
|---|---|---|---|---|
| pair_linearity | loop.gm_ratio | at least 0.8 | 0.896 | ss_cold |
| folding_headroom | loop.fold_ratio | at least 1.3 | 1.47 | ss_cold, code +15 |
| vcm_filter | ladder.vcmf_tau_ns | at most 150 ns | 121 ns | ss_hot |
| latch_state_q, latch_state_qb | comparator.q_op, qb_op | q within 0.1 V of ground, qb 1.5 V or more | q 0.2 mV, qb at vdd | every corner |
| break_before_make | clockgen.bbm_min_ns | at least 1 ns | 4.01 ns | tt |
| retime_level | clockgen.retime_error_v | at most 0.3 V | 0.197 V | tt |
| c1x_gap | clockgen.c1x_gap_v | at most 0.3 V | 0.100 V | ff_hot |
| gain_end_codes | opamp.gain_min_db | at least 86 dB | 88.66 dB | ff_hot, 0.3 to 1.3 V, codes 0, +15 and -16 |
| trim_levels | ladder.step_max_mv | at most 6.248 mV | 6.245 mV | ss_hot |

At ff_hot, outside its row, the opamp bench gives 86.0 dB (85.998 dB). The settle bench holds a rising and a falling 0.5 V step and the kick of C1 joining vout from VRL at trim codes 0, +15 and -16. Several of its figures read 500 to 501 ns because the clock's falling edge in mid-phase couples a glitch of about 0.15 mV for 0.2 ns into vout, which the 0.1 mV window counts.

The trim bench runs the tester search at 1.8 V and 27 C on each corner's process with four mismatch samples, then converts once at the centre code at the corner's supply and temperature and brackets the trimmed mid-scale transition with three more conversions, 8 conversions at tt and 9 elsewhere. The search set code -1 in four runs, 0 in eight and +1 in the four runs of sample 2, and every trimmed transition lies within -0.202 to +0.339 LSB of the ideal. The bench also divides the shift of the input-referred offset between trim code 0 and code +8 or -8 by the shift of the op-amp's auto-zero level: 0.4977 to 0.4994 over the 16 runs, 1.1 to 1.5% above the 63/128 by which the trimdac bench scales its sweep (design notes, section 1 item 23). The trimdac figures therefore read about 1% low, and the mean step over eight codes from the conversions reaches 0.8027 LSB in sample 1 at ff_hot's process; this stands in signoff/pending as trim_factor.

The eight inputs of the dc bench are four code centres and four points 0.15 LSB from a transition, two on each side. In each dc run the tester search set trim code -1 in five conversions, and the eight inputs then converted within 1 LSB of the ideal algorithm at every corner. Every open row stands in signoff/pending with its reason.

The op-amp's wider cascodes and separate output-load reference, the trimdac bench's measured weight and the whole-region mdac fit came after the sign-off run above. Their figures come from `signoff sim` on the schematic at every corner: trim (four samples) gave trimmed offsets of -0.263 to +0.128 LSB, dc 1 LSB, settle 543.4 ns at ss_hot, loop 65.4 deg at ss_cold, opamp 88.66 dB at ff_hot, and trimdac (four samples) a largest step of 0.806 LSB at the measured weight. The whole `bash .ci/run` was not timed again on a fresh clone for this tree. The trimdac bench now costs about 60 s a run (16 runs).

One planted circuit fault runs in the sign-off run: tests/faults/ladder_unit_node.patch joins one resistor of a fine ladder unit to the wrong pair of nodes, and the row trim_levels fails under it (7.26 mV at tt in a run made by hand) and passes without it (faults check passed).

`make mdac` runs the mdac bench outside the sign-off run (32 runs, section 6). It fits each sub-DAC region of each capacitor at trim codes 0, +15 and -16 from three transfers or more of one history (the kind of transfer and the previous sub-DAC level) that span at least 80% of the region's width, and each outer region reaches a residue beyond 0.48 V (design notes, section 1 item 32). At tt over eight mismatch samples the worst figure through C1 is 0.0318% (sample 1, code +15, region -1) and through C2 0.0195% (sample 3, code 0, region +1), from `signoff sim sweeps/mdac.toml mdac` on commit f71624d, schematic. At ss_hot over two samples the worst figures are 0.0429% through C1 (sample 1, code +15, region -1) and 0.0116% through C2 (sample 1, code 0, region +1), and at ff_hot over two samples 0.0297% (sample 1) and 0.0187% (sample 2); ss_cold was not run on this plan. The worst region, C1 at code +15 in region -1 at ss_hot in sample 1, reads 0.0465% in a scratch copy of the deck cut to the +15 frames at reltol 1e-5 with a 5 ns step, against 0.0429% in the bench. Without mismatch, scratch copies of the deck at reltol 1e-5 with a 5 ns step give 0.0093% (C1) and 0.0044% (C2) at tt and 0.0174% and 0.0076% at ss_hot. The earlier plan, which fitted each region from two transfers 20 to 80 mV apart, read up to 0.0657% through C1 at ss_hot.

`make far-trim` runs the tester search at tt with every conversion's input moved by 11 LSB either way, so that the converter stands for a die that reads 11 LSB high or low, and then brackets the trimmed transition with three more conversions (run on commit 477656d). For +11 LSB the search set code -14 in five conversions and the transition lies +0.288 LSB (+-0.062) from the ideal; for -11 LSB it set code +13 and the transition lies -0.340 LSB (+-0.113) from it. Both end inside the trim range within half a step.

`make crossings` ran each block's shortest bench at six crossings outside the locked corners, and doc/crossings.md records the results. settling (988 ns) and gain_end_codes (84.9 dB) are missed at ff, 1.62 V, 125 C with low passives, and both stand in signoff/pending with their causes and attempts.

`make reset-check` (reset and over-range on transistors at tt, every block as its schematic, one transient of 93.4 us, 254 s of CPU, run on commit f4627cc, whose circuits and session are those of this tree) passes all 11 checks: power-up reset, strobe times, the three clean conversions, the mid-conversion reset, 255 above VRH, 0 below VRL, the restart and the conversions after the inputs above VRH and below VRL.

## 5 Use

Two commands cover normal use.

| Command | Action |
|---|---|
| `make` | converts one DC input (VIN, default 0.9 V) twice, back to back, on transistors at tt and prints each code next to the ideal one with its CPU time |
| `make test` | what CI runs: builds the sequencer for d_cosim, runs the logic testbenches and the unit tests, then `signoff run signoff/alfric.toml`, and prints signoff/pending |

Longer runs are make targets whose results are recorded in section 4, and CI runs none of them. The following table lists them.

| Command | Run | CPU |
|---|---|---|
| `make reset-check` | reset and over-range on transistors at tt | about 6 min |
| `make far-trim` | the tester search at tt for die offsets of +11 and -11 LSB, two sessions side by side | about 10 min |
| `make mdac` | the mdac bench at the four corners with eight mismatch samples, through sweeps/mdac.toml | about 3 h |
| `make crossings` | each block's shortest bench at the crossings that the locked corners miss, through crossings/crossings.toml (doc/crossings.md) | about 30 min |

## 6 Tools

The project needs ngspice 45 with libngspice and d_cosim, Verilator, Icarus Verilog, Python 3 with pytest and numpy, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the specification. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

The cost of one conversion is measured with `make` (tools/convert.py, VIN 0.9 V), which converts twice in one transient at tt and prints the CPU time of each. The second conversion, 10 us back to back with the first, took 29.5 s on commit 477656d with two other runs on the 8 cores (Gear integration, KLU, ngspice's truncation tolerance for XSPICE circuits at 3 with a 20 ns step limit), against a budget of 20 s, which stands in signoff/pending with the attempts made (design notes, section 3). A dc run makes 13 conversions, five for the trim search and eight inputs, and a trim run 8 or 9. On the present op-amp (commit ad589f4's circuits) the second conversion of `make` took 56.8 s at tt with four other simulations on the machine, and the conversions of the sign-off run cost 51 to 65 s each.

The following table gives the cost of each bench in the sign-off run of commit ad589f4 inside `bash .ci/run` on a fresh clone with an empty HOME and nothing else running, timed from the files of each run. At most eight runs ran at once, so each time is about the CPU time of its run.

| Bench | Runs | Time a run | Total |
|---|---|---|---|
| trim | 16 (4 samples) | 456 to 520 s (8 or 9 conversions) | 129.0 min |
| dc | 4 | 820 to 839 s (13 conversions) | 55.4 min |
| trimdac | 16 (4 samples) | 48 to 94 s | 19.9 min |
| comparator | 4 | 169 to 174 s | 11.4 min |
| clockgen | 4 | 124 to 153 s | 9.6 min |
| settle | 4 | 113 to 130 s | 8.3 min |
| power | 1 (tt) | 311 s | 5.2 min |
| opamp | 4 | 19 to 52 s | 2.3 min |
| loop | 4 | 19 to 32 s | 1.6 min |
| ladder | 4, and 4 under the planted fault | 3 to 4 s | 0.5 min |
| startup | 4 | 2 s | 0.1 min |
| logic (Icarus) | 1 | under 5 s | 0.1 min |
| mdac | 32 (8 samples), not in the sign-off run | 253 to 514 s CPU (`signoff sim`, two runs at a time on a shared machine) | about 3 CPU-hours, from `make mdac` |
| model, flow | 16 and 1 | not built | |

The mdac bench costs 253 to 514 s a run against the 180 s that would let its 32 runs join the sign-off run, so it runs from `make mdac` and not in CI, and that cost and the settle bench's 113 to 130 s against 120 s stand in signoff/pending.

The whole `bash .ci/run` on a fresh clone of commit ad589f4 with an empty HOME, with the shared folder beside it as in CI, took 2044 s of wall time (34.1 minutes) and 243.4 CPU-minutes (user and system time of the run and its children) on this machine's 8 cores with nothing else running, exit 0, SIGNOFF OPEN. The conversions of that run cost 51 to 65 s each (trim and dc runs over their conversions), against 37 to 48 s in the run of commit f56841b, with the op-amp of design notes section 1 item 33 and this machine's speed both changed; the second conversion of `make` took 50.9 s on the earlier op-amp and 56.8 s on the present one, run side by side with four other simulations on the machine. The doubling rows are not in this run (section 4). On 2 cores the run should take about 125 minutes by its CPU time, which a 2-core machine's CI cut of 120 minutes would not hold; a 2-core run was not made.
