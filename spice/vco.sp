* three-stage ring oscillator with band capacitors
.subckt vco vctl band2 band1 band0 ibias ck ckd vdd vss

* mirror the bias reference
* Low-threshold devices leave room below ibias for the bias block's Vgs/R output, and keep mfix
* in saturation with the ring supply at 1.4 V (ss, hot, 1.71 V).
xmref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ diode reference, 2 um for flicker and output resistance
xmfix vring ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.5 l=2 m=34 ad=9.135 as=9.135 pd=63.58 ps=63.58 $ 33.5 x reference, 440 uA into vring at tt, wide so it holds within 2 % with 0.3 V across it
xmpn nref ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ copy of the reference for the tails
xmnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=4 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 4 um long, sets the tail density
cw_ibias ibias vss 5f $ wire estimate, gate line along the mirror
cw_nref nref vss 3f $ wire estimate

* filter the mirror gate
* The diode's 1/gm of about 8 kOhm and 29 pF on the gate form a pole near 0.7 MHz, below the loop
* bandwidth, which keeps the diode's and the bias feed's noise out of the 34 x mirror. A series
* resistor adds its own noise for the same settling, so there is none. After a 1 ns supply ramp
* the gate slews at the reference current, and the ring current is within 0.2 % of final 2.56 us
* later, when the sequencer leaves BIAS_WAIT. Note that the gate also takes about 1e-3 of any
* step of vring through the gate-drain capacitance of mfix. The ring's start is such a step (47 mV
* down at ss, -40 C, R and C high), so a ring that starts on a settled bias runs a few hundred
* ppm fast at first and settles with this pole (0.17 us there).
xcgate vdd ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 pF to vdd, so the gate follows supply steps; more slows the start past BIAS_WAIT

* hold the steering reference at half the supply
* mpairb couples about 0.6 % of a step of vring onto vref, which settles with the divider's
* time constant (0.15 us at ss, -40 C, R and C high) and adds a tenth to the mirror gate's drift.
xrvt vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5 $ about 100 kOhm, 9 uA from the supply
xrvb vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5 $ matches rvt, so vref sits at the middle of the 0.4 to 1.4 V window
xcvref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF puts the noise corner of the divider at 1.8 MHz
cw_vref vref vss 2f $ wire estimate

* steer current out of the ring supply
* The input pair is native, so its sources sit only 0.1 to 0.3 V below vctl and the tails stay
* in saturation down to vctl = 0.4 V. The gain then holds over the whole window. The
* degeneration is xhigh poly because its negative temperature coefficient gives the hot
* corners, where the ring draws more current, the larger share of steering.
xmtaila sa nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 x 20 um for about 150 uA, 4 um for flicker
xmtailb sb nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches mtaila
xmpaira vdd vctl sa vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.6 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ native, 2 x 20 um so that 2/gm stays under a fifth of rdeg, about 70 fF of gate on vctl
xmpairb vring vref sb vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.6 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches mpaira, sinks its share from vring
xrdeg sa sb vss sky130_fd_pr__res_xhigh_po_0p35 l=1.4 $ about 8 kOhm, 22 % of tuning a band at tt
xcring vring vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds vring against the switching current
cw_sa sa vss 2f $ wire estimate
cw_sb sb vss 2f $ wire estimate
cw_vring vring vss 5f $ wire estimate, ring supply strap

* ring
xmpa1 a1 a3 vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length, twice the length gave 1.0 GHz unloaded
xmna1 a1 a3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos width for a mid-swing trip point
xmpb1 b1 b3 vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length, twice the length gave 1.0 GHz unloaded
xmnb1 b1 b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos width for a mid-swing trip point
xmpla1 a1 b1 vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the inverter, holds the halves apart without stalling
xmnla1 a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the inverter
xmplb1 b1 a1 vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the inverter, holds the halves apart without stalling
xmnlb1 b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the inverter
xmpa2 a2 a1 vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length, twice the length gave 1.0 GHz unloaded
xmna2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos width for a mid-swing trip point
xmpb2 b2 b1 vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length, twice the length gave 1.0 GHz unloaded
xmnb2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos width for a mid-swing trip point
xmpla2 a2 b2 vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the inverter, holds the halves apart without stalling
xmnla2 a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the inverter
xmplb2 b2 a2 vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the inverter, holds the halves apart without stalling
xmnlb2 b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the inverter
xmpa3 a3 a2 vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length, twice the length gave 1.0 GHz unloaded
xmna3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos width for a mid-swing trip point
xmpb3 b3 b2 vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length, twice the length gave 1.0 GHz unloaded
xmnb3 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos width for a mid-swing trip point
xmpla3 a3 b3 vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the inverter, holds the halves apart without stalling
xmnla3 a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the inverter
xmplb3 b3 a3 vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the inverter, holds the halves apart without stalling
xmnlb3 b3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the inverter

* trim band 7
xcfix1 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=0.969 l=0.969 $ 1.9 fF across the pair trims band 7
xcfix2 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=0.969 l=0.969 $ 1.9 fF across the pair trims band 7
xcfix3 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=0.969 l=0.969 $ 1.9 fF across the pair trims band 7

* wire estimates, ring
cw_a1 a1 vss 2f $ wire estimate
cw_b1 b1 vss 2f $ wire estimate
cw_a2 a2 vss 2f $ wire estimate
cw_b2 b2 vss 2f $ wire estimate
cw_a3 a3 vss 2f $ wire estimate
cw_b3 b3 vss 2f $ wire estimate

* invert band code
xmpi2 nb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for a mid trip point
xmni2 nb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
xmpi1 nb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for a mid trip point
xmni1 nb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
xmpi0 nb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for a mid trip point
xmni0 nb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select
cw_nb2 nb2 vss 3f $ wire estimate, select line along the bank
cw_nb1 nb1 vss 3f $ wire estimate, select line along the bank
cw_nb0 nb0 vss 3f $ wire estimate, select line along the bank

* switch band capacitor 1 in below code 1
xcba1 a1 xa1 sky130_fd_pr__cap_mim_m3_1 w=3.199 l=3.199 $ 20.5 fF, sized for a 12.3 % step at tt
xcbb1 b1 xb1 sky130_fd_pr__cap_mim_m3_1 w=3.199 l=3.199 $ 20.5 fF, matches cba1
xmsw12 xa1 nb2 x11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series
xmsw11 x11 nb1 x12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series
xmsw10 x12 nb0 xb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series

* switch band capacitor 2 in below code 2
xcba2 a2 xa2 sky130_fd_pr__cap_mim_m3_1 w=2.935 l=2.935 $ 17.2 fF, sized for a 12.3 % step at tt
xcbb2 b2 xb2 sky130_fd_pr__cap_mim_m3_1 w=2.935 l=2.935 $ 17.2 fF, matches cba2
xmsw22 xa2 nb2 x21 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series
xmsw21 x21 nb1 xb2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series

* switch band capacitor 3 in below code 3
xcba3 a3 xa3 sky130_fd_pr__cap_mim_m3_1 w=2.735 l=2.735 $ 15.0 fF, sized for a 12.3 % step at tt
xcbb3 b3 xb3 sky130_fd_pr__cap_mim_m3_1 w=2.735 l=2.735 $ 15.0 fF, matches cba3
xmsw32 xa3 nb2 x3m vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ in series with a pair
xmsw31 x3m nb1 xb3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ in series with nb2
xmsw30 x3m nb0 xb3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ in series with nb2

* switch band capacitor 4 in below code 4
xcba4 a1 xa4 sky130_fd_pr__cap_mim_m3_1 w=2.571 l=2.571 $ 13.2 fF, sized for a 12.3 % step at tt
xcbb4 b1 xb4 sky130_fd_pr__cap_mim_m3_1 w=2.571 l=2.571 $ 13.2 fF, matches cba4
xmsw42 xa4 nb2 xb4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance times plate below 10 ps

* switch band capacitor 5 in below code 5
xcba5 a2 xa5 sky130_fd_pr__cap_mim_m3_1 w=2.056 l=2.056 $ 8.5 fF, sized for a 12.3 % step at tt
xcbb5 b2 xb5 sky130_fd_pr__cap_mim_m3_1 w=2.056 l=2.056 $ 8.5 fF, matches cba5
xmsw52 xa5 nb2 xb5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of the parallel paths
xmsw51 xa5 nb1 x5m vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series
xmsw50 x5m nb0 xb5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series

* switch band capacitor 6 in below code 6
xcba6 a3 xa6 sky130_fd_pr__cap_mim_m3_1 w=2.401 l=2.401 $ 11.5 fF, sized for a 12.3 % step at tt
xcbb6 b3 xb6 sky130_fd_pr__cap_mim_m3_1 w=2.401 l=2.401 $ 11.5 fF, matches cba6
xmsw62 xa6 nb2 xb6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of the parallel paths
xmsw61 xa6 nb1 xb6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of the parallel paths

* switch band capacitor 7 in below code 7
xcba7 a1 xa7 sky130_fd_pr__cap_mim_m3_1 w=1.514 l=1.514 $ 4.6 fF, sized for a 12.3 % step at tt
xcbb7 b1 xb7 sky130_fd_pr__cap_mim_m3_1 w=1.514 l=1.514 $ 4.6 fF, matches cba7
xmsw72 xa7 nb2 xb7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of the parallel paths
xmsw71 xa7 nb1 xb7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of the parallel paths
xmsw70 xa7 nb0 xb7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of the parallel paths

* wire estimates, band switches
cw_xa1 xa1 vss 0.5f $ wire estimate
cw_xb1 xb1 vss 0.5f $ wire estimate
cw_xa2 xa2 vss 0.5f $ wire estimate
cw_xb2 xb2 vss 0.5f $ wire estimate
cw_xa3 xa3 vss 0.5f $ wire estimate
cw_xb3 xb3 vss 0.5f $ wire estimate
cw_xa4 xa4 vss 0.5f $ wire estimate
cw_xb4 xb4 vss 0.5f $ wire estimate
cw_xa5 xa5 vss 0.5f $ wire estimate
cw_xb5 xb5 vss 0.5f $ wire estimate
cw_xa6 xa6 vss 0.5f $ wire estimate
cw_xb6 xb6 vss 0.5f $ wire estimate
cw_xa7 xa7 vss 0.5f $ wire estimate
cw_xb7 xb7 vss 0.5f $ wire estimate

* hold the band-switch nodes
* An open switch would leave its nodes floating. The ring's swing then pumps them through the
* switch junctions, and the charge that the start state leaves on the band capacitors sets
* their level, so the frequency drifts for microseconds after a start (0.2 % at ss between
* two start states). Each node therefore has a small sink to ground, which pulls it down until
* the bottom of its swing returns the sink current through the junctions. That level is
* reached within 20 ns of any start. The sinks also hold a closed switch's node at ground,
* where it wants to be, so they need no decode. More current settles faster but loads the
* open capacitors: 1.6 uA a sink slowed band 6 at ss by 3 %, and 0.4 uA by 1.8 %.
xmhref nhold ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ an eighth of the reference, about 1.6 uA
xmhold nhold nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four sinks wide, so that each sink carries 0.4 uA
cw_nhold nhold vss 2f $ wire estimate, gate line along the bank
xmha1 xa1 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xa1 of band capacitor 1
xmh11 x11 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds x11 of band capacitor 1
xmh12 x12 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds x12 of band capacitor 1
xmhb1 xb1 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xb1 of band capacitor 1
xmha2 xa2 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xa2 of band capacitor 2
xmh21 x21 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds x21 of band capacitor 2
xmhb2 xb2 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xb2 of band capacitor 2
xmha3 xa3 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xa3 of band capacitor 3
xmh3m x3m nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds x3m of band capacitor 3
xmhb3 xb3 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xb3 of band capacitor 3
xmha4 xa4 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xa4 of band capacitor 4
xmhb4 xb4 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xb4 of band capacitor 4
xmha5 xa5 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xa5 of band capacitor 5
xmh5m x5m nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds x5m of band capacitor 5
xmhb5 xb5 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xb5 of band capacitor 5
xmha6 xa6 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xa6 of band capacitor 6
xmhb6 xb6 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xb6 of band capacitor 6
xmha7 xa7 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xa7 of band capacitor 7
xmhb7 xb7 nhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xb7 of band capacitor 7

* convert to single-ended
xmda da a3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, flips the latch from a 1.1 V ring swing (ff, hot, 0.4 V)
xmdb db b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches mda
xmpda da db vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cross-coupled load, weaker than the nmos
xmpdb db da vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches mpda
cw_da da vss 1f $ wire estimate
cw_db db vss 1f $ wire estimate

* buffer ck and ckd
xmpe e da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low trip point evens the duty of ck
xmne e da vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the pmos width for the low trip point
xmpck ck e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the divider input and 8 fF of wire in 40 ps
xmnck ck e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos width
xmpckd ckd db vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low trip point evens the duty of ckd
xmnckd ckd db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the pmos width for the low trip point
cw_e e vss 1f $ wire estimate
.ends vco
