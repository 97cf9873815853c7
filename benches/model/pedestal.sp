* pedestal bench of the model's characterisation: the whole circuit takes a
* sequence of dc levels, one per track phase, in which every level follows
* every other once, so each held sample has a known sample and a known
* previous held output. The script writes the sources and the cycles read.
.include benches/fixture.spi

vdd vdd 0 {vdd}
@SOURCES@

.csparam period={1/fclk}
.csparam vdd_v={vdd}
.csparam first=@FIRST@
.csparam last=@LAST@
* held samples converge to a few microvolts at reltol 1e-4, with the step
* left to the error control
.option reltol=1e-4
.tran 1n {(@LAST@ + 1.05)/fclk} 0 10n
.save v(outp) v(outn) v(clk) v(xdut.xcore.g1) v(xdut.xcore.g1e) v(xdut.xcore.g2)

.control
run
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let half = vdd_v/2
shell rm -f pedestal.txt timing.txt source.txt

* held output, its common mode and the boosted gate level at the end of each track
let k = first
while k <= last
  let tread = (k + 1)*period - 10e-9
  let tgate = (k + 0.5)*period - 2e-9
  let vheld = 1e3
  let vcmheld = 1e3
  let vgate = 1e3
  meas tran vheld find vout at=$&tread
  meas tran vcmheld find vcm at=$&tread
  meas tran vgate find v(xdut.xcore.g1) at=$&tgate
  echo "$&k $&vheld $&vcmheld $&vgate" >> pedestal.txt
  let k = k + 1
end

* edges of the last cycle after the clock's falling and rising edges
let tfrom = (last + 0.5)*period - 20e-9
let tclk_fall = 1
let tg1e_fall = 1
let tg2_rise = 1
meas tran tclk_fall when v(clk)=$&half fall=1 from=$&tfrom
meas tran tg1e_fall when v(xdut.xcore.g1e)=$&half fall=1 from=$&tfrom
meas tran tg2_rise when v(xdut.xcore.g2)=$&half rise=1 from=$&tfrom
let tfrom = last*period - 20e-9
let tclk_rise = 1
let tg1_rise = 1
meas tran tclk_rise when v(clk)=$&half rise=1 from=$&tfrom
meas tran tg1_rise when v(xdut.xcore.g1)=$&half rise=1 from=$&tfrom
let t_sample_s = tg1e_fall - tclk_fall
let t_hold_s = tg2_rise - tclk_fall
let t_track_s = tg1_rise - tclk_rise
echo "t_sample_s $&t_sample_s" >> timing.txt
echo "t_hold_s $&t_hold_s" >> timing.txt
echo "t_track_s $&t_track_s" >> timing.txt

* source resistors of the fixture, which the model takes as its own
let rinp_ohm = @rinp[resistance]
let rinn_ohm = @rinn[resistance]
echo "rinp_ohm $&rinp_ohm" >> source.txt
echo "rinn_ohm $&rinn_ohm" >> source.txt
.endc
.end
