* dtc stand-in
.subckt dtc fb
+ th63 th62 th61 th60 th59 th58 th57 th56 th55 th54 th53 th52 th51 th50 th49 th48 th47 th46 th45 th44 th43 th42 th41 th40 th39 th38 th37 th36 th35 th34 th33 th32 th31 th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ fbd vdd vss
+ params: dtc_t0=0.5n dtc_tunit=50p dtc_supply=0.28m dtc_edge=30p

* scale fb
bmid mid 0 v=(v(vdd)+v(vss))/2
bfbn fbn 0 v=(v(fb)-v(vss))/(v(vdd)-v(vss))
bfbl fbl 0 v=min(max((v(fbn)-0.1)/0.8, 0), 1)
bfbs fbs 0 v=0.5+0.5*tanh((v(fbn)-0.5)/0.03)
bfbhi fbhi 0 v=0.5+0.5*tanh((v(fbn)-0.95)/0.01)
bfblo fblo 0 v=0.5+0.5*tanh((0.05-v(fbn))/0.01)

* count the code
bcode code 0 v=0
+ +(0.5+0.5*tanh((v(th63)-v(mid))/0.05))+(0.5+0.5*tanh((v(th62)-v(mid))/0.05))+(0.5+0.5*tanh((v(th61)-v(mid))/0.05))+(0.5+0.5*tanh((v(th60)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th59)-v(mid))/0.05))+(0.5+0.5*tanh((v(th58)-v(mid))/0.05))+(0.5+0.5*tanh((v(th57)-v(mid))/0.05))+(0.5+0.5*tanh((v(th56)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th55)-v(mid))/0.05))+(0.5+0.5*tanh((v(th54)-v(mid))/0.05))+(0.5+0.5*tanh((v(th53)-v(mid))/0.05))+(0.5+0.5*tanh((v(th52)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th51)-v(mid))/0.05))+(0.5+0.5*tanh((v(th50)-v(mid))/0.05))+(0.5+0.5*tanh((v(th49)-v(mid))/0.05))+(0.5+0.5*tanh((v(th48)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th47)-v(mid))/0.05))+(0.5+0.5*tanh((v(th46)-v(mid))/0.05))+(0.5+0.5*tanh((v(th45)-v(mid))/0.05))+(0.5+0.5*tanh((v(th44)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th43)-v(mid))/0.05))+(0.5+0.5*tanh((v(th42)-v(mid))/0.05))+(0.5+0.5*tanh((v(th41)-v(mid))/0.05))+(0.5+0.5*tanh((v(th40)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th39)-v(mid))/0.05))+(0.5+0.5*tanh((v(th38)-v(mid))/0.05))+(0.5+0.5*tanh((v(th37)-v(mid))/0.05))+(0.5+0.5*tanh((v(th36)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th35)-v(mid))/0.05))+(0.5+0.5*tanh((v(th34)-v(mid))/0.05))+(0.5+0.5*tanh((v(th33)-v(mid))/0.05))+(0.5+0.5*tanh((v(th32)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th31)-v(mid))/0.05))+(0.5+0.5*tanh((v(th30)-v(mid))/0.05))+(0.5+0.5*tanh((v(th29)-v(mid))/0.05))+(0.5+0.5*tanh((v(th28)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th27)-v(mid))/0.05))+(0.5+0.5*tanh((v(th26)-v(mid))/0.05))+(0.5+0.5*tanh((v(th25)-v(mid))/0.05))+(0.5+0.5*tanh((v(th24)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th23)-v(mid))/0.05))+(0.5+0.5*tanh((v(th22)-v(mid))/0.05))+(0.5+0.5*tanh((v(th21)-v(mid))/0.05))+(0.5+0.5*tanh((v(th20)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th19)-v(mid))/0.05))+(0.5+0.5*tanh((v(th18)-v(mid))/0.05))+(0.5+0.5*tanh((v(th17)-v(mid))/0.05))+(0.5+0.5*tanh((v(th16)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th15)-v(mid))/0.05))+(0.5+0.5*tanh((v(th14)-v(mid))/0.05))+(0.5+0.5*tanh((v(th13)-v(mid))/0.05))+(0.5+0.5*tanh((v(th12)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th11)-v(mid))/0.05))+(0.5+0.5*tanh((v(th10)-v(mid))/0.05))+(0.5+0.5*tanh((v(th9)-v(mid))/0.05))+(0.5+0.5*tanh((v(th8)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th7)-v(mid))/0.05))+(0.5+0.5*tanh((v(th6)-v(mid))/0.05))+(0.5+0.5*tanh((v(th5)-v(mid))/0.05))+(0.5+0.5*tanh((v(th4)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(th3)-v(mid))/0.05))+(0.5+0.5*tanh((v(th2)-v(mid))/0.05))+(0.5+0.5*tanh((v(th1)-v(mid))/0.05))+(0.5+0.5*tanh((v(th0)-v(mid))/0.05))

* hold the delay in ns
* The delay is read while fb and fbd are both low, and held from the rising edge of fb to the
* falling edge of fbd, because the logic changes th soon after the rising fbd edge.
bidle idle 0 v=v(fblo)*(1-v(runs))*(1-v(done))
bhold 0 hold i=100f/20p*(dtc_t0*1e9+dtc_tunit*1e9*v(code)-v(hold))*v(idle)
chold hold 0 100f
rhold hold 0 1e12

* time the rising edge on a ramp of 1 V/ns
* The ramp is charged in proportion to fb through its edge, so trapezoidal steps integrate the
* edge exactly and the ramp starts from the mid-swing crossing. Once fb is fully high the run
* latch keeps the ramp going until fbd is high, as the delay can exceed the high time of fb.
bdone done 0 v=0.5+0.5*tanh((v(fbdq)-0.5)/0.05)
brun 0 run i=100f/3p*(v(fbhi)*(1-v(done))*(1-v(run))-v(done)*v(run))
crun run 0 100f
rrun run 0 1e9
bruns runs 0 v=0.5+0.5*tanh((v(run)-0.5)/0.05)
bramp 0 ramp i=10p*1e9*(v(fbl)+(1-v(fbl))*v(runs))-10p/5p*v(ramp)*v(fblo)*(1-v(runs))
cramp ramp 0 10p
rramp ramp 0 1e9

* copy the high time of fb to fbd
* The high time of fb is held until fbd falls, and fbd falls when its own high time, counted from
* the middle of its rising edge, matches it. The falling edge thus keeps the delay of the rising
* edge even when that delay exceeds the high time.
bhigh 0 high i=10p*1e9*v(fbl)-10p/5p*v(high)*v(fblo)*(1-v(runs))*(1-v(done))
chigh high 0 10p
rhigh high 0 1e9
bown 0 own i=10p*1e9*max(v(rise), v(done))-10p/50p*v(own)*(1-v(done))*(1-v(runs))
cown own 0 10p
rown own 0 1e9

* shape both edges straight from the ramps
* The edges are linear in the ramps, which are linear in time, so the mid-swing crossing of fbd
* lies exactly where a ramp meets its target wherever the time steps fall. The latch holds fbd
* between the edges.
brise rise 0 v=v(runs)*min(max((v(ramp)-v(hold))/(dtc_edge*1e9)+0.5, 0), 1)
bfall fall 0 v=min(max((v(own)-v(high))/(dtc_edge*1e9)+0.5, 0), 1)
bfbdq 0 fbdq i=100f/2p*((0.5+0.5*tanh((v(rise)-0.99)/0.003))*(1-v(fbdq))
+ -(0.5+0.5*tanh((v(fall)-0.99)/0.003))*v(fbdq))
+ +100f/10p*(0.5+0.5*tanh((v(fbdq)-0.5)/0.05)-v(fbdq))
cfbdq fbdq 0 100f
rfbdq fbdq 0 1e9
bfbd fbd vss v=(v(vdd)-v(vss))*max(v(rise), v(fbdq))*(1-v(fall))

* draw the budget current
isupply vdd vss dc {dtc_supply}
.ends dtc
