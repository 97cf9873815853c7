# VOCM reference

VOCM is a divider of the gate voltage of M11 in tatsu_bias, an nfet_01v8_lvt diode of 2/5 um fed with about 10 uA by M6. At that current density the diode sits near its zero-temperature-coefficient point, where the threshold and mobility drifts cancel, so its voltage moves by only a few tens of millivolts over process and temperature. R3 and R2 (res_high_po, 0.5 um wide, 131 and 275 um long) divide it by about 0.68 to VOCM. Only the ratio of the two resistors enters, so the resistor corner moves VOCM only through the small share of the M6 current that the divider takes from the diode.

## Failure: VOCM from a current and one resistor

The first cut made VOCM as 5 uA from M6 into a single 110 kohm res_high_po resistor. The current comes from IBIAS and is fixed, so VOCM followed the sheet resistance of the corner and the supply dependence of the M6 mirror. In the hold bench at ss, 1.1 V, 0 C with the first cut, VOCM was 0.578 V, and it rose to 0.604 V at 1.4 V. With the crossed resistor corners it left the 0.50 to 0.60 V window by far.

## Results

VOCM and the static output common-mode error of the OTA in its hold configuration, from the OTA hold deck of the noise bench (tatsu_ota, tatsu_bias and tatsu_cmfb from their schematics, operating point only) at each corner. The crossed corners are those of the crossed-corner configuration.

| Corner | VOCM, first cut (V) | VOCM, divided diode (V) | CM error, divided diode (mV) |
|---|---|---|---|
| tt, 1.2 V, 27 C | 0.557 | 0.544 | -0.7 |
| ss, 1.1 V, 0 C | 0.578 | 0.552 | 3.6 |
| ff, 1.4 V, 70 C | 0.531 | 0.538 | -6.3 |
| ss, 1.4 V, 0 C | 0.605 | 0.561 | 0.9 |
| ff, 1.1 V, 70 C | 0.513 | 0.529 | -4.4 |
| ss, low R and C, 1.1 V, 0 C | 0.435 | 0.536 | 2.1 |
| ff, high R and C, 1.4 V, 70 C | 0.706 | 0.554 | -4.8 |

The held output common mode of the whole circuit, read in the fifth hold of the hold bench (schematic of every cell, nominal models, worst of vid -0.4, 0 and 0.4), follows VOCM as shown below. The crossed corners were run with the crossed-corner configuration, outside CI.

| Corner | VOCM (V) | Output CM (V) | Output CM minus VOCM (mV) |
|---|---|---|---|
| tt, 1.2 V, 27 C | 0.544 | 0.543 | -1.0 |
| ss, 1.1 V, 0 C | 0.552 | 0.554 | 2.1 |
| ff, 1.4 V, 70 C | 0.538 | 0.529 | -9.3 |
| ss, 1.4 V, 0 C | 0.561 | 0.561 | 0.3 |
| ff, 1.1 V, 70 C | 0.529 | 0.523 | -6.6 |
| ss, low R and C, 1.1 V, 0 C | 0.536 | 0.539 | 3.1 |
| ff, high R and C, 1.4 V, 70 C | 0.554 | 0.546 | -8.1 |

Over the 100 mismatch seeds at ss, 1.1 V, 0 C the output CM stays within -9.7 and 12.3 mV of VOCM.
