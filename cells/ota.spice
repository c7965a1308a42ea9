* Two-stage feed-forward op-amp
.subckt ota inp inn outp outn cm1s cm1c cm2s cm2c vcm ib vdd vss ccomp=0.4p w1=16 l1=0.5 wf=15 lf=1 wc=10 lc=1

* derive bias references from ib
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode, 10 uA at 2.5 uA/um keeps tails out of triode
xmb1 pb1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, feeds the pmos reference
xmb2 pb2 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, feeds the output load reference
xmpr1 pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l={lf} ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pmos unit diode at 1 uA/um, as long as the fixed loads it sets
xmpr2 pb2 pb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output load reference at 10 uA/um for headroom

* amplify in the first stage
* The input pair is standard-Vt because the kit's lvt nmos has 1.6 times its threshold
* mismatch (5.46 against 3.36 mV um). At 1.7 V and -40 C this leaves the tail only 20 to
* 60 mV above its saturation voltage.
xm1a o1a inp t1 vss sky130_fd_pr__nfet_01v8 w={w1} l={l1} ad={w1*0.29} as={w1*0.29} pd={2*(w1+0.29)} ps={2*(w1+0.29)} $ 25 uA weak inversion for gm/Id near 20, long for gain and matching
xm1b o1b inn t1 vss sky130_fd_pr__nfet_01v8 w={w1} l={l1} ad={w1*0.29} as={w1*0.29} pd={2*(w1+0.29)} ps={2*(w1+0.29)} $ matched to xm1a
xmt1 t1 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 units, 50 uA tail
xm3fa o1a pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wf} l={lf} ad={wf*0.29} as={wf*0.29} pd={2*(wf+0.29)} ps={2*(wf+0.29)} $ fixed load of wf uA, 15 of the 25 uA by default
xm3fb o1b pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wf} l={lf} ad={wf*0.29} as={wf*0.29} pd={2*(wf+0.29)} ps={2*(wf+0.29)} $ matched to xm3fa
xm3ca o1a cm1c vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={lc} ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)} $ CMFB share of wc uA from the 20 uA cm1s diode, and wf + wc must be 25
xm3cb o1b cm1c vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wc} l={lc} ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)} $ matched to xm3ca
* place the feed-forward zero with the first-stage capacitors; a smaller ccomp moves it up for faster settling
xco1a o1a vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(ccomp/2e-15)-0.15} l={sqrt(ccomp/2e-15)-0.15}
xco1b o1b vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(ccomp/2e-15)-0.15} l={sqrt(ccomp/2e-15)-0.15}

* sense the first-stage common mode against vcm
xms1t s1 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units, 20 uA sense tail
xms2t s2 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units, 20 uA sense tail
xmsa d1s o1a s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, loads o1a lightly
xmsb cm1s vcm s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmsa
xmsc d1s o1b s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmsa
xmsd cm1s vcm s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmsa
xmc1d cm1s cm1s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l={lc} ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA at balance, same length as xm3ca
xmc1e d1s d1s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l={lc} ad=5.8 as=5.8 pd=40.58 ps=40.58 $ equalizes the sense drains with xmc1d

* drive the outputs from the second stage
xm5a outp o1a t5 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 100 uA, pair so its current does not hang on the o1 level
xm5b outn o1b t5 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xm5a
xmt5 t5 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 units, 200 uA
* Size the fixed loads for the current they carry, not by the ratio to xmpr2. At 20 um they took 220 to 236 uA and
* left the CMFB share under 50 uA, so its gate rose until the CMFB mirror output left saturation at ff, 1.7 V, 105 C.
xm6fa outp pb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ fixed load, 164 to 177 uA over the corners
xm6fb outn pb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matched to xm6fa
xm6ca outp cm2c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ CMFB share, 100 uA nominal with 100 uA of range either way
xm6cb outn cm2c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xm6ca

* feed the inputs forward to the outputs
xm7a outn inp t7 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 200 uA at 5 uA/um, sets the loaded GBW
xm7b outp inn t7 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xm7a
xmt7 t7 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 units, 400 uA
xm7na outp inp outp vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ off, drain and source shorted, cancels most of the gate-drain charge of xm7a; under half so the input capacitance stays positive at ss, 105 C
xm7nb outn inn outn vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ matched to xm7na

* sense the output common mode and amplify its error
xrsa outp cms vss sky130_fd_pr__res_high_po w=1 l=184
xrsb outn cms vss sky130_fd_pr__res_high_po w=1 l=184
xcsa outp cms sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcsb outn cms sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xm8a d8a cms t8 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, long for a low gm that sets the CM loop crossover
xm8b cm2s vcm t8 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm8a
xmt8 t8 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit, 10 uA
xm8la d8a d8a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode, long for output resistance
xm8lb cm2s d8a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ high-impedance output gives the CM loop its DC gain
xrz cm2c cz vss sky130_fd_pr__res_high_po w=1 l=9
xcz cz vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* add wire loads
cwo1a o1a vss 3f
cwo1b o1b vss 3f
cwoa outp vss 5f
cwob outn vss 5f
.ends ota
