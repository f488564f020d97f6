* divided oscillator stand-in
.subckt vco_div_standin vctl band2 band1 band0 ibias ck ckd n3 n2 n1 n0 fb phase vdd vss
+ params: vco_f_lock=1.06667e9 vco_v_lock=0.9 vco_kvco=180e6 vco_band_lock=4 vco_band_ratio=1.08
+ vco_current=1.94m div_delay=300p div_edge=100p div_current=0.83m

* decode band
bband band 0 v=4*(0.5+0.5*tanh((v(band2)-(v(vdd)+v(vss))/2)/0.05))
+ +2*(0.5+0.5*tanh((v(band1)-(v(vdd)+v(vss))/2)/0.05))
+ +(0.5+0.5*tanh((v(band0)-(v(vdd)+v(vss))/2)/0.05))
rband band 0 1meg

* frequency in GHz, linear about the lock point of the oscillator bench
bfreq freq 0 v=max(0.1, (vco_f_lock*pwr(vco_band_ratio, v(band)-vco_band_lock)
+ + vco_kvco*(v(vctl)-v(vss)-vco_v_lock))*1e-9)
rfreq freq 0 1meg

* integrate phase in cycles
* The integrator uses 1 nF so that its current stays near 1 A and the matrix stays well scaled.
* It starts with the transient, because at the operating point the capacitor is open.
bphase 0 phase i=time > 0 ? v(freq) : 0
cphase phase 0 1n
rphase phase 0 1e15

* hold the oscillator's outputs low
* Nothing in the settling run reads ck, and its 1 GHz edges would set the time step.
rck ck vss 1k
rckd ckd vss 1k

* read the modulus
bmod mod 0 v=floor(0.5+8*(0.5+0.5*tanh((v(n3)-(v(vdd)+v(vss))/2)/0.05))
+ +4*(0.5+0.5*tanh((v(n2)-(v(vdd)+v(vss))/2)/0.05))
+ +2*(0.5+0.5*tanh((v(n1)-(v(vdd)+v(vss))/2)/0.05))
+ +(0.5+0.5*tanh((v(n0)-(v(vdd)+v(vss))/2)/0.05)))

* clock the counter from the phase
* Masters take their inputs 0.25 to 0.45 cycle into each oscillator cycle, the boundary and
* the held modulus pass on at 0.55 to 0.75, and the count at 0.8 to 0.95. The windows depend
* on the phase alone, so no state moves while another reads it.
bmaster master 0 v=0.5+0.5*tanh((cos(6.283185*(v(phase)-0.35))-0.809017)/0.03)
bhold hold 0 v=0.5+0.5*tanh((cos(6.283185*(v(phase)-0.65))-0.809017)/0.03)
bcount count 0 v=0.5+0.5*tanh((cos(6.283185*(v(phase)-0.875))-0.891007)/0.03)

* read every state rounded to whole numbers
* A node's time step error grows with its value, and the boundary reaches 1,600 cycles.
bcq cq 0 v=floor(v(c)+0.5)
bhq hq 0 v=floor(v(h)+0.5)
bbq bq 0 v=floor(v(b)+0.5)
bcmq cmq 0 v=floor(v(cm)+0.5)
bhmq hmq 0 v=floor(v(hm)+0.5)
bbmq bmq 0 v=floor(v(bm)+0.5)
blast last 0 v=abs(v(cq)-1) < 0.5 ? 1 : 0

* count down, and reload with the held modulus after the count reads 0
* In the cycle that reads 1 the modulus is held and the next boundary is set to the cycle
* after, so the modulus present just before a boundary sets the period that follows it, as in
* the divider. The held modulus reads 0 only at the start, where the modulus is taken itself.
bcm 0 cm i=3.3m*v(master)*((v(cq) < 0.5 ? (v(hq) < 2.5 ? v(mod) : v(hq)) - 1 : v(cq) - 1)-v(cm))
ccm cm 0 100f
bhm 0 hm i=3.3m*v(master)*((v(last) > 0.5 ? v(mod) : v(hq))-v(hm))
chm hm 0 100f
bbm 0 bm i=3.3m*v(master)*((v(last) > 0.5 ? floor(v(phase))+1 : v(bq))-v(bm))
cbm bm 0 100f
bc 0 c i=3.3m*v(count)*(v(cmq)-v(c))
cc c 0 100f
bh 0 h i=3.3m*v(hold)*(v(hmq)-v(h))
ch h 0 100f
bb 0 b i=3.3m*v(hold)*(v(bmq)-v(b))
cb b 0 100f
rcm cm 0 1e12
rhm hm 0 1e12
rbm bm 0 1e12
rc c 0 1e12
rh h 0 1e12
rb b 0 1e12

* raise fb a divider delay after the boundary and hold it for two cycles
* The delay is taken in phase at the present frequency, and the edges are ramps linear in
* phase, so fb is linear in time between time points and crosses where the phase puts it. fb
* is held low while the boundary moves on, one period later. Its edges take div_edge from 10 to
* 90 %, about twice the divider's own, so that two time points fall on each. With 30 ps edges
* the crossings moved by up to 15 ps with the time steps.
bgain gain 0 v=0.8/(v(freq)*1e9*div_edge)
blag lag 0 v=v(freq)*1e9*div_delay
bfb fb vss v=(v(vdd)-v(vss))*(1-v(last)*v(hold))
+ *min(max(0.5+v(gain)*(v(phase)-v(bq)-v(lag)), 0), 1)
+ *min(max(0.5+v(gain)*(v(bq)+2+v(lag)-v(phase)), 0), 1)

* load the bias leg
* The bias current finds the usual diode-like level about 0.7 V below vdd.
vdiode vdd ibias_ref dc 0.5
rdiode ibias_ref ibias 20k

* draw the measured supply currents of oscillator and divider
isupply vdd vss dc {vco_current+div_current}
.ends vco_div_standin
