* oscillator impulse sensitivity testbench
.options method=trap
* save only what the measurements read, which shortens the long runs
.save v(ck) v(xvco.a1) v(xvco.a2) v(xvco.a3) v(xvco.b1) v(xvco.b2) v(xvco.b3) v(xvco.vring) v(ibvco) v(xvco.nref) v(xvco.sa) v(xvco.sb) v(vctl) v(vddosc) v(xbias.vn)
.param isf_band=6 isf_vctl=0.9 isf_period=0.9375n isf_kicks=30 kick_on=0 ring_on=0
.csparam isf_stop={80n + isf_kicks * isf_period * (8 + 1 / isf_kicks)}

* supplies, the oscillator on its own as in the oscillator bench
vdd vdd 0 {vdd}
vddosc vddosc 0 {vdd}

* control voltage through 10 kOhm of poly and 1 pF, as from the loop filter
vset vset 0 {isf_vctl}
xrset vset vctl 0 sky130_fd_pr__res_high_po_0p35 l=10.5
cctl vctl 0 1p

* band code through kit inverters, so the sources carry the inverted code
vband2 band2n 0 {isf_band >= 4 ? 0 : vdd}
vband1 band1n 0 {floor(isf_band / 2) - 2 * floor(isf_band / 4) > 0.5 ? 0 : vdd}
vband0 band0n 0 {isf_band - 2 * floor(isf_band / 2) > 0.5 ? 0 : vdd}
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

* charge kicks of 2 fC into ring node a1
* The kick period is 8 1/N oscillator periods for N kicks, so the kicks walk once round the cycle
* and the ring has settled its amplitude before the next one. The runs stop where kick N+1 starts.
ikick 0 xvco.a1 pulse(0 {kick_on * 0.2m} 80n 5p 5p 5p {isf_period * (8 + 1 / isf_kicks)})

* 5 uA extra into the ring supply node, for its mean sensitivity
iring 0 xvco.vring dc {ring_on * 5u}

* unbalance the ring so that it starts at once
.ic v(xvco.a1)=0 v(xvco.b1)=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run plain, with kicks and with the supply offset, same start
alterparam kick_on = 0
alterparam ring_on = 0
reset
tran 4p $&isf_stop 0 4p
wrdata vco_isf_flat.txt v(ck) v(xvco.a1) v(xvco.a2) v(xvco.a3) v(xvco.b1) v(xvco.b2) v(xvco.b3) v(xvco.vring) v(ibvco) v(xvco.nref) v(xvco.sa) v(xvco.sb) v(vctl) v(vddosc) v(xbias.vn)
alterparam kick_on = 1
reset
tran 4p $&isf_stop 0 4p
wrdata vco_isf_kick.txt v(ck)
alterparam kick_on = 0
alterparam ring_on = 1
reset
* Stop the supply run after about 100 periods, because the rate fitted over its second half
* then moves by 0.02 % at most.
tran 4p 100n 0 4p
wrdata vco_isf_ring.txt v(ck)
echo "vco_isf_runs = 3"
quit 0
.endc
.end
