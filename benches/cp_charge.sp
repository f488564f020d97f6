Charge pump bench at speed: charge per PFD event against phase offset

* KLU runs this bench about a quarter faster than the default sparse solver
.options method=trap klu
* save only what the measurements read, which shortens the long runs
.save v(vdd) v(vctl) v(xcp.vbuf) i(vmeas)

* control voltages, 0.6, 0.9 and 1.2 V by default or charge_vctl alone when it is set
.param charge_vctl=-1
.csparam charge_vctl={charge_vctl}

* supplies
vsup vdd 0 {vdd}

* start vctl and the filter's zero node from the operating point, as the loop does
.param vstart=0.9
.ic v(vctl)={vstart} v(xlf.zero)={vstart}

* reference and feedback at 100 MHz through kit inverters
* The sources are inverted, so refclk rises 3 ns into every 10 ns period and fbd rises the
* phase offset later. The first event comes 3 ns after the operating point. An idle first
* period moved no event's charge by more than 0.5 fC, and vbuf's error by 2 mV at ss.
vref refsrc 0 pulse({vdd} 0 3n 50p 50p 4.95n 10n)
vfbd fbdsrc 0 pulse({vdd} 0 3n 50p 50p 4.95n 10n)
xdref refsrc 0 0 vdd vdd refclk sky130_fd_sc_hd__inv_2
xdfbd fbdsrc 0 0 vdd vdd fbd sky130_fd_sc_hd__inv_2

* enable and force through kit inverters
ven ensrc 0 0
xden ensrc 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vforce forcesrc 0 {vdd}
xdforce forcesrc 0 0 vdd vdd force sky130_fd_sc_hd__inv_1

* current code through kit inverters, code 7 unless charge_code is set
.param charge_code=7
v3 c3 0 {charge_code >= 8 ? 0 : vdd}
v2 c2 0 {floor(charge_code / 4) - 2 * floor(charge_code / 8) > 0.5 ? 0 : vdd}
v1 c1 0 {floor(charge_code / 2) - 2 * floor(charge_code / 4) > 0.5 ? 0 : vdd}
v0 c0 0 {charge_code - 2 * floor(charge_code / 2) > 0.5 ? 0 : vdd}
xd3 c3 0 0 vdd vdd icp3 sky130_fd_sc_hd__inv_1
xd2 c2 0 0 vdd vdd icp2 sky130_fd_sc_hd__inv_1
xd1 c1 0 0 vdd vdd icp1 sky130_fd_sc_hd__inv_1
xd0 c0 0 0 vdd vdd icp0 sky130_fd_sc_hd__inv_1

* blocks as in the analog top, with vmeas between the pump and the filter
xbias ib_cp ib_vco ib_dcc vmid vdd 0 bias
xpfd refclk fbd en refb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp3 icp2 icp1 icp0 ib_cp vcp vdd 0 cp
vmeas vcp vctl 0
xlf vctl vmid force vdd 0 lf

* load the other outputs with their next stages
xlref refb 0 0 vdd vdd refload sky130_fd_sc_hd__inv_1
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xldcc ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlctl vctl 0 0 vdd vdd ctlload sky130_fd_sc_hd__inv_2
cw_vctl vctl 0 10f

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"

* set the offsets in ns, positive when refclk leads fbd
set offsets = ( 2 -2 1 -1 0.5 -0.5 0.1 -0.1 )
set events = 6
set primed = 2
set dev_worst = 0
set err_worst = 0
set start_worst = 0
set failed = 0

if charge_vctl gt 0
  set levels = ( $&charge_vctl )
else
  set levels = ( 0.6 0.9 1.2 )
end

foreach vc $levels
  alterparam vstart = $vc
  set qlist = ( )
  set tlist = ( )
  set err = 0

  foreach off $offsets
    reset
    let td = 3e-9 + $off * 1e-9
    alter @vfbd[pulse] = [ $vsup 0 $&td 50p 50p 4.95n 10n ]
    * Stop the run clear of every source edge, because a stop time on an edge ended
    * alternate runs with a time step too small.
    tran 5p 60.75n 0 20p

    * check that vbuf starts at vctl
    let start = abs(v(xcp.vbuf)[0] - v(vctl)[0]) * 1e3
    if start > $start_worst
      set start_worst = "$&start"
    end

    * integrate the filter current over each period with an event
    * The first two events only prime the filter ripple. The pump's own input capacitance
    * on vctl sits ahead of vmeas, so the first periods after the operating point read low.
    let k = $primed + 1
    while k <= $events
      let t1 = (k - 1) * 10e-9
      let t2 = t1 + 10e-9
      let qev = 1
      meas tran qev integ i(vmeas) from=$&t1 to=$&t2
      if qev = 1
        echo "ERROR: charge not measured at $off ns, event $&k"
        set failed = 1
      end
      set qlist = ( $qlist $&qev )
      set tlist = ( $tlist $off )

      * track vbuf against vctl through the longest pulses
      if abs($off) = 2
        let p1 = t1 + 3e-9 + ($off - abs($off)) * 0.5e-9
        let p2 = p1 + 2.4e-9
        let dhi = 1
        let dlo = 1
        let dbuf = v(xcp.vbuf) - v(vctl)
        meas tran dhi max dbuf from=$&p1 to=$&p2
        meas tran dlo min dbuf from=$&p1 to=$&p2
        if ( dhi = 1 | dlo = 1 )
          echo "ERROR: vbuf not measured at $off ns, event $&k"
          set failed = 1
        end
        let e = (abs(dhi) + abs(dlo) + abs(abs(dhi) - abs(dlo))) * 0.5e3
        if e > $err
          set err = "$&e"
        end
      end
      let k = k + 1
    end
    let qlast = qev * 1e15
    echo "vctl $vc V, offset $off ns: last event $&qlast fC"
  end

  * fit a line through the origin
  let qs = vector(8 * ($events - $primed))
  let ts = vector(8 * ($events - $primed))
  let i = 0
  foreach q $qlist
    let qs[i] = $q
    let i = i + 1
  end
  let i = 0
  foreach t $tlist
    let ts[i] = $t * 1e-9
    let i = i + 1
  end
  let gain = mean(qs * ts) / mean(ts * ts)
  let dev = 100 * vecmax(abs(qs - gain * ts)) / (gain * 2e-9)
  let gain_ua = gain * 1e6
  echo "vctl $vc V: charge gain $&gain_ua uA, deviation $&dev %, vbuf off vctl by up to $err mV"
  if gain <= 0
    echo "ERROR: charge gain not positive at vctl $vc V"
    set failed = 1
  end
  if dev > $dev_worst
    set dev_worst = "$&dev"
  end
  if $err > $err_worst
    set err_worst = $err
  end
  if $vc = 0.9
    set gain_mid = "$&gain_ua"
  end
  if charge_vctl gt 0
    set gain_mid = "$&gain_ua"
  end
end

if $failed = 1
  quit 1
end
echo "cp_charge_dev_pct = $dev_worst"
echo "cp_charge_gain_ua = $gain_mid"
echo "cp_vbuf_err_mv = $err_worst"
echo "cp_vbuf_start_mv = $start_worst"
quit 0
.endc
.end
