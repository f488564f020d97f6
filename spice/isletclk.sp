* isletclk analog top
.subckt isletclk refclk fbd sgn clkout band2 band1 band0 icp3 icp2 icp1 icp0 n3 n2 n1 n0
+ pa5 pa4 pa3 pa2 pa1 pa0
+ th63 th62 th61 th60 th59 th58 th57 th56 th55 th54 th53 th52 th51 th50 th49 th48 th47 th46 th45 th44 th43 th42 th41 th40 th39 th38 th37 th36 th35 th34 th33 th32 th31 th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ en force dcc_en vdd vss

* bias and filter reference
xbias ib_cp ib_vco ib_dcc vmid vdd vss bias

* detector, pump and filter
xpfd refclk fbd en refb up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp3 icp2 icp1 icp0 ib_cp vctl vdd vss cp
xlf vctl vmid force vdd vss lf

* oscillator and output
xvco vctl band2 band1 band0 ib_vco ck ckd vdd vss vco
xdcc ckd dcc_en clkout vdd vss dcc

* feedback path
xdiv ck n3 n2 n1 n0 fb vdd vss div
xdtc fb
+ th63 th62 th61 th60 th59 th58 th57 th56 th55 th54 th53 th52 th51 th50 th49 th48 th47 th46 th45 th44 th43 th42 th41 th40 th39 th38 th37 th36 th35 th34 th33 th32 th31 th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ fbd vdd vss dtc
xbbpd refb fbd pa5 pa4 pa3 pa2 pa1 pa0 sgn vdd vss bbpd

* spare bias leg
* The third mirror output is parked on a diode load so that it draws its nominal current
* into a known node rather than sitting in the triode region.
xpark ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load, 10 uA

* wire estimates
cw_vctl vctl vss 10f $ wire estimate, filter to oscillator
cw_vmid vmid vss 5f $ wire estimate
cw_refb refb vss 8f $ wire estimate, detector to sampler
cw_up up vss 3f $ wire estimate
cw_dn dn vss 3f $ wire estimate
cw_upb upb vss 3f $ wire estimate
cw_dnb dnb vss 3f $ wire estimate
cw_ck ck vss 8f $ wire estimate, oscillator to divider
cw_ckd ckd vss 8f $ wire estimate, oscillator to output buffer
cw_fb fb vss 6f $ wire estimate, divider to converter
cw_fbd fbd vss 10f $ wire estimate, converter to detectors and logic
cw_ibcp ib_cp vss 5f $ wire estimate
cw_ibvco ib_vco vss 5f $ wire estimate
.ends isletclk
