* bbpd stand-in
.subckt bbpd refb fbd pa5 pa4 pa3 pa2 pa1 pa0 sgn vdd vss
+ params: bbpd_tfix=200p bbpd_tpa=5p bbpd_supply=0.11m bbpd_edge=30p

* sharpen inputs
bmid mid 0 v=(v(vdd)+v(vss))/2
brefs refs 0 v=0.5+0.5*tanh((v(refb)-v(mid))/0.05)
bfbds fbds 0 v=0.5+0.5*tanh((v(fbd)-v(mid))/0.05)
bcode code 0 v=32*(0.5+0.5*tanh((v(pa5)-v(mid))/0.05))
+ +16*(0.5+0.5*tanh((v(pa4)-v(mid))/0.05))
+ +8*(0.5+0.5*tanh((v(pa3)-v(mid))/0.05))
+ +4*(0.5+0.5*tanh((v(pa2)-v(mid))/0.05))
+ +2*(0.5+0.5*tanh((v(pa1)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(pa0)-v(mid))/0.05))

* hold the aligner delay in ns while fbd is high
bhold 0 hold i=100f/20p*(bbpd_tfix*1e9+bbpd_tpa*1e9*(v(code)-32)-v(hold))*(1-v(fbds))
chold hold 0 100f
rhold hold 0 1e12

* delay both rising edges on ramps of 1 V/ns
* Each ramp is charged in proportion to its input voltage rather than to a sharp threshold, so
* trapezoidal steps integrate the edge exactly and each ramp starts from the mid-swing crossing.
* A ramp is cleared only once its input is below 5 % of the supply.
* refb takes the fixed delay that fbd takes at code 32.
bfbdl fbdl 0 v=min(max(((v(fbd)-v(vss))/(v(vdd)-v(vss))-0.1)/0.8, 0), 1)
brefl refl 0 v=min(max(((v(refb)-v(vss))/(v(vdd)-v(vss))-0.1)/0.8, 0), 1)
brampf 0 rampf i=10p*1e9*v(fbdl)-10p/5p*v(rampf)*(0.5+0.5*tanh((0.05-(v(fbd)-v(vss))/(v(vdd)-v(vss)))/0.01))
crampf rampf 0 10p
rrampf rampf 0 1e9
brampr 0 rampr i=10p*1e9*v(refl)-10p/5p*v(rampr)*(0.5+0.5*tanh((0.05-(v(refb)-v(vss))/(v(vdd)-v(vss)))/0.01))
crampr rampr 0 10p
rrampr rampr 0 1e9
brefa refa 0 v=v(refs)*(0.5+0.5*tanh((v(rampr)-bbpd_tfix*1e9)/0.001))

* show aligned fbd on its own node
* The node carries the aligned edge for the testbench alone, nothing inside depends on it.
bf4 f4 0 v=(v(vdd)-v(vss))*v(fbdl)*min(max((v(rampf)-v(hold))/0.03+0.5, 0), 1)

* compare the edges by the ramps
* While both ramps run their difference is the skew of the aligned edges and does not move, so
* the sample does not depend on where the time step falls. A ramp that has not started reads late.
bahead ahead 0 v=0.5+0.5*tanh(((v(rampf)-v(hold))-(v(rampr)-bbpd_tfix*1e9))/0.0005)

* sample on aligned refb, relaunch inverted on falling fbd
xsample ahead refa early standin_bbpd_flop
bfbdn fbdn 0 v=1-v(fbds)
blate late 0 v=1-v(early)
xrelaunch late fbdn sgnq standin_bbpd_flop

* drive sgn
bslew 0 slew i=100f/(bbpd_edge/2.2)*((0.5+0.5*tanh((v(sgnq)-0.5)/0.05))-v(slew))
cslew slew 0 100f
rslew slew 0 1e9
bsgn sgn vss v=(v(vdd)-v(vss))*v(slew)

* draw the budget current
isupply vdd vss dc {bbpd_supply}
.ends bbpd

* edge-triggered flop on logic levels 0 to 1
* The master tracks while the clock is low and the slave while it is high, with 2 ps time
* constants. Both stages regenerate while they hold, so an edge that ties resolves in tens of ps.
.subckt standin_bbpd_flop d ck q
bm 0 m i=50m*(v(d)-v(m))*(1-v(ck))+5m*(0.5+0.5*tanh((v(m)-0.5)/0.05)-v(m))*v(ck)
cm m 0 100f
rm m 0 1e9
bs 0 q i=50m*(v(m)-v(q))*v(ck)+5m*(0.5+0.5*tanh((v(q)-0.5)/0.05)-v(q))*(1-v(ck))
cq q 0 100f
rq q 0 1e9
.ends standin_bbpd_flop
