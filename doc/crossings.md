<!-- ======================================================================= -->
<!-- crossings.md  Block benches at the off-corner crossings                 -->
<!-- ======================================================================= -->

# ALFRIC block benches at the crossings

The locked corners pair each process corner with one supply, one temperature and one passive extreme. The specification's ranges (1.62 to 1.98 V, -40 to 125 C) also allow every other pairing of supply and temperature with typical, slow and fast transistors, and resistors and capacitors at the opposite extreme from the transistors. Each block's shortest bench is run once at these crossings, outside CI, and the comparator and the clock generator also at the two skewed process corners.

`make crossings` runs them through crossings/crossings.toml, which includes the mdac configuration (and through it the sign-off configuration) and adds the crossings as corners, so that signoff judges every row there with `signoff sim --corner`. CI runs `signoff run` on the configuration in signoff/ alone and never reads that file. The target runs two simulations at a time by default (CROSSINGS_JOBS), writes every run's deck and log with spec/table.md and spec/values.csv under build/crossings/, and exits non-zero when a row is missed.

## 1 Crossings

The following table gives the conditions of each crossing. Passives at "typical" use the kit's nominal resistors and capacitors.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Benches |
|---|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 V | 125 C | low | ladder, opamp, loop, settle, trimdac, comparator, clockgen, startup, mdac |
| ff_cold_1v98 | ff | 1.98 V | -40 C | low | as ff_hot_1v62 |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low | ladder, opamp, loop, settle, trimdac, comparator, clockgen, startup |
| ff_hot_high_rc | ff | 1.98 V | 125 C | high | as ss_cold_low_rc |
| ff_cold_1v62 | ff | 1.62 V | -40 C | low | settle, mdac |
| tt_hot_1v62 | tt | 1.62 V | 125 C | typical | settle, mdac |
| tt_cold_1v62 | tt | 1.62 V | -40 C | typical | settle, mdac |
| tt_hot_1v98 | tt | 1.98 V | 125 C | typical | settle, mdac |
| tt_cold_1v98 | tt | 1.98 V | -40 C | typical | settle, mdac |
| ss_hot_1v98 | ss | 1.98 V | 125 C | high | settle, mdac |
| ss_cold_1v98 | ss | 1.98 V | -40 C | high | settle, mdac |
| sf | sf | 1.80 V | 27 C | typical | comparator, clockgen |
| fs | fs | 1.80 V | 27 C | typical | comparator, clockgen |

The trim DAC and the residue amplifier run without mismatch (`--samples 0`). The sign-off configuration judges trim_range, trim_step and the doubling rows over mismatch samples, and signoff leaves such rows out of a run without samples, so the crossing configuration adds the same figures with the same limits as trim_range_nominal, trim_step_nominal, doubling_error_c1_nominal and doubling_error_c2_nominal.

## 2 Results

Every figure below comes from `make crossings` on commit f9a0414, every block as its schematic, and every status is signoff's verdict. The following table gives each row at the four crossings of the block benches.

| Row | Limit | ff_hot_1v62 | ff_cold_1v98 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| settling | at most 600 ns | 500.9 ns | 500.8 ns | 319.8 ns | 536.8 ns |
| loop_stability | at least 60 deg | 76.20 deg | 83.62 deg | 66.09 deg | 88.30 deg |
| trim_range_nominal | at least 12 LSB | 12.215 LSB | 12.210 LSB | 12.301 LSB | 12.201 LSB |
| trim_step_nominal | at most 0.8 LSB | 0.7884 LSB | 0.7878 LSB | 0.7937 LSB | 0.7875 LSB |
| bias_startup | at most 10 us | 0 us | 0.00037 us | 0 us | 0 us |
| pair_linearity | at least 0.8 | 0.970 | 0.925 | 0.902 | 0.963 |
| folding_headroom | at least 1.3 | 1.593 | 1.563 | 1.493 | 1.635 |
| vcm_filter | at most 150 ns | 73.1 ns | 67.0 ns | 65.9 ns | 123.0 ns |
| latch_state_q | within 0.1 V of ground | 0.14 mV | 0.04 uV | 0.001 uV | 0.23 mV |
| latch_state_qb | at least 1.5 V | 1.62 V | 1.98 V | 1.62 V | 1.98 V |
| break_before_make | at least 1 ns | 3.89 ns | 2.77 ns | 3.38 ns | 7.73 ns |
| retime_level | at most 0.3 V | 0.161 V | 0.191 V | 0.159 V | 0.191 V |
| c1x_gap | at most 0.3 V | 0.095 V | 0.077 V | 0.078 V | 0.095 V |
| gain_end_codes | at least 86 dB | 88.04 dB | 97.68 dB | 96.61 dB | 91.74 dB |
| trim_levels | at most 6.248 mV | 6.239 mV | 6.236 mV | 6.236 mV | 6.242 mV |

Every row is met. The residue amplifier and the settle bench run at every crossing of supply and temperature, as the following table shows (doubling error is the worst region at trim codes 0, +15 and -16).

| Crossing | doubling_error_c1_nominal | doubling_error_c2_nominal | settling |
|---|---|---|---|
| ff_hot_1v62 | 0.0194% | 0.0092% | 500.9 ns |
| ff_cold_1v98 | 0.0027% | 0.0136% | 500.8 ns |
| ff_cold_1v62 | 0.0188% | 0.0246% | 311.0 ns |
| tt_hot_1v62 | 0.0153% | 0.0083% | 500.9 ns |
| tt_cold_1v62 | 0.0060% | 0.0046% | 398.9 ns |
| tt_hot_1v98 | 0.0074% | 0.0088% | 500.8 ns |
| tt_cold_1v98 | 0.0050% | 0.0032% | 500.8 ns |
| ss_hot_1v98 | 0.0182% | 0.0020% | 535.4 ns |
| ss_cold_1v98 | 0.0146% | 0.0091% | 500.9 ns |

The limits are 0.07% and 600 ns, and every figure meets them. Settling figures of 500.8 to 500.9 ns are the glitch of the clock's falling edge in mid-phase, which the 0.1 mV window counts (README section 4). The comparator and the clock generator at the skewed corners also meet their rows.

| Row | Limit | sf | fs |
|---|---|---|---|
| latch_state_q | within 0.1 V of ground | 0.04 uV | 1.2 uV |
| latch_state_qb | at least 1.5 V | 1.80 V | 1.80 V |
| break_before_make | at least 1 ns | 3.31 ns | 4.78 ns |
| retime_level | at most 0.3 V | 0.202 V | 0.239 V |
| c1x_gap | at most 0.3 V | 0.085 V | 0.092 V |

The comparator bench prints further figures that no row judges, which the following table gives. Decision times are at 1 and 10 mV of overdrive, the larger of the rising and falling decision, and the kickback is the largest input excursion on 20 kOhm.

| Crossing | Upper, 1 mV | Upper, 10 mV | Lower, 1 mV | Lower, 10 mV | Offset, upper | Offset, lower | Kickback |
|---|---|---|---|---|---|---|---|
| ff_hot_1v62 | 1.85 ns | 1.76 ns | 2.32 ns | 2.16 ns | 0.26 mV | 0.27 mV | 317 mV |
| ff_cold_1v98 | see section 3.3 | see section 3.3 | 1.84 ns | 1.71 ns | -1.24 mV | 0.26 mV | 440 mV |
| ss_cold_low_rc | 2.58 ns | 2.44 ns | 4.26 ns | 3.86 ns | 0.27 mV | 0.28 mV | 302 mV |
| ff_hot_high_rc | 1.42 ns | 1.35 ns | 1.92 ns | 1.76 ns | 0.26 mV | 0.26 mV | 267 mV |
| sf | 1.78 ns | 1.69 ns | 2.26 ns | 2.15 ns | 0.26 mV | 0.27 mV | 387 mV |
| fs | 1.79 ns | 1.71 ns | 2.92 ns | 2.69 ns | 0.26 mV | 0.27 mV | 297 mV |

Every decision is within the 5 ns budget and every offset far inside the +-125 mV that the redundancy corrects.

## 3 Margins and open questions

### 3.1 Auto-zero switch at low supply, fast and hot

The MDAC core's auto-zero switch is a T-switch whose middle node is held at vcm while it is open, so that no device on the summing node sees vfb (design notes, section 1 item 36). The single LVT pair that it replaced leaked about 1.3 nA into the summing node at ff_hot_1v62 through its PMOS half, whose gate at 1.62 V was only about 0.3 V above vout near 1.3 V. That pair gave 988 ns in the settle bench and 0.184% (C1) and 0.215% (C2) in the mdac bench at that crossing. The figures of section 2 are those of the T-switch.

### 3.2 Narrow margins

Break-before-make at ff_cold_1v98 is 2.77 ns, the least of every crossing and locked corner, since the fast devices and low passives shorten the clock generator's RC delays. The sampling loop's least phase margin is 66.09 deg at ss_cold_low_rc, where the low Miller capacitor and nulling resistor raise that loop's unity-gain frequency to about 12.7 MHz.

### 3.3 Upper comparator at ff_cold_1v98

At ff_cold_1v98 the upper comparator decides out of order near its threshold. In an earlier scratch copy of the bench that wrote q out, it decided high at -3.74 mV, low at -0.74 mV, high at +0.26 mV, low at +1.26 mV and high from +3.76 mV on. The bench's edge measurements therefore read 201 ns at 1 mV and 4001 ns at 10 mV, where q was already high and the next rising edge came in the ramp, and its offset from the ramp reads -1.24 mV. Either the comparator keeps some memory of its last decision at this crossing or the integration jumps between the latch's two states. This was not traced, and errors of a few millivolts are far inside the redundancy.

## 4 Run

The whole set ran with `make crossings CROSSINGS_JOBS=4` on commit f9a0414, while four runs of the mdac bench shared the 8 cores for about half of it. It took 1799 s of wall time and 6362 s of CPU time (user and system time of the run and its children), which is 106 CPU-minutes. The following table gives each bench's time a run, from its files' times. Each run is one ngspice process on a core of its own, so this is about its CPU time.

| Bench | Runs | Time a run |
|---|---|---|
| mdac | 9 | 215 to 583 s |
| comparator | 6 | 132 to 176 s |
| clockgen | 6 | 104 to 144 s |
| settle | 11 | 94 to 123 s |
| trimdac | 4 | 55 to 100 s |
| opamp | 4 | 19 to 39 s |
| loop | 4 | 23 to 33 s |
| ladder | 4 | 3 to 4 s |
| startup | 4 | 1 to 2 s |

The converter benches (dc, trim, power) are not block benches and were not run at the crossings. No mismatch samples were run, and the locked corners were not run again.
