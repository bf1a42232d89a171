# ALFRIC Offset Trim Procedure

## 1 Trim DAC

The offset trim is a signed 5-bit code c on the pins trim[4:0], in two's complement from -16 to 15. Code c shifts the input-referred offset by (2c + 1) step/2, so there is no zero code and codes -1 and 0 sit half a step either side of the untrimmed converter. The step is 0.787 LSB at the ADC input, which gives a range of 12.2 LSB either way. A higher trim code raises the output code.

The procedure finds the trim code that places the mid-scale transition (code 127 to 128) nearest to its ideal position at Vcm + LSB/4, and leaves it within half a step (0.39 LSB) of that position. It is run once for each die at the conditions of section 2, and the code found is used across supply and temperature.

## 2 Conditions

The following conditions apply to every conversion of the search.

| Condition | Value |
|---|---|
| Supply | 1.80 V |
| Temperature | 27 C |
| Clock | 1.0 MHz, one conversion per 10 cycles |
| References | VRL 0.3 V, Vcm 0.8 V, VRH 1.3 V, each through 100 ohm with 100 pF at the pin |
| Test input Vtest | Vcm + LSB/4 + step/2 = 0.802514 V |
| rst_n | high for the whole search |
| Read-back | code[7:0] and valid, sampled while valid is asserted |

Vtest lies half a step above the ideal transition. A search on the transition itself would stop anywhere within a whole step of it, while this input centres the error band on the ideal transition.

## 3 Search

The search is a binary search over the trim code, most significant bit first, for the lowest code whose read-back at Vtest is 128 or more. It works in offset binary (c + 16) and tries codes 0, then plus or minus 8, 4, 2 and 1. A trial that reads 128 or more is a pass and moves the search down, a trial below 128 moves it up. After five decisions the trim code is one above the highest code that failed. The pins are left at that code.

The following table shows the trials for a die that reads 2.0 LSB high with the trim at its centre. The result is c = -3, which leaves +0.03 LSB.

| Decision | Trim code | Codes read (N = 3) | Result |
|---|---|---|---|
| 1 | 0 | 130 130 130 | pass |
| 2 | -8 | 124 124 124 | fail |
| 3 | -4 | 127 127 127 | fail |
| 4 | -2 | 129 129 129 | pass |
| 5 | -3 | 128 128 128 | pass |

## 4 Decisions

Each decision takes the majority of N conversions at the same trim code. N is 3 on a tester, where noise can move a read-back near the transition by a code. N is 1 in a transistor-level simulation, whose transient carries no noise. N must be odd. The N codes of one decision may differ by 2 codes at most. A larger spread is no noise near the transition but a fault of the read-back or the tester, so the search aborts rather than out-vote it (section 6).

## 5 Ends of the Range

Five decisions cannot tell the lowest code from an offset beyond it, so extra decisions are taken at the ends as the following table shows. A result with a limit means that the offset lies outside the trim range. The end code nearest to it is set and the die fails trim.

| Case | Extra decisions | Trim code set | Limit |
|---|---|---|---|
| Every trial passes, and c = -16 fails | c = -16 at Vtest | -15 | none |
| c = -16 passes at Vtest, and fails a step lower | c = -16 at Vtest, c = -16 at Vtest - step | -16 | none |
| c = -16 passes a step lower too | as above | -16 | low |
| Every trial fails, including c = 15 | none | 15 | high |

The decision at Vtest - step stands in for a code of -17, so the low end is judged by the same half-step rule as the rest of the range.

## 6 Abort Conditions

The search aborts on any read-back listed in the following table. Before it stops it restores the trim pins to the code that they held before the search, and it reports the cause.

| Condition | Example |
|---|---|
| valid not asserted for the conversion | valid low, or no read-back |
| An unknown bit | x or z in code[7:0] |
| A malformed read-back | fewer or more than 8 bits |
| Code outside 112 to 143 | 111, 144 |
| Codes of one decision more than 2 apart | 128, 131, 128 |
| An error of the tester or simulator during the search | lost contact |

The first trial, at the centre code, reads up to about 13 codes off mid-scale for an offset anywhere inside the trim range. The window is therefore 112 to 143, wider than the 120 to 135 given in ALFRIC architecture (section 3, Tester trim search), which would abort good dies near the ends of the range.

## 7 Results to Log

The following items are logged for each die.

| Item | Content |
|---|---|
| Trim code | the code set, -16 to 15 |
| Limit | none, low or high |
| Decisions | trim code, input, the N codes read and pass or fail for each |
| Conversions | total count |
| Abort | the cause, with the trim code restored |

## 8 Software Interface

The search is the function trim_search(converter, votes) of the Python module alfric.trim. It returns the trim code, the limit and the decisions, and raises TrimAbort with the cause on any condition of section 6. The converter is any object with the three methods of the following table, so that a tester and an ngspice session can both stand behind it.

| Method | Action |
|---|---|
| set_trim(c) | drives the trim pins with the signed code c |
| get_trim() | returns the code on the trim pins |
| convert(vin) | runs one conversion at vin volts and returns a Reading |

A Reading holds valid (True when the strobe was seen) and bits, the eight characters of code7 to code0 with the most significant bit first. Each character is 0, 1, x or z.
