* oscillator stand-in
.subckt vco_standin vctl band2 band1 band0 ibias ck ckd vdd vss
+ params: vco_f_lock=1.06667e9 vco_v_lock=0.9 vco_kvco=180e6 vco_band_lock=4 vco_band_ratio=1.08
+ vco_edge=30p vco_current=1.94m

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

* shape clocks
* The edge gain follows the frequency so that both outputs keep about vco_edge from 10 to 90 %.
bck ck vss v=(v(vdd)-v(vss))*(0.5+0.5*tanh(2.2/(6.2832*v(freq)*1e9*vco_edge)*sin(6.2832*v(phase))))
bckd ckd vss v=(v(vdd)-v(vss))*(0.5+0.5*tanh(2.2/(6.2832*v(freq)*1e9*vco_edge)*sin(6.2832*v(phase))))

* load the bias leg
* The bias current finds the usual diode-like level about 0.7 V below vdd.
vdiode vdd ibias_ref dc 0.5
rdiode ibias_ref ibias 20k

* draw the measured supply current
isupply vdd vss dc {vco_current}
.ends vco_standin
