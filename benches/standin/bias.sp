* bias stand-in
.subckt bias ib_cp ib_vco ib_dcc vmid vdd vss
+ params: bias_current=10u bias_rmid=200 bias_supply=0.11m

* sink the references
* Each sink fades below 100 mV, as a mirror leaves saturation.
bcp ib_cp vss i=bias_current*tanh(max(v(ib_cp)-v(vss), 0)/0.1)
bvco ib_vco vss i=bias_current*tanh(max(v(ib_vco)-v(vss), 0)/0.1)
bdcc ib_dcc vss i=bias_current*tanh(max(v(ib_dcc)-v(vss), 0)/0.1)

* hold vmid at half the supply
bhalf half vss v=(v(vdd)-v(vss))/2
rmid half vmid {bias_rmid}

* draw the budget current
isupply vdd vss dc {bias_supply}
.ends bias
