tatsu sfdr: 64 held samples of a full-scale tone at 31/64 fclk
.include benches/fixture.spi

vdd vdd 0 {vdd}
vinp inps 0 sin({vicm} 0.2 {31*fclk/64} 0 0 0)
vinn inns 0 sin({vicm} -0.2 {31*fclk/64} 0 0 0)

* twelve warm-up cycles, then holds 13 to 76
.csparam period={1/fclk}
* held samples converge to a few microvolts at reltol 1e-4, with the step
* left to the error control
.option reltol=1e-4
.tran 1n {77/fclk} 0 10n
.save v(outp) v(outn)

.control
run
let vout = v(outp) - v(outn)
shell rm -f held_samples.txt
let k = 13
while k <= 76
  let tread = k*period - 10e-9
  let vheld = 1e3
  meas tran vheld find vout at=$&tread
  echo "$&tread $&vheld" >> held_samples.txt
  let k = k + 1
end
.endc
.end
