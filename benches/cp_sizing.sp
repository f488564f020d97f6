Charge pump sizing table: unit operating points and output headroom

* supplies
vsup vdd 0 {vdd}
vcp vddcp 0 {vdd}

* PMOS source unit, five fingers of 12 by 2 um at 12.5 uA
ips ps 0 12.5u
xps ps ps vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=5

* NMOS sink unit, four fingers of 4 by 2 um at 12.5 uA
ins vdd ns 12.5u
xns ns ns 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4

* buffer input pairs at 25 uA a side
ipp pp 0 25u
xpp pp pp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2
inp vdd np 25u
xnp np np 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2

* pump at code 7 with one switch pair held on
iib ibias 0 dc 10u
vvctl vctl 0 0.9
vupsrc upsrc 0 0
vupbsrc upbsrc 0 {vdd}
vdnsrc dnsrc 0 {vdd}
vdnbsrc dnbsrc 0 0
xdup upsrc 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xdupb upbsrc 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xddn dnsrc 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xddnb dnbsrc 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
v3 c3 0 {vdd}
v2 c2 0 0
v1 c1 0 0
v0 c0 0 0
xd3 c3 0 0 vdd vdd icp3 sky130_fd_sc_hd__inv_1
xd2 c2 0 0 vdd vdd icp2 sky130_fd_sc_hd__inv_1
xd1 c1 0 0 vdd vdd icp1 sky130_fd_sc_hd__inv_1
xd0 c0 0 0 vdd vdd icp0 sky130_fd_sc_hd__inv_1
xdut up upb dn dnb icp3 icp2 icp1 icp0 ibias vctl vddcp 0 cp

.control
set num_threads=1

* read the unit devices
* gm/ID comes from a 10 % step of each unit's current, so the table needs no device names.
op
let vs = v(vdd)
set vsup = "$&vs"
let src_p_vsg = vs - v(ps)
let src_n_vgs = v(ns)
let pair_p_vsg = vs - v(pp)
let pair_n_vgs = v(np)
set src_p_vsg = "$&src_p_vsg"
set src_n_vgs = "$&src_n_vgs"
set pair_p_vsg = "$&pair_p_vsg"
set pair_n_vgs = "$&pair_n_vgs"
alter ips dc=13.75u
alter ins dc=13.75u
alter ipp dc=27.5u
alter inp dc=27.5u
op
let src_p_gmid = ln(1.1) / (v(vdd) - v(ps) - $src_p_vsg)
let src_n_gmid = ln(1.1) / (v(ns) - $src_n_vgs)
let pair_p_gmid = ln(1.1) / (v(vdd) - v(pp) - $pair_p_vsg)
let pair_n_gmid = ln(1.1) / (v(np) - $pair_n_vgs)
set src_p_gmid = "$&src_p_gmid"
set src_n_gmid = "$&src_n_gmid"
set pair_p_gmid = "$&pair_p_gmid"
set pair_n_gmid = "$&pair_n_gmid"
alter ips dc=12.5u
alter ins dc=12.5u
alter ipp dc=25u
alter inp dc=25u
op

* read the pump's own bias and stack at vctl 0.9 V, up on
let up_src_vsd = v(vdd) - v(xdut.ps)
let up_cas_vsd = v(xdut.ps) - v(xdut.xp)
let up_sw_vsd = v(xdut.xp) - v(vctl)
echo "up stack at vctl 0.9 V: source $&up_src_vsd V, cascode $&up_cas_vsd V, switch $&up_sw_vsd V"
set up_src_vsd = "$&up_src_vsd"
set up_cas_vsd = "$&up_cas_vsd"
set up_sw_vsd = "$&up_sw_vsd"

* sweep vctl with the up switch on
dc vvctl 0.2 1.7 0.01
let iup = i(vvctl)
let iup_mid = iup[70]
let up_edge = 1
meas dc up_edge when iup=$&iup_mid*0.98 fall=last
let iup_ua = iup_mid * 1e6
set iup_ua = "$&iup_ua"
set up_edge = "$&up_edge"

* sweep vctl with the down switch on
alter vupsrc dc=$vsup
alter vupbsrc dc=0
alter vdnsrc dc=0
alter vdnbsrc dc=$vsup
op
let dn_src_vds = v(xdut.ns)
let dn_cas_vds = v(xdut.xn) - v(xdut.ns)
let dn_sw_vds = v(vctl) - v(xdut.xn)
echo "down stack at vctl 0.9 V: sink $&dn_src_vds V, cascode $&dn_cas_vds V, switch $&dn_sw_vds V"
set dn_src_vds = "$&dn_src_vds"
set dn_cas_vds = "$&dn_cas_vds"
set dn_sw_vds = "$&dn_sw_vds"
dc vvctl 0.2 1.7 0.01
let idn = -i(vvctl)
let idn_mid = idn[70]
let dn_edge = 1
meas dc dn_edge when idn=$&idn_mid*0.98 rise=1
let idn_ua = idn_mid * 1e6

if ( $up_edge = 1 | dn_edge = 1 )
  echo "ERROR: pump headroom not found in the sweep"
  quit 1
end
echo "sizing_src_p_vsg_v = $src_p_vsg"
echo "sizing_src_p_gm_id = $src_p_gmid"
echo "sizing_src_n_vgs_v = $src_n_vgs"
echo "sizing_src_n_gm_id = $src_n_gmid"
echo "sizing_pair_p_vsg_v = $pair_p_vsg"
echo "sizing_pair_p_gm_id = $pair_p_gmid"
echo "sizing_pair_n_vgs_v = $pair_n_vgs"
echo "sizing_pair_n_gm_id = $pair_n_gmid"
echo "sizing_up_src_vsd_v = $up_src_vsd"
echo "sizing_up_cas_vsd_v = $up_cas_vsd"
echo "sizing_up_sw_vsd_v = $up_sw_vsd"
echo "sizing_dn_src_vds_v = $dn_src_vds"
echo "sizing_dn_cas_vds_v = $dn_cas_vds"
echo "sizing_dn_sw_vds_v = $dn_sw_vds"
echo "sizing_up_ua = $iup_ua"
echo "sizing_dn_ua = $&idn_ua"
echo "sizing_up_vctl_max_v = $up_edge"
echo "sizing_dn_vctl_min_v = $&dn_edge"
quit 0
.endc
.end
