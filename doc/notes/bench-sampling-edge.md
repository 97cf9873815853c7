# Function bench counted the wrong sampling edge

The function bench first found the sampling instant of hold k as the k-th falling edge of G1E from the start of the run. The boost capacitors start uncharged, so G1E never crossed the threshold before the first hold, and every source value was read one period after its sample. The bench reported 156 mV of error while the held values tracked the input to within 0.5 mV.

Each edge is now searched from 50 ns before the nominal start of its own hold (`td` in the `meas` card), so a missing or extra edge earlier in the run cannot shift the pairing.
