* Three-latch retiming to 1.5 T
.subckt retime q2 q1 q0 clk d2 d1 d0 db2 db1 db0 vdd vss

* The first latch is open while clk is high and closes at the falling edge nT + T/2,
* half a period after the comparators decided q[n] and half a period before they
* decide again, so neither setup nor hold races a clock edge. Three more latches,
* open low, high and low, launch d and db together on the falling edge nT + 1.5T.
* A weak cross-coupled pair holds d and db at the rails while the output stage is
* closed.

* size the output stage
.param wdp=5 wdn=1

* buffer the clock
xcbp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ sharp edge into xckp and the clock gates
xcbn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ half the pmos for a mid switching point
xckp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ drives the six output pull-up gates
xckn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half the pmos
cwck ck vss 5f
cwckb ckb vss 5f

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
xi2p yb2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ settles within the clk high phase
xi2n yb2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xc2p1 c2p y2 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}  $ drives the three DACs' switch gates
xc2p2 d2 ck c2p vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}  $ as xc2p1
xc2n2 d2 ckb c2n vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}  $ weak pull-down waits one inverter for the pull-up
xc2n1 c2n y2 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}  $ as xc2n2
xe2p1 e2p yb2 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}  $ as xc2p1, for db2
xe2p2 db2 ck e2p vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}  $ as xc2p2
xe2n2 db2 ckb e2n vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}  $ as xc2n2
xe2n1 e2n yb2 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}  $ as xc2n1
xk2p1 d2 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, holds d and db at the rails through the hold phase
xk2p2 db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xk2n1 d2 db2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xk2n2 db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
cww2 w2 vss 1f
cwx2 x2 vss 1f
cwy2 y2 vss 1f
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
xi1p yb1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ settles within the clk high phase
xi1n yb1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xc1p1 c1p y1 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}  $ drives the three DACs' switch gates
xc1p2 d1 ck c1p vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}  $ as xc1p1
xc1n2 d1 ckb c1n vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}  $ weak pull-down waits one inverter for the pull-up
xc1n1 c1n y1 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}  $ as xc1n2
xe1p1 e1p yb1 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}  $ as xc1p1, for db1
xe1p2 db1 ck e1p vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}  $ as xc1p2
xe1n2 db1 ckb e1n vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}  $ as xc1n2
xe1n1 e1n yb1 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}  $ as xc1n1
xk1p1 d1 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, holds d and db at the rails through the hold phase
xk1p2 db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xk1n1 d1 db1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xk1n2 db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
cww1 w1 vss 1f
cwx1 x1 vss 1f
cwy1 y1 vss 1f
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
xi0p yb0 y0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ settles within the clk high phase
xi0n yb0 y0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xc0p1 c0p y0 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}  $ drives the three DACs' switch gates
xc0p2 d0 ck c0p vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}  $ as xc0p1
xc0n2 d0 ckb c0n vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}  $ weak pull-down waits one inverter for the pull-up
xc0n1 c0n y0 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}  $ as xc0n2
xe0p1 e0p yb0 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}  $ as xc0p1, for db0
xe0p2 db0 ck e0p vdd sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}  $ as xc0p2
xe0n2 db0 ckb e0n vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}  $ as xc0n2
xe0n1 e0n yb0 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}  $ as xc0n1
xk0p1 d0 db0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, holds d and db at the rails through the hold phase
xk0p2 db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xk0n1 d0 db0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xk0n2 db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
cww0 w0 vss 1f
cwx0 x0 vss 1f
cwy0 y0 vss 1f
cwd0 d0 vss 5f
cwdb0 db0 vss 5f
.ends retime
