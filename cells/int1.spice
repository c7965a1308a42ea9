* First integrator
.subckt int1 inp inn yp yn sump sumn outp outn rc2 rc1 rc0 rst vcm ib vdd vss

* connect input and resonator resistors
xrinp inp sump vss sky130_fd_pr__res_high_po w=1 l={(r_in-299.4)/325.3-0.247}
xrinn inn sumn vss sky130_fd_pr__res_high_po w=1 l={(r_in-299.4)/325.3-0.247}
xrgp yp sump vss sky130_fd_pr__res_high_po w=1 l={(r_g-299.4)/325.3-0.247}
xrgn yn sumn vss sky130_fd_pr__res_high_po w=1 l={(r_g-299.4)/325.3-0.247}

* place the C1 banks, bottom plate on the output
xc1p sump outp en2 en1 en0 vss capbank c={c1}
xc1n sumn outn en2 en1 en0 vss capbank c={c1}

* invert the RC code: a bank part is connected while its bit is low
xmi2n en2 rc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static after tuning, minimum
xmi2p en2 rc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos
xmi1n en1 rc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmi2n
xmi1p en1 rc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmi2p
xmi0n en0 rc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmi2n
xmi0p en0 rc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmi2p

* short the C1 banks during reset
xmri rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum inverter for the complement
xmrip rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos for equal edges
xmsnp sump rst outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, about 1 kohm with the pmos; a standard-Vt pair was tens of kohm at mid-rail at 1.7 V, -40 C and left x1 110 mV off at the release
xmspp sump rstb outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at its shortest l, covers the mid-rail gap of the nmos
xmsnn sumn rst outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmsnp
xmspn sumn rstb outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmspp

* insert loop probes, zero in normal operation
vdp ap sumn dc 0 ac 0
idp vss sumn dc 0 ac 0
vdn an sump dc 0 ac 0
idn vss sump dc 0 ac 0
vc1 cm1c cm1s dc 0 ac 0
ic1 vss cm1s dc 0 ac 0
vc2 cm2c cm2s dc 0 ac 0
ic2 vss cm2s dc 0 ac 0

* amplify with low offset
* INT1's offset enters the DC error directly, so its op-amp gets a 48/1.2 um standard-Vt
* input pair, 20/8 um fixed loads and a 5 uA CMFB share at l = 4: 0.57 mV sigma at tt
* over 40 samples. A pair much larger than this reads as gain through C1 in int1_loop's
* open-loop measure, and longer CMFB devices at 10 uA take its margin under 50 deg.
xota ap an outp outn cm1s cm1c cm2s cm2c vcm ib vdd vss ota w1=48 l1=1.2 wf=20 lf=8 wc=5 lc=4

* add wire loads
cwsp sump vss 5f
cwsn sumn vss 5f
cwop outp vss 5f
cwon outn vss 5f
.ends int1
