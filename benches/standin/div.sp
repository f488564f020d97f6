* divider stand-in
.subckt div_standin ck n3 n2 n1 n0 fb vdd vss
+ params: div_delay=300p div_current=0.83m

* scale ck and read the modulus
bckn ckn 0 v=(v(ck)-v(vss))/(v(vdd)-v(vss))
bcklo cklo 0 v=0.5+0.5*tanh((0.05-v(ckn))/0.01)
bckhi ckhi 0 v=0.5+0.5*tanh((v(ckn)-0.95)/0.01)
bmod mod 0 v=max(3, 8*(0.5+0.5*tanh((v(n3)-(v(vdd)+v(vss))/2)/0.05))
+ +4*(0.5+0.5*tanh((v(n2)-(v(vdd)+v(vss))/2)/0.05))
+ +2*(0.5+0.5*tanh((v(n1)-(v(vdd)+v(vss))/2)/0.05))
+ +(0.5+0.5*tanh((v(n0)-(v(vdd)+v(vss))/2)/0.05)))

* count down and reload
* The count reloads mod-1 on the edge after it reads 0, which is the rising fb edge, so the
* modulus present just before that edge sets the next period.
bcount count 0 v=floor(8*v(c3)+4*v(c2)+2*v(c1)+v(c0)+0.5)
bnext next 0 v=v(count) < 0.5 ? floor(v(mod)+0.5)-1 : v(count)-1
bd3 d3 0 v=floor(v(next)/8)-2*floor(v(next)/16)
bd2 d2 0 v=floor(v(next)/4)-2*floor(v(next)/8)
bd1 d1 0 v=floor(v(next)/2)-2*floor(v(next)/4)
bd0 d0 0 v=floor(v(next))-2*floor(v(next)/2)
xc3 d3 cklo ckhi c3 c3m div_standin_flop
xc2 d2 cklo ckhi c2 c2m div_standin_flop
xc1 d1 cklo ckhi c1 c1m div_standin_flop
xc0 d0 cklo ckhi c0 c0m div_standin_flop

* hold fb high for two cycles
bdz dz 0 v=v(count) < 0.5 ? 1 : 0
xf1 dz cklo ckhi f1 f1m div_standin_flop
bdfb dfb 0 v=max(v(dz), v(f1))
xfb dfb cklo ckhi fbq fbm div_standin_flop

* drive fb along the ck edge
* Through the ck edge fb moves from the slave to the master value in proportion to ck, so fb
* crosses mid-swing with ck wherever the time steps fall.
bweight weight 0 v=min(max((v(ckn)-0.1)/0.8, 0), 1)
bearly fbearly 0 v=(1-v(weight))*v(fbq)+v(weight)*v(fbm)

* delay fb by the divider's measured clock-to-output time
* A matched lossless line gives a pure delay, which a behavioural source cannot.
rsend fbearly fbline 50
tdelay fbline 0 fblate 0 z0=50 td={div_delay}
rend fblate 0 50
bfb fb vss v=2*(v(vdd)-v(vss))*v(fblate)

* draw the measured supply current
isupply vdd vss dc {div_current}
.ends div_standin

* edge-triggered flop on logic levels 0 to 1
* The master tracks while ck is fully low and the slave while it is fully high, so the two never
* track together. Each tracks with a 30 ps time constant, not less: with 50 ps steps the
* trapezoidal rule rings on a faster node, and the flop then kept a wrong level in up to 106 of
* 169 periods of a free-running test.
.subckt div_standin_flop d low high q m
bm 0 m i=3.3m*(v(d)-v(m))*v(low)
cm m 0 100f
rm m 0 1e9
bs 0 q i=3.3m*(v(m)-v(q))*v(high)
cq q 0 100f
rq q 0 1e9
.ends div_standin_flop
