# Model: input steps and the sampling instant

## What failed

The first runs of the model on the sfdr bench's record gave an SFDR that moved by 1 dB with the testbench's input step (80.55 dB with a 1 ns step, 79.63 dB with 0.1 ns, on a typed-in characterisation file). The lag of the bottom plate behind a moving input, which sets the track phase's distortion, came out wrong whenever an input change fell in the same instant as the model's own time step.

- The model's tick ran before the testbench's input change in the same instant, so it integrated the last step with the old input held still.
- The input change that followed found a step of zero length and returned without recording the new value, so the jump was taken a step late.

The record testbench also hung at time zero in a first form, because its clock loop started with a zero period before the block that read the plusargs had run, and `$fatal` could never end the simulation.

## Fix

The model integrates from its last step to each input change, with the input moving linearly between changes, and a change in the same instant as the last step is recorded as a jump. The tick runs only when the inputs have stood still for a whole tick. The fall of G1E marks the sample as due, and the next step takes it at its own time with the inputs interpolated there. With this the SFDR agrees within 0.02 dB for input steps of 1, 0.5, 0.37 and 0.1 ns. The testbench reads its plusargs first and then starts the tone, the clock and the readout in one fork.
