* Digital-to-time converter

.subckt dtc fb
+ th63 th62 th61 th60 th59 th58 th57 th56 th55 th54 th53 th52 th51 th50 th49 th48 th47 th46 th45 th44 th43 th42 th41 th40 th39 th38 th37 th36 th35 th34 th33 th32 th31 th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ fbd vdd vss

* delay stages
* Each stage drives its node through a poly resistor, so the unit delay follows
* the resistor and the MIM capacitors rather than the transistors across corners.
xp1 a1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps pull-up resistance well below the poly resistor
xn1 a1 fb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matched to the pull-up
xr1 a1 n1 vss sky130_fd_pr__res_high_po_0p35 l=2.58 $ sets the unit delay with the MIM unit
cw_a1 a1 vss 0.5f $ wire estimate
cw_n1 n1 vss 2f $ wire estimate

xp2 a2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps pull-up resistance well below the poly resistor
xn2 a2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matched to the pull-up
xr2 a2 n2 vss sky130_fd_pr__res_high_po_0p35 l=2.58 $ sets the unit delay with the MIM unit
cw_a2 a2 vss 0.5f $ wire estimate
cw_n2 n2 vss 2f $ wire estimate

xp3 a3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps pull-up resistance well below the poly resistor
xn3 a3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matched to the pull-up
xr3 a3 n3 vss sky130_fd_pr__res_high_po_0p35 l=2.58 $ sets the unit delay with the MIM unit
cw_a3 a3 vss 0.5f $ wire estimate
cw_n3 n3 vss 2f $ wire estimate

xp4 a4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps pull-up resistance well below the poly resistor
xn4 a4 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matched to the pull-up
xr4 a4 n4 vss sky130_fd_pr__res_high_po_0p35 l=2.58 $ sets the unit delay with the MIM unit
cw_a4 a4 vss 0.5f $ wire estimate
cw_n4 n4 vss 2f $ wire estimate

xp5 a5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps pull-up resistance well below the poly resistor
xn5 a5 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matched to the pull-up
xr5 a5 n5 vss sky130_fd_pr__res_high_po_0p35 l=2.58 $ sets the unit delay with the MIM unit
cw_a5 a5 vss 0.5f $ wire estimate
cw_n5 n5 vss 2f $ wire estimate

xp6 a6 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps pull-up resistance well below the poly resistor
xn6 a6 n5 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matched to the pull-up
xr6 a6 n6 vss sky130_fd_pr__res_high_po_0p35 l=2.58 $ sets the unit delay with the MIM unit
cw_a6 a6 vss 0.5f $ wire estimate
cw_n6 n6 vss 2f $ wire estimate

xp7 a7 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps pull-up resistance well below the poly resistor
xn7 a7 n6 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matched to the pull-up
xr7 a7 n7 vss sky130_fd_pr__res_high_po_0p35 l=2.58 $ sets the unit delay with the MIM unit
cw_a7 a7 vss 0.5f $ wire estimate
cw_n7 n7 vss 2f $ wire estimate

xp8 a8 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps pull-up resistance well below the poly resistor
xn8 a8 n7 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matched to the pull-up
xr8 a8 n8 vss sky130_fd_pr__res_high_po_0p35 l=2.58 $ sets the unit delay with the MIM unit
cw_a8 a8 vss 0.5f $ wire estimate
cw_n8 n8 vss 2f $ wire estimate

* switched loads
* Bit i sits on node 1 + (i mod 8), so a thermometer word spreads evenly over
* the eight nodes and rising and falling nodes alternate as the code grows.
xs0 n1 th0 c0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc0 c0 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c0 c0 vss 0.2f $ wire estimate
xs1 n2 th1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c1 c1 vss 0.2f $ wire estimate
xs2 n3 th2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c2 c2 vss 0.2f $ wire estimate
xs3 n4 th3 c3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc3 c3 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c3 c3 vss 0.2f $ wire estimate
xs4 n5 th4 c4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc4 c4 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c4 c4 vss 0.2f $ wire estimate
xs5 n6 th5 c5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc5 c5 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c5 c5 vss 0.2f $ wire estimate
xs6 n7 th6 c6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc6 c6 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c6 c6 vss 0.2f $ wire estimate
xs7 n8 th7 c7 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc7 c7 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c7 c7 vss 0.2f $ wire estimate
xs8 n1 th8 c8 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc8 c8 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c8 c8 vss 0.2f $ wire estimate
xs9 n2 th9 c9 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc9 c9 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c9 c9 vss 0.2f $ wire estimate
xs10 n3 th10 c10 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc10 c10 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c10 c10 vss 0.2f $ wire estimate
xs11 n4 th11 c11 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc11 c11 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c11 c11 vss 0.2f $ wire estimate
xs12 n5 th12 c12 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc12 c12 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c12 c12 vss 0.2f $ wire estimate
xs13 n6 th13 c13 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc13 c13 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c13 c13 vss 0.2f $ wire estimate
xs14 n7 th14 c14 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc14 c14 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c14 c14 vss 0.2f $ wire estimate
xs15 n8 th15 c15 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc15 c15 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c15 c15 vss 0.2f $ wire estimate
xs16 n1 th16 c16 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc16 c16 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c16 c16 vss 0.2f $ wire estimate
xs17 n2 th17 c17 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc17 c17 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c17 c17 vss 0.2f $ wire estimate
xs18 n3 th18 c18 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc18 c18 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c18 c18 vss 0.2f $ wire estimate
xs19 n4 th19 c19 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc19 c19 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c19 c19 vss 0.2f $ wire estimate
xs20 n5 th20 c20 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc20 c20 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c20 c20 vss 0.2f $ wire estimate
xs21 n6 th21 c21 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc21 c21 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c21 c21 vss 0.2f $ wire estimate
xs22 n7 th22 c22 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc22 c22 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c22 c22 vss 0.2f $ wire estimate
xs23 n8 th23 c23 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc23 c23 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c23 c23 vss 0.2f $ wire estimate
xs24 n1 th24 c24 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc24 c24 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c24 c24 vss 0.2f $ wire estimate
xs25 n2 th25 c25 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc25 c25 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c25 c25 vss 0.2f $ wire estimate
xs26 n3 th26 c26 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc26 c26 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c26 c26 vss 0.2f $ wire estimate
xs27 n4 th27 c27 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc27 c27 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c27 c27 vss 0.2f $ wire estimate
xs28 n5 th28 c28 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc28 c28 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c28 c28 vss 0.2f $ wire estimate
xs29 n6 th29 c29 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc29 c29 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c29 c29 vss 0.2f $ wire estimate
xs30 n7 th30 c30 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc30 c30 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c30 c30 vss 0.2f $ wire estimate
xs31 n8 th31 c31 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc31 c31 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c31 c31 vss 0.2f $ wire estimate
xs32 n1 th32 c32 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc32 c32 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c32 c32 vss 0.2f $ wire estimate
xs33 n2 th33 c33 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc33 c33 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c33 c33 vss 0.2f $ wire estimate
xs34 n3 th34 c34 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc34 c34 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c34 c34 vss 0.2f $ wire estimate
xs35 n4 th35 c35 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc35 c35 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c35 c35 vss 0.2f $ wire estimate
xs36 n5 th36 c36 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc36 c36 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c36 c36 vss 0.2f $ wire estimate
xs37 n6 th37 c37 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc37 c37 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c37 c37 vss 0.2f $ wire estimate
xs38 n7 th38 c38 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc38 c38 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c38 c38 vss 0.2f $ wire estimate
xs39 n8 th39 c39 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc39 c39 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c39 c39 vss 0.2f $ wire estimate
xs40 n1 th40 c40 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc40 c40 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c40 c40 vss 0.2f $ wire estimate
xs41 n2 th41 c41 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc41 c41 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c41 c41 vss 0.2f $ wire estimate
xs42 n3 th42 c42 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc42 c42 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c42 c42 vss 0.2f $ wire estimate
xs43 n4 th43 c43 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc43 c43 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c43 c43 vss 0.2f $ wire estimate
xs44 n5 th44 c44 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc44 c44 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c44 c44 vss 0.2f $ wire estimate
xs45 n6 th45 c45 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc45 c45 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c45 c45 vss 0.2f $ wire estimate
xs46 n7 th46 c46 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc46 c46 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c46 c46 vss 0.2f $ wire estimate
xs47 n8 th47 c47 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc47 c47 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c47 c47 vss 0.2f $ wire estimate
xs48 n1 th48 c48 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc48 c48 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c48 c48 vss 0.2f $ wire estimate
xs49 n2 th49 c49 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc49 c49 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c49 c49 vss 0.2f $ wire estimate
xs50 n3 th50 c50 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc50 c50 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c50 c50 vss 0.2f $ wire estimate
xs51 n4 th51 c51 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc51 c51 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c51 c51 vss 0.2f $ wire estimate
xs52 n5 th52 c52 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc52 c52 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c52 c52 vss 0.2f $ wire estimate
xs53 n6 th53 c53 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc53 c53 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c53 c53 vss 0.2f $ wire estimate
xs54 n7 th54 c54 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc54 c54 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c54 c54 vss 0.2f $ wire estimate
xs55 n8 th55 c55 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc55 c55 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c55 c55 vss 0.2f $ wire estimate
xs56 n1 th56 c56 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc56 c56 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c56 c56 vss 0.2f $ wire estimate
xs57 n2 th57 c57 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc57 c57 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c57 c57 vss 0.2f $ wire estimate
xs58 n3 th58 c58 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc58 c58 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c58 c58 vss 0.2f $ wire estimate
xs59 n4 th59 c59 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc59 c59 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c59 c59 vss 0.2f $ wire estimate
xs60 n5 th60 c60 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc60 c60 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c60 c60 vss 0.2f $ wire estimate
xs61 n6 th61 c61 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc61 c61 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c61 c61 vss 0.2f $ wire estimate
xs62 n7 th62 c62 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc62 c62 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c62 c62 vss 0.2f $ wire estimate
xs63 n8 th63 c63 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold lets the unit follow a falling node
xc63 c63 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ unit load
cw_c63 c63 vss 0.2f $ wire estimate

* output buffer
xpo1 b1 n8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the slow last node
xno1 b1 n8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to the pull-up
xpo2 fbd b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives PFD, BBPD and clock bridge
xno2 fbd b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to the pull-up
cw_b1 b1 vss 0.5f $ wire estimate
cw_fbd fbd vss 2f $ wire estimate
.ends dtc
