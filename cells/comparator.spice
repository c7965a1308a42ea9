* Preamp and latch comparator
.subckt comparator inp inn clk t4 t3 t2 t1 t0 half q qb ib vdd vss

* Mirror the bias into the preamp tail
xbd ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA diode, low overdrive leaves headroom under the pair
xtl tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA tail, four copies of the diode

* Amplify with a degenerated LVT pair into poly loads
xm1 dn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide for gm and a low vgs, w*l of 6 um2 holds the offset near 3 mV
xm2 dp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xm1
xs1 sp tail vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=2.45 $ about 1.7 k, a third of the pair's 1/Gm, keeps the trim steps even over the range
xs2 sn tail vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=2.45 $ matched to xs1
xl1 vdd dn vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=50.73 $ about 24 k, gain near 5 and a 0.5 V drop that keeps the latch pair well on
xl2 vdd dp vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=50.73 $ matched to xl1

* Trim from the tail reference
xtrim t4 t3 t2 t1 t0 half dp dn ib vdd vss trimdac

* Buffer the clock locally
xc1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small first stage, light load on the clock tree
xc1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet
xc2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the latch tail and four precharge gates
xc2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet

* Regenerate in a StrongARM latch
* With 1 um cross-coupled devices the drawn latch nodes regenerated with a 0.7 ns
* time constant at ss_cold, and decisions within 0.1 mV of a trip point were still
* open 7 ns after the clock edge.
xlt tl clki vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong tail for a fast first integration
xla fa dp tl vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ w*l of 0.75 um2, offset about 8 mV before the preamp gain
xlb fb dn tl vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xla
xlc rn rp fa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pair, wide for the 45 fF of the drawn latch nodes
xld rp rn fb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xlc
xle rn rp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pair, restores the high side
xlf rp rn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xle
xpa rn clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge, resets within a few hundred ps
xpb rp clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge
xpc fa clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge of the inner node clears memory
xpd fb clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge of the inner node

* Reset the preamp outputs once the latch has decided
* The falling latch node shorts dp to dn until the precharge, so each decision
* starts from a preamp that has not been driven hard. Without it the wired preamp
* outputs settled for longer than half a period after a large step in y.
xra dn rn dp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos, on at the preamp common mode where an nfet is not, about 2 k
xrb dn rp dp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xra, each latch node carries one gate

* Buffer the latch outputs
* The set-reset gates load rn and rp by a different capacitance in each stored
* state, which biased the StrongARM towards its last decision (hysteresis of
* 6 mV at the input). Inverters give both nodes the same load.
xin1 latchn rn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small, keeps the latch node light
xip1 latchn rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet
xin2 latchp rp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to xin1
xip2 latchp rp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ matched to xip1

* Hold the decision in a NOR set-reset latch
xsa1 q latchp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-down, drives the retime input
xsa2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel partner
xsa3 na latchp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two pfets in series, three times the nfet width
xsa4 q qb na vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series partner
xsb1 qb latchn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xsa1
xsb2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel partner
xsb3 nb latchn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xsa3
xsb4 qb q nb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series partner
.ends comparator
