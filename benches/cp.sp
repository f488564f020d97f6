Charge pump bench: up and down charge per pulse, mismatch, code step and power

.options method=trap

* supplies
vsup vdd 0 {vdd}
vcp vddcp 0 {vdd}
vhalf half 0 {vdd/2}

* take the pump's reference from the bias block, as in the analog top
xbias ibias ib_vco ib_dcc vmid vdd 0 bias
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xldcc ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* run selection, the sweep at code 7 by default
* pump_vctl above 0 measures up and down at pump_code and pump_vctl alone.
.param pump_code=7 pump_vctl=-1
.csparam pump_vctl={pump_vctl}

* vctl held by a source, the measurement point
vvctl vctl 0 0.9

* pump switch drive through kit inverters, 1 ns pulses every 10 ns
vupsrc upsrc 0 pulse({vdd} 0 1n 50p 50p 1n 10n)
vupbsrc upbsrc 0 pulse(0 {vdd} 1n 50p 50p 1n 10n)
vdnsrc dnsrc 0 pulse({vdd} {vdd} 1n 50p 50p 1n 10n)
vdnbsrc dnbsrc 0 pulse(0 0 1n 50p 50p 1n 10n)
xdup upsrc 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xdupb upbsrc 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xddn dnsrc 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xddnb dnbsrc 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* current code through kit inverters, so the sources carry the inverted code
v3 c3 0 {pump_code >= 8 ? 0 : vdd}
v2 c2 0 {floor(pump_code / 4) - 2 * floor(pump_code / 8) > 0.5 ? 0 : vdd}
v1 c1 0 {floor(pump_code / 2) - 2 * floor(pump_code / 4) > 0.5 ? 0 : vdd}
v0 c0 0 {pump_code - 2 * floor(pump_code / 2) > 0.5 ? 0 : vdd}
xd3 c3 0 0 vdd vdd icp3 sky130_fd_sc_hd__inv_1
xd2 c2 0 0 vdd vdd icp2 sky130_fd_sc_hd__inv_1
xd1 c1 0 0 vdd vdd icp1 sky130_fd_sc_hd__inv_1
xd0 c0 0 0 vdd vdd icp0 sky130_fd_sc_hd__inv_1

* device under test
xdut up upb dn dnb icp3 icp2 icp1 icp0 ibias vctl vddcp 0 cp

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"
set worst = 0
set pulse_on = "$vsup 0 1n 50p 50p 1n 10n"
set pulse_onb = "0 $vsup 1n 50p 50p 1n 10n"
set idle = "$vsup $vsup 1n 50p 50p 1n 10n"
set idleb = "0 0 1n 50p 50p 1n 10n"

* measure the one code and control voltage alone when asked
if pump_vctl gt 0
  set vc = "$&pump_vctl"
  alter vvctl dc=$vc
  alter @vupsrc[pulse] = [ $pulse_on ]
  alter @vupbsrc[pulse] = [ $pulse_onb ]
  alter @vdnsrc[pulse] = [ $idle ]
  alter @vdnbsrc[pulse] = [ $idleb ]
  tran 10p 50.5n 0 50p
  meas tran ton when v(up)=v(half) rise=1 from=40n
  meas tran toff when v(up)=v(half) fall=1 from=40n
  meas tran charge integ i(vvctl) from=40n to=50n
  let iup = charge / (toff - ton) * 1e6
  set i_up = "$&iup"
  alter @vupsrc[pulse] = [ $idle ]
  alter @vupbsrc[pulse] = [ $idleb ]
  alter @vdnsrc[pulse] = [ $pulse_on ]
  alter @vdnbsrc[pulse] = [ $pulse_onb ]
  tran 10p 50.5n 0 50p
  meas tran ton when v(dn)=v(half) rise=1 from=40n
  meas tran toff when v(dn)=v(half) fall=1 from=40n
  meas tran charge integ i(vvctl) from=40n to=50n
  let idn = -charge / (toff - ton) * 1e6
  set i_dn = "$&idn"
  echo "vctl $vc V: up $i_up uA, down $i_dn uA"
  if ( $i_up <= 0 | $i_dn <= 0 )
    echo "ERROR: pump current has the wrong sign at vctl $vc"
    quit 1
  end
  echo "cp_code_iup_ua = $i_up"
  echo "cp_code_idn_ua = $i_dn"
  quit 0
end

* sweep vctl at code 7, up pulses then down pulses
* Each run stops half a period after the fifth pulse, the one that is measured.
foreach vc 0.4 0.9 1.4
  alter vvctl dc=$vc

  alter @vupsrc[pulse] = [ $pulse_on ]
  alter @vupbsrc[pulse] = [ $pulse_onb ]
  alter @vdnsrc[pulse] = [ $idle ]
  alter @vdnbsrc[pulse] = [ $idleb ]
  tran 10p 50.5n 0 50p
  meas tran ton when v(up)=v(half) rise=1 from=40n
  meas tran toff when v(up)=v(half) fall=1 from=40n
  meas tran charge integ i(vvctl) from=40n to=50n
  meas tran icp avg i(vcp) from=40n to=50n
  let iup = charge / (toff - ton) * 1e6
  let pw = -icp * $vsup * 1e3
  set i_up = "$&iup"
  set power = "$&pw"

  alter @vupsrc[pulse] = [ $idle ]
  alter @vupbsrc[pulse] = [ $idleb ]
  alter @vdnsrc[pulse] = [ $pulse_on ]
  alter @vdnbsrc[pulse] = [ $pulse_onb ]
  tran 10p 50.5n 0 50p
  meas tran ton when v(dn)=v(half) rise=1 from=40n
  meas tran toff when v(dn)=v(half) fall=1 from=40n
  meas tran charge integ i(vvctl) from=40n to=50n
  let idn = -charge / (toff - ton) * 1e6
  set i_dn = "$&idn"

  let mis = 200 * abs($i_up - $i_dn) / ($i_up + $i_dn)
  echo "vctl $vc V: up $i_up uA, down $i_dn uA, mismatch $&mis %"
  if ( $i_up <= 0 | $i_dn <= 0 )
    echo "ERROR: pump current has the wrong sign at vctl $vc"
    quit 1
  end
  if mis > $worst
    set worst = "$&mis"
  end
  if $vc = 0.9
    set iup_mid = $i_up
    set idn_mid = $i_dn
    set power_mid = $power
  end
end

* step per code from codes 0 and 15 at vctl 0.9 V
alter vvctl dc=0.9
set sum_0 = 0
set sum_15 = 0
foreach code 0 15
  if $code = 0
    alter v3 dc=$vsup
    alter v2 dc=$vsup
    alter v1 dc=$vsup
    alter v0 dc=$vsup
  else
    alter v3 dc=0
    alter v2 dc=0
    alter v1 dc=0
    alter v0 dc=0
  end
  alter @vupsrc[pulse] = [ $pulse_on ]
  alter @vupbsrc[pulse] = [ $pulse_onb ]
  alter @vdnsrc[pulse] = [ $idle ]
  alter @vdnbsrc[pulse] = [ $idleb ]
  tran 10p 50.5n 0 50p
  meas tran ton when v(up)=v(half) rise=1 from=40n
  meas tran toff when v(up)=v(half) fall=1 from=40n
  meas tran charge integ i(vvctl) from=40n to=50n
  let iup = charge / (toff - ton) * 1e6
  set i_up = "$&iup"
  alter @vupsrc[pulse] = [ $idle ]
  alter @vupbsrc[pulse] = [ $idleb ]
  alter @vdnsrc[pulse] = [ $pulse_on ]
  alter @vdnbsrc[pulse] = [ $pulse_onb ]
  tran 10p 50.5n 0 50p
  meas tran ton when v(dn)=v(half) rise=1 from=40n
  meas tran toff when v(dn)=v(half) fall=1 from=40n
  meas tran charge integ i(vvctl) from=40n to=50n
  let idn = -charge / (toff - ton) * 1e6
  set i_dn = "$&idn"
  let imean = ($i_up + $i_dn) / 2
  echo "code $code: up $i_up uA, down $i_dn uA"
  set sum_$code = "$&imean"
end
let step = ($sum_15 - $sum_0) / 15

if ( $sum_0 <= 0 | $sum_15 <= 0 )
  echo "ERROR: code step not measured"
  quit 1
end
echo "cp_iup_ua = $iup_mid"
echo "cp_idn_ua = $idn_mid"
echo "cp_mismatch_pct = $worst"
echo "cp_step_ua = $&step"
echo "cp_power_mw = $power_mid"
quit 0
.endc
.end
