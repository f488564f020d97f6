* oscillator step response testbench
.options method=trap
* save only what the measurements read, which shortens the long runs
.save v(ck) v(vctl)
.param step_band=6 step_vctl=0.9 step_dv=0.01 step_on=1

* supplies, the oscillator on its own as in the oscillator bench
vdd vdd 0 {vdd}
vddosc vddosc 0 {vdd}

* control voltage through about 200 Ohm of poly, stepped at 80 ns
* The source is kept stiff because the loop model carries the filter itself, and only the
* oscillator's own lag (steering pair, tail and ring supply node) is wanted here.
vset vset 0 pwl(0 {step_vctl} 80n {step_vctl} 80.02n {step_vctl + step_on * step_dv})
xrset vset vctl 0 sky130_fd_pr__res_high_po_5p73 l=3

* band code through kit inverters, so the sources carry the inverted code
vband2 band2n 0 {step_band >= 4 ? 0 : vdd}
vband1 band1n 0 {floor(step_band / 2) - 2 * floor(step_band / 4) > 0.5 ? 0 : vdd}
vband0 band0n 0 {step_band - 2 * floor(step_band / 2) > 0.5 ? 0 : vdd}
xinv2 band2n 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1
xinv1 band1n 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
xinv0 band0n 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1

* bias block with the other consumers on diode loads
xbias ibcp ibvco ibdcc vmid vdd 0 bias
xlcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xldcc ibdcc ibdcc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* oscillator, ck loaded like the divider input and ckd like the duty corrector
xvco vctl band2 band1 band0 ibvco ck ckd vddosc 0 vco
cck ck 0 5f
xlck ck 0 0 vdd vdd ckload sky130_fd_sc_hd__inv_1
xlckd ckd 0 0 vdd vdd ckdload sky130_fd_sc_hd__inv_1

* unbalance the ring so that it starts at once
.ic v(xvco.a1)=0 v(xvco.b1)=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run without and with the step, same start
alterparam step_on = 0
reset
tran 10p 200n 0 10p
wrdata vco_step_flat.txt v(ck)
alterparam step_on = 1
reset
tran 10p 200n 0 10p
wrdata vco_step_step.txt v(ck)
meas tran fcheck avg v(vctl) from=160n to=200n
echo "vco_step_vctl_v = $&fcheck"
quit 0
.endc
.end
