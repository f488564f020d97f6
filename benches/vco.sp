* oscillator testbench
.options method=trap
* save only what the measurements read, which shortens the long runs
.save v(ck) v(vdd) i(vddosc) v(xvco.vref)

* run selection, all bands and the lock point by default
* sweep_band 0 to 7 sweeps that band alone and 8 sweeps none. lock_band 0 to 7 runs the lock
* search in that band from the given band ends, which the sweep would otherwise supply.
* channel_band 0 to 7 finds the bands that reach lock_mhz by a walk that starts in that band,
* and then runs the lock search there, with sweep_band 8. sweep_middle 0 leaves out the 0.9 V
* point of a swept band, and lock_drift 0 the drift runs at the lock point.
.param sweep_band=-1 lock_band=-1 lock_flo=0 lock_fhi=0 lock_mhz=1066.67 channel_band=-1
.param sweep_middle=1 lock_drift=1
.csparam sweep_band={sweep_band}
.csparam lock_band={lock_band}
.csparam lock_flo={lock_flo}
.csparam lock_fhi={lock_fhi}
.csparam lock_mhz={lock_mhz}
.csparam channel_band={channel_band}
.csparam sweep_middle={sweep_middle}
.csparam lock_drift={lock_drift}

* supplies, the oscillator on its own so that its power can be read
vdd vdd 0 {vdd}
vddosc vddosc 0 {vdd}

* control voltage through 10 kOhm of poly and 1 pF, as from the loop filter
vset vset 0 0.9
xrset vset vctl 0 sky130_fd_pr__res_high_po_0p35 l=10.5
cctl vctl 0 1p

* band code through kit inverters, so the sources carry the inverted code
vband2 band2n 0 {vdd}
vband1 band1n 0 {vdd}
vband0 band0n 0 {vdd}
xinv2 band2n 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1
xinv1 band1n 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
xinv0 band0n 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1

* bias block with the other consumers on diode loads
xbias ibcp ibvco ibdcc vmid vdd 0 bias
xlcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xldcc ibdcc ibdcc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* oscillator, ck loaded like the divider input and ckd like the duty corrector
xvco vctl band2 band1 band0 ibvco ck ckd vddosc 0 vco
cck ck 0 5f
xlck ck 0 0 vdd vdd ckload sky130_fd_sc_hd__inv_1
xlckd ckd 0 0 vdd vdd ckdload sky130_fd_sc_hd__inv_1

* hold the mirror gate and the steering reference through the start
* The ring's supply falls by tens of mV when the ring leaves the operating point and starts,
* and a share of that step reaches the mirror gate and vref through the gate-drain capacitance
* of mfix and mpairb. Both nodes are filtered (time constants of 0.15 to 0.25 us), so a free
* start drifts by a few hundred ppm for about 1 us. Their operating-point values are their
* running values, so each is held on 1 uF until 20 ns and every run reads the settled ring
* from 60 ns. The drift run sets venable to -1 to start the ring free.
shold_ib ibvco hold_ib hold 0 swhold
chold_ib hold_ib 0 1u
shold_ref xvco.vref hold_ref hold 0 swhold
chold_ref hold_ref 0 1u
vrelease release 0 pwl(0 1 20n 1 20.1n 0)
venable hold release 0
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e14

* unbalance the ring so that it starts at once
.ic v(xvco.a1)=0 v(xvco.b1)=1

.control
set num_threads=1
set target = 1066.67
set sweep_points = ( 0.4 0.5 0.9 1.3 1.4 )
if sweep_middle eq 0
  set sweep_points = ( 0.4 0.5 1.3 1.4 )
end

* read the supply
op
let vsup = v(vdd)
let vhalf = vsup/2
let vten = vsup/10
let vninety = vsup*0.9
set vsup = "$&vsup"
set vhalf = "$&vhalf"
set vten = "$&vten"
set vninety = "$&vninety"

* fail if the hold missed the steering reference, which sits at half the supply
let vrefop = v(xvco.vref)
if (vrefop lt 0.4*vsup) or (vrefop gt 0.6*vsup)
  echo "ERROR: xvco.vref is at $&vrefop V, so the start hold is not on the steering reference"
  quit 1
end
setplot const
let flo = vector(8)
let fhi = vector(8)
let fnlo = vector(8)
let fnhi = vector(8)
let fmid = vector(8)

* sweep every band near both ends and at the middle of the control range
* Each run holds the slow bias nodes until 20 ns, skips 60 ns and times 8 periods of ck, with a
* 12 ps step (50 a cycle at 1.67 GHz, 46 at the 1.81 GHz top of band 7 at ff). A run stops 11
* periods of a floor frequency after the skip, which leaves a period spare after the tenth rising
* edge. The floor is 350 MHz, below the slowest band at any corner, for the first point of a
* band, and then the point below, because the frequency rises with vctl.
foreach k 0 1 2 3 4 5 6 7
  if (sweep_band ge 0) and (sweep_band ne $k)
    continue
  end
  let b2 = floor($k/4)
  let b1 = floor($k/2) - 2*b2
  let b0 = $k - 2*floor($k/2)
  let s2 = (1 - b2)*$vsup
  let s1 = (1 - b1)*$vsup
  let s0 = (1 - b0)*$vsup
  set s2 = "$&s2"
  set s1 = "$&s1"
  set s0 = "$&s0"
  alter vband2 dc = $s2
  alter vband1 dc = $s1
  alter vband0 dc = $s0
  set fbound = 350
  foreach vc $sweep_points
    alter vset dc = $vc
    let tend = 60e-9 + 11/($fbound*1e6)
    if tend gt 90e-9
      let tend = 90e-9
    end
    tran 12p $&tend 60n 12p
    meas tran tstart when v(ck)=$vhalf rise=2
    meas tran tstop when v(ck)=$vhalf rise=10
    let fk = 8/(tstop - tstart)/1e6
    if (fk lt 100) or (fk gt 5000)
      echo "ERROR: band $k at $vc V runs at $&fk MHz"
      quit 1
    end
    set fval = "$&fk"
    set fbound = "$&fk"
    setplot const
    if $vc = 0.4
      let flo[$k] = $fval
    end
    if $vc = 0.5
      let fnlo[$k] = $fval
    end
    if $vc = 0.9
      let fmid[$k] = $fval
    end
    if $vc = 1.3
      let fnhi[$k] = $fval
    end
    if $vc = 1.4
      let fhi[$k] = $fval
    end
  end
end

* report a single band and stop
setplot const
if (sweep_band ge 0) and (sweep_band lt 8)
  foreach k 0 1 2 3 4 5 6 7
    if sweep_band eq $k
      let x = flo[$k]
      echo "f_b{$k}_0v4_mhz = $&x"
      let x = fnlo[$k]
      echo "f_b{$k}_0v5_mhz = $&x"
      if sweep_middle ne 0
        let x = fmid[$k]
        echo "f_b{$k}_0v9_mhz = $&x"
      end
      let x = fnhi[$k]
      echo "f_b{$k}_1v3_mhz = $&x"
      let x = fhi[$k]
      echo "f_b{$k}_1v4_mhz = $&x"
    end
  end
  quit 0
end

* walk to the bands that reach the target in channel mode
* The walk moves one band at a time toward the target until a band reaches it, then takes in
* its neighbours on both sides while they reach it too. Both band ends rise with the band, so
* it finds the bands that the whole sweep finds, from each band's 0.4 and 1.4 V points.
setplot const
let walk_runs = 0
if channel_band ge 0
  let flo = vector(8)*0
  let fhi = vector(8)*0
  let k = channel_band
  let home = -1
  let stage = 0
  let moved = 0
  while stage lt 3
    let vc = 0
    let todo = 1

    * search for a band that reaches the target
    if (todo = 1) and (stage = 0) and (flo[k] = 0)
      let vc = 0.4
      let todo = 0
    end
    if (todo = 1) and (stage = 0) and (fhi[k] = 0)
      let vc = 1.4
      let todo = 0
    end
    if (todo = 1) and (stage = 0) and (lock_mhz gt fhi[k])
      if (k = 7) or (moved lt 0)
        echo "ERROR: no band reaches $&lock_mhz MHz"
        quit 1
      end
      let k = k + 1
      let moved = 1
      let todo = 0
    end
    if (todo = 1) and (stage = 0) and (lock_mhz lt flo[k])
      if (k = 0) or (moved gt 0)
        echo "ERROR: no band reaches $&lock_mhz MHz"
        quit 1
      end
      let k = k - 1
      let moved = -1
      let todo = 0
    end
    if (todo = 1) and (stage = 0)
      let home = k
      let stage = 1
      let todo = 0
      if home = 0
        let stage = 2
      else
        let k = home - 1
      end
      if (stage = 2) and (home = 7)
        let stage = 3
      end
      if (stage = 2) and (home lt 7)
        let k = home + 1
      end
    end

    * take in the bands below while they reach the target
    if (todo = 1) and (stage = 1) and (fhi[k] = 0)
      let vc = 1.4
      let todo = 0
    end
    if (todo = 1) and (stage = 1) and ((fhi[k] lt lock_mhz) or (k = 0))
      if (flo[k] = 0) and (fhi[k] ge lock_mhz)
        let vc = 0.4
      else
        let stage = 2
        let k = home + 1
        if home = 7
          let stage = 3
        end
      end
      let todo = 0
    end
    if (todo = 1) and (stage = 1) and (flo[k] = 0)
      let vc = 0.4
      let todo = 0
    end
    if (todo = 1) and (stage = 1)
      let k = k - 1
      let todo = 0
    end

    * and the bands above
    if (todo = 1) and (stage = 2) and (flo[k] = 0)
      let vc = 0.4
      let todo = 0
    end
    if (todo = 1) and (stage = 2) and ((flo[k] gt lock_mhz) or (k = 7))
      if (fhi[k] = 0) and (flo[k] le lock_mhz)
        let vc = 1.4
      else
        let stage = 3
      end
      let todo = 0
    end
    if (todo = 1) and (stage = 2) and (fhi[k] = 0)
      let vc = 1.4
      let todo = 0
    end
    if (todo = 1) and (stage = 2)
      let k = k + 1
      let todo = 0
    end

    * run the chosen end of band k
    * The floor frequency is that of the band's low end once it is known, as in the sweep.
    if vc gt 0
      let b2 = floor(k/4)
      let b1 = floor(k/2) - 2*b2
      let b0 = k - 2*floor(k/2)
      let s2 = (1 - b2)*$vsup
      let s1 = (1 - b1)*$vsup
      let s0 = (1 - b0)*$vsup
      set s2 = "$&s2"
      set s1 = "$&s1"
      set s0 = "$&s0"
      alter vband2 dc = $s2
      alter vband1 dc = $s1
      alter vband0 dc = $s0
      set kk = "$&k"
      set vtext = "$&vc"
      let fbound = 350
      if (vc gt 1) and (flo[k] gt 0)
        let fbound = flo[k]
      end
      let tend = 60e-9 + 11/(fbound*1e6)
      if tend gt 90e-9
        let tend = 90e-9
      end
      alter vset dc = $vtext
      tran 12p $&tend 60n 12p
      meas tran tstart when v(ck)=$vhalf rise=2
      meas tran tstop when v(ck)=$vhalf rise=10
      let fk = 8/(tstop - tstart)/1e6
      if (fk lt 100) or (fk gt 5000)
        echo "ERROR: band $kk at $vtext V runs at $&fk MHz"
        quit 1
      end
      set fval = "$&fk"
      setplot const
      if vc lt 1
        let flo[$kk] = $fval
      else
        let fhi[$kk] = $fval
      end
      let walk_runs = walk_runs + 1
      echo "walk: band $kk at $vtext V runs at $fval MHz"
    end
  end
end

* take the lock band's ends from the parameters when no band was swept
foreach k 0 1 2 3 4 5 6 7
  if lock_band eq $k
    let flo[$k] = lock_flo
    let fhi[$k] = lock_fhi
  end
end

* pick the band that reaches the target nearest mid-range
setplot const
let best = -1
let bestdist = 10
let vest = 0.9
foreach k 0 1 2 3 4 5 6 7
  let fl = flo[$k]
  let fh = fhi[$k]
  if (fl le lock_mhz) and (fh ge lock_mhz)
    let ve = 0.4 + (lock_mhz - fl)/(fh - fl)
    if abs(ve - 0.9) lt bestdist
      let bestdist = abs(ve - 0.9)
      let best = $k
      let vest = ve
    end
  end
end
if best lt 0
  echo "ERROR: no band reaches $&lock_mhz MHz"
  quit 1
end
let b2 = floor(best/4)
let b1 = floor(best/2) - 2*b2
let b0 = best - 2*floor(best/2)
let s2 = (1 - b2)*$vsup
let s1 = (1 - b1)*$vsup
let s0 = (1 - b0)*$vsup
set s2 = "$&s2"
set s1 = "$&s1"
set s0 = "$&s0"
alter vband2 dc = $s2
alter vband1 dc = $s1
alter vband0 dc = $s0

* find the lock voltage by secant steps from the nearer end of the band
* The band's low end is the floor frequency of these runs.
let fl = flo[best]
let fh = fhi[best]
set fbound = "$&fl"
if vest lt 0.9
  let vprev = 0.4
  let fprev = fl
else
  let vprev = 1.4
  let fprev = fh
end
let vnow = vest
repeat 3
  set vtext = "$&vnow"
  alter vset dc = $vtext
  let tend = 60e-9 + 11/($fbound*1e6)
  if tend gt 90e-9
    let tend = 90e-9
  end
  tran 12p $&tend 60n 12p
  meas tran tstart when v(ck)=$vhalf rise=2
  meas tran tstop when v(ck)=$vhalf rise=10
  let fnow = 8/(tstop - tstart)/1e6
  set vtext = "$&vnow"
  set ftext = "$&fnow"
  set vptext = "$&vprev"
  set fptext = "$&fprev"
  setplot const
  let vnow = $vtext
  let fnow = $ftext
  let vprev = $vptext
  let fprev = $fptext
  * Hold the point once two runs read the same frequency, as when both sit on the clamp
  let vnext = vnow
  if abs(fnow - fprev) gt 1e-3
    let vnext = vnow + (lock_mhz - fnow)*(vnow - vprev)/(fnow - fprev)
  end
  let vnext = (vnext lt 0.4)*0.4 + (vnext gt 1.4)*1.4 + (vnext ge 0.4)*(vnext le 1.4)*vnext
  let vprev = vnow
  let fprev = fnow
  let vnow = vnext
end

* measure gain, power and edges at the lock voltage
let fside = vector(2)
let vlock = vnow
set vtext = "$&vlock"
alter vset dc = $vtext
tran 12p 90n 60n 12p
meas tran tstart when v(ck)=$vhalf rise=2
meas tran tstop when v(ck)=$vhalf rise=10
meas tran tfall when v(ck)=$vhalf fall=2
meas tran iosc avg i(vddosc) from=60n to=90n
meas tran trise trig v(ck) val=$vten rise=3 targ v(ck) val=$vninety rise=3
meas tran tdrop trig v(ck) val=$vninety fall=3 targ v(ck) val=$vten fall=3
let period = (tstop - tstart)/8
let flock = 1/period/1e6
let high = tfall - tstart
let high = high - period*floor(high/period)
let duty = high/period*100
let power = -iosc*$vsup*1e3
let trise_ps = trise*1e12
let tfall_ps = tdrop*1e12
set flocktext = "$&flock"
set dutytext = "$&duty"
set powertext = "$&power"
set risetext = "$&trise_ps"
set falltext = "$&tfall_ps"
foreach dv -0.05 0.05
  let vside = vlock + $dv
  set vtext = "$&vside"
  alter vset dc = $vtext
  let tend = 60e-9 + 11/($fbound*1e6)
  if tend gt 90e-9
    let tend = 90e-9
  end
  tran 12p $&tend 60n 12p
  meas tran tstart when v(ck)=$vhalf rise=2
  meas tran tstop when v(ck)=$vhalf rise=10
  let fs = 8/(tstop - tstart)/1e6
  set fstext = "$&fs"
  setplot const
  if $dv lt 0
    let fside[0] = $fstext
  else
    let fside[1] = $fstext
  end
end

* correct the lock voltage by the measured gain
setplot const
let flock = $flocktext
let kvco = (fside[1] - fside[0])/0.1
let vlock = vlock + (lock_mhz - flock)/kvco

* time the lock band after a free start and after a held one
* The free run compares the 8 periods after 60 ns with the 32 that end near 1 us, and the
* held run times the 8 periods after 60 ns as the sweep does. Each window starts at the second
* rising edge after its delay, because a crossing within a step of the delay can come out a
* picosecond early (45 ppm of the late window). The ratios take the free run's vectors from its
* own plot, because a string keeps only 6 digits (9 ppm at 1 GHz). The loop's channel walk
* skips both to save 1.5 CPU minutes, and so does a lock run with lock_drift 0.
if (channel_band lt 0) and (lock_drift ne 0)
  setplot const
  set vtext = "$&vlock"
  alter vset dc = $vtext
  let tlate = 1e-6 - 35/(flock*1e6)
  set tlatetext = "$&tlate"
  let tend = 60e-9 + 11/($fbound*1e6)
  if tend gt 90e-9
    let tend = 90e-9
  end
  set tendtext = "$&tend"
  alter venable dc = -1
  tran 12p 1u 60n 12p
  meas tran tearly when v(ck)=$vhalf rise=2
  meas tran tearlystop when v(ck)=$vhalf rise=10
  meas tran tlatestart when v(ck)=$vhalf rise=2 td=$tlatetext
  meas tran tlatestop when v(ck)=$vhalf rise=34 td=$tlatetext
  if (tlatestart lt $tlatetext) or (tlatestop gt 1e-6) or (tearlystop gt 100e-9)
    echo "ERROR: drift run timed no edges in its windows"
    quit 1
  end
  let fearly = 8/(tearlystop - tearly)/1e6
  let flate = 32/(tlatestop - tlatestart)/1e6
  set freeplot = $curplot
  alter venable dc = 0
  tran 12p $tendtext 60n 12p
  meas tran tread when v(ck)=$vhalf rise=2
  meas tran treadstop when v(ck)=$vhalf rise=10
  let fread = 8/(treadstop - tread)/1e6
  if (tread lt 60e-9) or (treadstop gt $tendtext) or (fread lt 100) or (fread gt 5000)
    echo "ERROR: held run timed no edges in its window"
    quit 1
  end
  let fearly = {$freeplot}.fearly
  let flate = {$freeplot}.flate
  let drift = (flate/fearly - 1)*1e6
  let offset = (fread/flate - 1)*1e6
  echo "f_drift_early_mhz = $&fearly"
  echo "f_drift_late_mhz = $&flate"
  echo "vco_drift_ppm = $&drift"
  echo "f_read_mhz = $&fread"
  echo "vco_read_offset_ppm = $&offset"
  echo "vco_hold_ns = 20"
  echo "vco_read_from_ns = 60"
  echo "vco_read_periods = 8"
  echo "read window: 8 periods from the second rising edge of ck after 60 ns, bias held to 20 ns"
  setplot const
end

* report the lock point alone when no band was swept
if lock_band ge 0
  echo "lock_band = $&best"
  echo "vctl_lock_v = $&vlock"
  echo "f_lock_run_mhz = $flocktext"
  echo "kvco_mhz_per_v = $&kvco"
  echo "vco_power_mw = $powertext"
  echo "ck_duty_pct = $dutytext"
  echo "ck_rise_ps = $risetext"
  echo "ck_fall_ps = $falltext"
  quit 0
end
if channel_band ge 0
  echo "lock_band = $&best"
  echo "lock_mhz = $&lock_mhz"
  echo "vctl_lock_v = $&vlock"
  echo "f_lock_run_mhz = $flocktext"
  echo "kvco_mhz_per_v = $&kvco"
  echo "vco_power_mw = $powertext"
  echo "ck_duty_pct = $dutytext"
  echo "ck_rise_ps = $risetext"
  echo "ck_fall_ps = $falltext"
  foreach k 0 1 2 3 4 5 6 7
    if flo[$k] gt 0
      let x = flo[$k]
      echo "f_lo_b{$k}_mhz = $&x"
    end
    if fhi[$k] gt 0
      let x = fhi[$k]
      echo "f_hi_b{$k}_mhz = $&x"
    end
  end
  * the walk's runs and the six of the lock search
  let x = walk_runs + 6
  echo "vco_channel_runs = $&x"
  quit 0
end

foreach k 0 1 2 3 4 5 6 7
  let x = flo[$k]
  echo "f_lo_b{$k}_mhz = $&x"
  let x = fhi[$k]
  echo "f_hi_b{$k}_mhz = $&x"
  let x = fhi[$k] - flo[$k]
  echo "kvco_b{$k}_mhz_per_v = $&x"
  let x = (fhi[$k]/flo[$k] - 1)*100
  echo "tune_b{$k}_pct = $&x"
  let x = flo[$k]
  echo "f_b{$k}_0v4_mhz = $&x"
  let x = fnlo[$k]
  echo "f_b{$k}_0v5_mhz = $&x"
  if sweep_middle ne 0
    let x = fmid[$k]
    echo "f_b{$k}_0v9_mhz = $&x"
  end
  let x = fnhi[$k]
  echo "f_b{$k}_1v3_mhz = $&x"
  let x = fhi[$k]
  echo "f_b{$k}_1v4_mhz = $&x"
  let x = (fnlo[$k] - flo[$k])/0.1
  echo "kvco_lo_b{$k}_mhz_per_v = $&x"
  let x = (fhi[$k] - fnhi[$k])/0.1
  echo "kvco_hi_b{$k}_mhz_per_v = $&x"
end

* gain range over the bands that reach into 800 to 1,066.67 MHz
let kmin = 1e6
let kmax = 0
foreach k 0 1 2 3 4 5 6 7
  if (fhi[$k] ge 800) and (flo[$k] le $target)
    let klo = (fnlo[$k] - flo[$k])/0.1
    let khi = (fhi[$k] - fnhi[$k])/0.1
    let kmin = (klo lt kmin)*klo + (klo ge kmin)*kmin
    let kmin = (khi lt kmin)*khi + (khi ge kmin)*kmin
    let kmax = (klo gt kmax)*klo + (klo le kmax)*kmax
    let kmax = (khi gt kmax)*khi + (khi le kmax)*kmax
  end
end
echo "kvco_used_min_mhz_per_v = $&kmin"
echo "kvco_used_max_mhz_per_v = $&kmax"
let overlap = vector(7)
let step = vector(7)
foreach k 0 1 2 3 4 5 6
  let overlap[$k] = (fhi[$k] - flo[$k+1])/flo[$k+1]*100
  let step[$k] = (flo[$k+1]/flo[$k] - 1)*100
  let x = overlap[$k]
  echo "overlap_b{$k}_pct = $&x"
  let x = step[$k]
  echo "step_b{$k}_pct = $&x"
end
let x = vecmin(flo)
echo "f_lo_mhz = $&x"
let x = vecmax(fhi)
echo "f_hi_mhz = $&x"
let x = vecmin(overlap)
echo "overlap_pct = $&x"
let x = vecmax(step)
echo "step_max_pct = $&x"
let x = vecmin((fhi/flo - 1)*100)
echo "tune_min_pct = $&x"
echo "lock_band = $&best"
echo "vctl_lock_v = $&vlock"
echo "f_lock_run_mhz = $flocktext"
echo "kvco_mhz_per_v = $&kvco"
echo "vco_power_mw = $powertext"
echo "ck_duty_pct = $dutytext"
echo "ck_rise_ps = $risetext"
echo "ck_fall_ps = $falltext"
quit 0
.endc
.end
