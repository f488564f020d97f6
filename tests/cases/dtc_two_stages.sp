* Two-stage converter for the layout tests

.subckt dtc fb th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 fbd vdd vss
xp1 a1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xn1 a1 fb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
xr1 a1 n1 vss sky130_fd_pr__res_high_po_0p35 l=2.0
xp2 a2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xn2 a2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
xr2 a2 n2 vss sky130_fd_pr__res_high_po_0p35 l=2.0
xs0 n2 th0 c0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc0 c0 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs1 n1 th1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs2 n2 th2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs3 n1 th3 c3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc3 c3 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs4 n2 th4 c4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc4 c4 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs5 n1 th5 c5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc5 c5 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs6 n2 th6 c6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc6 c6 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs7 n1 th7 c7 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc7 c7 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs8 n2 th8 c8 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc8 c8 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs9 n1 th9 c9 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc9 c9 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs10 n2 th10 c10 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc10 c10 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs11 n1 th11 c11 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc11 c11 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs12 n2 th12 c12 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc12 c12 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs13 n1 th13 c13 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc13 c13 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs14 n2 th14 c14 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc14 c14 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs15 n1 th15 c15 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xc15 c15 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xpo1 b1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xno1 b1 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xpo2 fbd b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
xno2 fbd b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends dtc
