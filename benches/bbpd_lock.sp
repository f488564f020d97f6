BBPD threshold against the PFD lock point
.options method=trap
.save v(vdd) v(refclk) v(fbd) v(sgn) i(vmeas)
.param skew=0 lock_vctl=0.9 lock_code=7

* supplies
vsup vdd 0 {vdd}

* reference and feedback at 100 MHz through kit inverters
* The sources are inverted, so refclk rises 3 ns into every period and fbd skew later.
vref refsrc 0 pulse({vdd} 0 3n 50p 50p 4.95n 10n)
vfbd fbdsrc 0 pulse({vdd} 0 {3n + skew} 50p 50p 4.95n 10n)
xdref refsrc 0 0 vdd vdd refclk sky130_fd_sc_hd__inv_2
xdfbd fbdsrc 0 0 vdd vdd fbd sky130_fd_sc_hd__inv_2

* enable and pump code through kit inverters
ven ensrc 0 0
xden ensrc 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
v3 c3 0 {lock_code >= 8 ? 0 : vdd}
v2 c2 0 {floor(lock_code / 4) - 2 * floor(lock_code / 8) > 0.5 ? 0 : vdd}
v1 c1 0 {floor(lock_code / 2) - 2 * floor(lock_code / 4) > 0.5 ? 0 : vdd}
v0 c0 0 {lock_code - 2 * floor(lock_code / 2) > 0.5 ? 0 : vdd}
xd3 c3 0 0 vdd vdd icp3 sky130_fd_sc_hd__inv_1
xd2 c2 0 0 vdd vdd icp2 sky130_fd_sc_hd__inv_1
xd1 c1 0 0 vdd vdd icp1 sky130_fd_sc_hd__inv_1
xd0 c0 0 0 vdd vdd icp0 sky130_fd_sc_hd__inv_1

* aligner code 32 through kit inverters, as the logic drives it
vpa1 pahigh 0 0
vpa0 palow 0 {vdd}
xpa5 pahigh 0 0 vdd vdd pa5 sky130_fd_sc_hd__inv_1
xpa4 palow 0 0 vdd vdd pa4 sky130_fd_sc_hd__inv_1
xpa3 palow 0 0 vdd vdd pa3 sky130_fd_sc_hd__inv_1
xpa2 palow 0 0 vdd vdd pa2 sky130_fd_sc_hd__inv_1
xpa1 palow 0 0 vdd vdd pa1 sky130_fd_sc_hd__inv_1
xpa0 palow 0 0 vdd vdd pa0 sky130_fd_sc_hd__inv_1

* blocks as in the analog top, the BBPD's refb from the PFD's buffer
* vctl is held at lock_vctl, so the charge into it over a period is the loop's net charge.
xbias ib_cp ib_vco ib_dcc vmid vdd 0 bias
xpfd refclk fbd en refb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp3 icp2 icp1 icp0 ib_cp vcp vdd 0 cp
vmeas vcp vctl 0
vctl vctl 0 {lock_vctl}
xbbpd refb fbd pa5 pa4 pa3 pa2 pa1 pa0 sgn vdd 0 bbpd

* wires of the analog top and the logic's inputs
* inv_1 stands in for the logic's clkbuf_1 and buf_1, which this bench's cells do not hold.
cw_refclk refclk 0 5f $ wire estimate
cw_refb refb 0 8f $ wire estimate, detector to sampler
cw_fbd fbd 0 10f $ wire estimate, converter to detectors and logic
cw_up up 0 3f
cw_dn dn 0 3f
cw_upb upb 0 3f
cw_dnb dnb 0 3f
xlref refclk 0 0 vdd vdd logref sky130_fd_sc_hd__inv_1
xlfbd fbd 0 0 vdd vdd logfbd sky130_fd_sc_hd__inv_1
xlsgn sgn 0 0 vdd vdd logsgn sky130_fd_sc_hd__inv_1
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xldcc ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1

* keep search state in the constant plot, ahead of every analysis
let skews = vector(2)
let charges = vector(2)
let skews[0] = -150p
let skews[1] = 300p
let low = -150p
let high = 300p
let step = 0
let trial = 0
let charge = 0
let level = 0
let middle = 0
let half = 0
let charge_fc = 0
let lock = 0
let slope_ua = 0
let pfd_lock_ps = 0
let bbpd_flip_ps = 0
let bbpd_lock_offset_ps = 0

* read the net charge and sgn of the second period at each end
* A late fbd must give a positive charge and a high sgn, an early one the opposite.
let index = 0
while index < 2
  let middle = skews[index]
  alterparam skew = $&middle
  reset
  tran 5p 20.5n 0 20p
  let half = v(vdd)[0] / 2
  let charge = 1
  meas tran charge integ i(vmeas) from=10n to=20n
  let level = -10
  meas tran level find v(sgn) at=20n
  if charge = 1 or level < -1
    echo "ERROR: measure failed for the charge or sgn at skew $&middle"
    quit 1
  end
  let charges[index] = charge
  let charge_fc = charge * 1e15
  echo "skew $&middle s: charge $&charge_fc fC, sgn $&level V"
  if index = 0 and (charge >= 0 or level > half)
    echo "ERROR: an early fbd gives no negative charge or a high sgn"
    quit 1
  end
  if index = 1 and (charge <= 0 or level < half)
    echo "ERROR: a late fbd gives no positive charge or a low sgn"
    quit 1
  end
  let index = index + 1
end

* find zero net charge by false position, keeping a sign change in the bracket
while step < 4
  let trial = skews[0] - charges[0] * (skews[1] - skews[0]) / (charges[1] - charges[0])
  alterparam skew = $&trial
  reset
  tran 5p 20.5n 0 20p
  let charge = 1
  meas tran charge integ i(vmeas) from=10n to=20n
  if charge = 1
    echo "ERROR: measure failed for the charge at skew $&trial"
    quit 1
  end
  let charge_fc = charge * 1e15
  echo "skew $&trial s: charge $&charge_fc fC"
  if charge < 0
    let skews[0] = trial
    let charges[0] = charge
  else
    let skews[1] = trial
    let charges[1] = charge
  end
  let step = step + 1
end
let lock = skews[0] - charges[0] * (skews[1] - skews[0]) / (charges[1] - charges[0])
let slope_ua = (charges[1] - charges[0]) / (skews[1] - skews[0]) * 1e6
let pfd_lock_ps = lock * 1e12
echo "pfd_lock_ps = $&pfd_lock_ps"
echo "pfd_lock_slope_ua = $&slope_ua"

* bisect the skew where sgn flips
let step = 0
while step < 10
  let middle = (low + high) / 2
  alterparam skew = $&middle
  reset
  tran 5p 20.5n 0 20p
  let half = v(vdd)[0] / 2
  let level = -10
  meas tran level find v(sgn) at=20n
  if level < -1
    echo "ERROR: measure failed for sgn at skew $&middle"
    quit 1
  end
  if level > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let bbpd_flip_ps = (low + high) / 2 * 1e12
echo "bbpd_flip_ps = $&bbpd_flip_ps"
let bbpd_lock_offset_ps = bbpd_flip_ps - pfd_lock_ps
echo "bbpd_lock_offset_ps = $&bbpd_lock_offset_ps"
rusage
quit 0
.endc
.end
