* gate and body pairs come from the sources, so every peak is exact

.subckt stage g d s b
M1 d g s b nch
+ w=2u l=1u
r1 d s 100k $ drain load
c1 g s 10f ; gate load
.ends stage

.subckt block ga gb d s b params: rval=10k
XONE ga d s b stage
xtwo gb d s b stage
rtop d n1 {rval}
rbot n1 s {rval}
dclamp n1 b dio
.ends block
