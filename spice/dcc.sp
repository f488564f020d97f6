* output buffer and duty-cycle corrector

.subckt dcc ckd dcc_en clkout vdd vss

* bias and mid reference
xrb vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=118 $ 118 kOhm, 9 uA into the diode at tt
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long diode, reference for every mirror
xrm1 vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=100 $ divider, 9 uA
xrm2 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matched to the upper half
xcm mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF keeps the pair reference quiet
cw_nbias nbias vss 2f $ wire estimate
cw_mid mid vss 3f $ wire estimate

* enable and hold
xne enb dcc_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static
xpe enb dcc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static
xnh ctl enb mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold gate, few kOhm against the integrator
xph ctl dcc_en mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold gate, PMOS half
cw_enb enb vss 1f $ wire estimate

* duty sense
xnc clkb clkout vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ complement, light load keeps its delays equal
xpc clkb clkout vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ threshold at mid-supply, so both delays match on slow edges
xrs1 clkout avg vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, with xrd1 and 0.2 pF a 7 ns low-pass
xrs2 clkb avgb vss sky130_fd_pr__res_high_po w=0.35 l=100 $ matched to xrs1
xcs1 avg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xcs2 avgb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xcs1
xrd1 avg mid vss sky130_fd_pr__res_high_po w=0.35 l=50 $ divider to mid, a third of the sense gain and a 7 ns pole, for 60 degrees cold
xrd2 avgb mid vss sky130_fd_pr__res_high_po w=0.35 l=50 $ matched to xrd1
cw_clkb clkb vss 2f $ wire estimate
cw_avg avg vss 3f $ wire estimate
cw_avgb avgb vss 3f $ wire estimate

* integrating amplifier
xo1 mir avgb tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 input pair for 1.2 mV sigma
xo2 ctl avg tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xo1
xo3 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorter mirror, its pole about 3x higher and clear of the cold crossover, offset near the pair's
xo4 ctl mir vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xo3
xo5 tail dcc_en tsw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, opens the loop
xo6 tsw nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the diode, 4.5 uA tail
xci ctl vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ integrator, 3.2 pF
cw_mir mir vss 2f $ wire estimate
cw_tail tail vss 2f $ wire estimate
cw_tsw tsw vss 1f $ wire estimate
cw_ctl ctl vss 3f $ wire estimate

* control to pull-up and pull-down currents
xk1 pgate ctl ktail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering pair, offset only moves ctl
xk2 kmir mid ktail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xk1
xk3 ktail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three diodes, 27 uA
xf1 pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.5 uA floor keeps every edge alive
xf2 kmir nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.5 uA floor keeps every edge alive
xk4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide diode, copies stay saturated on the ramp
xk5 kmir kmir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xk4
xk6 ngate kmir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the reference share
xk7 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide diode, copies stay saturated on the ramp
xk8 ngate2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the control share
xk9 ngate2 ngate2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xk7
xcp pgate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the gate against edge kick
xcq kmir vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the gate against edge kick
xcn ngate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the gate against edge kick
xco ngate2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the gate against edge kick
cw_pgate pgate vss 2f $ wire estimate
cw_ngate ngate vss 2f $ wire estimate
cw_ngate2 ngate2 vss 2f $ wire estimate
cw_kmir kmir vss 2f $ wire estimate
cw_ktail ktail vss 1f $ wire estimate

* input inverter
xna a ckd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ small load for the oscillator buffer
xpa a ckd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced with xna
cw_a a vss 1f $ wire estimate

* skewing stages
* Both stages stretch the phase that is high at ckd when ctl rises, so the second one takes its
* pull-up from the reference share and its pull-down from the control share.
xsp pu pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5x diode, 90 uA at mid
xsq x a pu vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch, well above the starved current
xsr x a pd vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ switch, well above the starved current
xss pd ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5x diode, 90 uA at mid
xtp qu kmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5x diode, 90 uA at mid
xtq x2 x qu vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch, well above the starved current
xtr x2 x qd vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ switch, well above the starved current
xts qd ngate2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5x diode, 90 uA at mid
cw_pu pu vss 1f $ wire estimate
cw_pd pd vss 1f $ wire estimate
cw_qu qu vss 1f $ wire estimate
cw_qd qd vss 1f $ wire estimate
cw_x x vss 2f $ wire estimate
cw_x2 x2 vss 2f $ wire estimate

* output buffers
xn1 y x2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ light load on the second ramp
xp1 y x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ light load on the second ramp
xn2 z y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 4
xp2 z y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 4
xn3 clkout z vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 4 into clkbuf_16 and 100 fF
xp3 clkout z vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ rise as fast as fall, so the mean tracks the duty
cw_y y vss 2f $ wire estimate
cw_z z vss 3f $ wire estimate

.ends dcc
