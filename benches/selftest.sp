tatsu selftest: a droop test of the whole ip, logic on transistors
.include benches/fixture_ip.spi

vdd vdd 0 {vdd}

* hlen from 0 to 3 sets a stretched hold of 16 to 1024 cycles
.param cycles={16*pow(4, hlen)}
vhlen1 hlen1s 0 {vdd*floor(hlen/2)}
vhlen0 hlen0s 0 {vdd*(hlen - 2*floor(hlen/2))}

* the test samples +0.4 V, and the input steps to -0.4 V inside the stretched
* hold, so the recovery track and the first normal sample see a full-scale step
vinp inps 0 pwl(0 {vicm + 0.2} {(4.5 + cycles/2)/fclk} {vicm + 0.2} {(4.5 + cycles/2)/fclk + 1n} {vicm - 0.2})
vinn inns 0 pwl(0 {vicm - 0.2} {(4.5 + cycles/2)/fclk} {vicm - 0.2} {(4.5 + cycles/2)/fclk + 1n} {vicm + 0.2})

* the tester moves its pins 100 ns after a rising edge. reset is released after
* the second, and test is raised after the fourth and held over three, so the
* two edges after the first fall inside the test and must be ignored
vresetn resetns 0 pwl(0 0 {1.1/fclk} 0 {1.1/fclk + 1n} {vdd})
vtest tests 0 pwl(0 0 {3.1/fclk} 0 {3.1/fclk + 1n} {vdd} {6.1/fclk} {vdd} {6.1/fclk + 1n} 0)

* hold from 4.5 periods for the stretched cycles, recovery track after them,
* and the first normal sample read two periods later
.csparam period={1/fclk}
.csparam vdd_v={vdd}
.csparam stretch={cycles}
* held samples converge to a few microvolts at reltol 1e-4, with the step
* left to the error control
.option reltol=1e-4
.tran 1n {(cycles + 7.05)/fclk} 0 10n
.save v(outp) v(outn) v(record) v(xdut.xanalog.xcore.g1)

.control
run
let vout = v(outp) - v(outn)
let half = vdd_v/2

* record length, and any track inside it
meas tran record_rise when v(record)=half rise=1
meas tran record_fall when v(record)=half fall=1
let record_cycles = (record_fall - record_rise)/period
let record_error_cycles = abs(record_cycles - stretch)
let inside_from = record_rise + 20e-9
meas tran g1_inside max v(xdut.xanalog.xcore.g1) from=$&inside_from to=$&record_fall
let tracks_in_record = 0
if g1_inside > half
  let tracks_in_record = 1
end

* droop over the record, read as the adc does, 10 ns before each rising edge
let first_read = 5*period - 10e-9
let last_read = (4 + stretch)*period - 10e-9
meas tran v_first find vout at=$&first_read
meas tran v_last find vout at=$&last_read
let droop_mv = 1e3*abs(v_last - v_first)
let test_error_mv = 1e3*abs(v_first - 0.4)

* g1 at the end of a normal track and of the first track after the stretched hold
let normal_from = 3*period
let after_from = (5 + stretch)*period
meas tran g1_normal_rise when v(xdut.xanalog.xcore.g1)=half rise=1 td=$&normal_from
meas tran g1_after_rise when v(xdut.xanalog.xcore.g1)=half rise=1 td=$&after_from
let normal_settled = g1_normal_rise + 20e-9
let normal_end = 3.5*period - 1e-9
let after_settled = g1_after_rise + 20e-9
let after_end = (5.5 + stretch)*period - 1e-9
meas tran g1_normal min v(xdut.xanalog.xcore.g1) from=$&normal_settled to=$&normal_end
meas tran g1_after min v(xdut.xanalog.xcore.g1) from=$&after_settled to=$&after_end
let g1_after_hold_v = g1_after
let g1_change_mv = 1e3*abs(g1_after - g1_normal)

* first normal sample after the recovery track
let normal_read = (7 + stretch)*period - 10e-9
meas tran v_normal find vout at=$&normal_read
let recovery_mv = 1e3*abs(v_normal + 0.4)

print record_cycles record_error_cycles tracks_in_record droop_mv test_error_mv g1_after_hold_v g1_change_mv recovery_mv
.endc
.end
