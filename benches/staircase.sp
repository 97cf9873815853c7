tatsu staircase: the sfdr bench's sample values as dc levels, one per track phase
* benches/staircase.tcl writes the sources and the last cycle
.include benches/fixture.spi

vdd vdd 0 {vdd}
@SOURCES@

* twelve warm-up cycles, then holds 13 to 76
.csparam period={1/fclk}
.csparam vdd_v={vdd}
* held samples converge to a few microvolts at reltol 1e-4, with the step
* left to the error control
.option reltol=1e-4
.tran 1n {(@LAST@ + 1)/fclk} 0 10n
.save v(outp) v(outn) v(clk) v(xdut.xcore.g1e)

.control
run
let vout = v(outp) - v(outn)
shell rm -f staircase_samples.txt
let k = 13
while k <= @LAST@
  let tread = k*period - 10e-9
  let vheld = 1e3
  meas tran vheld find vout at=$&tread
  echo "$&tread $&vheld" >> staircase_samples.txt
  let k = k + 1
end

* delay from the fall of clk to the fall of g1e, which releases the top plates
let half = vdd_v/2
let tfrom = (@LAST@ + 0.5)*period - 20e-9
let tclk_fall = 1
let tg1e_fall = 1
meas tran tclk_fall when v(clk)=$&half fall=1 from=$&tfrom
meas tran tg1e_fall when v(xdut.xcore.g1e)=$&half fall=1 from=$&tfrom
let t_sample_ns = (tg1e_fall - tclk_fall)*1e9
print t_sample_ns
.endc
.end
