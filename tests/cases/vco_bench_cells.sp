* oscillator bench stand-ins

* kit devices and the bias block
.subckt sky130_fd_pr__res_high_po_0p35 a b body l=1
r1 a b {1k*l}
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 1meg
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
b1 Y VGND v = 0.5*v(VPWR,VGND)*(1 - tanh(20*(v(A,VGND) - 0.5*v(VPWR,VGND))))
.ends

.subckt bias ib_cp ib_vco ib_dcc vmid vdd vss
rvco ib_vco vss 10k
rcp ib_cp vss 10k
rdcc ib_dcc vss 10k
rtop vdd vmid 10k
rbot vmid vss 10k
.ends

* ring whose frequency falls by 2 /V of vref
.subckt vco vctl band2 band1 band0 ibias ck ckd vdd vss step=-0.05
rvt vdd vref 100k
rvb vref vss 100k
cvref vref vss 2p

* kick vref with the supply step of a start
vring ring vss pwl(0 1.4 1n {1.4 + step})
ccouple ring vref 20f

* integrate the frequency in GHz into cycles
bfreq fq vss v = (1 + 0.2*(v(vctl) - 0.9) + 0.02*(v(vctl) - 0.9)^2)*(1 - 2*(v(vref) - 0.5*v(vdd)))
bphase vss phase i = v(fq)*(time > 0 ? 1 : 0)
cphase phase vss 1n
rphase phase vss 1e15
bck ck vss v = 0.5*v(vdd)*(1 + sin(6.283185307*v(phase)))
bckd ckd vss v = 0.5*v(vdd)*(1 - sin(6.283185307*v(phase)))

* loads for the supply and the start condition
rsupply vdd vss 1k
ra1 a1 vss 1k
rb1 b1 vss 1k
.ends
