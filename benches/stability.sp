tatsu stability: loop gains of the ota and cmfb loops by double injection inside a hold phase
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vinp inps 0 {vicm}
vinn inns 0 {vicm}

.include benches/sources.spi

* the cells wired as in the top level, with both loops broken
* hold tied low by the kit's tie cell
xtie 0 0 vdd vdd tie_high hold sky130_fd_sc_hd__conb_1
xclock clk hold p1 p1b p1e p1eb p2 p2b vdd 0 tatsu_clkgen
xcore inp inn topp topn outp outn vx p1 p1b p1e p1eb p2 p2b rail vdd 0 tatsu_core
xota ota_inp ota_inn outp outn cmc_ota pbias nbias p1 p1b rail vdd 0 tatsu_ota
xcmfb outp outn cmc vocm vcmb p1 p1b p2 p2b vdd 0 tatsu_cmfb
xbias ibias pbias nbias vx vocm vcmb vdd 0 tatsu_bias
xrail ibias rail vdd 0 tatsu_boostrail

* window in hold phase 6, 300 ns from 150 ns after it starts
* early hold phases are not normal ones, because the output common mode
* settles over several cycles after power-up
.param hold_phase=6 hold_start={(hold_phase-0.5)/fclk}
.param window_start={hold_start+150n} window_length=300n
.csparam window_start={window_start}
.csparam window_length={window_length}
.csparam tone_count=24

* tones at the first 24 harmonics of the window with schroeder phases,
* faded in over 50 ns early in the hold phase so that the onset has settled
* before the window opens
.func multitone(a) {sin(1*a+0.0000)+sin(2*a+6.0214)+sin(3*a+5.4978)+sin(4*a+4.7124)+sin(5*a+3.6652)+sin(6*a+2.3562)
+ +sin(7*a+0.7854)+sin(8*a+5.2360)+sin(9*a+3.1416)+sin(10*a+0.7854)+sin(11*a+4.4506)+sin(12*a+1.5708)
+ +sin(13*a+4.7124)+sin(14*a+1.3090)+sin(15*a+3.9270)+sin(16*a+0.0000)+sin(17*a+2.0944)+sin(18*a+3.9270)
+ +sin(19*a+5.4978)+sin(20*a+0.5236)+sin(21*a+1.5708)+sin(22*a+2.3562)+sin(23*a+2.8798)+sin(24*a+3.1416)}
.func onset(t) {t < hold_start+20n ? 0 : t > hold_start+70n ? 1 : 0.5-0.5*cos(pi*(t-hold_start-20n)/50n)}
.func tones(t) {onset(t)*multitone(2*pi*(t-window_start)/window_length)}

* one injection per run, selected by alterparam
.param dm_voltage=0 dm_current=0 cm_voltage=0 cm_current=0

* amplitudes per tone, small enough to keep the input pair linear
.param tone_dm_v=1m tone_dm_i=0.15u tone_cm_v=1m tone_cm_i=0.05u

* differential break between each top plate (y) and the ota input it drives (x)
vyp topp bp 0
vyn topn bn 0
bvp bp ota_inn v={dm_voltage*tone_dm_v/2}*tones(time)
bvn bn ota_inp v={-dm_voltage*tone_dm_v/2}*tones(time)
bip 0 bp i={dm_current*tone_dm_i}*tones(time)
bin 0 bn i={-dm_current*tone_dm_i}*tones(time)

* common-mode break between the cmfb output (y) and the ota cmc input (x)
vyc cmc bc 0
bvc bc cmc_ota v={cm_voltage*tone_cm_v}*tones(time)
bic 0 bc i={cm_current*tone_cm_i}*tones(time)

.save v(topp) v(topn) v(ota_inp) v(ota_inn) v(cmc) v(cmc_ota)
.save i(vyp) i(vyn) i(bvp) i(bvn) i(vyc) i(bvc)
.save v(xcore.g1) v(xcore.g1e) v(xcore.g2)

.control
let step = 0.25e-9
let stop = window_start + window_length
shell rm -f loopgain_ota.txt loopgain_cmfb.txt gate_droop.txt

* run without tones, subtracted from every other run
tran $&step $&stop $&window_start $&step
linearize
set plain = $curplot
foreach gate g1 g1e g2
  let droop = 1e3*(vecmax(v(xcore.$gate)) - vecmin(v(xcore.$gate)))
  echo "plain $gate $&droop" >> gate_droop.txt
end

* currents point from y into the break and on into x
foreach run dm_voltage dm_current cm_voltage cm_current
  alterparam $run=1
  reset
  tran $&step $&stop $&window_start $&step
  linearize
  set $run = $curplot
  foreach gate g1 g1e g2
    let droop = 1e3*(vecmax(v(xcore.$gate)) - vecmin(v(xcore.$gate)))
    echo "$run $gate $&droop" >> gate_droop.txt
  end
  let dm_vx = v(ota_inn) - v(ota_inp) - ({$plain}.v(ota_inn) - {$plain}.v(ota_inp))
  let dm_vy = v(topp) - v(topn) - ({$plain}.v(topp) - {$plain}.v(topn))
  let dm_ix = i(bvp) - i(bvn) - ({$plain}.i(bvp) - {$plain}.i(bvn))
  let dm_iy = i(vyp) - i(vyn) - ({$plain}.i(vyp) - {$plain}.i(vyn))
  let cm_vx = v(cmc_ota) - {$plain}.v(cmc_ota)
  let cm_vy = v(cmc) - {$plain}.v(cmc)
  let cm_ix = i(bvc) - {$plain}.i(bvc)
  let cm_iy = i(vyc) - {$plain}.i(vyc)
  alterparam $run=0
end

* phasors over exactly one window, its closing point left out
let points = length(time)
let weight = unitvec(points)
let weight[points - 1] = 0
let phase = 2*pi*(time - window_start)/window_length
let k = 1
while k <= tone_count
  let c = 2*weight*cos(k*phase)*points/(points - 1)
  let s = -2*weight*sin(k*phase)*points/(points - 1)
  let f = k/window_length
  let vxr = mean({$dm_voltage}.dm_vx*c)
  let vxi = mean({$dm_voltage}.dm_vx*s)
  let vyr = mean({$dm_voltage}.dm_vy*c)
  let vyi = mean({$dm_voltage}.dm_vy*s)
  let ixr = mean({$dm_current}.dm_ix*c)
  let ixi = mean({$dm_current}.dm_ix*s)
  let iyr = mean({$dm_current}.dm_iy*c)
  let iyi = mean({$dm_current}.dm_iy*s)
  echo "$&f $&vxr $&vxi $&vyr $&vyi $&ixr $&ixi $&iyr $&iyi" >> loopgain_ota.txt
  let vxr = mean({$cm_voltage}.cm_vx*c)
  let vxi = mean({$cm_voltage}.cm_vx*s)
  let vyr = mean({$cm_voltage}.cm_vy*c)
  let vyi = mean({$cm_voltage}.cm_vy*s)
  let ixr = mean({$cm_current}.cm_ix*c)
  let ixi = mean({$cm_current}.cm_ix*s)
  let iyr = mean({$cm_current}.cm_iy*c)
  let iyi = mean({$cm_current}.cm_iy*s)
  echo "$&f $&vxr $&vxi $&vyr $&vyi $&ixr $&ixi $&iyr $&iyi" >> loopgain_cmfb.txt
  let k = k + 1
end
.endc
.end
