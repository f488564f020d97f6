wrdata fixture for the measurement tests
* Writes measure_wrdata_tran.txt in the working folder. Run it with ngspice 45 as
*   cd build/measure && ngspice -b ../../tests/cases/measure_wrdata_deck.sp
* and copy the output into tests/cases. The clock is 500 MHz with 600 ps high at 0.9 V
* (30 % duty), and the 1.8 kOhm load draws 1 mA from vsup (1.8 mW).

vsup vdd 0 dc 1.8
rload vdd 0 1.8k
vclk ck 0 pulse(0 1.8 0.2n 50p 50p 550p 2n)

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 6n 0 20p
wrdata measure_wrdata_tran.txt v(ck) i(vsup)
.endc
.end
