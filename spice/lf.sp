* Loop filter

* drawn sizes, shared with the testbench area check
.param lf_r_w=0.69 lf_r_l=20.1
.param lf_c1_side=30.8 lf_c1_count=12
.param lf_c2_side=19.85

.subckt lf vctl vmid force vdd vss

* series zero
xr vctl zero vss sky130_fd_pr__res_high_po_0p69 l={lf_r_l} $ 10 kOhm with the heads at 325 Ohm/sq
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w={lf_c1_side} l={lf_c1_side} m={lf_c1_count} $ 12 units of 1.92 pF give 23 pF

* ripple pole
xc2 vctl vss sky130_fd_pr__cap_mim_m3_1 w={lf_c2_side} l={lf_c2_side} $ 0.8 pF

* force vctl and the zero node to vmid
* Both ends of the resistor are forced, so C1 charges through the gate alone and not through
* R, which would take 4.5 R C1 (over 1 us at the slow corner). The NMOS are low-threshold
* because near 0.9 V the PMOS are nearly off and a regular NMOS has little overdrive.
xtn vctl force vmid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 600 Ohm at 0.9 V, C2 alone is small
xtp vctl forceb vmid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the NMOS, conducts when vctl starts above vmid
xzn zero force vmid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 300 Ohm at 0.9 V, small next to the 2 kOhm of vmid
xzp zero forceb vmid vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the NMOS, conducts when the zero node starts above vmid
xin forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate drive
xip forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static gate drive

* estimate wire loads
cw_zero zero vss 5f
cw_forceb forceb vss 1f

.ends lf
