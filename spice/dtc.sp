* Digital-to-time converter

.subckt dtc fb
+ th63 th62 th61 th60 th59 th58 th57 th56 th55 th54 th53 th52 th51 th50 th49 th48 th47 th46 th45 th44 th43 th42 th41 th40 th39 th38 th37 th36 th35 th34 th33 th32 th31 th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ fbd vdd vss

* edge latch
* A short pulse on the rising fb edge sets e, and fbd clears it, so the fb pulse width does
* not bound the delay and every node is low again before the code changes. A high e is held
* by its own capacitance and a low one by a weak keeper. A static latch here closed a loop of
* odd sense through the chain, and the operating point could settle at mid-rail.
xpg1 fbx1 fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay only
xpg2 fbx1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xpg3 fbx2 fbx1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the set pulse fills e at ff
xpg4 fbx2 fbx1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, so the set pulse fills e at ff
xpg5 fbx3 fbx2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay only
xpg6 fbx3 fbx2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xpg7 pb fb pbx vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pair, set pulse while fbx3 is high
xpg8 pbx fbx3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pair
xpg9 pb fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends the set pulse
xpg10 pb fbx3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends the set pulse
xlt1 e pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fills e to the rail within the set pulse
xlt2 e clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ empties e once fbd has risen
xlt3 e f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds e low against leakage

* clear from fbd
xrs1 r1 fbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay only
xrs2 r1 fbd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xrs3 clr r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, holds fbd high about 1 ns
xrs4 clr r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, holds fbd high about 1 ns

* delay stages
* Each loaded node rises through a poly resistor, so the unit follows R times C more than the
* transistors, and falls through its own pull-down at once when the latch clears. The stage
* inverters switch low, which shortens the intrinsic delay on the drawn wiring but also the
* span, and the 1.5 um resistor gives the span back at ff.
xfi1n f1 e vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low threshold, so f falls early on a rising input
xfi1p f1 e vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pull-down, only lifts f again after the clear
xpu1 a1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the resistor sets the rise
xr1 a1 n1 vss sky130_fd_pr__res_high_po_0p35 l=1.5 $ sets the unit delay with the MIM unit
xpd1 n1 f1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ empties the node and its units before the code changes

xfi2n f2 n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low threshold, so f falls early on a rising input
xfi2p f2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pull-down, only lifts f again after the clear
xpu2 a2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the resistor sets the rise
xr2 a2 n2 vss sky130_fd_pr__res_high_po_0p35 l=1.5 $ sets the unit delay with the MIM unit
xpd2 n2 f2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ empties the node and its units before the code changes

xfi3n f3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low threshold, so f falls early on a rising input
xfi3p f3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pull-down, only lifts f again after the clear
xpu3 a3 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the resistor sets the rise
xr3 a3 n3 vss sky130_fd_pr__res_high_po_0p35 l=1.5 $ sets the unit delay with the MIM unit
xpd3 n3 f3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ empties the node and its units before the code changes

xfi4n f4 n3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low threshold, so f falls early on a rising input
xfi4p f4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pull-down, only lifts f again after the clear
xpu4 a4 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the resistor sets the rise
xr4 a4 n4 vss sky130_fd_pr__res_high_po_0p35 l=1.5 $ sets the unit delay with the MIM unit
xpd4 n4 f4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ empties the node and its units before the code changes

* switched loads
* Every unit sits on a rising node, and bit i on node 1 + (i mod 4), so each node carries 16.
xs0 n1 th0 c0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc0 c0 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs1 n2 th1 c1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs2 n3 th2 c2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs3 n4 th3 c3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc3 c3 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs4 n1 th4 c4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc4 c4 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs5 n2 th5 c5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc5 c5 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs6 n3 th6 c6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc6 c6 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs7 n4 th7 c7 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc7 c7 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs8 n1 th8 c8 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc8 c8 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs9 n2 th9 c9 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc9 c9 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs10 n3 th10 c10 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc10 c10 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs11 n4 th11 c11 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc11 c11 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs12 n1 th12 c12 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc12 c12 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs13 n2 th13 c13 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc13 c13 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs14 n3 th14 c14 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc14 c14 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs15 n4 th15 c15 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc15 c15 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs16 n1 th16 c16 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc16 c16 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs17 n2 th17 c17 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc17 c17 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs18 n3 th18 c18 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc18 c18 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs19 n4 th19 c19 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc19 c19 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs20 n1 th20 c20 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc20 c20 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs21 n2 th21 c21 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc21 c21 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs22 n3 th22 c22 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc22 c22 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs23 n4 th23 c23 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc23 c23 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs24 n1 th24 c24 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc24 c24 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs25 n2 th25 c25 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc25 c25 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs26 n3 th26 c26 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc26 c26 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs27 n4 th27 c27 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc27 c27 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs28 n1 th28 c28 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc28 c28 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs29 n2 th29 c29 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc29 c29 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs30 n3 th30 c30 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc30 c30 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs31 n4 th31 c31 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc31 c31 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs32 n1 th32 c32 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc32 c32 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs33 n2 th33 c33 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc33 c33 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs34 n3 th34 c34 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc34 c34 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs35 n4 th35 c35 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc35 c35 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs36 n1 th36 c36 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc36 c36 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs37 n2 th37 c37 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc37 c37 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs38 n3 th38 c38 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc38 c38 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs39 n4 th39 c39 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc39 c39 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs40 n1 th40 c40 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc40 c40 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs41 n2 th41 c41 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc41 c41 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs42 n3 th42 c42 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc42 c42 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs43 n4 th43 c43 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc43 c43 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs44 n1 th44 c44 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc44 c44 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs45 n2 th45 c45 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc45 c45 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs46 n3 th46 c46 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc46 c46 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs47 n4 th47 c47 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc47 c47 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs48 n1 th48 c48 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc48 c48 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs49 n2 th49 c49 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc49 c49 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs50 n3 th50 c50 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc50 c50 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs51 n4 th51 c51 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc51 c51 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs52 n1 th52 c52 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc52 c52 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs53 n2 th53 c53 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc53 c53 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs54 n3 th54 c54 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc54 c54 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs55 n4 th55 c55 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc55 c55 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs56 n1 th56 c56 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc56 c56 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs57 n2 th57 c57 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc57 c57 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs58 n3 th58 c58 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc58 c58 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs59 n4 th59 c59 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc59 c59 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs60 n1 th60 c60 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc60 c60 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs61 n2 th61 c61 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc61 c61 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs62 n3 th62 c62 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc62 c62 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load
xs63 n4 th63 c63 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the rising node with little lag
xc63 c63 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ unit load

* output buffer
* The last node sees the same inverter and the same gate load as the others, so its units
* weigh the same.
xfi5n f5 n4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the stage inverters
xfi5p f5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pull-down, only lifts f again after the clear
xbop fbd f5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as a stage's pull-up, so the last node's units weigh the same
xbon fbd f5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as a stage's pull-down
.ends dtc
