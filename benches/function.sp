tatsu function: 16 held samples of a full-scale sine at fclk/16
.include benches/fixture.spi

vdd vdd 0 {vdd}
vinp inps 0 sin({vicm} 0.2 {fclk/16} 0 0 0)
vinn inns 0 sin({vicm} -0.2 {fclk/16} 0 0 0)

* four warm-up cycles, then holds 5 to 20
.csparam period={1/fclk}
* held samples converge to a few microvolts at reltol 1e-4, with the step
* left to the error control
.option reltol=1e-4
.tran 1n {21/fclk} 0 10n
.save v(inps) v(inns) v(outp) v(outn) v(xdut.xcore.g1e)

.control
run
let vin = v(inps) - v(inns)
let vout = v(outp) - v(outn)
let worst = 0
let missed = 0
let k = 5
while k <= 20
  let tsample = -1
  let vsource = 1e3
  let vheld = -1e3
  let tedge = (k - 0.5)*period - 50e-9
  meas tran tsample when v(xdut.xcore.g1e)=0.9 fall=1 td=$&tedge
  let tread = k*period - 10e-9
  meas tran vsource find vin at=$&tsample
  meas tran vheld find vout at=$&tread
  if tsample < 0
    let missed = missed + 1
  end
  let error = abs(vheld - vsource)
  if error > worst
    let worst = error
  end
  let k = k + 1
end
if missed > 0
  echo "function: sampling edge of g1e not found, no figure"
else
  let error_mv = worst*1000
  print error_mv
end
.endc
.end
