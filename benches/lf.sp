Loop filter bench: force settling, R, C1, C2 and area

.options method=trap

* supplies
vsup vdd 0 {vdd}
vmidsrc mids 0 0.9
rmid mids vmid 2k
vtarget target 0 0.89

* force rises 10 ns in, through a kit inverter
vforce forcesrc 0 pulse({vdd} 0 10n 100p 100p 5u 10u)
xdforce forcesrc 0 0 vdd vdd force sky130_fd_sc_hd__inv_1

* device under test, vctl starting from ground
xdut vctl vmid force vdd 0 lf
.ic v(vctl)=0 v(xdut.zero)=0

* load vctl with an oscillator control gate
xlvco vctl 0 0 vdd vdd lvco sky130_fd_sc_hd__inv_2

* hold the DC point of vctl for the AC run with force low
rdc vctl mids 1g
iac 0 vctl dc 0 ac 1

* drawn area in thousands of um^2
varea area 0 {(lf_c1_count*lf_c1_side*lf_c1_side + lf_c2_side*lf_c2_side + lf_r_w*lf_r_l)/1000}
rarea area 0 1meg

.control
set num_threads=1

* settle vctl on vmid
tran 1n 1.5u 0 2n
meas tran tforce when v(force)=0.9 rise=1
meas tran tsettle when v(vctl)=v(target) rise=1
let settle_ns = (tsettle - tforce) * 1e9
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
