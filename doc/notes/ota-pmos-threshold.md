# OTA PMOS device choice

The first sizing used pfet_01v8 for the first-stage loads and the output sources. At the tt corner a 20/1 pfet_01v8 conducts 0.3 uA at a source-gate voltage of 0.9 V, and a 20/4 device 47 nA at 0.9 V, so it cannot carry tens of microamperes from a 1.1 V supply with any headroom left for the output swing.

Every PMOS in tatsu_ota and tatsu_bias is therefore pfet_01v8_lvt. A 20/1 pfet_01v8_lvt carries 12 uA at 0.6 V (tt) and 8.7 uA at 0.7 V (ss, 0 C). The mismatch coefficient of pfet_01v8_lvt was not measured here, so the load contribution to the offset budget still rests on the pfet_01v8 figure.

The currents come from DC runs of single devices on their kit models at tt and ss, 0 C.
