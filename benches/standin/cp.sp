* cp stand-in
.subckt cp up upb dn dnb icp3 icp2 icp1 icp0 ibias vctl vdd vss
+ params: cp_unit=12.5u cp_supply=0.33m

* read the code and the switches
bmid mid 0 v=(v(vdd)+v(vss))/2
bcode code 0 v=8*(0.5+0.5*tanh((v(icp3)-v(mid))/0.05))
+ +4*(0.5+0.5*tanh((v(icp2)-v(mid))/0.05))
+ +2*(0.5+0.5*tanh((v(icp1)-v(mid))/0.05))
+ +(0.5+0.5*tanh((v(icp0)-v(mid))/0.05))
bupl upl 0 v=min(max(((v(up)-v(vss))/(v(vdd)-v(vss))-0.1)/0.8, 0), 1)
bdnl dnl 0 v=min(max(((v(dn)-v(vss))/(v(vdd)-v(vss))-0.1)/0.8, 0), 1)

* source and sink into vctl
* Each current fades within 100 mV of its rail, as a real pump runs out of headroom.
bpump vctl vss i=-cp_unit*(v(code)+1)*(v(upl)*min(max((v(vdd)-v(vctl))/0.1, 0), 1)
+ -v(dnl)*min(max((v(vctl)-v(vss))/0.1, 0), 1))

* stand for the diode reference
* The bias current finds the usual diode-like level about 0.7 V below vdd.
vdiode vdd ibias_ref dc 0.5
rdiode ibias_ref ibias 20k

* draw the budget current
isupply vdd vss dc {cp_supply}
.ends cp
