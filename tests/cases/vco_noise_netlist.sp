* cells for the oscillator noise tests: a cut-down vco and bias with the real net names
.subckt bias ib_cp ib_vco ib_dcc vmid vdd vss
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xmp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
xmkick vp start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xmshare cx vn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
xmci cy vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xmca cy cx vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
xmcb ib_vco cy cx vss sky130_fd_pr__nfet_01v8 w=4 l=1
xrc cx vss vss sky130_fd_pr__res_high_po_0p35 l=48
ccy cy vss 50f
cw_vn vn vss 5f
xrtop vdd vmid vss sky130_fd_pr__res_high_po_0p35 l=10
.ends bias

.subckt vco vctl band2 band1 band0 ibias ck ckd vdd vss
xmref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
xmfix vring ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=2 m=34
xcgate vdd ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 m=10
cw_ibias ibias vss 5f
xcring vring vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmpairb vring vref sb vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.6 m=2
xmpa1 a1 a3 vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15
xmna1 a1 a3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends vco
