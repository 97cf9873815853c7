tatsu held: dc differential input, error of the second held sample
.include benches/fixture.spi

vdd vdd 0 {vdd}
vinp inps 0 {vicm + vid/2}
vinn inns 0 {vicm - vid/2}

* the first hold sets the top-plate and first-stage history that the second one sees
.csparam period={1/fclk}
.csparam vid_v={vid}
.tran 1n {2.05/fclk}
.save v(outp) v(outn)

.control
run
let vout = v(outp) - v(outn)
let tread = 2*period - 10e-9
let vheld = 1e3
meas tran vheld find vout at=$&tread
let error_mv = abs(vheld - vid_v)*1000
print error_mv
.endc
.end
