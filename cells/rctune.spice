* RC tuning replica and comparator
.subckt rctune clk start rc2 rc1 rc0 cmp ib vdd vss

* receive ib and copy it into the pmos diode
xnd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA at Vgs near 0.75 V
xnm pg ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with xnd
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt leaves 0.9 V for the ramp at 1.7 V; its mismatch moves ramp and tap alike
cwpg pg vdd 5f

* source the ramp and the tap from one diode, so their ratio sets the decision
xpr ramp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L of the diode; l = 16 because 4/4 gave 1.5 % sigma of ramp over tap
xpt tap pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xpr
xrt tap vss vss sky130_fd_pr__res_high_po w=1 l={(r_tap-299.4)/325.3-0.247} $ same width as the loop resistors, so it follows their spread

* Load the tap with a MIM as large as the replica. The comparator kicks both inputs
* each clock, and a bare tap moved 0.15 V where the replica moved 10 mV.
xct tap vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(c_rep/2e-15)-0.15} l={sqrt(c_rep/2e-15)-0.15}

* replica of the loop banks, bottom plate grounded
xrep ramp vss en2 en1 en0 vss capbank c={c_rep}
xmi2n en2 rc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmi2p en2 rc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos
xmi1n en1 rc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmi2n
xmi1p en1 rc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmi2p
xmi0n en0 rc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmi2n
xmi0p en0 rc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmi2p

* empty the replica while start is high
xrst ramp start vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 400 ohm, empties 1.4 pF in a few ns

* gate the comparator clock with start: clkb = not (clk and not start)
xsi startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsip startb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos
xga1 clkb clk gm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair at twice the minimum
xga2 gm startb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xga1
xgp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pmos
xgp2 clkb startb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xgp1

* compare ramp and tap on the clock edge: pmos inputs because both sit near 0.5 V
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail on while clkb is low
xin1 dn ramp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 for 3 mV sigma, 0.6 % of the ramp
xin2 dp tap tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xin1
xlp1 on op dn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
xlp2 op on dp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
xln1 on op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ latch
xln2 op on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ latch
xrs1 on clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset low
xrs2 op clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset low
xrs3 dn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset low
xrs4 dp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset low

* Buffer on and op before the latch. A latch on them directly would load the two
* sides unequally with its stored state, which the quantizer showed as hysteresis.
xbon onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xbonp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos
xbop opb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xbon
xbopp opb op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to xbonp

* hold the decision in a NAND latch: on rises when the ramp is below the tap
xnap1 cmp onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pmos of the NAND
xnap2 cmp cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pmos of the NAND
xnan1 cmp onb sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series nmos of the NAND
xnan2 sa cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series nmos of the NAND
xnbp1 cmpb opb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pmos of the NAND
xnbp2 cmpb cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pmos of the NAND
xnbn1 cmpb opb sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series nmos of the NAND
xnbn2 sb cmp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series nmos of the NAND

* add wire loads
cwramp ramp vss 5f
cwtap tap vss 5f
cwclkb clkb vss 3f
cwdn dn vss 1f
cwdp dp vss 1f
cwon on vss 2f
cwop op vss 2f
cwonb onb vss 1f
cwopb opb vss 1f
cwcmp cmp vss 3f
.ends rctune
