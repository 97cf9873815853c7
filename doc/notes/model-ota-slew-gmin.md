# Model: the OTA bench's slew run stalled at its first step

The model bench's OTA deck (benches/model/ota.sp) failed at ss on the OTA with split loads: the transient of its slew run stopped below 1 ps with a step under 1e-20 s, each time at another node of the bias cell or the CMFB. The operating point before it was sound. Trapezoidal integration, an absolute tolerance of 1e-10 or a gmin of 1e-15 each let it run and gave the same slew within 0.01 % (a copy of the deck from the model bench's run at ss, design of commit c14cd3f), so the deck sets gmin to 1e-15 for that run, as the leakage bench does.
