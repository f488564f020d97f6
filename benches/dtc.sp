Converter testbench at speed
.include dtc_stimulus.sp
.options method=trap
* save only what the figures read, which shortens the long run
.save v(fb) v(fbd) i(vdtc) i(vfbsense) v(th0) v(th31) v(th63)
.csparam supply={vdd}

* supplies
* The converter has its own supply source so that its power is read alone.
vdtc vdtc 0 {vdd}
vdrv vdrv 0 {vdd}

* fb at 100 MHz with the divider's 1.9 ns high time, through kit inverters
vclk clk 0 pulse(0 {vdd} {fb_first} 50p 50p 1.85n {fb_period})
xfb1 clk 0 0 vdrv vdrv clkb sky130_fd_sc_hd__inv_2
xfb2 clkb 0 0 vdrv vdrv fbdrv sky130_fd_sc_hd__inv_2
vfbsense fbdrv fb 0
cw_fb fb 0 2f $ wire estimate

* code register on fbd
* The table steps one state on each rising fbd edge and drives the new word 1.5 ns later, as
* the logic's register does, so every code change meets the nodes as in the loop.
vzero zero 0 0
afbd [fbd zero] [fbd_d zero_d] fbd_bridge
.model fbd_bridge adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
acodes0 [zero_d] fbd_d zero_d [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] code_table0
.model code_table0 d_state(clk_delay=1.5n reset_delay=1n state_file="dtc_codes0.txt" reset_state=0)
acodes1 [zero_d] fbd_d zero_d [d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16] code_table1
.model code_table1 d_state(clk_delay=1.5n reset_delay=1n state_file="dtc_codes1.txt" reset_state=0)
acodes2 [zero_d] fbd_d zero_d [d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32] code_table2
.model code_table2 d_state(clk_delay=1.5n reset_delay=1n state_file="dtc_codes2.txt" reset_state=0)
acodes3 [zero_d] fbd_d zero_d [d63 d62 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48] code_table3
.model code_table3 d_state(clk_delay=1.5n reset_delay=1n state_file="dtc_codes3.txt" reset_state=0)
athermometer [d63 d62 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48 d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [th63 th62 th61 th60 th59 th58 th57 th56 th55 th54 th53 th52 th51 th50 th49 th48 th47 th46 th45 th44 th43 th42 th41 th40 th39 th38 th37 th36 th35 th34 th33 th32 th31 th30 th29 th28 th27 th26 th25 th24 th23 th22 th21 th20 th19 th18 th17 th16 th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0] code_bridge
.model code_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)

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
run

* read the fb pin charge over the second rising edge
let half = supply / 2
let edge = -1
let charge = -1
meas tran edge when v(fb)=$&half rise=2
if edge < 0
  echo "ERROR: measure failed for the second fb edge"
  quit 1
end
let start = edge - 0.4n
let stop = edge + 0.4n
meas tran charge integ i(vfbsense) from=$&start to=$&stop
if charge <= 0
  echo "ERROR: measure failed for the fb charge"
  quit 1
end
let fb_cin_ff = charge / supply * 1e15
echo "dtc_fb_cin_ff = $&fb_cin_ff"

* write the edges, the supply current and three code bits for the figures
set wr_singlescale
set wr_vecnames
wrdata dtc_edges.txt v(fb) v(fbd) i(vdtc) v(th0) v(th31) v(th63)
rusage totcputime
quit 0
.endc
.end
