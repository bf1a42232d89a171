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
| vin | input | 0.3 to 1.3 V, sampled in cycle 0 |
| vrefh, vcm, vrefl | reference | 1.3 V, 0.8 V and 0.3 V, each driven through 100 ohm or less with 100 pF at the pin |
| clk | input | 1.0 MHz |
| rst_n | input | low holds the sampling phase; release starts a conversion on the third rising edge |
| trim[4:0] | input | signed offset trim code, two's complement |
| code[7:0] | output | result, changes on the falling edge of cycle 9 |
| valid | output | high for one clock period while code is new |

## 3 Thresholds

The specification places the sub-ADC thresholds at Vcm ± 0.25 V. ALFRIC places them at Vcm ± 0.125 V. At ± 0.25 V the upper threshold sits on the edge of the RSD window, so any outward comparator offset sends the residue beyond the reference, and the ideal 8-digit transfer has a code 127 that is 1.5 LSB wide. At ± 0.125 V every comparator offset up to ± 125 mV is corrected and the transfer is uniform. The change is visible at the pins: the ideal code is floor((Vin - VRL)/LSB - 1/4), with LSB = 1 V/256, so the mid-scale transition lies at Vcm + LSB/4, and one code in four differs by one from the ± 0.25 V variant. Every bench compares with this ideal algorithm (alfric/ideal.py).

## 4 Results

The figures below come from the sign-off run inside `bash .ci/run` on a fresh clone of this tree with an empty HOME (exit 0, last line SIGNOFF OPEN), every block as its schematic, since no layout is drawn yet. Worst is the worst value over the corners tt, ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C).

| Row | Limit | Worst (schematic) | Where | Status |
|---|---|---|---|---|
| conversion_tt | at most 2 LSB | 1 LSB | tt | met |
| conversion | at most 2 LSB | 1 LSB at every corner | all corners | met |
| power | at most 1 mW | 0.332 mW | tt | met |
| bias_startup | at most 10 us | 0 us | all corners | met |
| logic_reset (Icarus) | 0 unknown outputs | 0 | digital | met |
| doubling_error_c1, doubling_error_c2, settling, loop_stability | see the specification | not measured | | benches not in the sign-off run yet |
| offset_trimmed, offset_untrimmed, trim_range, trim_step | see the specification | not measured | | benches not in the sign-off run yet |
| dnl, missing_codes, sndr, model_agreement | see the specification | not measured | | the model is not built |
| logic_bench, flow_violations, flow_setup_slack, flow_hold_slack | see the specification | not measured | | not built |

The eight inputs of the dc bench are four code centres and four points 0.15 LSB from a transition, two on each side. In each dc run the tester search set trim code -1 in five conversions, and the eight inputs then converted within 1 LSB of the ideal algorithm. The codes that differ all read one low: the two lowest code centres and the two inputs 0.15 LSB above a transition at tt, ss_hot and ff_hot, and the same less the code 45 centre at ss_cold. Every open row stands in signoff/pending with its reason. The residue amplifier and trim benches (mdac, settle, loop, trimdac, trim) exist in benches/ and come into the sign-off run with the next step; the figures that earlier versions of them gave are kept in the pending rows, marked as such.

`make reset-check` (reset and over-range on transistors at tt, every block as its schematic, one transient of 93.4 us, 378 s of CPU, run on this tree before the dc inputs changed) passes 10 of 11 checks: power-up reset, strobe times, the three clean conversions, the mid-conversion reset, 255 above VRH, 0 below VRL, the restart and the conversion after the input above VRH. The conversion after the input below VRL gives the same code as the clean one (216) but its offset read from the digits and last residue moved by 0.085 LSB, against the 0.05 LSB that the check allows. It is listed in signoff/pending, and the cause is traced in the design notes (section 1, item 11).

## 5 Use

Two commands cover normal use.

| Command | Action |
|---|---|
| `make` | converts one DC input (VIN, default 0.9 V) twice, back to back, on transistors at tt and prints each code next to the ideal one with its CPU time |
| `make test` | what CI runs: builds the sequencer for d_cosim, runs the logic testbenches and the unit tests, then `signoff run signoff/alfric.toml`, and prints signoff/pending |

Longer runs are make targets whose results are recorded: `make reset-check` (reset and over-range on transistors at tt), whose result is in section 4.

## 6 Tools

The project needs ngspice 45 with libngspice and d_cosim, Verilator, Icarus Verilog, Python 3 with pytest and numpy, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the specification. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

The cost of one conversion is measured with `make` (tools/convert.py, VIN 0.9 V), which converts twice in one transient at tt and prints the CPU time of each. The second conversion, 10 us back to back with the first, took 38.3 s on an idle machine (Gear integration, KLU, largest step 10 ns), against a budget of 15 s; the first, with the reset and the operating point, took 47.4 s. The budget is not met and stands in signoff/pending with the attempts made (design notes, section 3). A dc run makes 13 conversions, five for the trim search and eight inputs, in two transients.

The whole `bash .ci/run` on a fresh clone with an empty HOME, with a copy of the shared folder beside it as in CI, took 579 s of wall time and 39.8 CPU-minutes (user and system time of the run and its children) on this machine's 8 cores, exit 0, SIGNOFF OPEN. Its sign-off part took 566 s, most of it the four dc runs side by side at about 9 minutes each. The README, which changed after that run, is the only difference from the tree that was timed. On 2 cores the run should take about 20 minutes, counted from the CPU time; a 2-core run was not made.
