* Phase-frequency detector

.subckt pfd refclk fbd en refb up upb dn dnb vdd vss

* buffer the reference
xbref1n refi refclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min input load on refclk
xbref1p refi refclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min input load on refclk
xbref2n refb refi vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the BBPD
xbref2p refb refi vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives the BBPD
xbref3n refc refi vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own copy for the flop, so the BBPD load adds no offset
xbref3p refc refi vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ own copy for the flop, so the BBPD load adds no offset

* buffer the feedback to match the reference path
xbfbd1n fbdi fbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the reference buffer
xbfbd1p fbdi fbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the reference buffer
xbfbd2n fbdc fbdi vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the reference buffer
xbfbd2p fbdc fbdi vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same as the reference buffer
xbfbd3n fbdx fbdi vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, matches the load on refi
xbfbd3p fbdx fbdi vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ dummy, matches the load on refi

* up flop (D tied high)
* q must reach the rail well before clr falls. A flop that was set only one reset delay
* earlier otherwise starts its fall from a lower level and clears about 10 ps sooner than
* the other, which adds a step of about 20 ps to up minus dn across zero phase error.
xg1un0 g1u_s0 g4u vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um so g1 falls before a slow clr release and blocks a second set
xg1un1 g1u g2u g1u_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xg1up0 g1u g4u vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch keeper, not timed
xg1up1 g1u g2u vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch keeper, not timed
xg2un0 g2u_s0 clr vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um stack pulls g2 down hard enough to switch the 6 um q pull-up quickly
xg2un1 g2u_s1 g1u g2u_s0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xg2un2 g2u refc g2u_s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xg2up0 g2u clr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um lifts g2 quickly after clr falls, so q falls steeply
xg2up1 g2u g1u vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off while the flop is set
xg2up2 g2u refc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off while the flop is set
xg3un0 g3u_s0 g4u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset-side latch, not timed
xg3un1 g3u_s1 g2u g3u_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset-side latch, not timed
xg3un2 g3u refc g3u_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset-side latch, not timed
xg3up0 g3u g4u vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset-side latch, not timed
xg3up1 g3u g2u vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset-side latch, not timed
xg3up2 g3u refc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset-side latch, not timed
xg4un0 g4u_s0 g3u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed
xg4un1 g4u clr g4u_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed
xg4up0 g4u g3u vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed
xg4up1 g4u clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed
xqun0 qu_s0 qbu vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um stack gives q a steep fall that hardly depends on its starting level
xqun1 qu g2u qu_s0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as above
xqup0 qu qbu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, not timed
xqup1 qu g2u vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um brings q to the rail before clr falls, even for the later input
xqbun0 qbu_s0 qu vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 um stack settles qb before the reset
xqbun1 qbu_s1 g3u qbu_s0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as above
xqbun2 qbu clr qbu_s1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as above
xqbup0 qbu qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, not timed
xqbup1 qbu g3u vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, not timed
xqbup2 qbu clr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um raises qb ahead of g2 at reset

* dn flop (D tied high)
xg1dn0 g1d_s0 g4d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um so g1 falls before a slow clr release and blocks a second set
xg1dn1 g1d g2d g1d_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xg1dp0 g1d g4d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch keeper, not timed
xg1dp1 g1d g2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch keeper, not timed
xg2dn0 g2d_s0 clr vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um stack pulls g2 down hard enough to switch the 6 um q pull-up quickly
xg2dn1 g2d_s1 g1d g2d_s0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xg2dn2 g2d fbdc g2d_s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
xg2dp0 g2d clr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um lifts g2 quickly after clr falls, so q falls steeply
xg2dp1 g2d g1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off while the flop is set
xg2dp2 g2d fbdc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off while the flop is set
xg3dn0 g3d_s0 g4d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset-side latch, not timed
xg3dn1 g3d_s1 g2d g3d_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset-side latch, not timed
xg3dn2 g3d fbdc g3d_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset-side latch, not timed
xg3dp0 g3d g4d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset-side latch, not timed
xg3dp1 g3d g2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset-side latch, not timed
xg3dp2 g3d fbdc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset-side latch, not timed
xg4dn0 g4d_s0 g3d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed
xg4dn1 g4d clr g4d_s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed
xg4dp0 g4d g3d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed
xg4dp1 g4d clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not timed
xqdn0 qd_s0 qbd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um stack gives q a steep fall that hardly depends on its starting level
xqdn1 qd g2d qd_s0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as above
xqdp0 qd qbd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, not timed
xqdp1 qd g2d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um brings q to the rail before clr falls, even for the later input
xqbdn0 qbd_s0 qd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 um stack settles qb before the reset
xqbdn1 qbd_s1 g3d qbd_s0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as above
xqbdn2 qbd clr qbd_s1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as above
xqbdp0 qbd qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, not timed
xqbdp1 qbd g3d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, not timed
xqbdp2 qbd clr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um raises qb ahead of g2 at reset

* clear both flops when both are set or while en is low
* One AOI gate watches the held outputs and the enable. The outputs are watched, not the gated
* first stage, because that stage returns high as soon as its clock falls, and an fbd edge that
* came after refb had fallen then set both flops with no reset. The poly resistor under the
* NMOS pair takes part of the reset delay, because it spreads less over the corners than the
* gates do. The release is kept slow on purpose, because a flop whose clock is still high sets
* again if clr rises before its internal latch settles, but it must end before the next edge.
xbenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xbenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xclrn0 clr enb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the reset while en is low, not timed
xclrn1 clr qu clr_s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um pair, so the resistor below takes a share of the reset delay
xclrn2 clr_s2 qd clr_s3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as above
xrclr clr_s3 vss vss sky130_fd_pr__res_high_po_2p85 l=0.4 $ trims the reset pulse to about 196 ps at tt and 150 to 250 ps at ss and ff
xclrp0 clr_s0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.6 releases clr before an fbd edge 4 ns after the reset at ss
xclrp1 clr qu clr_s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84/0.6, slow release, as above
xclrp2 clr qd clr_s0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84/0.6, slow release, as above

* drive up and upb with aligned edges
* The PMOS pump switches load up and upb about twice as much as the NMOS switches load dn
* and dnb. The up drivers are trimmed to 0.85 of the dn drivers, which gives equal up and dn
* widths at zero phase error over the three corners.
xou1n upi qu vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ first of two inverters
xou1p upi qu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first of two inverters
xou2n up upi vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=0.15 ad=0.4147 as=0.4147 pd=3.44 ps=3.44 $ drives the PMOS pump switches
xou2p up upi vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ drives the PMOS pump switches
xtun upt vdd qu vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ always-on pass gate matches one inverter delay
xtup upt vss qu vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ with the NMOS
xou3n upb upt vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=0.15 ad=0.4147 as=0.4147 pd=3.44 ps=3.44 $ drives the PMOS pump switches
xou3p upb upt vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ drives the PMOS pump switches

* drive dn and dnb with aligned edges
xod1n dni qd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ first of two inverters
xod1p dni qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first of two inverters
xod2n dn dni vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the NMOS pump switches
xod2p dn dni vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the NMOS pump switches
xtdn dnt vdd qd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ always-on pass gate matches one inverter delay
xtdp dnt vss qd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ with the NMOS
xod3n dnb dnt vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the NMOS pump switches
xod3p dnb dnt vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the NMOS pump switches

* estimate wire loads
cw_refi refi vss 1f
cw_refb refb vss 3f
cw_fbdi fbdi vss 1f
cw_refc refc vss 2f
cw_fbdc fbdc vss 2f
cw_fbdx fbdx vss 1f
cw_enb enb vss 1f
cw_clr clr vss 3f
cw_clr_s3 clr_s3 vss 1f
cw_g1u g1u vss 1f
cw_g2u g2u vss 1f
cw_g3u g3u vss 1f
cw_g4u g4u vss 1f
cw_qu qu vss 1f
cw_qbu qbu vss 1f
cw_g1d g1d vss 1f
cw_g2d g2d vss 1f
cw_g3d g3d vss 1f
cw_g4d g4d vss 1f
cw_qd qd vss 1f
cw_qbd qbd vss 1f
cw_upi upi vss 1f
cw_upt upt vss 1f
cw_dni dni vss 1f
cw_dnt dnt vss 1f
cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f

.ends pfd
