* beta multiplier bias and mid-rail reference
.subckt bias ib_cp ib_vco ib_dcc vmid vdd vss

* core
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, 2 um for matching to the mirrors
xmn2 vp vn vr vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 x unit, gives 10 uA with 7.6 kOhm
xrb vr vss vss sky130_fd_pr__res_high_po_0p35 l=7.5 $ 7.6 kOhm sets 10.2 uA at tt
xmp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide so vp stays 0.6 V above vr
xmp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches mp1
cw_vn vn vss 5f $ wire estimate, gate line to the mirrors
cw_vp vp vss 2f $ wire estimate
cw_vr vr vss 1f $ wire estimate

* start-up
* The long pull-up holds start high until the core conducts, then mk pulls it to ground and
* the kick device turns off, leaving about 1 uA in this leg. The pull-up stays at 10 um
* because the kit's 20 um bin fails its parameter check at the ss corner.
xmpu start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 uA pull-up
xmk start vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outruns the pull-up by 50 x once vn is up
xmkick vp start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, only needs to open the pmos mirror
cw_start start vss 1f $ wire estimate

* output mirrors for the pump and the corrector
xmcp ib_cp vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the unit device, 1:1
xmdcc ib_dcc vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the unit device, 1:1

* oscillator reference, a gate-source voltage over a poly resistor
* The beta multiplier's current rises by 60 % from -40 to 125 C and goes as 1/R^2, which moved
* the ring's reference by a factor of 2.8 over the crossings. The oscillator takes Vgs/R
* instead, plus a small share of the core, so its reference goes as R^-1.2 and falls about
* 16 % from cold to hot. mcb needs about 0.2 V across it, so the oscillator's diode must be a
* low-threshold device.
xmshare cx vn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA of the core's current, added through mcb
xmci cy vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the core current biases mca
xmca cy cx vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, its Vgs of 0.59 V at tt falls about 0.5 mV/K
xmcb ib_vco cy cx vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closes the loop that holds cx at the Vgs of mca
xrc cx vss vss sky130_fd_pr__res_high_po_0p35 l=48 $ about 52 kOhm, 13 uA at tt with the core's share
ccy cy vss 50f $ dominant pole of the Vgs loop
cw_cx cx vss 2f $ wire estimate
cw_cy cy vss 2f $ wire estimate

* mid-rail divider
xrtop vdd vmid vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm each, a 5 kOhm source brings 24 pF to 99 % in 0.62 us at tt
xrbot vmid vss vss sky130_fd_pr__res_high_po_0p35 l=10 $ matches rtop
.ends bias
