* dcc stand-in
.subckt dcc ckd dcc_en clkout vdd vss
+ params: dcc_skew=100p dcc_settle=20n dcc_supply=1.39m

* slow the edges of ckd
bckl ckl 0 v=min(max(((v(ckd)-v(vss))/(v(vdd)-v(vss))-0.1)/0.8, 0), 1)
bslow 0 slow i=100f/dcc_skew*(v(ckl)-v(slow))
cslow slow 0 100f
rslow slow 0 1e9

* integrate the duty error into the threshold
* ctl falls while clkout is high less than half the time, which lengthens the high time. It
* returns to mid-swing while dcc_en is low, so the corrector then acts as a plain buffer.
bens ens 0 v=0.5+0.5*tanh((v(dcc_en)-(v(vdd)+v(vss))/2)/0.05)
bctl 0 ctl i=100f/dcc_settle*(v(out)-0.5)*v(ens)*(v(ctl) > 0.1 ? 1 : 0)*(v(ctl) < 0.9 ? 1 : 0)
+ +100f/1n*(0.5-v(ctl))*(1-v(ens))
cctl ctl 0 100f
rctl ctl 0 1e12

* compare and drive clkout
bout out 0 v=min(max((v(slow)-v(ctl))/0.1+0.5, 0), 1)
bclkout clkout vss v=(v(vdd)-v(vss))*v(out)

* draw the budget current
isupply vdd vss dc {dcc_supply}
.ends dcc
