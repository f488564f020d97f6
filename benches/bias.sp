* bias testbench
.options method=trap

* supplies: steady, 1 ns ramp, 10 us ramp
vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 pwl(0 0 1n {vdd})
vdd2 vdd2 0 pwl(0 0 10u {vdd})
vload vload 0 {vdd}

* blocks under test
xb0 cp0 vco0 dcc0 vmid0 vdd0 0 bias
xb1 cp1 vco1 dcc1 vmid1 vdd1 0 bias
xb2 cp2 vco2 dcc2 vmid2 vdd2 0 bias

* consumer diodes on their own supply, each sized as in its block
vmcp0 lcp0 cp0 0
vmvco0 lvco0 vco0 0
vmdcc0 ldcc0 dcc0 0
xlcp0 lcp0 lcp0 vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlvco0 lvco0 lvco0 vload vload sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xldcc0 ldcc0 ldcc0 vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmvco1 lvco1 vco1 0
vmcp1 lcp1 cp1 0
xlcp1 lcp1 lcp1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlvco1 lvco1 lvco1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xldcc1 dcc1 dcc1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmvco2 lvco2 vco2 0
vmcp2 lcp2 cp2 0
xlcp2 lcp2 lcp2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlvco2 lvco2 lvco2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xldcc2 dcc2 dcc2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* filter preset: force rises at 1 us through a kit inverter and a gate sized as the filter's
* The gate copies the filter's larger force gate, whose low-threshold NMOS still conducts with
* vmid at 0.86 V at ss and -40 C, where a standard 2 um NMOS and 4 um PMOS took 2.2 us.
vforce forceb 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
xinv forceb 0 0 vload vload force sky130_fd_sc_hd__inv_1
xinvb force 0 0 vload vload forcen sky130_fd_sc_hd__inv_1
xtgn vmid0 force filt 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtgp vmid0 forcen filt vload sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cfilt filt 0 24p
.ic v(filt)=0

.control
set num_threads=1

* measure the steady bias
op
let ib_cp = i(vmcp0)*1e6
let ib_vco = i(vmvco0)*1e6
let ib_dcc = i(vmdcc0)*1e6
let vmid = v(vmid0)
let power = -i(vdd0)*v(vdd0)*1e3
let kick = @m.xb0.xmkick.msky130_fd_pr__nfet_01v8[id]*1e9
echo "ib_cp_ua = $&ib_cp"
echo "ib_vco_ua = $&ib_vco"
echo "ib_dcc_ua = $&ib_dcc"
echo "vmid_v = $&vmid"
echo "bias_power_mw = $&power"
echo "startup_kick_na = $&kick"
set ibref = "$&ib_vco"
set icpref = "$&ib_cp"
let target = 0.99*vmid
set target = "$&target"
let vsup = v(vdd0)
set vsup = "$&vsup"

* ramp the supply slowly in dc, standing in for a 1 ms ramp
dc vdd0 0 $vsup 0.01
let ib_dc = i(vmvco0)*1e6
let ib_end = ib_dc[length(ib_dc)-1]
echo "ib_vco_dc_ramp_ua = $&ib_end"

* ramp the supply in 1 ns and 10 us
tran 2n 16u uic
meas tran ib1 avg i(vmvco1) from=14u to=16u
meas tran ib2 avg i(vmvco2) from=14u to=16u
meas tran icp1 avg i(vmcp1) from=14u to=16u
meas tran icp2 avg i(vmcp2) from=14u to=16u
meas tran tcharge when v(filt)=$target rise=1
meas tran vfilt find v(filt) at=2u
let ok1 = (ib1*1e6 gt 0.9*$ibref) and (ib1*1e6 lt 1.1*$ibref)
let ok2 = (ib2*1e6 gt 0.9*$ibref) and (ib2*1e6 lt 1.1*$ibref)
let okcp1 = (icp1*1e6 gt 0.9*$icpref) and (icp1*1e6 lt 1.1*$icpref)
let okcp2 = (icp2*1e6 gt 0.9*$icpref) and (icp2*1e6 lt 1.1*$icpref)
let ok = ok1 and ok2 and okcp1 and okcp2
let tcharge_ns = (tcharge - 1u)*1e9
echo "startup_ok_1ns = $&ok1"
echo "startup_ok_10us = $&ok2"
echo "startup_cp_ok_1ns = $&okcp1"
echo "startup_cp_ok_10us = $&okcp2"
echo "startup_ok = $&ok"
echo "vmid_charge_ns = $&tcharge_ns"
echo "filt_after_1us_v = $&vfilt"
if ok = 0
  echo "ERROR: bias did not start"
  quit 1
end
quit 0
.endc
.end
