Divider testbench with the modulus switched every period
.include div_stimulus.sp
.options method=trap
* save only what the measurements read, which shortens the long runs
.save v(ck) v(fb) i(vdiv)
.csparam supply={vdd}

* supply the divider from its own source
vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}

* drive ck through kit inverters
vck ck_src 0 pulse(0 {vdd} 0 20p 20p {0.5/fin-20p} {1/fin})
xck1 ck_src 0 0 vdd vdd ck_mid sky130_fd_sc_hd__inv_2
xck2 ck_mid 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2

* drive each modulus bit through a kit inverter, so each source carries the complement
xn3 n3_src 0 0 vdd vdd n3 sky130_fd_sc_hd__inv_1
xn2 n2_src 0 0 vdd vdd n2 sky130_fd_sc_hd__inv_1
xn1 n1_src 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_1
xn0 n0_src 0 0 vdd vdd n0 sky130_fd_sc_hd__inv_1

* place the divider
xdiv ck n3 n2 n1 n0 fb vdd_div 0 div

* load fb with the converter input and a kit inverter
cfb fb 0 10f
xfb fb 0 0 vdd vdd fb_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
run

* report supply power over the switched part of the run
meas tran idiv avg i(vdiv) from=$&power_from to=$&power_to
if idiv > -1e-6
  echo "ERROR: divider supply current measure failed"
  quit 1
end
let power_mw = -idiv * supply * 1000
echo "div_power_mw = $&power_mw"

* write the clock and output for the edge count
* resample first, because the PWL corners repeat time points
linearize v(ck) v(fb)
set wr_singlescale
set wr_vecnames
wrdata div_edges.txt v(ck) v(fb)
rusage trantime
quit 0
.endc
.end
