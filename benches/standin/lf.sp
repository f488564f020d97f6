* lf stand-in

* give the testbench an area of zero
* The testbench reads these layout parameters of the filter, which a stand-in does not have.
.param lf_r_w=0 lf_r_l=0 lf_c1_side=0 lf_c1_count=0 lf_c2_side=0

.subckt lf vctl vmid force vdd vss
+ params: lf_r=10k lf_c1=23p lf_c2=0.8p lf_ron=500

* series R and C1, shunt C2
rzero vctl zero {lf_r}
c1 zero vss {lf_c1}
c2 vctl vss {lf_c2}

* tie vctl to vmid while force is high
bforce vctl vmid i=(v(vctl)-v(vmid))/lf_ron*(0.5+0.5*tanh((v(force)-(v(vdd)+v(vss))/2)/0.05))

* keep vctl defined at the operating point
rleak vctl vmid 1e12
.ends lf
