dcc duty-cycle corrector bench

.param duty_in=45
.param dcc_on=1
.param freq_mhz=1066.67
.param hold_ns=60
.param settle_limit_us=2
.param count=100
.param band_mv=1
.param jump_pct=0
.param jump_ns=600
.param dump=0
.param pause_points=6000
.param period={1/(freq_mhz*1e6)}
.param edge=30p
.param chain_skew=9.4p
.csparam t_period={period}
.csparam t_hold={hold_ns*1e-9}
.csparam n_count={count}
.csparam n_pause={pause_points}
.csparam band={band_mv*1e-3}
.csparam t_run={hold_ns*1e-9+(ceil(settle_limit_us*freq_mhz)+count+4)*period+(jump_pct != 0 ? jump_ns*1e-9 : 0)}
.csparam v_supply={vdd}
.csparam wave_dump={dump}

* supplies
vsup vsup 0 {vdd}
vdcc vdcc 0 {vdd}

* clock source through the kit chain, with an input step for loop checks
* The pulse is shortened by chain_skew because two inv_2 stretch the high time by about 1 %.
vcka cka 0 pulse(0 {vdd} {period/4} {edge} {edge} {period*duty_in/100-edge-chain_skew} {period})
vckb ckb 0 pulse(0 {vdd} {period/4} {edge} {edge} {period*(duty_in+jump_pct)/100-edge-chain_skew} {period})
.param jump_at={jump_pct != 0 ? ceil((hold_ns+jump_ns)*1e-9/period)*period+period/8 : 1}
bclk ckin 0 v={time < jump_at ? v(cka) : v(ckb)}
.csparam t_jump={jump_pct != 0 ? jump_at : 0}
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
* Gmin stepping is skipped, because it fails at every corner on this bench before source stepping
* finds the operating point, so the attempt only costs iterations.
.options method=trap klu gminsteps=0
.save v(clkout) v(ckd) v(dcc_en) v(xdut.ctl) i(vdcc)
.control
set num_threads=1
let t_step = t_period/50

* pause to check ctl, unless the margin script needs the whole record
* Pauses go by point count, because a stop on simulated time adds a breakpoint that moves every
* later step and, through ctl, the settling point by a cycle. A count leaves the steps as they were.
if wave_dump = 0
  stop after $&n_pause
end
tran $&t_step $&t_run 0 $&t_step
set run_plot = $curplot

* write both clocks for the margin script
if wave_dump > 0
  linearize v(clkout) v(ckd)
  set wr_singlescale
  set wr_vecnames
  wrdata dcc_wave.txt v(clkout) v(ckd)
  setplot $run_plot
end

* find the enable edge, or the input step, where settling starts
let half = v_supply/2
let t_en = -1
meas tran t_en when v(dcc_en)=$&half rise=1
if t_en < t_hold
  echo "ERROR: no rising dcc_en"
  quit 1
end
let t_start = t_en
if t_jump > 0
  let t_start = t_jump
  echo "t_jump_s = $&t_jump"
end
let first = ceil(t_start/t_step)
set first = "$&first"
set scan_from = "$&first"
set t_step = "$&t_step"

* check for settling at every pause, and resume until the cycles after it are in
let more = 1
dowhile more > 0
  let n_data = length(time)
  let t_last = time[n_data - 1]
  set n_data = "$&n_data"
  set t_last = "$&t_last"

  * sample ctl once a cycle, at the same phase of every cycle
  * The grid is the run's own step, so every fiftieth point falls one period later. While the run
  * is paused, linearize extends the grid to its planned end, so only points up to t_last count.
  linearize v(xdut.ctl)
  let first = $first
  let t_step = $t_step
  let t_last = $t_last
  let n_data = $n_data
  let ctl_grid = v(xdut.ctl)
  let n_grid = floor(t_last/t_step) + 1
  if n_grid > length(ctl_grid)
    let n_grid = length(ctl_grid)
  end

  * settle at the first sample whose next n_count samples stay within the band
  * The scan resumes where the last pause saw the latest run in the band begin, because a scan
  * from first resets there too, on the same samples.
  let start = $scan_from
  let anchor = ctl_grid[start]
  let run_length = 1
  let k = start + 50
  let settled = -1
  dowhile k <= n_grid - 1
    let step_off = abs(ctl_grid[k] - anchor)
    if step_off > band
      let start = k
      let anchor = ctl_grid[k]
      let run_length = 1
    else
      let run_length = run_length + 1
    end
    if run_length >= n_count
      let settled = start
      break
    end
    let k = k + 50
  end

  * keep that start for the next pause, unless it rests on the last sample, which can lie past t_last
  if start < n_grid - 1
    set scan_from = "$&start"
  end

  * resume unless the run has ended or the cycles to measure are in
  let t_need = start*t_step + (n_count + 4)*t_period
  let more = 0
  if t_last < t_run - t_step
    let more = 1
    if settled >= 0
      if t_last >= t_need
        let more = 0
      end
    end
  end
  * aim the next pause at the end of the latest run in the band, at most n_pause points on
  * Settling is seen only once its n_count cycles are in, so a pause at a fixed count would run
  * past them by half a stretch on average. The points still needed are estimated from the mean
  * density so far, and a run that leaves the band early only moves the next aim.
  if more > 0
    let n_next = n_data + ceil((t_need - t_last)*n_data/t_last) + 50
    if n_next > n_data + n_pause
      let n_next = n_data + n_pause
    end
    set n_next = "$&n_next"
    destroy $curplot
    setplot $run_plot
    delete all
    stop after $n_next
    resume
    let more = 1
  end
end
if settled < 0
  echo "ERROR: ctl did not settle within the run"
  quit 1
end
let t_settled = settled*t_step
let window_end = settled + 50*(n_count - 1)
let ctl_start = ctl_grid[settled]
let ctl_stop = ctl_grid[window_end]

* overshoot past the value at the window's end, as a share of the travel
let ctl_before = ctl_grid[first - 50]
let travel = ctl_stop - ctl_before
if abs(travel) < band
  let travel = band
end
let beyond = 0
let k = first
dowhile k <= window_end
  let past = (ctl_grid[k] - ctl_stop)/travel
  if past > beyond
    let beyond = past
  end
  let k = k + 50
end
let overshoot = 100*beyond
set overshoot = "$&overshoot"
set travel = "$&travel"
set t_settled = "$&t_settled"
set ctl_start = "$&ctl_start"
set ctl_stop = "$&ctl_stop"
setplot $run_plot
let t_settled = $t_settled
let ctl_start = $ctl_start
let ctl_stop = $ctl_stop
let overshoot = $overshoot
let travel = 1e3*$travel

* add up the high time of each cycle after settling
let t_from = t_settled
let ok = 1
let high_out = 0
let high_ckd = 0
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
let cycles = n_count - 2
let k = 1
dowhile k <= cycles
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
let edge_last = cycles + 1
meas tran out_last when v(clkout)=$&half rise=$&edge_last from=$&t_from
meas tran ckd_last when v(ckd)=$&half rise=$&edge_last from=$&t_from
if out_last <= out_first
  let ok = 0
end
if ckd_last <= ckd_first
  let ok = 0
end

* take the supply power over the same cycles
let i_dcc = 1
meas tran i_dcc avg i(vdcc) from=$&out_first to=$&out_last
if i_dcc >= 0
  let ok = 0
end
if ok = 0
  echo "ERROR: measure failed"
  quit 1
end
let duty = 100*high_out/(out_last - out_first)
let duty_ckd = 100*high_ckd/(ckd_last - ckd_first)
let power = -1e3*i_dcc*v_supply
let settle_us = 1e6*(t_settled - t_start)
let spread = 1e3*(ctl_stop - ctl_start)
echo "duty_pct = $&duty"
echo "ckd_duty_pct = $&duty_ckd"
echo "dcc_settle_us = $&settle_us"
echo "dcc_power_mw = $&power"
echo "dcc_ctl_v = $&ctl_stop"
echo "dcc_ctl_drift_mv = $&spread"
echo "dcc_ctl_travel_mv = $&travel"
echo "dcc_ctl_overshoot_pct = $&overshoot"
rusage trantime
quit 0
.endc
.end
