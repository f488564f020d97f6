* Two-stage converter for the layout tests

.subckt dtc fb th31 th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 fbd vdd vss
xl1 e fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xl2 e fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xfi1n f1 e vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xfi1p f1 e vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpu1 a1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xr1 a1 n1 vss sky130_fd_pr__res_high_po_0p35 l=1.3
xpd1 n1 f1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xfi2n f2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xfi2p f2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpu2 a2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xr2 a2 n2 vss sky130_fd_pr__res_high_po_0p35 l=1.3
xpd2 n2 f2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xs0 n1 th0 c0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc0 c0 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs1 n2 th1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs2 n1 th2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs3 n2 th3 c3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc3 c3 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs4 n1 th4 c4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc4 c4 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs5 n2 th5 c5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc5 c5 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs6 n1 th6 c6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc6 c6 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs7 n2 th7 c7 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc7 c7 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs8 n1 th8 c8 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc8 c8 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs9 n2 th9 c9 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc9 c9 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs10 n1 th10 c10 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc10 c10 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs11 n2 th11 c11 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc11 c11 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs12 n1 th12 c12 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc12 c12 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs13 n2 th13 c13 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc13 c13 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs14 n1 th14 c14 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc14 c14 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs15 n2 th15 c15 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc15 c15 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs16 n1 th16 c16 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc16 c16 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs17 n2 th17 c17 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc17 c17 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs18 n1 th18 c18 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc18 c18 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs19 n2 th19 c19 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc19 c19 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs20 n1 th20 c20 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc20 c20 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs21 n2 th21 c21 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc21 c21 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs22 n1 th22 c22 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc22 c22 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs23 n2 th23 c23 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc23 c23 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs24 n1 th24 c24 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc24 c24 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs25 n2 th25 c25 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc25 c25 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs26 n1 th26 c26 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc26 c26 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs27 n2 th27 c27 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc27 c27 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs28 n1 th28 c28 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc28 c28 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs29 n2 th29 c29 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc29 c29 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs30 n1 th30 c30 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc30 c30 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs31 n2 th31 c31 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc31 c31 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xbp fbd n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xbn fbd n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends dtc
