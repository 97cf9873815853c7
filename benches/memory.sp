tatsu memory: full-scale held samples after a hold of the opposite and of the same sign
.include benches/fixture.spi

vdd vdd 0 {vdd}
vinp inps 0 pwl(0 {vicm - 0.2} {5.05/fclk} {vicm - 0.2} {5.05/fclk + 10n} {vicm + 0.2}
+ {7.05/fclk} {vicm + 0.2} {7.05/fclk + 10n} {vicm - 0.2})
vinn inns 0 pwl(0 {vicm + 0.2} {5.05/fclk} {vicm + 0.2} {5.05/fclk + 10n} {vicm - 0.2}
+ {7.05/fclk} {vicm - 0.2} {7.05/fclk + 10n} {vicm + 0.2})

* five holds at -0.4 V settle the common mode, then holds 6 to 9 run +, +, -, -.
* each pair of samples compared has the same sign two holds back, so only the
* hold just before differs
.csparam period={1/fclk}
* held samples converge to a few microvolts at reltol 1e-4, with the step
* left to the error control
.option reltol=1e-4
.tran 1n {9.05/fclk} 0 10n
.save v(outp) v(outn) v(xdut.xota.x1) v(xdut.xota.x2) v(xdut.xcore.g1e)

.control
run
let vout = v(outp) - v(outn)

* holds 6 to 9
let tread = 6*period - 10e-9
let vplus_after_minus = 1e3
meas tran vplus_after_minus find vout at=$&tread
let tread = 7*period - 10e-9
let vplus_after_plus = 1e3
meas tran vplus_after_plus find vout at=$&tread
let tread = 8*period - 10e-9
let vminus_after_plus = 1e3
meas tran vminus_after_plus find vout at=$&tread
let tread = 9*period - 10e-9
let vminus_after_minus = 1e3
meas tran vminus_after_minus find vout at=$&tread

* held error after the opposite sign less that after the same sign
let memory_plus_mv = (vplus_after_minus - vplus_after_plus)*1000
let memory_minus_mv = (vminus_after_plus - vminus_after_minus)*1000
let memory_mv = abs(memory_plus_mv)
if abs(memory_minus_mv) > memory_mv
  let memory_mv = abs(memory_minus_mv)
end
print memory_plus_mv memory_minus_mv memory_mv

* first-stage outputs at the sample of hold 6, after hold 5 at the opposite sign
let dx = v(xdut.xota.x1) - v(xdut.xota.x2)
let tfrom = 5.4*period
let tsample = 1
meas tran tsample when v(xdut.xcore.g1e)=0.6 fall=1 from=$&tfrom
let x12_v = 1
meas tran x12_v find dx at=$&tsample
let x12_mv = abs(x12_v)*1000
print x12_mv
.endc
.end
