* loop filter noise testbench
.options method=trap

* supplies
vsup vdd 0 {vdd}
vmidsrc vmid 0 0.9

* force held low through a kit inverter
vforce forcesrc 0 {vdd}
xdforce forcesrc 0 0 vdd vdd force sky130_fd_sc_hd__inv_1

* vctl held at mid-range, its current read by a unit transresistance
vvctl vctl 0 dc 0.9 ac 1
hsense isense 0 vvctl 1

* device under test
xdut vctl vmid force vdd 0 lf

.control
set num_threads=1
op
noise v(isense) vvctl dec 2 10k 100meg
setplot previous
let k = 0
foreach name 0 1 2 3 4 5 6 7 8
  let value = onoise_spectrum[k]
  echo "noise_lf_{$name} = $&value"
  let k = k + 1
end
quit 0
.endc
.end
