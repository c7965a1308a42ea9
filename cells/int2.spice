* Second integrator and adder
.subckt int2 x1p x1n up un sump sumn shp shn k0p k0n yp yn rc2 rc1 rc0 rst vcm ib vdd vss

* connect integrator and feed-in resistors
xr12p x1p sump vss sky130_fd_pr__res_high_po w=1 l={(r_12-299.4)/325.3-0.247}
xr12n x1n sumn vss sky130_fd_pr__res_high_po w=1 l={(r_12-299.4)/325.3-0.247}
xrb1p up sump vss sky130_fd_pr__res_high_po w=1 l={(r_b1-299.4)/325.3-0.247}
xrb1n un sumn vss sky130_fd_pr__res_high_po w=1 l={(r_b1-299.4)/325.3-0.247}

* place the C2 banks, bottom plate on the output
xc2p sump yp en2 en1 en0 vss capbank c={c2}
xc2n sumn yn en2 en1 en0 vss capbank c={c2}

* couple the sample-and-hold through the C_a banks, bottom plate on its driver
xcap sump shp en2 en1 en0 vss capbank c={c_a}
xcan sumn shn en2 en1 en0 vss capbank c={c_a}

* couple DAC0 through the C_0 banks; R_0 returns to vcm because DAC0 carries no common-mode current
xc0p sump k0p en2 en1 en0 vss capbank c={c_0}
xc0n sumn k0n en2 en1 en0 vss capbank c={c_0}
xr0p k0p vcm vss sky130_fd_pr__res_high_po w=1 l={(r_0-299.4)/325.3-0.247}
xr0n k0n vcm vss sky130_fd_pr__res_high_po w=1 l={(r_0-299.4)/325.3-0.247}

* invert the RC code: a bank part is connected while its bit is low
xmi2n en2 rc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static after tuning, minimum
xmi2p en2 rc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos
xmi1n en1 rc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmi2n
xmi1p en1 rc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmi2p
xmi0n en0 rc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmi2n
xmi0p en0 rc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xmi2p

* short the C2 banks during reset
xmri rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum inverter for the complement
xmrip rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos for equal edges
xmsnp sump rst yp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt as in int1, C2 is a third of C1, so half the int1 switch
xmspp sump rstb yp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt at its shortest l, covers the mid-rail gap of the nmos
xmsnn sumn rst yn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmsnp
xmspn sumn rstb yn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmspp

* insert loop probes, zero in normal operation
vdp ap sumn dc 0 ac 0
idp vss sumn dc 0 ac 0
vdn an sump dc 0 ac 0
idn vss sump dc 0 ac 0
vc1 cm1c cm1s dc 0 ac 0
ic1 vss cm1s dc 0 ac 0
vc2 cm2c cm2s dc 0 ac 0
ic2 vss cm2s dc 0 ac 0

xota ap an yp yn cm1s cm1c cm2s cm2c vcm ib vdd vss ota

* add wire loads
cwsp sump vss 8f
cwsn sumn vss 8f
cwop yp vss 8f
cwon yn vss 8f
.ends int2
