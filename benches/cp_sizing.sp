Charge pump sizing table: unit devices at their design currents

* supplies
vsup vdd 0 {vdd}

* PMOS source unit, five fingers of 12 by 2 um at 12.5 uA
ips ps 0 12.5u
xps ps ps vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=5

* NMOS sink unit, four fingers of 4 by 2 um at 12.5 uA
ins vdd ns 12.5u
xns ns ns 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4

* PMOS cascode, 80 um by 0.35 um at 100 uA
ipc pc 0 100u
xpc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4

* NMOS cascode, 40 um by 0.35 um at 100 uA
inc vdd nc 100u
xnc nc nc 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2

* buffer input pairs at 12.5 uA a side
ipp pp 0 12.5u
xpp pp pp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
inp vdd np 12.5u
xnp np np 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1
op
let vs = v(vdd)
let src_p_vsg = vs - v(ps)
let src_p_gmid = @m.xps.msky130_fd_pr__pfet_01v8[gm] / 12.5u
let src_p_vdsat = @m.xps.msky130_fd_pr__pfet_01v8[vdsat]
let src_n_vgs = v(ns)
let src_n_gmid = @m.xns.msky130_fd_pr__nfet_01v8[gm] / 12.5u
let src_n_vdsat = @m.xns.msky130_fd_pr__nfet_01v8[vdsat]
let cas_p_vsg = vs - v(pc)
let cas_n_vgs = v(nc)
let pair_p_vsg = vs - v(pp)
let pair_n_vgs = v(np)
echo "sizing_src_p_vsg_v = $&src_p_vsg"
echo "sizing_src_p_gm_id = $&src_p_gmid"
echo "sizing_src_p_vdsat_v = $&src_p_vdsat"
echo "sizing_src_n_vgs_v = $&src_n_vgs"
echo "sizing_src_n_gm_id = $&src_n_gmid"
echo "sizing_src_n_vdsat_v = $&src_n_vdsat"
echo "sizing_cas_p_vsg_v = $&cas_p_vsg"
echo "sizing_cas_n_vgs_v = $&cas_n_vgs"
echo "sizing_pair_p_vsg_v = $&pair_p_vsg"
echo "sizing_pair_n_vgs_v = $&pair_n_vgs"
quit 0
.endc
.end
