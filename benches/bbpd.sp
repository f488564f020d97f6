* bbpd testbench: offset, aligner step and span, relaunch timing
.options method=trap
.param skew1=0 skew2=0 pacode=32

* supplies
vbb vbb 0 {vdd}
vdrv vdrv 0 {vdd}

* refb and fbd at 100 MHz through kit inverters
* The fbd edges of the first and third cycles move by skew1, the second by skew2.
vref rsrc 0 pulse(0 {vdd} 2n 50p 50p 2.95n 10n)
vfb fsrc 0 pwl(0 0 {2n+skew1} 0 {2.05n+skew1} {vdd} {5n+skew1} {vdd} {5.05n+skew1} 0 {12n+skew2} 0 {12.05n+skew2} {vdd} {15n+skew2} {vdd} {15.05n+skew2} 0 {22n+skew1} 0 {22.05n+skew1} {vdd} {25n+skew1} {vdd} {25.05n+skew1} 0)
xr1 rsrc 0 0 vdrv vdrv rsrcb sky130_fd_sc_hd__inv_2
xr2 rsrcb 0 0 vdrv vdrv refb sky130_fd_sc_hd__inv_2
xf1 fsrc 0 0 vdrv vdrv fsrcb sky130_fd_sc_hd__inv_2
xf2 fsrcb 0 0 vdrv vdrv fbddrv sky130_fd_sc_hd__inv_2
vfbdsense fbddrv fbd 0
cw_refb refb 0 2f $ wire estimate
cw_fbd fbd 0 2f $ wire estimate

* aligner code from DC levels through kit inverters
vpa0 pin0 0 {vdd * (1 - floor(pacode / 1) + 2 * floor(pacode / 2))}
xpa0 pin0 0 0 vdrv vdrv pa0 sky130_fd_sc_hd__inv_1
vpa1 pin1 0 {vdd * (1 - floor(pacode / 2) + 2 * floor(pacode / 4))}
xpa1 pin1 0 0 vdrv vdrv pa1 sky130_fd_sc_hd__inv_1
vpa2 pin2 0 {vdd * (1 - floor(pacode / 4) + 2 * floor(pacode / 8))}
xpa2 pin2 0 0 vdrv vdrv pa2 sky130_fd_sc_hd__inv_1
vpa3 pin3 0 {vdd * (1 - floor(pacode / 8) + 2 * floor(pacode / 16))}
xpa3 pin3 0 0 vdrv vdrv pa3 sky130_fd_sc_hd__inv_1
vpa4 pin4 0 {vdd * (1 - floor(pacode / 16) + 2 * floor(pacode / 32))}
xpa4 pin4 0 0 vdrv vdrv pa4 sky130_fd_sc_hd__inv_1
vpa5 pin5 0 {vdd * (1 - floor(pacode / 32) + 2 * floor(pacode / 64))}
xpa5 pin5 0 0 vdrv vdrv pa5 sky130_fd_sc_hd__inv_1

* detector, loaded by the logic's input
xbb refb fbd pa5 pa4 pa3 pa2 pa1 pa0 sgn vbb 0 bbpd
xload sgn 0 0 vdrv vdrv sgnb sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* keep loop state in the constant plot, ahead of every analysis
let low = -100p
let high = 100p
let middle = 0
let step = 0
let codes = vector(3)
let delays = vector(3)
let index = 0
let codes[1] = 32
let codes[2] = 63

* check both ends of the skew range at code 32
alterparam pacode = 32
alterparam skew1 = -100p
alterparam skew2 = -100p
reset
tran 5p 20.9n 0 20p
let half = v(vbb)[0] / 2
let level = -10
meas tran level find v(sgn) at=20n
if level < -1
  echo "ERROR: measure failed for sgn"
  quit 1
end
if level > half
  echo "ERROR: sgn is high for an early fbd"
  quit 1
end
let current = 1
meas tran current avg i(vbb) from=10n to=20n
if current > 0
  echo "ERROR: measure failed for the supply current"
  quit 1
end
let bbpd_power_mw = -current * v(vbb)[0] * 1e3
echo "bbpd_power_mw = $&bbpd_power_mw"

* read the fbd pin charge over one rising edge
let edge = -1
let charge = -1
meas tran edge when v(fbd)=$&half rise=2
let start = edge - 0.4n
let stop = edge + 0.4n
meas tran charge integ i(vfbdsense) from=$&start to=$&stop
if charge < 0
  echo "ERROR: measure failed for the fbd charge"
  quit 1
end
let fbd_cin_ff = charge / v(vbb)[0] * 1e15
echo "bbpd_fbd_cin_ff = $&fbd_cin_ff"

alterparam skew1 = 100p
alterparam skew2 = 100p
reset
tran 5p 20.9n 0 20p
let half = v(vbb)[0] / 2
let level = -10
meas tran level find v(sgn) at=20n
if level < half
  echo "ERROR: sgn is low for a late fbd"
  quit 1
end

* bisect the skew where sgn flips
while step < 9
  let middle = (low + high) / 2
  alterparam skew1 = $&middle
  alterparam skew2 = $&middle
  reset
  tran 5p 20.9n 0 20p
  let half = v(vbb)[0] / 2
  let level = -10
  meas tran level find v(sgn) at=20n
  if level < -1
    echo "ERROR: measure failed for sgn"
    quit 1
  end
  if level > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let bbpd_offset_ps = (low + high) / 2 * 1e12
echo "bbpd_offset_ps = $&bbpd_offset_ps"

* sweep the aligner code with aligned edges
alterparam skew1 = 0
alterparam skew2 = 0
while index < 3
  let code = codes[index]
  alterparam pacode = $&code
  reset
  tran 5p 14n 0 20p
  let half = v(vbb)[0] / 2
  let delay = -1
  meas tran delay trig v(fbd) val=$&half rise=2 targ v(xbb.f4) val=$&half rise=2
  if delay < 0
    echo "ERROR: measure failed for the aligner delay"
    quit 1
  end
  let delays[index] = delay
  let index = index + 1
end
let bbpd_tpa_ps = (delays[2] - delays[0]) / 63 * 1e12
let pa_span_pos_ps = (delays[2] - delays[1]) * 1e12
let pa_span_neg_ps = (delays[0] - delays[1]) * 1e12
let bbpd_aligner_delay_ns = delays[1] * 1e9
echo "bbpd_tpa_ps = $&bbpd_tpa_ps"
echo "pa_span_pos_ps = $&pa_span_pos_ps"
echo "pa_span_neg_ps = $&pa_span_neg_ps"
echo "bbpd_aligner_delay_ns = $&bbpd_aligner_delay_ns"

* time sgn after fbd falls, early then late then early
alterparam pacode = 32
alterparam skew1 = -60p
alterparam skew2 = 60p
reset
tran 5p 26n 0 20p
let half = v(vbb)[0] / 2
let fall2 = -1
let fall3 = -1
let rise = -1
let drop = -1
let settle_high = 0.9 * v(vbb)[0]
let settle_low = 0.1 * v(vbb)[0]
meas tran fall2 when v(fbd)=$&half fall=2
meas tran fall3 when v(fbd)=$&half fall=3
meas tran rise when v(sgn)=$&settle_high rise=1
meas tran drop when v(sgn)=$&settle_low fall=1 td=20n
if fall2 < 0 or fall3 < 0 or rise < fall2 or drop < fall3
  echo "ERROR: measure failed for the relaunch timing"
  quit 1
end
let valid_rise = rise - fall2
let valid_fall = drop - fall3
let bbpd_sgn_valid_ns = valid_rise * 1e9
if valid_fall > valid_rise
  let bbpd_sgn_valid_ns = valid_fall * 1e9
end
echo "bbpd_sgn_valid_ns = $&bbpd_sgn_valid_ns"
rusage
quit 0
.endc
.end
