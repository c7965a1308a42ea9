* Three-latch retiming to 1.5 T
.subckt retime q2 q1 q0 clk d2 d1 d0 db2 db1 db0 vdd vss

* The first latch is open while clk is high and closes at the falling edge nT + T/2,
* half a period after the comparators decided q[n] and half a period before they
* decide again, so neither setup nor hold races a clock edge. Two more latches, open
* low and high, and the output gates, open low, launch d and db on the falling edge
* nT + 1.5T.

* buffer the clock
xcbp ckb1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sharp edge into xckp and the ckb gate
xcbn ckb1 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half the pmos for a mid switching point
xckp ck ckb1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ drives the six output gate pmos and the latches
xckn ck ckb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half the pmos

* delay ckb to match ck
* An always-on transmission gate stands in for the inverter that makes ck, so ck falls
* and ckb rises within 2 ps of each other at tt. The two drift apart by up to 17 ps at
* ss_cold, which the output gates below tolerate.
xtgn ckb vdd ckb1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ sized with xtgp for the delay of xckp and xckn
xtgp ckb vss ckb1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xtgn
cwck ck vss 5f
cwckb ckb vss 5f
cwckb1 ckb1 vss 2f

* retime bit 2
xw2p1 w2p q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum C2MOS, open while clk high, closes at T/2
xw2p2 w2 ckb w2p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
xw2n2 w2 ck w2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xw2n1 w2n q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xa2p1 a2p w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum C2MOS, open while clk low, holds through the rising edge
xa2p2 x2 ck a2p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
xa2n2 x2 ckb a2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xa2n1 a2n w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xb2p1 b2p x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum C2MOS, open while clk high
xb2p2 y2 ckb b2p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
xb2n2 y2 ck b2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xb2n1 b2n x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
* buffer y for the output gates
* Each gate has its own driver off y. With yb driving both ub's gate and ya's
* inverter, the kick of the opening gate reached ya and left d 5 ps behind db.
xi2p yb2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum, feeds xj2 alone
xi2n yb2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xj2p ya2 yb2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ limits the kick of u on ya to 0.4 V at tt
xj2n ya2 yb2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ half the pmos
xl2p yc2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xj2p, so ya and yc are driven alike
xl2n yc2 y2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xj2n
* open the output gates on the falling edge
* Both clock phases open each gate, so whichever phase arrives first starts u and
* ub alike. The C2MOS output stage this replaces gave its pull-down one inverter's
* head start over its pull-up, which moved the d to db skew with temperature.
xg2n u2 ckb ya2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ strong enough that the gate and xo2 take equal shares of the delay
xg2p u2 ck ya2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ twice the nmos for equal pull both ways
xh2n ub2 ckb yc2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xg2n
xh2p ub2 ck yc2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xg2p
* hold u and ub while the gates are closed
xk2p1 u2 ub2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, a twentieth of the gate's pull
xk2p2 ub2 u2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xk2n1 u2 ub2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xk2n2 ub2 u2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
* drive the DAC switches
* Every path from the clock to d or db passes one pull-up and one pull-down of
* about equal delay, so the nmos to pmos strength that moves with the corner moves
* the rising and the falling output alike.
xo2p d2 u2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the three DACs' switch gates, about 60 fF
xo2n d2 u2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half the pmos, as in the gates, for matched rise and fall
xe2p db2 ub2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xo2p, for db
xe2n db2 ub2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xo2n
cww2 w2 vss 1f
cwx2 x2 vss 1f
cwy2 y2 vss 1f
cwya2 ya2 vss 1f
cwyc2 yc2 vss 1f
cwu2 u2 vss 1f
cwub2 ub2 vss 1f
cwd2 d2 vss 5f
cwdb2 db2 vss 5f

* retime bit 1
xw1p1 w1p q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum C2MOS, open while clk high, closes at T/2
xw1p2 w1 ckb w1p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
xw1n2 w1 ck w1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xw1n1 w1n q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xa1p1 a1p w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum C2MOS, open while clk low, holds through the rising edge
xa1p2 x1 ck a1p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
xa1n2 x1 ckb a1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xa1n1 a1n w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xb1p1 b1p x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum C2MOS, open while clk high
xb1p2 y1 ckb b1p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
xb1n2 y1 ck b1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xb1n1 b1n x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
* buffer y for the output gates
xi1p yb1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xi2p
xi1n yb1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xi2n
xj1p ya1 yb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xj2p
xj1n ya1 yb1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xj2n
xl1p yc1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xl2p
xl1n yc1 y1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xl2n
* open the output gates on the falling edge
xg1n u1 ckb ya1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xg2n
xg1p u1 ck ya1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xg2p
xh1n ub1 ckb yc1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xh2n
xh1p ub1 ck yc1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xh2p
* hold u and ub while the gates are closed
xk1p1 u1 ub1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xk2p1
xk1p2 ub1 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xk2p2
xk1n1 u1 ub1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xk2n1
xk1n2 ub1 u1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xk2n2
* drive the DAC switches
* Every path from the clock to d or db passes one pull-up and one pull-down of
* about equal delay, so the nmos to pmos strength that moves with the corner moves
xo1p d1 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xo2p
xo1n d1 u1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xo2n
xe1p db1 ub1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xe2p
xe1n db1 ub1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xe2n
cww1 w1 vss 1f
cwx1 x1 vss 1f
cwy1 y1 vss 1f
cwya1 ya1 vss 1f
cwyc1 yc1 vss 1f
cwu1 u1 vss 1f
cwub1 ub1 vss 1f
cwd1 d1 vss 5f
cwdb1 db1 vss 5f

* retime bit 0
xw0p1 w0p q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum C2MOS, open while clk high, closes at T/2
xw0p2 w0 ckb w0p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
xw0n2 w0 ck w0n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xw0n1 w0n q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xa0p1 a0p w0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum C2MOS, open while clk low, holds through the rising edge
xa0p2 x0 ck a0p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
xa0n2 x0 ckb a0n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xa0n1 a0n w0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xb0p1 b0p x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum C2MOS, open while clk high
xb0p2 y0 ckb b0p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
xb0n2 y0 ck b0n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xb0n1 b0n x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
* buffer y for the output gates
xi0p yb0 y0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xi2p
xi0n yb0 y0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xi2n
xj0p ya0 yb0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xj2p
xj0n ya0 yb0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xj2n
xl0p yc0 y0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xl2p
xl0n yc0 y0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xl2n
* open the output gates on the falling edge
xg0n u0 ckb ya0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xg2n
xg0p u0 ck ya0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xg2p
xh0n ub0 ckb yc0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xh2n
xh0p ub0 ck yc0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xh2p
* hold u and ub while the gates are closed
xk0p1 u0 ub0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xk2p1
xk0p2 ub0 u0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xk2p2
xk0n1 u0 ub0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xk2n1
xk0n2 ub0 u0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xk2n2
* drive the DAC switches
* Every path from the clock to d or db passes one pull-up and one pull-down of
* about equal delay, so the nmos to pmos strength that moves with the corner moves
xo0p d0 u0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xo2p
xo0n d0 u0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xo2n
xe0p db0 ub0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xe2p
xe0n db0 ub0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xe2n
cww0 w0 vss 1f
cwx0 x0 vss 1f
cwy0 y0 vss 1f
cwya0 ya0 vss 1f
cwyc0 yc0 vss 1f
cwu0 u0 vss 1f
cwub0 ub0 vss 1f
cwd0 d0 vss 5f
cwdb0 db0 vss 5f
.ends retime
