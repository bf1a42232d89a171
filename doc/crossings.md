<!-- ======================================================================= -->
<!-- crossings.md  Block benches at the off-corner crossings                 -->
<!-- ======================================================================= -->

# ALFRIC block benches at the crossings

The locked corners pair each process corner with one supply, one temperature and one passive extreme. The specification's ranges (1.62 to 1.98 V, -40 to 125 C) also allow a fast process at low supply, a fast process in the cold at high supply, and resistors and capacitors at the opposite extreme from the transistors. Each block's shortest bench is run once at these crossings, outside CI, and the comparator and the clock generator also at the two skewed process corners.

`make crossings` runs them through crossings/crossings.toml, which includes the sign-off configuration and adds the crossings as corners, so that signoff judges every row of the sign-off configuration there with `signoff sim --corner`. CI runs `signoff run` on the configuration in signoff/ alone and never reads that file. The target runs two simulations at a time, writes every run's deck and log with spec/table.md and spec/values.csv under build/crossings/, and exits non-zero when a row is missed.

## 1 Crossings

The following table gives the conditions of each crossing. Passives at "typical" use the kit's nominal resistors and capacitors.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Benches |
|---|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 V | 125 C | low | ladder, opamp, loop, settle, trimdac, comparator, clockgen, startup |
| ff_cold_1v98 | ff | 1.98 V | -40 C | low | as ff_hot_1v62 |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low | as ff_hot_1v62 |
| ff_hot_high_rc | ff | 1.98 V | 125 C | high | as ff_hot_1v62 |
| sf | sf | 1.80 V | 27 C | typical | comparator, clockgen |
| fs | fs | 1.80 V | 27 C | typical | comparator, clockgen |

The trim DAC runs without mismatch (`--samples 0`). The sign-off configuration judges trim_range and trim_step over mismatch samples, and signoff leaves such rows out of a run without samples, so the crossing configuration adds the same figures with the same limits as trim_range_nominal and trim_step_nominal. gain_end_codes is a row at ss_hot alone in the sign-off configuration. At the crossings it is judged everywhere, because the crossings test its reason that ss_hot is the corner of least gain.

## 2 Results

The following table gives each row's figure at the four crossings of supply, temperature and passives. Every status is signoff's verdict on the schematic, except that of bias_startup (section 3.3).

| Row | Limit | ff_hot_1v62 | ff_cold_1v98 | ss_cold_low_rc | ff_hot_high_rc | Status |
|---|---|---|---|---|---|---|
| settling | at most 600 ns | **988.1 ns** | 301.5 ns | 316.6 ns | 527.5 ns | missed at ff_hot_1v62 |
| loop_stability | at least 60 deg | 74.58 deg | 83.17 deg | 61.06 deg | 87.80 deg | met |
| trim_range_nominal | at least 12 LSB | 12.180 LSB | 12.178 LSB | 12.177 LSB | 12.187 LSB | met |
| trim_step_nominal | at most 0.8 LSB | 0.7862 LSB | 0.7857 LSB | 0.7857 LSB | 0.7865 LSB | met |
| bias_startup | at most 10 us | 0 us | 0.00043 us | 0 us | 0 us | met, by eye |
| pair_linearity | at least 0.8 | 0.970 | 0.925 | 0.903 | 0.963 | met |
| folding_headroom | at least 1.3 | 1.593 | 1.563 | 1.493 | 1.635 | met |
| vcm_filter | at most 150 ns | 73.1 ns | 67.0 ns | 65.9 ns | 123.0 ns | met |
| latch_state_q | within 0.1 V of ground | 0.14 mV | 0.04 uV | 0.001 uV | 0.23 mV | met |
| latch_state_qb | at least 1.5 V | 1.62 V | 1.98 V | 1.62 V | 1.98 V | met |
| break_before_make | at least 1 ns | 4.10 ns | 2.90 ns | 3.50 ns | 8.03 ns | met |
| gain_end_codes | at least 86 dB | **84.90 dB** | 96.53 dB | 96.16 dB | 89.23 dB | missed at ff_hot_1v62 |

The comparator and the clock generator at the skewed corners meet their rows, as the following table shows.

| Row | Limit | sf | fs | Status |
|---|---|---|---|---|
| latch_state_q | within 0.1 V of ground | 0.04 uV | 1.2 uV | met |
| latch_state_qb | at least 1.5 V | 1.80 V | 1.80 V | met |
| break_before_make | at least 1 ns | 3.46 ns | 4.95 ns | met |

The benches print further figures that no row judges. The following table gives those of the comparator and the clock generator at every crossing. Decision times are at 1 mV of overdrive, and the kickback is the largest input excursion on 20 kOhm.

| Crossing | Decision, upper | Decision, lower | Offset, upper | Offset, lower | Kickback | Strobe width | Gap |
|---|---|---|---|---|---|---|---|
| ff_hot_1v62 | 1.74 ns | 2.17 ns | 0.26 mV | 0.27 mV | 538 mV | 9.58 ns | 17.9 ns |
| ff_cold_1v98 | 1.21 ns | 1.73 ns | -4.24 mV | 0.26 mV | 543 mV | 7.44 ns | 14.5 ns |
| ss_cold_low_rc | 2.48 ns | 4.00 ns | 0.27 mV | 0.28 mV | 309 mV | 9.54 ns | 19.1 ns |
| ff_hot_high_rc | 1.32 ns | 1.82 ns | -0.24 mV | 0.26 mV | 672 mV | 15.47 ns | 28.6 ns |
| sf | 1.62 ns | 2.12 ns | 0.26 mV | 0.26 mV | 510 mV | 8.94 ns | 18.4 ns |
| fs | 1.67 ns | 2.77 ns | 0.26 mV | 0.27 mV | 444 mV | 13.05 ns | 23.8 ns |

Every decision is within the 5 ns budget and every offset far inside the +-125 mV that the redundancy corrects. The upper comparator's offset at ff_cold_1v98 (-4.24 mV, where every other case reads about +0.26 mV) comes from decisions that are not monotonic near the threshold. A scratch copy of the bench that wrote q out decided high at -3.74 mV, low at -0.74 mV, high at +0.26 mV, low at +1.26 mV and high from +3.76 mV on, and its first flip, from which the offset is taken, came one strobe later than in the run above. Either the comparator keeps some memory of its last decision at this crossing or the integration jumps between the latch's two states. This was not traced further, and errors of a few millivolts are far inside the redundancy.

## 3 Failures and margins

### 3.1 Settling at ff_hot_1v62

The settle bench gives the following settling times at ff_hot_1v62, against 600 ns.

| Trim code | Rising and falling steps | Held residue under the kick of C1 |
|---|---|---|
| 0 | 921.3 ns | 920.3 ns |
| +15 | 907.4 ns | 988.1 ns |
| -16 | 932.3 ns | 500.9 ns |

The step itself settles in about 200 ns. After that the residue ramps at a constant rate for the rest of the phase, 1.3 mV/us with vout at 1.30 V and about 10 mV/us with vout at 1.38 V (the held residue at code +15), while with vout at 0.30 V it settles to 0.1 mV within 400 ns. The ramp is leakage into the summing node. The PMOS half of the auto-zero switch (Xazp in the MDAC core, LVT, w=4 l=0.35) sits between x at 0.80 V and vfb, and when it is off its gate is at vdd. At 1.62 V and vout 1.30 V its source is only 0.32 V below its gate, and at ff and 125 C it then carries 1.23 nA (scratch copy of the settle deck at ff_hot_1v62, drain current printed over the amplify phase). On Cf of 1 pF that is the 1.2 mV/us that is seen. The same deck without Xazp settles to 0.1 mV within 300 ns. At 1.98 V the gate is 0.68 V above the source and the leakage is negligible, so the locked ff_hot corner passes.

The ramp also leaves the residue low at the end of each phase, by about 1 mV with vout at 1.30 V and 9 mV at 1.38 V. The dc bench was not run at this crossing, so its effect on the codes is not measured.

The fix must cut the leakage of the switch by more than about 40 times at vout 1.38 V without adding resistance to the sampling loop, whose phase margin is 61.06 deg at ss_cold_low_rc (section 3.4). The following attempts were made in scratch copies of the settle deck at ff_hot_1v62 and the loop deck at ss_cold_low_rc. None is in the circuit.

| Auto-zero switch | Leakage at vout 1.30 V | Sampling-loop phase margin at ss_cold_low_rc | Residue at the end of the +0.5 V step |
|---|---|---|---|
| as drawn, 2/4 um LVT pair | 1.23 nA | 61.06 deg | +0.496 V |
| PMOS at l=1 (w=4) | 0.0077 nA | 32.45 deg (35.78 deg at ss_cold) | +0.495 V |
| PMOS at w=12 l=1 | not simulated | 46.75 deg | not simulated |
| two pairs in series (2/4 and 4/8 um), midpoint to vcm through an LVT NMOS (w=1 l=0.15) while off | about 0 | 55.08 deg | +0.494 V |
| two pairs in series (4/8 and 8/16 um), midpoint clamped likewise | about 0 | 66.50 deg | +0.488 V |
| two pairs in series (2/4 and 16/32 um), midpoint clamped likewise | about 0 | 59.33 deg | +0.487 V |

The series switch with a clamped midpoint (the usual T-switch) removes the ramp, and with 4/8 um and 8/16 um pairs it also keeps the phase margin. It moves the residue by about -8 mV, and the shift grows with the outer pair's size, so the outer pair's channel charge most likely reaches x while the inner pair is still closed. The inner pair should therefore open first, as the summing-node switches of C1 and C2 already do with the early enable. That change and its effect on the offset must be checked with the trim and mdac benches before it goes in.

### 3.2 Op-amp gain at ff_hot_1v62

The opamp bench gives 84.90 dB at code -16 with the output at 1.30 V, and 85.18 dB at the centre code, against the 86 dB that the doubling budget asks for. At 0.80 V out the gain is 92.8 dB. The output stage's PMOS load (XMOL, w=96 l=2) has 0.32 V across it at 1.62 V, only 92 mV above its saturation voltage of 0.228 V at the 77 uA that the bias gives at this crossing. Its output conductance rises from 1.3 uS at 0.80 V out to 11.7 uS at 1.30 V, and with the 4.4 uS of the driver (XMO) the stage's gain falls by 7.6 dB of the 7.9 dB measured (scratch copy of the opamp deck with each device's operating point printed). At 84.9 dB the finite-gain share of the doubling error is 0.0120% against the budget's 0.0105%, which the 0.07% row can still hold. The smallest remedy is to lower XMOL's saturation voltage with a larger W/L at the same current, which needs its own reference branch, since XMOL mirrors XMPB with the folding sources. The mdac bench at this crossing decides whether a change is needed.

### 3.3 bias_startup not judged by signoff

At ff_cold_1v98 the startup bench prints settle_us = 0.00043, which signoff reports as "not measured", because a non-zero figure that small looks to it like one printed without its unit's prefix. The figure is in microseconds and meets the 10 us limit by eye. Every other crossing prints 0. The same would happen in a sign-off run at any corner where the bias settles a fraction of a nanosecond after the ramp. Adding as_printed = ["settle_us"] to the startup bench in the sign-off configuration lets signoff judge the figure.

### 3.4 Narrow margins

Two figures meet their rows with less margin than at the locked corners. The sampling loop's phase margin at ss_cold_low_rc is 61.06 deg at the centre code (65.7 deg at ss_cold). The low Miller capacitor and nulling resistor raise that loop's unity-gain frequency from 7.1 MHz at ss_cold to 11.1 MHz, nearer the higher poles. Break-before-make at ff_cold_1v98 is 2.90 ns, the least of every crossing and locked corner, with the shortest gap (14.5 ns), since the fast devices and low passives shorten the clock generator's RC delays.

### 3.5 Clock generator after the retiming and decode changes

After that run the retiming latches of the clock generator were changed, so that each retimed phase reaches its rail within the gap (design notes, section 1 item 22), and the clockgen bench gained the figure retime_error_v with the project row retime_level (at most 0.3 V). The decode of C1's summing-node switch then changed as well (item 26), with the row c1x_gap (at most 0.3 V). The clockgen bench alone was run again at all six crossings on commit bfcf90f, which holds both changes (`signoff sim crossings/crossings.toml clockgen`, schematic, no mismatch). The three rows are met, as the following table shows.

| Crossing | break_before_make | retime_level | c1x_gap |
|---|---|---|---|
| ff_hot_1v62 | 3.89 ns | 0.149 V | 0.099 V |
| ff_cold_1v98 | 2.77 ns | 0.236 V | 0.059 V |
| ss_cold_low_rc | 3.36 ns | 0.144 V | 0.078 V |
| ff_hot_high_rc | 7.75 ns | 0.184 V | 0.096 V |
| sf | 3.32 ns | 0.216 V | 0.076 V |
| fs | 4.77 ns | 0.214 V | 0.086 V |

The settle bench, whose testbench also holds the clock generator, and the other benches were not run again on the changed circuit.

### 3.6 Comparator with keep nodes

The comparator then gained keep nodes between its StrongARM and its SR latch, so that only the first decision of a strobe reaches q (design notes, section 1 item 29). The comparator bench alone was run again at all six crossings on commit 477656d (`signoff sim crossings/crossings.toml comparator`, schematic, no mismatch). Both of its rows are met (q at most 0.23 mV, qb at vdd), and the following table gives its further figures. Decision times are at 1 and 10 mV of overdrive, the larger of the rising and falling decision.

| Crossing | Upper, 1 mV | Upper, 10 mV | Lower, 1 mV | Lower, 10 mV | Offset, upper | Offset, lower | Kickback |
|---|---|---|---|---|---|---|---|
| ff_hot_1v62 | 1.85 ns | 1.76 ns | 2.32 ns | 2.16 ns | 0.26 mV | 0.27 mV | 317 mV |
| ff_cold_1v98 | see below | see below | 1.84 ns | 1.71 ns | -1.24 mV | 0.26 mV | 440 mV |
| ss_cold_low_rc | 2.58 ns | 2.45 ns | 4.26 ns | 3.86 ns | 0.27 mV | 0.28 mV | 302 mV |
| ff_hot_high_rc | 1.42 ns | 1.35 ns | 1.92 ns | 1.76 ns | 0.26 mV | 0.26 mV | 267 mV |
| sf | 1.78 ns | 1.69 ns | 2.26 ns | 2.15 ns | 0.26 mV | 0.27 mV | 387 mV |
| fs | 1.79 ns | 1.71 ns | 2.92 ns | 2.69 ns | 0.26 mV | 0.27 mV | 297 mV |

At ff_cold_1v98 the upper comparator again decides near its threshold out of order, as in section 2. It stayed low at +1 mV and went high one strobe later at -1 mV, so the bench's edge measurements read 201 ns at 1 mV and 4001 ns at 10 mV, where q was already high and the next rising edge came in the ramp. Its offset from the ramp reads -1.24 mV (-4.24 mV before the change). Errors of a few millivolts are far inside the +-125 mV that the redundancy corrects, and this was not traced further.

## 4 Run

The whole set was run with `make crossings` on commit d0ffafc, every block as its schematic, with two ngspice runs at a time on the 8 cores, which other work shared. It took 873 s of wall time and 1738 s of CPU time (user and system time of the run and its children), which is 29.0 CPU-minutes. An earlier run of the same configuration and circuits on commit e20ac12 gave the same figures in 776 s of wall time and 25.8 CPU-minutes. The following table gives each bench's time a run in the later run, from its files' times. Each run is one ngspice process on a core of its own, so this is about its CPU time.

| Bench | Runs | Time a run |
|---|---|---|
| comparator | 6 | 81 to 119 s |
| clockgen | 6 | 90 to 106 s |
| settle | 4 | 75 to 89 s |
| opamp | 4 | 12 to 28 s |
| loop | 4 | 14 to 24 s |
| trimdac | 4 | 16 to 24 s |
| ladder | 4 | 2 to 4 s |
| startup | 4 | 1 s |

The converter benches (dc, power) are not block benches and were not run at the crossings. The mdac and trim benches are not in the sign-off configuration yet, so the doubling error and the trimmed offset at the crossings are not measured. No mismatch samples were run, and the locked corners were not run again.
