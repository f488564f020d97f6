dcc duty-cycle corrector bench

.param duty_in=45
.param dcc_on=1
.param freq_mhz=1066.67
.param run_us=0.32
.param hold_ns=60
.param period={1/(freq_mhz*1e6)}
.param edge=30p
.param chain_skew=9.4p
.csparam t_period={period}
.csparam t_run={hold_ns*1e-9+run_us*1e-6}
.csparam v_supply={vdd}

* supplies
vsup vsup 0 {vdd}
vdcc vdcc 0 {vdd}

* clock source through the kit chain
* The pulse is shortened by chain_skew because two inv_2 stretch the high time by about 1 %.
vclk ckin 0 pulse(0 {vdd} {period/4} {edge} {edge} {period*duty_in/100-edge-chain_skew} {period})
xi1 ckin 0 0 vsup vsup ck1 sky130_fd_sc_hd__inv_2
xi2 ck1 0 0 vsup vsup ckd sky130_fd_sc_hd__inv_2

* enable through a kit inverter, released after the hold
venb enb 0 pwl(0 {vdd} {hold_ns*1e-9} {vdd} {hold_ns*1e-9+50p} {vdd*(1-dcc_on)})
xie enb 0 0 vsup vsup dcc_en sky130_fd_sc_hd__inv_1

* block and its load
xdut ckd dcc_en clkout vdcc 0 dcc
xload clkout 0 0 vsup vsup clkload sky130_fd_sc_hd__clkbuf_16
cwire clkout 0 100f

* save only the measured vectors, and solve with KLU for speed
.options method=trap klu
.save v(clkout) v(ckd) v(xdut.ctl) i(vdcc)
.control
set num_threads=1
let t_step = t_period/50
tran $&t_step $&t_run 0 $&t_step

* find the last 20 cycles
let half = v_supply/2
let t_from = t_run - 21.5*t_period
let ok = 1
let high_out = 0
let high_ckd = 0
let k = 1
let out_first = -1
let ckd_first = -1
meas tran out_first when v(clkout)=$&half rise=1 from=$&t_from
meas tran ckd_first when v(ckd)=$&half rise=1 from=$&t_from
if out_first < t_from
  let ok = 0
end
if ckd_first < t_from
  let ok = 0
end

* add up the high time of each cycle
dowhile k <= 20
  let out_rise = -1
  let out_fall = -1
  let ckd_rise = -1
  let ckd_fall = -1
  meas tran out_rise when v(clkout)=$&half rise=$&k from=$&t_from
  meas tran out_fall when v(clkout)=$&half fall=1 from=$&out_rise
  meas tran ckd_rise when v(ckd)=$&half rise=$&k from=$&t_from
  meas tran ckd_fall when v(ckd)=$&half fall=1 from=$&ckd_rise
  if out_rise < t_from
    let ok = 0
  end
  if out_fall <= out_rise
    let ok = 0
  end
  if ckd_rise < t_from
    let ok = 0
  end
  if ckd_fall <= ckd_rise
    let ok = 0
  end
  let high_out = high_out + out_fall - out_rise
  let high_ckd = high_ckd + ckd_fall - ckd_rise
  let k = k + 1
end
let out_last = -1
let ckd_last = -1
meas tran out_last when v(clkout)=$&half rise=21 from=$&t_from
meas tran ckd_last when v(ckd)=$&half rise=21 from=$&t_from
if out_last <= out_first
  let ok = 0
end
if ckd_last <= ckd_first
  let ok = 0
end

* take the supply power over the same cycles
let i_dcc = 1
let ctl_end = -1
let ctl_early = -1
let t_early = out_last - 0.2u
meas tran i_dcc avg i(vdcc) from=$&out_first to=$&out_last
meas tran ctl_end find v(xdut.ctl) at=$&out_last
meas tran ctl_early find v(xdut.ctl) at=$&t_early
if i_dcc >= 0
  let ok = 0
end
if ctl_end < 0
  let ok = 0
end
if ctl_early < 0
  let ok = 0
end
if ok = 0
  echo "ERROR: measure failed"
  quit 1
end
let duty = 100*high_out/(out_last - out_first)
let duty_ckd = 100*high_ckd/(ckd_last - ckd_first)
let power = -1e3*i_dcc*v_supply
echo "duty_pct = $&duty"
echo "ckd_duty_pct = $&duty_ckd"
echo "dcc_power_mw = $&power"
echo "dcc_ctl_v = $&ctl_end"
let drift = 1e3*(ctl_end - ctl_early)
echo "dcc_ctl_drift_mv = $&drift"
rusage trantime
quit 0
.endc
.end
