* Bang-bang phase detector with phase aligner

.subckt bbpd refb fbd pa5 pa4 pa3 pa2 pa1 pa0 sgn vdd vss

* phase aligner on fbd
* The aligned edge rises on node fa, where the switches pass the whole lower half
* of the swing, so each binary weight counts in full.
xpf1 f1 fbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on fbd
xnf1 f1 fbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to the pull-up
xpf2 f2 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pull-up well below the poly resistor
xnf2 f2 f1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the pull-up
xrf f2 fa vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ sets the step with the MIM unit
xsf5 fa pa5 fc5 vss sky130_fd_pr__nfet_01v8_lvt w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 $ width follows weight 32
xcf5 fc5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=8 $ weight 32
cw_fc5 fc5 vss 0.2f $ wire estimate
xsf4 fa pa4 fc4 vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ width follows weight 16
xcf4 fc4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ weight 16
cw_fc4 fc4 vss 0.2f $ wire estimate
xsf3 fa pa3 fc3 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ width follows weight 8
xcf3 fc3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=4 $ weight 8
cw_fc3 fc3 vss 0.2f $ wire estimate
xsf2 fa pa2 fc2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ width follows weight 4
xcf2 fc2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ weight 4
cw_fc2 fc2 vss 0.2f $ wire estimate
xsf1 fa pa1 fc1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ width follows weight 2
xcf1 fc1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2 $ weight 2
cw_fc1 fc1 vss 0.2f $ wire estimate
xsf0 fa pa0 fc0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ width follows weight 1
xcf0 fc0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ weight 1
cw_fc0 fc0 vss 0.2f $ wire estimate
xpf3 f3 fa vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the slow node
xnf3 f3 fa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to the pull-up
xpf4 f4 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edge into the sampler
xnf4 f4 f3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the pull-up
cw_f1 f1 vss 1f $ wire estimate
cw_f2 f2 vss 1f $ wire estimate
cw_fa fa vss 2f $ wire estimate
cw_f3 f3 vss 1f $ wire estimate
cw_f4 f4 vss 1f $ wire estimate

* matched delay on refb
* The same chain with its code tied to 32 follows the aligner across corners.
xpr1 r1 refb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load on refb as on fbd
xnr1 r1 refb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to the pull-up
xpr2 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pull-up well below the poly resistor
xnr2 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the pull-up
xrr r2 ra vss sky130_fd_pr__res_high_po_0p35 l=0.5 $ sets the step with the MIM unit
xsr5 ra vdd rc5 vss sky130_fd_pr__nfet_01v8_lvt w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 $ width follows weight 32
xcr5 rc5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=8 $ weight 32
cw_rc5 rc5 vss 0.2f $ wire estimate
xsr4 ra vss rc4 vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ width follows weight 16
xcr4 rc4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ weight 16
cw_rc4 rc4 vss 0.2f $ wire estimate
xsr3 ra vss rc3 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ width follows weight 8
xcr3 rc3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=4 $ weight 8
cw_rc3 rc3 vss 0.2f $ wire estimate
xsr2 ra vss rc2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ width follows weight 4
xcr2 rc2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ weight 4
cw_rc2 rc2 vss 0.2f $ wire estimate
xsr1 ra vss rc1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ width follows weight 2
xcr1 rc1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2 $ weight 2
cw_rc1 rc1 vss 0.2f $ wire estimate
xsr0 ra vss rc0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ width follows weight 1
xcr0 rc0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ weight 1
cw_rc0 rc0 vss 0.2f $ wire estimate
xpr3 r3 ra vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the slow node
xnr3 r3 ra vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to the pull-up
xpr4 r4 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp edge into the sampler
xnr4 r4 r3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the pull-up
cw_r1 r1 vss 1f $ wire estimate
cw_r2 r2 vss 1f $ wire estimate
cw_ra ra vss 2f $ wire estimate
cw_r3 r3 vss 1f $ wire estimate
cw_r4 r4 vss 1f $ wire estimate
* Add delay to the matched path to null the offset measured with pa driven
* by kit inverters, which the tied code of this path does not have.
xctrim ra vss sky130_fd_pr__cap_mim_m3_1 w=1 l=2.8 $ offset trim, about 2.8 aligner steps

* sampler clock and its mirror load
* The clock inverter hangs on r3 and an equal dummy on f3, so both edges into
* the sampler see the same load.
xpck ck r3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the data inverter
xnck ck r3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the pull-up
xpdm fdummy f3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors the clock inverter
xndm fdummy f3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors the clock inverter
cw_ck ck vss 1f $ wire estimate
cw_fdummy fdummy vss 1f $ wire estimate
xpd1 vdd r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors the flop clock load on f1
xnd1 vss r1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors the flop clock load on f1

* sense amplifier
* The pair compares the aligned fbd edge with the delayed refb edge itself while
* both rise, so the decision point does not depend on the sampler's aperture.
xmt tail ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluation
xmi1 d1 f4 tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ aligned fbd
xmi2 d2 r4 tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delayed refb
xmx1 outn outp d1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch pair
xmx2 outp outn d2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch pair
xmy1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch pair
xmy2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch pair
xmr1 outn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xmr2 outp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xmr3 d1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xmr4 d2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
cw_tail tail vss 0.5f $ wire estimate
cw_d1 d1 vss 0.5f $ wire estimate
cw_d2 d2 vss 0.5f $ wire estimate
cw_outn outn vss 0.5f $ wire estimate
cw_outp outp vss 0.5f $ wire estimate

* set-reset latch
* late goes high when outp falls, which is a late aligned fbd edge.
xplearlya early outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xplearlyb early late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnlearlya early outn learly vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnlearlyb learly late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
cw_early early vss 0.5f $ wire estimate
xpllatea late outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpllateb late early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnllatea late outp llate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnllateb llate early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
cw_late late vss 0.5f $ wire estimate

* relaunch on the falling edge of fbd
* True single-phase flop clocked by f1, the inverted fbd. Its output node is
* dynamic only while fbd is high, at most 4 ns.
xtp1 t1 late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtp2 tx f1 t1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtn1 tx late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtp3 ty f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtn2 ty tx t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtn3 t2 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtp4 tz ty vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtn4 tz f1 t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtn5 t3 ty vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpo sgn tz vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic bridge
xno sgn tz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to the pull-up
cw_t1 t1 vss 0.5f $ wire estimate
cw_tx tx vss 0.5f $ wire estimate
cw_ty ty vss 0.5f $ wire estimate
cw_t2 t2 vss 0.5f $ wire estimate
cw_tz tz vss 0.5f $ wire estimate
cw_t3 t3 vss 0.5f $ wire estimate
cw_sgn sgn vss 0.5f $ wire estimate
.ends bbpd
