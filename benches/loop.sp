* isletclk closed loop
.include loop_top.sp
.include loop_setup.sp
* KLU runs these decks in about two thirds of the CPU time of the default sparse solver
.options method=trap klu reltol=1e-3 abstol=1e-11 vntol=1e-5 chgtol=1e-15

* supplies
* The analog blocks have their own source so that their power is read alone.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference through kit inverters
xref1 refsrc 0 0 vddd vddd refi sky130_fd_sc_hd__inv_2
xref2 refi 0 0 vddd vddd refclk sky130_fd_sc_hd__inv_2
cw_refclk refclk 0 5f $ wire estimate

* analog top
xtop refclk fbd sgn clkout band2 band1 band0 icp3 icp2 icp1 icp0 n3 n2 n1 n0
+ pa5 pa4 pa3 pa2 pa1 pa0
+ th63 th62 th61 th60 th59 th58 th57 th56 th55 th54 th53 th52 th51 th50 th49 th48 th47 th46 th45 th44 th43 th42 th41 th40 th39 th38 th37 th36 th35 th34 th33 th32 th31 th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ en force dcc_en vdda 0 isletclk

* logic inputs
xrefbuf refclk 0 0 vddd vddd log_ref sky130_fd_sc_hd__clkbuf_1
xfbdbuf fbd 0 0 vddd vddd log_fbd sky130_fd_sc_hd__clkbuf_1
xsgnbuf sgn 0 0 vddd vddd log_sgn sky130_fd_sc_hd__buf_1
cw_logref log_ref 0 5f $ wire estimate, clock tree root
cw_logfbd log_fbd 0 5f $ wire estimate, clock tree root
cw_logsgn log_sgn 0 3f $ wire estimate

* logic outputs
* The logic sends every code inverted, so each kit inverter restores its sense.
xo_n0 a_n0 0 0 vddd vddd n0 sky130_fd_sc_hd__inv_1
xo_n1 a_n1 0 0 vddd vddd n1 sky130_fd_sc_hd__inv_1
xo_n2 a_n2 0 0 vddd vddd n2 sky130_fd_sc_hd__inv_1
xo_n3 a_n3 0 0 vddd vddd n3 sky130_fd_sc_hd__inv_1
xo_pa0 a_pa0 0 0 vddd vddd pa0 sky130_fd_sc_hd__inv_1
xo_pa1 a_pa1 0 0 vddd vddd pa1 sky130_fd_sc_hd__inv_1
xo_pa2 a_pa2 0 0 vddd vddd pa2 sky130_fd_sc_hd__inv_1
xo_pa3 a_pa3 0 0 vddd vddd pa3 sky130_fd_sc_hd__inv_1
xo_pa4 a_pa4 0 0 vddd vddd pa4 sky130_fd_sc_hd__inv_1
xo_pa5 a_pa5 0 0 vddd vddd pa5 sky130_fd_sc_hd__inv_1
xo_band0 a_band0 0 0 vddd vddd band0 sky130_fd_sc_hd__inv_1
xo_band1 a_band1 0 0 vddd vddd band1 sky130_fd_sc_hd__inv_1
xo_band2 a_band2 0 0 vddd vddd band2 sky130_fd_sc_hd__inv_1
xo_icp0 a_icp0 0 0 vddd vddd icp0 sky130_fd_sc_hd__inv_1
xo_icp1 a_icp1 0 0 vddd vddd icp1 sky130_fd_sc_hd__inv_1
xo_icp2 a_icp2 0 0 vddd vddd icp2 sky130_fd_sc_hd__inv_1
xo_icp3 a_icp3 0 0 vddd vddd icp3 sky130_fd_sc_hd__inv_1
xo_th0 a_th0 0 0 vddd vddd th0 sky130_fd_sc_hd__inv_1
xo_th1 a_th1 0 0 vddd vddd th1 sky130_fd_sc_hd__inv_1
xo_th2 a_th2 0 0 vddd vddd th2 sky130_fd_sc_hd__inv_1
xo_th3 a_th3 0 0 vddd vddd th3 sky130_fd_sc_hd__inv_1
xo_th4 a_th4 0 0 vddd vddd th4 sky130_fd_sc_hd__inv_1
xo_th5 a_th5 0 0 vddd vddd th5 sky130_fd_sc_hd__inv_1
xo_th6 a_th6 0 0 vddd vddd th6 sky130_fd_sc_hd__inv_1
xo_th7 a_th7 0 0 vddd vddd th7 sky130_fd_sc_hd__inv_1
xo_th8 a_th8 0 0 vddd vddd th8 sky130_fd_sc_hd__inv_1
xo_th9 a_th9 0 0 vddd vddd th9 sky130_fd_sc_hd__inv_1
xo_th10 a_th10 0 0 vddd vddd th10 sky130_fd_sc_hd__inv_1
xo_th11 a_th11 0 0 vddd vddd th11 sky130_fd_sc_hd__inv_1
xo_th12 a_th12 0 0 vddd vddd th12 sky130_fd_sc_hd__inv_1
xo_th13 a_th13 0 0 vddd vddd th13 sky130_fd_sc_hd__inv_1
xo_th14 a_th14 0 0 vddd vddd th14 sky130_fd_sc_hd__inv_1
xo_th15 a_th15 0 0 vddd vddd th15 sky130_fd_sc_hd__inv_1
xo_th16 a_th16 0 0 vddd vddd th16 sky130_fd_sc_hd__inv_1
xo_th17 a_th17 0 0 vddd vddd th17 sky130_fd_sc_hd__inv_1
xo_th18 a_th18 0 0 vddd vddd th18 sky130_fd_sc_hd__inv_1
xo_th19 a_th19 0 0 vddd vddd th19 sky130_fd_sc_hd__inv_1
xo_th20 a_th20 0 0 vddd vddd th20 sky130_fd_sc_hd__inv_1
xo_th21 a_th21 0 0 vddd vddd th21 sky130_fd_sc_hd__inv_1
xo_th22 a_th22 0 0 vddd vddd th22 sky130_fd_sc_hd__inv_1
xo_th23 a_th23 0 0 vddd vddd th23 sky130_fd_sc_hd__inv_1
xo_th24 a_th24 0 0 vddd vddd th24 sky130_fd_sc_hd__inv_1
xo_th25 a_th25 0 0 vddd vddd th25 sky130_fd_sc_hd__inv_1
xo_th26 a_th26 0 0 vddd vddd th26 sky130_fd_sc_hd__inv_1
xo_th27 a_th27 0 0 vddd vddd th27 sky130_fd_sc_hd__inv_1
xo_th28 a_th28 0 0 vddd vddd th28 sky130_fd_sc_hd__inv_1
xo_th29 a_th29 0 0 vddd vddd th29 sky130_fd_sc_hd__inv_1
xo_th30 a_th30 0 0 vddd vddd th30 sky130_fd_sc_hd__inv_1
xo_th31 a_th31 0 0 vddd vddd th31 sky130_fd_sc_hd__inv_1
xo_th32 a_th32 0 0 vddd vddd th32 sky130_fd_sc_hd__inv_1
xo_th33 a_th33 0 0 vddd vddd th33 sky130_fd_sc_hd__inv_1
xo_th34 a_th34 0 0 vddd vddd th34 sky130_fd_sc_hd__inv_1
xo_th35 a_th35 0 0 vddd vddd th35 sky130_fd_sc_hd__inv_1
xo_th36 a_th36 0 0 vddd vddd th36 sky130_fd_sc_hd__inv_1
xo_th37 a_th37 0 0 vddd vddd th37 sky130_fd_sc_hd__inv_1
xo_th38 a_th38 0 0 vddd vddd th38 sky130_fd_sc_hd__inv_1
xo_th39 a_th39 0 0 vddd vddd th39 sky130_fd_sc_hd__inv_1
xo_th40 a_th40 0 0 vddd vddd th40 sky130_fd_sc_hd__inv_1
xo_th41 a_th41 0 0 vddd vddd th41 sky130_fd_sc_hd__inv_1
xo_th42 a_th42 0 0 vddd vddd th42 sky130_fd_sc_hd__inv_1
xo_th43 a_th43 0 0 vddd vddd th43 sky130_fd_sc_hd__inv_1
xo_th44 a_th44 0 0 vddd vddd th44 sky130_fd_sc_hd__inv_1
xo_th45 a_th45 0 0 vddd vddd th45 sky130_fd_sc_hd__inv_1
xo_th46 a_th46 0 0 vddd vddd th46 sky130_fd_sc_hd__inv_1
xo_th47 a_th47 0 0 vddd vddd th47 sky130_fd_sc_hd__inv_1
xo_th48 a_th48 0 0 vddd vddd th48 sky130_fd_sc_hd__inv_1
xo_th49 a_th49 0 0 vddd vddd th49 sky130_fd_sc_hd__inv_1
xo_th50 a_th50 0 0 vddd vddd th50 sky130_fd_sc_hd__inv_1
xo_th51 a_th51 0 0 vddd vddd th51 sky130_fd_sc_hd__inv_1
xo_th52 a_th52 0 0 vddd vddd th52 sky130_fd_sc_hd__inv_1
xo_th53 a_th53 0 0 vddd vddd th53 sky130_fd_sc_hd__inv_1
xo_th54 a_th54 0 0 vddd vddd th54 sky130_fd_sc_hd__inv_1
xo_th55 a_th55 0 0 vddd vddd th55 sky130_fd_sc_hd__inv_1
xo_th56 a_th56 0 0 vddd vddd th56 sky130_fd_sc_hd__inv_1
xo_th57 a_th57 0 0 vddd vddd th57 sky130_fd_sc_hd__inv_1
xo_th58 a_th58 0 0 vddd vddd th58 sky130_fd_sc_hd__inv_1
xo_th59 a_th59 0 0 vddd vddd th59 sky130_fd_sc_hd__inv_1
xo_th60 a_th60 0 0 vddd vddd th60 sky130_fd_sc_hd__inv_1
xo_th61 a_th61 0 0 vddd vddd th61 sky130_fd_sc_hd__inv_1
xo_th62 a_th62 0 0 vddd vddd th62 sky130_fd_sc_hd__inv_1
xo_th63 a_th63 0 0 vddd vddd th63 sky130_fd_sc_hd__inv_1

* mode pins
* The logic raises pfd_en once its modulator runs and releases force. The corrector is held on.
xo_en a_pfd_en 0 0 vddd vddd en sky130_fd_sc_hd__inv_1
xo_force a_force 0 0 vddd vddd force sky130_fd_sc_hd__inv_1
xo_dccen 0 0 0 vddd vddd dcc_en sky130_fd_sc_hd__inv_1

* output load
xload clkout 0 0 vddd vddd clkload sky130_fd_sc_hd__clkbuf_16
cw_clkout clkout 0 100f $ wire to the PHY, as specified
cw_clkload clkload 0 20f $ wire estimate

* bridges
.model bridge_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)

.control
set num_threads=1
* Restore the truncation tolerance that the bridges lower, which halves the time points
set xtrtol=7
* Bound the transient operating point that ngspice falls back on when gmin and source stepping
* fail (ff), because its default of 10 us keeps the ring running for many minutes.
optran 1 1 1 1n 30n 0
* Save the stand-in's phase in the settling run, which counts the oscillator's cycles by it
set phase = ""
if $&loop_standin > 0
  set phase = "v(xtop.vco_phase)"
end
* Save the logic's own enable in a start run, which holds the detector off
set enable = ""
if $&loop_open > 0
  set enable = "v(a_pfd_en_logic)"
end
save v(refclk) v(fbd) v(xtop.fb) v(xtop.ck) v(xtop.vctl) v(xtop.xlf.zero) v(en) i(vdda) v(n0) v(n1) v(n2) v(n3) $phase $enable
tran 20p $&loop_stop 0 $&loop_tmax
set wr_singlescale
set wr_vecnames
wrdata loop_waves.txt v(refclk) v(fbd) v(xtop.fb) v(xtop.ck) v(xtop.vctl) v(xtop.xlf.zero) v(en) i(vdda) v(n0) v(n1) v(n2) v(n3) $phase $enable
rusage all
.endc
.end
