tatsu startup: cycles after a 1 us supply ramp until every held sample is within 4 mV
.include benches/fixture_ip.spi

vdd vdd 0 pwl(0 0 1u {vdd})
vinp inps 0 {vicm + 0.2}
vinn inns 0 {vicm - 0.2}

* the self-test logic is reset until the supply is up, and released 100 ns after
* a rising edge, as the tester moves its pins; no test is requested
vresetn resetns 0 pwl(0 0 {1.1/fclk} 0 {1.1/fclk + 1n} {vdd})
vtest tests 0 0
vhlen1 hlen1s 0 0
vhlen0 hlen0s 0 0

* holds 2 to 31 end after the ramp
.csparam period={1/fclk}
* held samples converge to a few microvolts at reltol 1e-4, with the step
* left to the error control
.option reltol=1e-4
.tran 1n {31.05/fclk} 0 10n
.save v(outp) v(outn)

.control
run
let vout = v(outp) - v(outn)
let last = 0
let k = 2
while k <= 31
  let tread = k*period - 10e-9
  let vheld = 1e3
  meas tran vheld find vout at=$&tread
  if abs(vheld - 0.4) > 4e-3
    let last = k - 1
  end
  let k = k + 1
end
let cycles = last
print cycles
.endc
.end
