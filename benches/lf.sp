Loop filter bench: force settling, R, C1, C2 and area

.options method=trap

* supplies
vsup vdd 0 {vdd}

* feed vmid from the bias block, with diode loads on its current outputs
xbias ib_cp ib_vco ib_dcc vmid vdd 0 bias
xlcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xldcc ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* raise force 10 ns in, through a kit inverter
vforce forcesrc 0 pulse({vdd} 0 10n 100p 100p 5u 10u)
xdforce forcesrc 0 0 vdd vdd force sky130_fd_sc_hd__inv_1

* start vctl and the zero node from ground
xdut vctl vmid force vdd 0 lf
.ic v(vctl)=0 v(xdut.zero)=0

* load vctl with an oscillator control gate
xlctl vctl 0 0 vdd vdd ctlload sky130_fd_sc_hd__inv_2

* hold the DC point of vctl for the AC run with force low
rdc vctl vmid 1g
iac 0 vctl dc 0 ac 1

* drawn area in thousands of um^2
varea area 0 {(lf_c1_count*lf_c1_side*lf_c1_side + lf_c2_side*lf_c2_side + lf_r_w*lf_r_l)/1000}
rarea area 0 1meg

.control
set num_threads=1

* settle vctl and the zero node within 1 % of the final vmid
tran 1n 2u 0 2n
let vend = v(vmid)[length(v(vmid)) - 1]
let target = 0.99 * vend
let tforce = 1
let tvctl = 1
let tzero = 1
meas tran tforce when v(force)=0.9 rise=1
meas tran tvctl when v(vctl)=$&target rise=last
meas tran tzero when v(xdut.zero)=$&target rise=last
if ( tforce = 1 | tvctl = 1 | tzero = 1 )
  echo "ERROR: force settling not measured"
  quit 1
end
let tsettle = tvctl
if tzero > tvctl
  let tsettle = tzero
end
let settle_ns = (tsettle - tforce) * 1e9
let vmid_v = vend
echo "vmid settles at $&vmid_v V"
let area_um2 = v(area)[0] * 1000
set settle = "$&settle_ns"
set area = "$&area_um2"

* fit the impedance with force low
ac lin 1 10k 10k
let w1 = 2 * pi * 10e3
let ctot = imag(1 / v(vctl)) / w1
set ctot = "$&ctot"
ac lin 1 200meg 200meg
let w2 = 2 * pi * 200e6
let ya = real(1 / v(vctl))
let yb = imag(1 / v(vctl))
let rfit = 1 / ya
let c2fit = yb / w2
let c1fit = $ctot - c2fit
repeat 8
  let wrc = w2 * rfit * c1fit
  let rfit = wrc * wrc / (1 + wrc * wrc) / ya
  let c2fit = (yb - w2 * c1fit / (1 + wrc * wrc)) / w2
  let c1fit = $ctot - c2fit
end
let r_kohm = rfit / 1e3
let c1_pf = c1fit * 1e12
let c2_pf = c2fit * 1e12

if ( $settle <= 0 | r_kohm <= 0 | c1_pf <= 0 | c2_pf <= 0 )
  echo "ERROR: filter figures not measured"
  quit 1
end
echo "lf_force_settle_ns = $settle"
echo "lf_r_kohm = $&r_kohm"
echo "lf_c1_pf = $&c1_pf"
echo "lf_c2_pf = $&c2_pf"
echo "lf_area_um2 = $area"
quit 0
.endc
.end
