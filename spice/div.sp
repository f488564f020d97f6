* TSPC 2/3 divider chain
.subckt div ck n3 n2 n1 n0 fb vdd vss

* divide ck by 2 or 3 in cell 0 (a0 = ~a0 & ~(m0 & p0))
* In each cell the modulus bit gates the stack transistor next to x and the mode the one next to
* ground. With the mode next to x, the stack node floated at up to 1.3 V while the bit was low,
* and the next mode pulse shared it onto x in the hold phase (x at 0.65 V at ff, 866.67 MHz).
xm1 c0a_x a0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, x falls within half a ck cycle at ss
xm2 c0a_x p0 c0a_s vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, p0 holds for the period and shields x from c0a_s
xm3 c0a_s m0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, m0 settles a cycle early
xm4 c0a_u a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series charge x in half a ck cycle
xm5 c0a_v m0 c0a_u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xm6 c0a_v p0 c0a_u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xm7 c0a_x ck c0a_v vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xm8 c0a_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges y in half a ck cycle
xm9 c0a_y c0a_x c0a_e vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, y falls before the output stage reads it
xm10 c0a_e ck vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, y falls before the output stage reads it
xm11 a0 c0a_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives cell 1 clocks, about 8 fF
xm12 a0 ck c0a_h vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, drives cell 1 clocks
xm13 c0a_h c0a_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, drives cell 1 clocks

* pass the mode to cell 0 (m0 = a0 & m1)
xm14 c0m_x a0 c0m_s vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, m1 settles a cycle early
xm15 c0m_s m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, m1 settles a cycle early
xm16 c0m_u a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xm17 c0m_u m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xm18 c0m_x ck c0m_u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xm19 c0m_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load, one inverter
xm20 c0m_y c0m_x c0m_e vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, light load
xm21 c0m_e ck vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, light load
xm22 m0b c0m_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load
xm23 m0b ck c0m_h vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, light load
xm24 c0m_h c0m_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, light load
xm25 m0 m0b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
xm26 m0 m0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges

* divide a0 by 2 or 3 in cell 1 (a1 = ~a1 & ~(m1 & p1))
xm27 c1a_x a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, runs at half of ck
xm28 c1a_x p1 c1a_s vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, p1 holds for the period and shields x from c1a_s
xm29 c1a_s m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, runs at half of ck
xm30 c1a_u a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xm31 c1a_v m1 c1a_u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xm32 c1a_v p1 c1a_u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xm33 c1a_x a0 c1a_v vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xm34 c1a_y a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ runs at half of ck
xm35 c1a_y c1a_x c1a_e vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, runs at half of ck
xm36 c1a_e a0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, runs at half of ck
xm37 a1 c1a_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives cell 2 clocks
xm38 a1 a0 c1a_h vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, drives cell 2 clocks
xm39 c1a_h c1a_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, drives cell 2 clocks
xm40 a1b a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
xm41 a1b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum ratio, edge not critical

* pass the mode to cell 1 (m1 = a1 & m2), which is also fb
xm42 c1m_x a1b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, on the fb path
xm43 c1m_x m2b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, on the fb path
xm44 c1m_u a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xm45 c1m_v m2b c1m_u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xm46 c1m_x a0 c1m_v vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xm47 c1m_y a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on the fb path
xm48 c1m_y c1m_x c1m_e vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, on the fb path
xm49 c1m_e a0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, on the fb path
xm50 m1 c1m_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the fb buffer and three gates
xm51 m1 a0 c1m_h vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, on the fb path
xm52 c1m_h c1m_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, on the fb path

* divide a1 by 2 or 3 in cell 2 (a2 = ~a2 & ~(m2 & p2) & n3)
* With n3 low the cell is held at a2 = 0 and m2 = 1, the state it has at an fb edge,
* so it rejoins in step when n3 rises.
xm53 c2a_x a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, runs at a quarter of ck
xm54 c2a_x n3b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm55 c2a_x p2 c2a_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, p2 shields x from c2a_s
xm56 c2a_s m2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm57 c2a_u a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series at a quarter of ck
xm58 c2a_t n3b c2a_u vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series
xm59 c2a_v m2 c2a_t vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series
xm60 c2a_v p2 c2a_t vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series
xm61 c2a_x a1 c2a_v vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series
xm62 c2a_y a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ runs at a quarter of ck
xm63 c2a_y c2a_x c2a_e vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm64 c2a_e a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm65 a2 c2a_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load
xm66 a2 a1 c2a_h vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm67 c2a_h c2a_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt

* pass the mode to cell 2 (m2 = a2 | ~n3)
xm68 c2m_x a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm69 c2m_x n3b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm70 c2m_u a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series at a quarter of ck
xm71 c2m_v n3b c2m_u vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series
xm72 c2m_x a1 c2m_v vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series
xm73 c2m_y a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ runs at a quarter of ck
xm74 c2m_y c2m_x c2m_e vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm75 c2m_e a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm76 m2b c2m_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load
xm77 m2b a1 c2m_h vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm78 c2m_h c2m_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm79 m2 m2b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
xm80 m2 m2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum ratio, edge not critical

* buffer fb
* The first inverter pulls up weakly to delay the falling edge of fb, which keeps the high time
* above 1.5 ns at 1,280 MHz although the TSPC output falls one stage sooner than it rises.
xm81 fbb m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall of fbb for an early rising fb
xm82 fbb m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, delays falling fb by about 100 ps
xm83 fb fbb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives 10 fF, the register and an inverter
xm84 fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice n for equal edges

* latch the modulus on rising fb
* The word taken at an fb edge sets the period that this edge starts, so n must settle before the
* edge and hold past it. p0, p1, p2 and n3 must be valid within two ck cycles of the edge.
xm85 r0_x n0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, one load per bit
xm86 r0_u n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
xm87 r0_x fb r0_u vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
xm88 r0_y fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum, rests most of the period
xm89 r0_y r0_x r0_e vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, settles in a ck cycle
xm90 r0_e fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, settles in a ck cycle
xm91 p0b r0_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load
xm92 p0b fb r0_h vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm93 r0_h r0_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm94 r1_x n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, one load per bit
xm95 r1_u n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
xm96 r1_x fb r1_u vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
xm97 r1_y fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum, rests most of the period
xm98 r1_y r1_x r1_e vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, settles in a ck cycle
xm99 r1_e fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, settles in a ck cycle
xm100 p1b r1_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load
xm101 p1b fb r1_h vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm102 r1_h r1_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm103 r2_x n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, one load per bit
xm104 r2_u n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
xm105 r2_x fb r2_u vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
xm106 r2_y fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum, rests most of the period
xm107 r2_y r2_x r2_e vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, settles in a ck cycle
xm108 r2_e fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, settles in a ck cycle
xm109 p2b r2_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load
xm110 p2b fb r2_h vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm111 r2_h r2_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm112 r3_x n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, one load per bit
xm113 r3_u n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
xm114 r3_x fb r3_u vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
xm115 r3_y fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum, rests most of the period
xm116 r3_y r3_x r3_e vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, settles in a ck cycle
xm117 r3_e fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, settles in a ck cycle
xm118 n3b r3_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ light load
xm119 n3b fb r3_h vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm120 r3_h r3_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xm121 p0 p0b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
xm122 p0 p0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum ratio
xm123 p1 p1b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
xm124 p1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum ratio
xm125 p2 p2b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
xm126 p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum ratio

* estimate wire loads
cw_a0 a0 vss 2f
cw_a1 a1 vss 2f
cw_a1b a1b vss 1f
cw_a2 a2 vss 1f
cw_c0a_e c0a_e vss 1f
cw_c0a_h c0a_h vss 1f
cw_c0a_s c0a_s vss 1f
cw_c0a_u c0a_u vss 1f
cw_c0a_v c0a_v vss 1f
cw_c0a_x c0a_x vss 1f
cw_c0a_y c0a_y vss 1f
cw_c0m_e c0m_e vss 1f
cw_c0m_h c0m_h vss 1f
cw_c0m_s c0m_s vss 1f
cw_c0m_u c0m_u vss 1f
cw_c0m_x c0m_x vss 1f
cw_c0m_y c0m_y vss 1f
cw_c1a_e c1a_e vss 1f
cw_c1a_h c1a_h vss 1f
cw_c1a_s c1a_s vss 1f
cw_c1a_u c1a_u vss 1f
cw_c1a_v c1a_v vss 1f
cw_c1a_x c1a_x vss 1f
cw_c1a_y c1a_y vss 1f
cw_c1m_e c1m_e vss 1f
cw_c1m_h c1m_h vss 1f
cw_c1m_u c1m_u vss 1f
cw_c1m_v c1m_v vss 1f
cw_c1m_x c1m_x vss 1f
cw_c1m_y c1m_y vss 1f
cw_c2a_e c2a_e vss 1f
cw_c2a_h c2a_h vss 1f
cw_c2a_s c2a_s vss 1f
cw_c2a_t c2a_t vss 1f
cw_c2a_u c2a_u vss 1f
cw_c2a_v c2a_v vss 1f
cw_c2a_x c2a_x vss 1f
cw_c2a_y c2a_y vss 1f
cw_c2m_e c2m_e vss 1f
cw_c2m_h c2m_h vss 1f
cw_c2m_u c2m_u vss 1f
cw_c2m_v c2m_v vss 1f
cw_c2m_x c2m_x vss 1f
cw_c2m_y c2m_y vss 1f
cw_fbb fbb vss 2f
cw_m0 m0 vss 1f
cw_m0b m0b vss 1f
cw_m1 m1 vss 2f
cw_m2 m2 vss 2f
cw_m2b m2b vss 1f
cw_n3b n3b vss 2f
cw_p0 p0 vss 2f
cw_p0b p0b vss 1f
cw_p1 p1 vss 2f
cw_p1b p1b vss 1f
cw_p2 p2 vss 2f
cw_p2b p2b vss 1f
cw_r0_e r0_e vss 1f
cw_r0_h r0_h vss 1f
cw_r0_u r0_u vss 1f
cw_r0_x r0_x vss 1f
cw_r0_y r0_y vss 1f
cw_r1_e r1_e vss 1f
cw_r1_h r1_h vss 1f
cw_r1_u r1_u vss 1f
cw_r1_x r1_x vss 1f
cw_r1_y r1_y vss 1f
cw_r2_e r2_e vss 1f
cw_r2_h r2_h vss 1f
cw_r2_u r2_u vss 1f
cw_r2_x r2_x vss 1f
cw_r2_y r2_y vss 1f
cw_r3_e r3_e vss 1f
cw_r3_h r3_h vss 1f
cw_r3_u r3_u vss 1f
cw_r3_x r3_x vss 1f
cw_r3_y r3_y vss 1f
cw_fb fb vss 3f
.ends div
