PFD bench: reset pulse, gain, enable hold and power

.options method=trap
.save v(vdd) v(up) v(dn) v(half) i(vpfd)

* supplies
vsup vdd 0 {vdd}
vpfd vddp 0 {vdd}
vhalf half 0 {vdd/2}

* reference and feedback through kit inverters
* Sources are inverted so that refclk and fbd rise 1 ns into each cycle.
vref refsrc 0 pulse({vdd} 0 1n 50p 50p 4.95n 10n)
vfbd fbdsrc 0 pulse({vdd} 0 1n 50p 50p 4.95n 10n)
xdref refsrc 0 0 vdd vdd refclk sky130_fd_sc_hd__inv_1
xdfbd fbdsrc 0 0 vdd vdd fbd sky130_fd_sc_hd__inv_1

* enable through a kit inverter
ven ensrc 0 0
xden ensrc 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* device under test
xdut refclk fbd en refb up upb dn dnb vddp 0 pfd

* load refb with a flop input and the outputs with the pump at code 7
xlref refb 0 0 vdd vdd refload sky130_fd_sc_hd__inv_1
vload vddl 0 {vdd}
iload ibias 0 dc 10u
vctl vctl 0 0.9
xload up upb dn dnb 0 vddl vddl vddl ibias vctl vddl 0 cp

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"
set gain_ok = 1
set reset_ps = -1
set power_mw = -1

* sweep the phase offset, positive when refclk leads fbd
* The detector keeps no state from one cycle to the next, so the edges are read in the second
* cycle. Only the run at zero offset goes on, for two more cycles of supply current.
foreach off -500e-12 -100e-12 0 100e-12 500e-12
  let td = 1e-9 + $off
  alter @vfbd[pulse] = [ $vsup 0 $&td 50p 50p 4.95n 10n ]
  if abs($off) > 50e-12
    tran 5p 14n 0 10p
  else
    tran 5p 30n 0 10p
  end
  let urise = -1
  let ufall = -1
  let drise = -1
  let dfall = -1
  meas tran urise when v(up)=v(half) rise=1 from=8n
  meas tran ufall when v(up)=v(half) fall=1 from=8n
  meas tran drise when v(dn)=v(half) rise=1 from=8n
  meas tran dfall when v(dn)=v(half) fall=1 from=8n
  if ( urise < 0 | drise < 0 | ufall < urise | dfall < drise )
    echo "ERROR: pfd edges not found at offset $off"
    quit 1
  end
  let wup = ufall - urise
  let wdn = dfall - drise
  let err = abs(wup - wdn - $off)
  echo "offset $off s: up $&wup s, dn $&wdn s"
  if abs($off) > 50e-12
    if err > 10e-12
      set gain_ok = 0
    end
  else
    let overlap = (min(ufall, dfall) - max(urise, drise)) * 1e12
    set reset_ps = "$&overlap"
    meas tran ipfd avg i(vpfd) from=10n to=30n
    let pw = -ipfd * $vsup * 1e3
    set power_mw = "$&pw"
  end
end

* reset after an edge that comes once the other input has fallen
* Both flops must clear within the cycle, for fbd late and for refclk late, as in acquisition.
set late_ok = 1
* Select the case by number, because a bare word in an if is read as a vector name.
foreach case 1 2
  if $case = 1
    set late = fbd
    alter @vfbd[pulse] = [ $vsup 0 7n 50p 50p 1.95n 10n ]
  else
    set late = ref
    alter @vref[pulse] = [ $vsup 0 7n 50p 50p 1.95n 10n ]
    alter @vfbd[pulse] = [ $vsup 0 1n 50p 50p 4.95n 10n ]
  end
  tran 5p 21n 0 10p
  meas tran uplate max v(up) from=18.5n to=20.5n
  meas tran dnlate max v(dn) from=18.5n to=20.5n
  echo "late $late: up $&uplate V, dn $&dnlate V"
  if ( uplate > 0.1 * $vsup | dnlate > 0.1 * $vsup )
    set late_ok = 0
  end
end
alter @vref[pulse] = [ $vsup 0 1n 50p 50p 4.95n 10n ]

* hold in reset with en low
alter @vfbd[pulse] = [ $vsup 0 1.5n 50p 50p 4.95n 10n ]
alter ven dc=$vsup
tran 5p 40n 0 10p
meas tran upmax max v(up) from=5n to=40n
meas tran dnmax max v(dn) from=5n to=40n
set en_hold = 0
if ( upmax < 0.1 * $vsup & dnmax < 0.1 * $vsup )
  set en_hold = 1
end

if ( $reset_ps < 0 | $power_mw < 0 )
  echo "ERROR: pfd zero-offset figures missing"
  quit 1
end
echo "pfd_reset_ps = $reset_ps"
echo "pfd_gain_check = $gain_ok"
echo "pfd_en_hold = $en_hold"
echo "pfd_late_reset = $late_ok"
echo "pfd_power_mw = $power_mw"
quit 0
.endc
.end
