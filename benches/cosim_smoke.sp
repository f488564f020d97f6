isletclk logic d_cosim smoke test

.options method=trap

vsupply vdd 0 {vdd}
vground vss 0 0

* Clock, detector sign and reset sources, each through a kit inverter
vclock clock_src vss pulse(0 {vdd} 0 50p 50p 4.95n 10n)
vsign sign_src vss pulse(0 {vdd} 3n 50p 50p 14.95n 30n)
vreset reset_src vss pwl(0 {vdd} 25n {vdd} 25.05n 0)
xinv_clock clock_src vss vss vdd vdd fbd sky130_fd_sc_hd__inv_1
xinv_sign sign_src vss vss vdd vdd sgn sky130_fd_sc_hd__inv_1
xinv_reset reset_src vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_1
cw_fbd fbd vss 2f $ wire estimate
cw_sgn sgn vss 2f $ wire estimate
cw_rst rst_n vss 2f $ wire estimate

* Into the digital domain
abridge_in [fbd sgn rst_n] [dfbd dsgn drst] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=1.2 rise_delay=1p fall_delay=1p)

* The logic: in[2:0] = fbd sgn rst_n, out = n pa band icp x ierr flags th, MSB first
acosim [dfbd dsgn drst]
+ [ dn3 dn2 dn1 dn0 dpa5 dpa4 dpa3 dpa2 dpa1 dpa0 dband2 dband1 dband0 dicp3 dicp2 dicp1 dicp0
+ dx15 dx14 dx13 dx12 dx11 dx10 dx9 dx8 dierr_sign dierr_m2 dierr_m1 dierr_m0 dclip dshort
+ dsettled dth63 dth62 dth61 dth60 dth59 dth58 dth57 dth56 dth55 dth54 dth53 dth52 dth51 dth50
+ dth49 dth48 dth47 dth46 dth45 dth44 dth43 dth42 dth41 dth40 dth39 dth38 dth37 dth36 dth35
+ dth34 dth33 dth32 dth31 dth30 dth29 dth28 dth27 dth26 dth25 dth24 dth23 dth22 dth21 dth20
+ dth19 dth18 dth17 dth16 dth15 dth14 dth13 dth12 dth11 dth10 dth9 dth8 dth7 dth6 dth5 dth4
+ dth3 dth2 dth1 dth0 ] logic_model
.model logic_model d_cosim(simulation="$ROOT/build/cosim/isletclk_cosim.so" delay=300p)

* Out to kit inverters, as the blocks will see them
abridge_out [dn1 dth0 dth31 dpa0] [n1_b th0_b th31_b pa0_b] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1f t_rise=50p t_fall=50p)
xinv_n1 n1_b vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
xinv_th0 th0_b vss vss vdd vdd th0 sky130_fd_sc_hd__inv_1
xinv_th31 th31_b vss vss vdd vdd th31 sky130_fd_sc_hd__inv_1
xinv_pa0 pa0_b vss vss vdd vdd pa0 sky130_fd_sc_hd__inv_1
cw_n1 n1 vss 3f $ wire estimate
cw_th0 th0 vss 3f $ wire estimate
cw_th31 th31 vss 3f $ wire estimate
cw_pa0 pa0 vss 3f $ wire estimate

.control
set num_threads=1
tran 20p 1u
rusage time

* Count rising crossings of vdd/2 on the clock and on code outputs
let half = 0.9
let points = length(time)
let clock_level = v(fbd) gt half
let clock_rises = mean(clock_level[1,points-1] gt clock_level[0,points-2]) * (points - 1)
let n1_level = v(n1) gt half
let n1_rises = mean(n1_level[1,points-1] gt n1_level[0,points-2]) * (points - 1)
let th31_level = v(th31) gt half
let th31_rises = mean(th31_level[1,points-1] gt th31_level[0,points-2]) * (points - 1)
echo "fbd_edges = $&clock_rises"
echo "n1_edges = $&n1_rises"
echo "th31_edges = $&th31_rises"

* Fail unless the clock reached the model and its codes move
if clock_rises < 90
  echo "ERROR: clock did not reach the model"
  quit 1
end
if n1_rises < 10
  echo "ERROR: the model's n output did not move"
  quit 1
end
if th31_rises < 10
  echo "ERROR: the model's th output did not move"
  quit 1
end
let edges = n1_rises + th31_rises
echo "cosim_edges = $&edges"
quit 0
.endc

.end
