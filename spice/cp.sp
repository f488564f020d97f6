* Charge pump

.subckt cp up upb dn dnb icp3 icp2 icp1 icp0 ibias vctl vdd vss

* reference and cascode bias
* Each reference branch copies the pump stack, source, cascode and switch at the same current
* density, so the sources in the pump and in the references sit at the same drain voltage.
xmpr pr ibias vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 $ 10 uA reference, four fingers against five per 12.5 uA unit
xmpcr prc vbpc pr vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode replica at a tenth of the pump current
xmprs ibias vss prc vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ switch replica at a tenth of the pump current
xmpn pn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=5 $ one 12.5 uA unit for the NMOS reference
xmpcn pnc vbpc pn vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode replica at an eighth of the pump current
xmpns vbn vss pnc vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch replica at an eighth of the pump current
xmnns vbn vdd nnc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch replica at an eighth of the pump current
xmncn nnc vbnc nn vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode replica at an eighth of the pump current
xmnn nn vbn vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ NMOS reference unit, 12.5 uA
xmnb vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ sinks 12.5 uA for the PMOS cascode bias
xmpb vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2.0 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sets vbpc so the sources keep about 0.2 V of drain headroom
xmpa vbnc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=5 $ sources 12.5 uA for the NMOS cascode bias
xmna vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets vbnc so the sinks keep about 0.15 V of drain headroom

* invert the current code
xic0n icb0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xic0p icb0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xic1n icb1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xic1p icb1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xic2n icb2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xic2p icb2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xic3n icb3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
xic3p icb3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static

* up sources, unit always on
xmps ps ibias vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=5 $ 12.5 uA unit, L = 2 um for matching and flicker, gm/ID 14
xmps0 ps gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=5 $ 1 unit of 12.5 uA
xmtpn0 gp0 icp0 ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmtpp0 gp0 icb0 ibias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmofp0 gp0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the cell off
xmps1 ps gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=10 $ 2 units of 12.5 uA
xmtpn1 gp1 icp1 ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmtpp1 gp1 icb1 ibias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmofp1 gp1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the cell off
xmps2 ps gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=20 $ 4 units of 12.5 uA
xmtpn2 gp2 icp2 ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmtpp2 gp2 icb2 ibias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmofp2 gp2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the cell off
xmps3 ps gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=40 $ 8 units of 12.5 uA
xmtpn3 gp3 icp3 ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmtpp3 gp3 icb3 ibias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmofp3 gp3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the cell off

* down sinks, unit always on
xmns ns vbn vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 12.5 uA unit, L = 2 um for matching and flicker, gm/ID 15
xmns0 ns gn0 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 1 unit of 12.5 uA
xmtnn0 gn0 icp0 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmtnp0 gn0 icb0 vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmofn0 gn0 icb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the cell off
xmns1 ns gn1 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ 2 units of 12.5 uA
xmtnn1 gn1 icp1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmtnp1 gn1 icb1 vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmofn1 gn1 icb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the cell off
xmns2 ns gn2 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 $ 4 units of 12.5 uA
xmtnn2 gn2 icp2 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmtnp2 gn2 icb2 vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmofn2 gn2 icb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the cell off
xmns3 ns gn3 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 $ 8 units of 12.5 uA
xmtnn3 gn3 icp3 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmtnp3 gn3 icb3 vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch
xmofn3 gn3 icb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the cell off

* cascode each side
xmpc xp vbpc ps vdd sky130_fd_pr__pfet_01v8 w=20.0 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 $ shared by all cells, wide so ps moves little over the codes
xmnc xn vbnc ns vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ shared by all cells, wide so ns moves little over the codes

* steer the currents
xmup vctl upb xp vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.24 V drop at vctl 0.9 V and 100 uA (tt), less as vctl rises
xmupx vbuf up xp vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the up switch
xmdn vctl dn xn vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.11 V drop at vctl 0.9 V and 100 uA (tt)
xmdnx vbuf dnb xn vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the down switch

* cancel the switch charge
* Each dummy is half a switch with its drain and source shorted, driven in antiphase, so it takes
* back the channel charge that its switch injects at turn-off. The vbuf dummies even out the gate loads.
xmupd vctl up vctl vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the up switch
xmupxd vbuf upb vbuf vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the up switch
xmdnd vctl dnb vctl vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the down switch
xmdnxd vbuf dn vbuf vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the down switch

* hold vbuf at vctl
* A folded cascode with both an NMOS and a PMOS input pair, because neither pair alone covers
* 0.4 to 1.4 V. The capacitor on vbuf carries the pump current of a pulse while the amplifier
* catches up.
xman1 fold1 vctl ntail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ low threshold, weak inversion, works from about 0.65 V up
xman2 fold2 vbuf ntail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ matches the other input
xmant ntail nbuf vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 $ 50 uA tail
xmap1 sink1 vctl ptail vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ short and wide keeps Vsg near 0.9 V, works up to about 0.75 V
xmap2 sink2 vbuf ptail vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ matches the other input
xmapt ptail pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=20 $ 50 uA tail
xmat1 fold1 pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=20 $ 50 uA, same density as the pump sources
xmat2 fold2 pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=20 $ 50 uA, same density as the pump sources
xmac1 mirror vbpb fold1 vdd sky130_fd_pr__pfet_01v8 w=20.0 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ same density as the pump cascode
xmac2 vbuf vbpb fold2 vdd sky130_fd_pr__pfet_01v8 w=20.0 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ same density as the pump cascode
xmbc1 mirror vbnb sink1 vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ same density as the pump cascode
xmbc2 vbuf vbnb sink2 vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ same density as the pump cascode
xmbm1 sink1 mirror vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 $ low-voltage cascode mirror, up to 75 uA
xmbm2 sink2 mirror vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 $ matches the diode side
xcbuf vbuf vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=4 $ 4 pF, the 200 fC of a 2 ns pulse at code 7 is 50 mV

* bias the buffer from its own diodes
* The buffer tails and folding sources must not share ibias and vbn with the pump. The tail of
* the pair that is turned off sits in triode, so its gate follows its moving source, and on
* the pump lines each pulse shifted the pump current for the 100 ns those lines take to settle.
xmnbb pbuf vbn vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 12.5 uA from the NMOS reference
xmpbd pbuf pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=5 $ same density as the pump sources
xmpbb nbuf ibias vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=5 $ 12.5 uA from the PMOS reference
xmnbd nbuf nbuf vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ same density as the pump sinks

* isolate the buffer cascode gates
* The buffer cascodes take vbpc and vbnc through 100 kOhm, so that their gate charge does not
* reach the pump cascodes when the buffer swings.
xrbp vbpc vbpb vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
xrbn vbnc vbnb vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
xcbp vbpb vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the gate while the buffer swings
xcbn vbnb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches vbpb

* estimate wire loads
cw_xp xp vss 2f
cw_xn xn vss 2f
cw_vbuf vbuf vss 5f
cw_vbpc vbpc vss 5f
cw_vbnc vbnc vss 5f
cw_vbpb vbpb vss 2f
cw_pbuf pbuf vss 3f
cw_nbuf nbuf vss 3f
cw_vbnb vbnb vss 2f
cw_vbn vbn vss 5f
cw_pr pr vss 1f
cw_pn pn vss 1f
cw_nn nn vss 1f
cw_prc prc vss 1f
cw_pnc pnc vss 1f
cw_nnc nnc vss 1f
cw_fold1 fold1 vss 2f
cw_fold2 fold2 vss 2f
cw_sink1 sink1 vss 2f
cw_sink2 sink2 vss 2f
cw_mirror mirror vss 2f
cw_ntail ntail vss 2f
cw_ptail ptail vss 2f
cw_ps ps vss 3f
cw_ns ns vss 3f
cw_gp0 gp0 vss 2f
cw_gn0 gn0 vss 2f
cw_icb0 icb0 vss 1f
cw_gp1 gp1 vss 2f
cw_gn1 gn1 vss 2f
cw_icb1 icb1 vss 1f
cw_gp2 gp2 vss 2f
cw_gn2 gn2 vss 2f
cw_icb2 icb2 vss 1f
cw_gp3 gp3 vss 2f
cw_gn3 gn3 vss 2f
cw_icb3 icb3 vss 1f

.ends cp
