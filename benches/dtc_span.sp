* Converter span from settled edges, codes 0 and 64
.options method=trap
.save v(vdd) v(fb) v(fbd0) v(fbd64)

* supply and a 100 MHz fb with the divider's 3 ns high time
vsup vdd 0 {vdd}
vfb fb 0 pulse(0 {vdd} 1n 60p 60p 2.94n 10n)

* code 0 and code 64 side by side on the same fb
xlow fb
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fbd0 vdd 0 dtc
xhigh fb
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ fbd64 vdd 0 dtc
cl0 fbd0 0 10f
cl64 fbd64 0 10f

.control
set num_threads=1
tran 10p 31.6n 0 20p
let half = v(vdd)[0] / 2
let low_ns = -1
let high_ns = -1

* read the third edge, after two edges have settled every node; a lost edge leaves no third
meas tran low_ns trig v(fb) val=$&half rise=3 targ v(fbd0) val=$&half rise=3
meas tran high_ns trig v(fb) val=$&half rise=3 targ v(fbd64) val=$&half rise=3
if low_ns <= 0
  echo "ERROR: no third fbd edge at code 0"
  quit 1
end
if high_ns <= low_ns
  echo "ERROR: no third fbd edge at code 64, or one ahead of code 0"
  quit 1
end

let dtc_t0_ns = low_ns * 1e9
let dtc_span_ns = (high_ns - low_ns) * 1e9
echo "dtc_t0_ns = $&dtc_t0_ns"
echo "dtc_span_ns = $&dtc_span_ns"
quit 0
.endc
.end
