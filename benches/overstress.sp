tatsu overstress: supply ramp then eight cycles of a full-scale tone, every node saved
.include benches/fixture.spi

vdd vdd 0 pwl(0 0 1u {vdd})
vinp inps 0 sin({vicm} 0.2 {31*fclk/64} 0 0 0)
vinn inns 0 sin({vicm} -0.2 {31*fclk/64} 0 0 0)

* bounded step for the short reset pulses inside the drivers
.tran 0.1n {9/fclk} 0 0.5n

.control
run
write overstress.raw
.endc
.end
