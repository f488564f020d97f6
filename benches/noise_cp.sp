* charge pump noise testbench
.options method=trap

* supplies and bias, as in the pump bench
vsup vdd 0 {vdd}
vcp vddcp 0 {vdd}
iib ibias 0 dc 10u

* vctl held at mid-range, its current read by a unit transresistance
vvctl vctl 0 dc 0.9 ac 1
hsense isense 0 vvctl 1

* both switches on, as during the PFD's reset pulse, through kit inverters
vupsrc upsrc 0 0
vupbsrc upbsrc 0 {vdd}
vdnsrc dnsrc 0 0
vdnbsrc dnbsrc 0 {vdd}
xdup upsrc 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xdupb upbsrc 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xddn dnsrc 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xddnb dnbsrc 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* current code 7 through kit inverters
v3 c3 0 {vdd}
v2 c2 0 0
v1 c1 0 0
v0 c0 0 0
xd3 c3 0 0 vdd vdd icp3 sky130_fd_sc_hd__inv_1
xd2 c2 0 0 vdd vdd icp2 sky130_fd_sc_hd__inv_1
xd1 c1 0 0 vdd vdd icp1 sky130_fd_sc_hd__inv_1
xd0 c0 0 0 vdd vdd icp0 sky130_fd_sc_hd__inv_1

* device under test
xdut up upb dn dnb icp3 icp2 icp1 icp0 ibias vctl vddcp 0 cp

.control
set num_threads=1
op
let inet = -i(vvctl) * 1e6
echo "noise_cp_net_ua = $&inet"
noise v(isense) vvctl dec 2 10k 100meg
setplot previous
let k = 0
foreach name 0 1 2 3 4 5 6 7 8
  let value = onoise_spectrum[k]
  echo "noise_cp_{$name} = $&value"
  let k = k + 1
end
quit 0
.endc
.end
