* IREF mirrors and VCM divider
.subckt bias iref ib_int1 ib_int2 ib_sh ib_q ib_dac1 ib_dac2 ib_dac0 ib_rc vcm vdd vss

* Keep l = 8 on the diode and the DAC1 and DAC2 outputs, whose ratio sets the loop
* gain. The 10 uA outputs take l = 2 and DAC0 l = 4, which keeps the gate area (and
* so the start-up slew on IREF) small. Their w is trimmed for the shorter channel.
* Each DAC output gives four unit currents, into the DAC's four-unit diode.
.param wd=60 ld=8 ws=6.44 ls=2 w0={27.8*i_dac0/20u} l0=4

* mirror IREF
xref iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wd} l={ld} ad={wd*0.29} as={wd*0.29} pd={2*(wd+0.29)} ps={2*(wd+0.29)}  $ 20 uA at Vsg near 0.8 V, lvt leaves 0.6 V over the receiving diodes at 1.7 V
xint1 ib_int1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={ws} l={ls} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}  $ 10 uA, 6.44 not 7.5 for the short channel
xint2 ib_int2 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={ws} l={ls} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}  $ 10 uA
xsh ib_sh iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={ws} l={ls} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}  $ 10 uA
xq ib_q iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={ws} l={ls} ad={ws*0.29} as={ws*0.29} pd={2*(ws+0.29)} ps={2*(ws+0.29)}  $ 10 uA
xdac1 ib_dac1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wd*i_dac1/20u} l={ld} ad={wd*i_dac1/20u*0.29} as={wd*i_dac1/20u*0.29} pd={2*(wd*i_dac1/20u+0.29)} ps={2*(wd*i_dac1/20u+0.29)} m=4 mult=4  $ four copies of i_dac1/IREF at the diode's l, 400 um2 for 0.3 % gain sigma
xdac2 ib_dac2 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wd*i_dac2/20u} l={ld} ad={wd*i_dac2/20u*0.29} as={wd*i_dac2/20u*0.29} pd={2*(wd*i_dac2/20u+0.29)} ps={2*(wd*i_dac2/20u+0.29)} m=4 mult=4  $ four copies of i_dac2/IREF at the diode's l
xdac0 ib_dac0 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w0} l={l0} ad={w0*0.29} as={w0*0.29} pd={2*(w0+0.29)} ps={2*(w0+0.29)} m=4 mult=4  $ four copies of i_dac0/IREF, w trimmed for l = 4, k0 tolerates a few percent
xrc ib_rc iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wd*i_rc/20u} l={ld} ad={wd*i_rc/20u*0.29} as={wd*i_rc/20u*0.29} pd={2*(wd*i_rc/20u+0.29)} ps={2*(wd*i_rc/20u+0.29)}  $ i_rc/IREF for the RC replica; only the ratio to its own tap counts
cwiref iref vdd 10f

* divide VDD in half
xrtop vdd vcm vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=215  $ 50 kohm, 25 kohm Thevenin
xrbot vcm vss vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=215  $ matched to xrtop

* decouple VCM to both rails
xcvdd vdd vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.2 pF, half to each rail so VCM follows VDD/2
xcvss vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.2 pF
.ends bias
