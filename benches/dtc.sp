* dtc testbench: delay curve, linearity and power
.options method=trap
* save only what the measurements read, which shortens the long runs
.save v(fb) v(fbd) v(vdtc) i(vdtc) i(vfbsense)
.param dcode=0

* supplies
* The converter has its own supply source so that its power is read alone.
vdtc vdtc 0 {vdd}
vdrv vdrv 0 {vdd}

* fb at 100 MHz with 3 ns high time through kit inverters
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 2.95n 10n)
xfb1 clk 0 0 vdrv vdrv clkb sky130_fd_sc_hd__inv_2
xfb2 clkb 0 0 vdrv vdrv fbdrv sky130_fd_sc_hd__inv_2
vfbsense fbdrv fb 0
cw_fb fb 0 2f $ wire estimate

* thermometer code from DC levels through kit inverters
* Bit i is high when i < dcode.
vt0 tin0 0 {dcode > 0 ? 0 : vdd}
xt0 tin0 0 0 vdrv vdrv th0 sky130_fd_sc_hd__inv_1
vt1 tin1 0 {dcode > 1 ? 0 : vdd}
xt1 tin1 0 0 vdrv vdrv th1 sky130_fd_sc_hd__inv_1
vt2 tin2 0 {dcode > 2 ? 0 : vdd}
xt2 tin2 0 0 vdrv vdrv th2 sky130_fd_sc_hd__inv_1
vt3 tin3 0 {dcode > 3 ? 0 : vdd}
xt3 tin3 0 0 vdrv vdrv th3 sky130_fd_sc_hd__inv_1
vt4 tin4 0 {dcode > 4 ? 0 : vdd}
xt4 tin4 0 0 vdrv vdrv th4 sky130_fd_sc_hd__inv_1
vt5 tin5 0 {dcode > 5 ? 0 : vdd}
xt5 tin5 0 0 vdrv vdrv th5 sky130_fd_sc_hd__inv_1
vt6 tin6 0 {dcode > 6 ? 0 : vdd}
xt6 tin6 0 0 vdrv vdrv th6 sky130_fd_sc_hd__inv_1
vt7 tin7 0 {dcode > 7 ? 0 : vdd}
xt7 tin7 0 0 vdrv vdrv th7 sky130_fd_sc_hd__inv_1
vt8 tin8 0 {dcode > 8 ? 0 : vdd}
xt8 tin8 0 0 vdrv vdrv th8 sky130_fd_sc_hd__inv_1
vt9 tin9 0 {dcode > 9 ? 0 : vdd}
xt9 tin9 0 0 vdrv vdrv th9 sky130_fd_sc_hd__inv_1
vt10 tin10 0 {dcode > 10 ? 0 : vdd}
xt10 tin10 0 0 vdrv vdrv th10 sky130_fd_sc_hd__inv_1
vt11 tin11 0 {dcode > 11 ? 0 : vdd}
xt11 tin11 0 0 vdrv vdrv th11 sky130_fd_sc_hd__inv_1
vt12 tin12 0 {dcode > 12 ? 0 : vdd}
xt12 tin12 0 0 vdrv vdrv th12 sky130_fd_sc_hd__inv_1
vt13 tin13 0 {dcode > 13 ? 0 : vdd}
xt13 tin13 0 0 vdrv vdrv th13 sky130_fd_sc_hd__inv_1
vt14 tin14 0 {dcode > 14 ? 0 : vdd}
xt14 tin14 0 0 vdrv vdrv th14 sky130_fd_sc_hd__inv_1
vt15 tin15 0 {dcode > 15 ? 0 : vdd}
xt15 tin15 0 0 vdrv vdrv th15 sky130_fd_sc_hd__inv_1
vt16 tin16 0 {dcode > 16 ? 0 : vdd}
xt16 tin16 0 0 vdrv vdrv th16 sky130_fd_sc_hd__inv_1
vt17 tin17 0 {dcode > 17 ? 0 : vdd}
xt17 tin17 0 0 vdrv vdrv th17 sky130_fd_sc_hd__inv_1
vt18 tin18 0 {dcode > 18 ? 0 : vdd}
xt18 tin18 0 0 vdrv vdrv th18 sky130_fd_sc_hd__inv_1
vt19 tin19 0 {dcode > 19 ? 0 : vdd}
xt19 tin19 0 0 vdrv vdrv th19 sky130_fd_sc_hd__inv_1
vt20 tin20 0 {dcode > 20 ? 0 : vdd}
xt20 tin20 0 0 vdrv vdrv th20 sky130_fd_sc_hd__inv_1
vt21 tin21 0 {dcode > 21 ? 0 : vdd}
xt21 tin21 0 0 vdrv vdrv th21 sky130_fd_sc_hd__inv_1
vt22 tin22 0 {dcode > 22 ? 0 : vdd}
xt22 tin22 0 0 vdrv vdrv th22 sky130_fd_sc_hd__inv_1
vt23 tin23 0 {dcode > 23 ? 0 : vdd}
xt23 tin23 0 0 vdrv vdrv th23 sky130_fd_sc_hd__inv_1
vt24 tin24 0 {dcode > 24 ? 0 : vdd}
xt24 tin24 0 0 vdrv vdrv th24 sky130_fd_sc_hd__inv_1
vt25 tin25 0 {dcode > 25 ? 0 : vdd}
xt25 tin25 0 0 vdrv vdrv th25 sky130_fd_sc_hd__inv_1
vt26 tin26 0 {dcode > 26 ? 0 : vdd}
xt26 tin26 0 0 vdrv vdrv th26 sky130_fd_sc_hd__inv_1
vt27 tin27 0 {dcode > 27 ? 0 : vdd}
xt27 tin27 0 0 vdrv vdrv th27 sky130_fd_sc_hd__inv_1
vt28 tin28 0 {dcode > 28 ? 0 : vdd}
xt28 tin28 0 0 vdrv vdrv th28 sky130_fd_sc_hd__inv_1
vt29 tin29 0 {dcode > 29 ? 0 : vdd}
xt29 tin29 0 0 vdrv vdrv th29 sky130_fd_sc_hd__inv_1
vt30 tin30 0 {dcode > 30 ? 0 : vdd}
xt30 tin30 0 0 vdrv vdrv th30 sky130_fd_sc_hd__inv_1
vt31 tin31 0 {dcode > 31 ? 0 : vdd}
xt31 tin31 0 0 vdrv vdrv th31 sky130_fd_sc_hd__inv_1
vt32 tin32 0 {dcode > 32 ? 0 : vdd}
xt32 tin32 0 0 vdrv vdrv th32 sky130_fd_sc_hd__inv_1
vt33 tin33 0 {dcode > 33 ? 0 : vdd}
xt33 tin33 0 0 vdrv vdrv th33 sky130_fd_sc_hd__inv_1
vt34 tin34 0 {dcode > 34 ? 0 : vdd}
xt34 tin34 0 0 vdrv vdrv th34 sky130_fd_sc_hd__inv_1
vt35 tin35 0 {dcode > 35 ? 0 : vdd}
xt35 tin35 0 0 vdrv vdrv th35 sky130_fd_sc_hd__inv_1
vt36 tin36 0 {dcode > 36 ? 0 : vdd}
xt36 tin36 0 0 vdrv vdrv th36 sky130_fd_sc_hd__inv_1
vt37 tin37 0 {dcode > 37 ? 0 : vdd}
xt37 tin37 0 0 vdrv vdrv th37 sky130_fd_sc_hd__inv_1
vt38 tin38 0 {dcode > 38 ? 0 : vdd}
xt38 tin38 0 0 vdrv vdrv th38 sky130_fd_sc_hd__inv_1
vt39 tin39 0 {dcode > 39 ? 0 : vdd}
xt39 tin39 0 0 vdrv vdrv th39 sky130_fd_sc_hd__inv_1
vt40 tin40 0 {dcode > 40 ? 0 : vdd}
xt40 tin40 0 0 vdrv vdrv th40 sky130_fd_sc_hd__inv_1
vt41 tin41 0 {dcode > 41 ? 0 : vdd}
xt41 tin41 0 0 vdrv vdrv th41 sky130_fd_sc_hd__inv_1
vt42 tin42 0 {dcode > 42 ? 0 : vdd}
xt42 tin42 0 0 vdrv vdrv th42 sky130_fd_sc_hd__inv_1
vt43 tin43 0 {dcode > 43 ? 0 : vdd}
xt43 tin43 0 0 vdrv vdrv th43 sky130_fd_sc_hd__inv_1
vt44 tin44 0 {dcode > 44 ? 0 : vdd}
xt44 tin44 0 0 vdrv vdrv th44 sky130_fd_sc_hd__inv_1
vt45 tin45 0 {dcode > 45 ? 0 : vdd}
xt45 tin45 0 0 vdrv vdrv th45 sky130_fd_sc_hd__inv_1
vt46 tin46 0 {dcode > 46 ? 0 : vdd}
xt46 tin46 0 0 vdrv vdrv th46 sky130_fd_sc_hd__inv_1
vt47 tin47 0 {dcode > 47 ? 0 : vdd}
xt47 tin47 0 0 vdrv vdrv th47 sky130_fd_sc_hd__inv_1
vt48 tin48 0 {dcode > 48 ? 0 : vdd}
xt48 tin48 0 0 vdrv vdrv th48 sky130_fd_sc_hd__inv_1
vt49 tin49 0 {dcode > 49 ? 0 : vdd}
xt49 tin49 0 0 vdrv vdrv th49 sky130_fd_sc_hd__inv_1
vt50 tin50 0 {dcode > 50 ? 0 : vdd}
xt50 tin50 0 0 vdrv vdrv th50 sky130_fd_sc_hd__inv_1
vt51 tin51 0 {dcode > 51 ? 0 : vdd}
xt51 tin51 0 0 vdrv vdrv th51 sky130_fd_sc_hd__inv_1
vt52 tin52 0 {dcode > 52 ? 0 : vdd}
xt52 tin52 0 0 vdrv vdrv th52 sky130_fd_sc_hd__inv_1
vt53 tin53 0 {dcode > 53 ? 0 : vdd}
xt53 tin53 0 0 vdrv vdrv th53 sky130_fd_sc_hd__inv_1
vt54 tin54 0 {dcode > 54 ? 0 : vdd}
xt54 tin54 0 0 vdrv vdrv th54 sky130_fd_sc_hd__inv_1
vt55 tin55 0 {dcode > 55 ? 0 : vdd}
xt55 tin55 0 0 vdrv vdrv th55 sky130_fd_sc_hd__inv_1
vt56 tin56 0 {dcode > 56 ? 0 : vdd}
xt56 tin56 0 0 vdrv vdrv th56 sky130_fd_sc_hd__inv_1
vt57 tin57 0 {dcode > 57 ? 0 : vdd}
xt57 tin57 0 0 vdrv vdrv th57 sky130_fd_sc_hd__inv_1
vt58 tin58 0 {dcode > 58 ? 0 : vdd}
xt58 tin58 0 0 vdrv vdrv th58 sky130_fd_sc_hd__inv_1
vt59 tin59 0 {dcode > 59 ? 0 : vdd}
xt59 tin59 0 0 vdrv vdrv th59 sky130_fd_sc_hd__inv_1
vt60 tin60 0 {dcode > 60 ? 0 : vdd}
xt60 tin60 0 0 vdrv vdrv th60 sky130_fd_sc_hd__inv_1
vt61 tin61 0 {dcode > 61 ? 0 : vdd}
xt61 tin61 0 0 vdrv vdrv th61 sky130_fd_sc_hd__inv_1
vt62 tin62 0 {dcode > 62 ? 0 : vdd}
xt62 tin62 0 0 vdrv vdrv th62 sky130_fd_sc_hd__inv_1
vt63 tin63 0 {dcode > 63 ? 0 : vdd}
xt63 tin63 0 0 vdrv vdrv th63 sky130_fd_sc_hd__inv_1

* converter
xdtc fb
+ th63 th62 th61 th60 th59 th58 th57 th56 th55 th54 th53 th52 th51 th50 th49 th48 th47 th46 th45 th44 th43 th42 th41 th40 th39 th38 th37 th36 th35 th34 th33 th32 th31 th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ fbd vdtc 0 dtc

* next stages on fbd
cload fbd 0 10f
xl1 fbd 0 0 vdrv vdrv fbdl1 sky130_fd_sc_hd__inv_1
xl2 fbd 0 0 vdrv vdrv fbdl2 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let codes = vector(16)
let delays = vector(16)
let powers = vector(16)
let highs = vector(16)
let index = 0

* sweep the code
foreach code 0 1 2 3 4 5 6 7 8 16 24 32 40 48 56 64
  alterparam dcode = $code
  reset
  tran 10p 21.6n 0 20p
  let half = v(vdtc)[0] / 2
  let delay = -1
  let current = 1
  * Take the last fbd edge, because at ss the first pulse after the operating point is lost
  meas tran delay trig v(fb) val=$&half rise=2 targ v(fbd) val=$&half rise=last
  meas tran current avg i(vdtc) from=11n to=21n
  if delay < 0
    echo "ERROR: measure failed at code $code"
    quit 1
  end
  if current > 0
    echo "ERROR: measure failed at code $code"
    quit 1
  end
  let codes[index] = $code
  let delays[index] = delay
  let powers[index] = -current * v(vdtc)[0]
  let delay_ps = delay * 1e12
  echo "dtc_delay_{$code}_ps = $&delay_ps"

  * read the fbd high time, which the falling edge sets
  let high_start = -1
  let high_stop = -1
  meas tran high_start when v(fbd)=$&half rise=last
  meas tran high_stop when v(fbd)=$&half fall=last
  if high_stop < high_start
    echo "ERROR: measure failed for the fbd high time"
    quit 1
  end
  let highs[index] = high_stop - high_start

  * read the fb pin charge over one rising edge
  let edge = -1
  let charge = -1
  meas tran edge when v(fb)=$&half rise=2
  let start = edge - 0.4n
  let stop = edge + 0.4n
  meas tran charge integ i(vfbsense) from=$&start to=$&stop
  if charge < 0
    echo "ERROR: measure failed for the fb charge"
    quit 1
  end
  let fb_cin_ff = charge / v(vdtc)[0] * 1e15
  let index = index + 1
end

* fit the end points and report
let t0 = delays[0]
let span = delays[15] - delays[0]
let lsb = span / 64
let inl = (delays - t0 - codes * lsb) / lsb
let dtc_t0_ns = t0 * 1e9
let dtc_span_ns = span * 1e9
let dtc_tunit_ps = lsb * 1e12
let dtc_inl_lsb = vecmax(abs(inl))
let dtc_power_mw = vecmax(powers) * 1e3
let dtc_power_mid_mw = powers[11] * 1e3
echo "dtc_t0_ns = $&dtc_t0_ns"
echo "dtc_span_ns = $&dtc_span_ns"
echo "dtc_tunit_ps = $&dtc_tunit_ps"
echo "dtc_inl_lsb = $&dtc_inl_lsb"
echo "dtc_power_mw = $&dtc_power_mw"
echo "dtc_power_code32_mw = $&dtc_power_mid_mw"
echo "dtc_fb_cin_ff = $&fb_cin_ff"
let dtc_fbd_high_min_ns = vecmin(highs) * 1e9
echo "dtc_fbd_high_min_ns = $&dtc_fbd_high_min_ns"
rusage totcputime
print codes inl
quit 0
.endc
.end
