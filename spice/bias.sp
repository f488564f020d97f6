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

* output mirror for the corrector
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

* pump reference, a second Vgs/R loop with two fifths of its current from the core
* A plain copy of the core goes as 1/R^2, and its product with the filter's R rose 80 % from
* cold to hot, which took the loop's bandwidth out of 3 to 8 MHz at the crossings. Vgs/R times
* the filter's R varies by about 12 %, and the share from the core left the most room to the
* bandwidth and margin limits over the corners and crossings. The loop has its own devices,
* because an output on the oscillator's loop would put its noise on ib_vco. Its output is folded
* through low-threshold diodes, because the pump's reference diode leaves ib_cp at 0.49 V at
* ss, -40 C and 1.71 V, too little below the loop's 0.64 V source.
xmshp cxp vn vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=2.02 ps=2.02 $ about 2 uA of the core's current
xmcip cyp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the core current biases mcap, as mci
xmcap cyp cxp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, as mca
xmcbp pd cyp cxp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of mcb at about a third of its current
xrcp cxp vss vss sky130_fd_pr__res_high_po_0p35 l=210 $ about 210 kOhm, 2.8 uA at tt
xccyp cyp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF, dominant pole of the loop, as ccy
xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold leaves mcbp 0.23 V at ss, -40 C, 1.71 V
xmpo nd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies mpd 1:1
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the unit device at half its current
xmno ib_cp nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, twice the loop, 9.6 uA at tt
cw_cxp cxp vss 2f $ wire estimate
cw_cyp cyp vss 2f $ wire estimate
cw_pd pd vss 2f $ wire estimate
cw_nd nd vss 2f $ wire estimate

* mid-rail divider
xrtop vdd vmid vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kOhm each, a 5 kOhm source brings 24 pF to 99 % in 0.62 us at tt
xrbot vmid vss vss sky130_fd_pr__res_high_po_0p35 l=10 $ matches rtop
.ends bias
