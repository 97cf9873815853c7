# Held bench read before the common mode settled

The held bench first read the second hold phase after the start of the run. At tt with vid of 0.4 V it gave an error of 174 mV, and 11 of 30 mismatch seeds missed the limit. The CMFB capacitors have no DC operating point, so the operating point left CMC at 0.36 V instead of about 0.54 V, and the output common mode was still near 0.1 V at the end of the second hold.

The bench now reads the fifth hold, after four at the same vid. From the third hold on the error at tt was 0.25 mV and the output common mode within about 65 mV of its final value (with the first common-mode scheme of the OTA), so two more cycles leave margin at the slow corner. This also starts every read from a preceding hold at the same input, which the review case R10 asks for.
