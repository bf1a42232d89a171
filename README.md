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

The figures below come from the sign-off run inside `bash .ci/run` on a fresh clone of commit f9a0414 with an empty HOME (exit 0, last line SIGNOFF OPEN), every block as its schematic, since no layout is drawn yet. Worst is the worst value over the corners tt, ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C) and, where a row has them, over its mismatch samples. Margin is the distance from the worst value to the limit.

| Row | Limit | Worst (schematic) | Where | Margin | Status |
|---|---|---|---|---|---|
| settling | at most 600 ns | 544.5 ns | ss_hot, step at code +15 | 55.5 ns | met |
| loop_stability | at least 60 deg | 70.97 deg | ss_cold, sampling loop, code +15 | 10.97 deg | met |
| offset_trimmed | within +-1.5 LSB | -0.319 LSB | ff_hot, sample 4 | 1.181 LSB | met |
| offset_untrimmed | reported | -1.165 to +0.337 LSB | 16 runs | | reported |
| trim_range | at least 12 LSB | 12.085 LSB | tt, sample 1 | 0.085 LSB | met |
| trim_step | at most 0.8 LSB | 0.8031 LSB | ss_cold, sample 2 | -0.0031 LSB | missed at the measured weight, in signoff/pending |
| conversion_tt | at most 2 LSB | 1 LSB | tt | 1 LSB | met |
| conversion | at most 2 LSB | 1 LSB | every corner | 1 LSB | met |
| power | at most 1 mW | 0.763 mW | tt | 0.237 mW | met |
| bias_startup | at most 10 us | 0.00018 us | ss_cold | 10 us | met |
| logic_reset (Icarus) | 0 unknown outputs | 0 | digital | | met |
| doubling_error_c1 | at most 0.07% | 0.0257% | tt, sample 2, code 0, region 0 (`make mdac` plan, see below) | 0.044% | met over two samples a corner, outside the sign-off run |
| doubling_error_c2 | at most 0.07% | 0.0330% | ff_hot, sample 2, code 0, region +1 (`make mdac` plan, see below) | 0.037% | met over two samples a corner, outside the sign-off run |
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

The MDAC core's auto-zero switch is a T-switch whose middle node is held at vcm while it is open, so that no device on the summing node sees vfb, which would leak into it at low supply, fast and hot (design notes, section 1 item 36). The settle bench holds a rising and a falling 0.5 V step and the kick of C1 joining vout from VRL at trim codes 0, +15 and -16. Several of its figures read 500 to 501 ns because the clock's falling edge in mid-phase couples a glitch of about 0.15 mV for 0.2 ns into vout, which the 0.1 mV window counts.

The trim bench runs the tester search at 1.8 V and 27 C on each corner's process with four mismatch samples, then converts once at the centre code at the corner's supply and temperature and brackets the trimmed mid-scale transition with three more conversions, 8 conversions at tt and 9 elsewhere. The search set code 0 in eight runs, +1 in the four runs of sample 2 and -1 in the four runs of sample 4, and every trimmed transition lies within -0.319 to +0.202 LSB of the ideal. The trimdac bench measures the weight of the op-amp's offset at the converter's input in a short transient of its own, integrated with Gear (design notes, section 3 item 12), and scales its sweep by it: 0.4929 to 0.4963 over its 16 runs.

The eight inputs of the dc bench are four code centres and four points 0.15 LSB from a transition, two on each side. In each dc run the tester search set trim code 0 (ff_hot) or -1 (the other corners) in five conversions, and the eight inputs then converted within 1 LSB of the ideal algorithm at every corner. Every open row stands in signoff/pending with its reason.

One planted circuit fault runs in the sign-off run: tests/faults/ladder_unit_node.patch joins one resistor of a fine ladder unit to the wrong pair of nodes, and the row trim_levels fails under it (7.26 mV at tt in a run made by hand) and passes without it (faults check passed).

`make mdac` runs the mdac bench outside the sign-off run (32 runs, section 6). It fits each sub-DAC region of each capacitor at trim codes 0, +15 and -16 from three transfers or more of one history (the kind of transfer and the previous sub-DAC level) that span at least 80% of the region's width, and each outer region reaches a residue beyond 0.48 V (design notes, section 1 item 32). With the T-switch, two mismatch samples at each corner were run (`signoff sim sweeps/mdac.toml mdac --samples 2` on commit f9a0414's circuit, schematic). The following table gives the worst region of each capacitor and corner. Samples 3 to 8 were not run on this switch.

| Corner | C1 | Where | C2 | Where |
|---|---|---|---|---|
| tt | 0.0257% | sample 2, code 0, region 0 | 0.0260% | sample 2, code -16, region 0 |
| ss_cold | 0.0252% | sample 2, code +15, region +1 | 0.0186% | sample 2, code +15, region 0 |
| ss_hot | 0.0239% | sample 2, code 0, region 0 | 0.0212% | sample 2, code +15, region 0 |
| ff_hot | 0.0234% | sample 2, code +15, region 0 | 0.0330% | sample 2, code 0, region +1 |

`make far-trim` runs the tester search at tt with every conversion's input moved by 11 LSB either way, so that the converter stands for a die that reads 11 LSB high or low, and then brackets the trimmed transition with three more conversions (run on commit be7d7bf, with the T-switch). For -11 LSB the search set code +13 in five conversions and the transition lies -0.375 LSB (+-0.125) from the ideal, which passes the target's bar of half a step (0.4 LSB). For +11 LSB it set code -15 in six conversions and the transition lies -0.447 LSB (+-0.125) from it, outside that bar by the bracket's centre and inside it within the bracket's uncertainty, so the target fails and the case stands in signoff/pending (far_trim). Both end inside the trim range and far inside the +-1.5 LSB of offset_trimmed.

`make crossings` runs each block's shortest bench at four crossings outside the locked corners, and the mdac and settle benches at every crossing of supply and temperature with tt, ss and ff transistors, without mismatch. doc/crossings.md records the results of commit f9a0414, in which every row is met: doubling at most 0.0194% through C1 and 0.0246% through C2, and settling at most 536.8 ns.

`make reset-check` (reset and over-range on transistors at tt, every block as its schematic, one transient of 93.4 us, 344 s of CPU, run on commit be7d7bf) passes all 11 checks: power-up reset, strobe times, the three clean conversions, the mid-conversion reset, 255 above VRH, 0 below VRL, the restart and the conversions after the inputs above VRH and below VRL.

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
| `make crossings` | each block's shortest bench at the crossings that the locked corners miss, and the mdac and settle benches at every crossing of supply and temperature, through crossings/crossings.toml (doc/crossings.md) | about 105 min |

## 6 Tools

The project needs ngspice 45 with libngspice and d_cosim, Verilator, Icarus Verilog, Python 3 with pytest and numpy, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the specification. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

The cost of one conversion is measured with `make` (tools/convert.py, VIN 0.9 V), which converts twice in one transient at tt and prints the CPU time of each (Gear integration, KLU, ngspice's truncation tolerance for XSPICE circuits at 3 with a 20 ns step limit). On commit f9a0414's circuits the second conversion took 45.6 s with six other simulations on the 8 cores, against a budget of 20 s, which stands in signoff/pending with the attempts made (design notes, section 3). A dc run makes 13 conversions, five for the trim search and eight inputs, and a trim run 8 or 9. In the sign-off run below a conversion cost 37 to 48 s.

The following table gives the cost of each bench in the sign-off run of commit f9a0414 inside `bash .ci/run` on a fresh clone with an empty HOME and nothing else running, timed from the files of each run. At most eight runs ran at once, so each time is about the CPU time of its run.

| Bench | Runs | Time a run | Total |
|---|---|---|---|
| trim | 16 (4 samples) | 295 to 435 s (8 or 9 conversions) | 97.3 min |
| dc | 4 | 561 to 567 s (13 conversions) | 37.7 min |
| trimdac | 16 (4 samples) | 41 to 73 s | 14.1 min |
| comparator | 4 | 121 to 141 s | 8.8 min |
| clockgen | 4 | 97 to 111 s | 7.1 min |
| settle | 4 | 77 to 106 s | 6.1 min |
| power | 1 (tt) | 179 s | 3.0 min |
| opamp | 4 | 17 to 44 s | 1.9 min |
| loop | 4 | 23 to 31 s | 1.7 min |
| ladder | 4, and 4 under the planted fault | 3 s | 0.2 min and the fault's runs |
| startup | 4 | 1 to 2 s | 0.1 min |
| logic (Icarus) | 1 | under 5 s | 0.1 min |
| mdac | 32 (8 samples), not in the sign-off run | 236 to 350 s (`signoff sim`, eight runs at a time) | about 2.6 CPU-hours, from `make mdac` |
| model, flow | 16 and 1 | not built | |

The mdac bench costs 236 to 350 s a run against the 180 s that would let its 32 runs join the sign-off run, so it runs from `make mdac` and not in CI, and that cost stands in signoff/pending.

The whole `bash .ci/run` on a fresh clone of commit f9a0414 with an empty HOME, with the shared folder beside it as in CI, took 1488 s of wall time (24.8 minutes) and 178.5 CPU-minutes (user and system time of the run and its children) on this machine's 8 cores with nothing else running, exit 0, SIGNOFF OPEN. A second fresh-clone run of commit 3111d07, whose circuits and benches are those of f9a0414, took 1646 s (27.4 minutes) and 195.4 CPU-minutes with the same verdict and the same figures. The doubling rows are not in either run (section 4): the mdac bench's 32 runs would add about 160 CPU-minutes, about 45 minutes of wall time in all, so it stays in `make mdac` and the rows stay in signoff/pending. On 2 cores the run should take about 90 minutes by its CPU time; a 2-core run was not made.
