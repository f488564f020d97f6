* pfd stand-in
.subckt pfd refclk fbd en refb up upb dn dnb vdd vss
+ params: pfd_reset=200p pfd_supply=0.11m

* scale the inputs
bmid mid 0 v=(v(vdd)+v(vss))/2
brefn refn 0 v=(v(refclk)-v(vss))/(v(vdd)-v(vss))
breflin reflin 0 v=min(max((v(refn)-0.1)/0.8, 0), 1)
breflo reflo 0 v=0.5+0.5*tanh((0.05-v(refn))/0.01)
brefhi refhi 0 v=0.5+0.5*tanh((v(refn)-0.95)/0.01)
bfbdn fbdn 0 v=(v(fbd)-v(vss))/(v(vdd)-v(vss))
bfbdlin fbdlin 0 v=min(max((v(fbdn)-0.1)/0.8, 0), 1)
bfbdlo fbdlo 0 v=0.5+0.5*tanh((0.05-v(fbdn))/0.01)
bfbdhi fbdhi 0 v=0.5+0.5*tanh((v(fbdn)-0.95)/0.01)
benlow enlow 0 v=0.5+0.5*tanh((v(mid)-v(en))/0.05)

* arm each side while its input is low, latch it once the input is high
* An armed output follows its input through the rising edge, so up and dn cross mid-swing with
* refclk and fbd wherever the time steps fall.
barmu 0 armu i=100f/2p*(v(reflo)*(1-v(rsts))*(1-v(armu))-v(rsts)*v(armu))
carmu armu 0 100f
rarmu armu 0 1e9
barmus armus 0 v=0.5+0.5*tanh((v(armu)-0.5)/0.05)
bqu 0 qu i=100f/2p*(v(refhi)*v(armus)*(1-v(qu))-v(rsts)*v(qu))
cqu qu 0 100f
rqu qu 0 1e9
bupl upl 0 v=max(0.5+0.5*tanh((v(qu)-0.5)/0.05), v(armus)*v(reflin))
barmd 0 armd i=100f/2p*(v(fbdlo)*(1-v(rsts))*(1-v(armd))-v(rsts)*v(armd))
carmd armd 0 100f
rarmd armd 0 1e9
barmds armds 0 v=0.5+0.5*tanh((v(armd)-0.5)/0.05)
bqd 0 qd i=100f/2p*(v(fbdhi)*v(armds)*(1-v(qd))-v(rsts)*v(qd))
cqd qd 0 100f
rqd qd 0 1e9
bdnl dnl 0 v=max(0.5+0.5*tanh((v(qd)-0.5)/0.05), v(armds)*v(fbdlin))

* time the reset from the overlap of up and dn
* The ramp runs at 1 V/ns in proportion to both outputs, so it starts where the later one crosses
* mid-swing. The 4 ps that the reset latch and the output latches take are removed from the target.
bramp 0 ramp i=10p*1e9*v(upl)*v(dnl)-10p/5p*v(ramp)*(1-v(upl)*v(dnl))
cramp ramp 0 10p
rramp ramp 0 1e9
brst 0 rst i=100f/2p*(max(0.5+0.5*tanh((v(ramp)-pfd_reset*1e9+0.004)/0.001), v(enlow))*(1-v(rst))
+ -(0.5+0.5*tanh((0.02-v(ramp))/0.005))*(1-v(enlow))*v(rst))
crst rst 0 100f
rrst rst 0 1e9
brsts rsts 0 v=0.5+0.5*tanh((v(rst)-0.5)/0.05)

* drive the outputs
brefb refb vss v=(v(vdd)-v(vss))*v(reflin)
bup up vss v=(v(vdd)-v(vss))*v(upl)
bupb upb vss v=(v(vdd)-v(vss))*(1-v(upl))
bdn dn vss v=(v(vdd)-v(vss))*v(dnl)
bdnb dnb vss v=(v(vdd)-v(vss))*(1-v(dnl))

* draw the budget current
isupply vdd vss dc {pfd_supply}
.ends pfd
