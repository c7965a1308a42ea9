* Push-pull thermometer DAC
.subckt dac d2 d1 d0 db2 db1 db0 dump outp outn ib vdd vss iu=4u

* Scale sources and sinks by sqrt(iu/4u) in w and its inverse in l. Gate area and
* overdrive then stay fixed, so DAC1, DAC2 and DAC0 share one mismatch figure. The
* kit's models end at l = 20.
.param s={sqrt(iu/4u)}
.param lk={min(20, 18/s)} wk={0.4*iu/4u*lk} lj={min(20, 18/s)} wj={0.7*iu/4u*lj}
.param wsp={max(0.42, 1.0*iu/4u)} wsn={max(0.42, 0.5*iu/4u)}

* end ib in the nmos diode and copy it into the pmos diode
* Both diodes run at four unit currents in four unit devices. Gate area per unit
* current is what sets the settling after the supply ramp; at one unit each, DAC2's
* pmos gate took 3.1 us to reach 0.2 %.
xnd ib ib vss vss sky130_fd_pr__nfet_01v8 w={wk} l={lk} m=4 mult=4 ad={wk*0.29} as={wk*0.29} pd={2*(wk+0.29)} ps={2*(wk+0.29)}  $ four unit sinks, takes 4 iu from bias
xnm pg ib vss vss sky130_fd_pr__nfet_01v8 w={wk} l={lk} m=4 mult=4 ad={wk*0.29} as={wk*0.29} pd={2*(wk+0.29)} ps={2*(wk+0.29)}  $ four unit sinks, feeds the pmos diode 4 iu
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wj} l={lj} m=4 mult=4 ad={wj*0.29} as={wj*0.29} pd={2*(wj+0.29)} ps={2*(wj+0.29)}  $ four unit sources, lvt keeps Vsg near 1 V so xnm stays saturated at 1.7 V
cwng ib vss 5f
cwpg pg vdd 5f

* invert dump locally
xdip dumpb dump vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ light load, six switch gates
xdin dumpb dump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
cwdump dumpb vss 3f

* steer unit 2
xs2 sa2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wj} l={lj} ad={wj*0.29} as={wj*0.29} pd={2*(wj+0.29)} ps={2*(wj+0.29)}  $ 227 um2 sets 0.24 % sigma, so 0.15 % for the unit with xk2
xrp2 ta2 dump sa2 vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}  $ run switch, drop under 20 mV
xdp2 vss dumpb sa2 vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}  $ dump switch, holds sa2 a Vt above vss
xpp2 outp db2 ta2 vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}  $ steering, lvt stays on near the VCM crossing
xpn2 outn d2 ta2 vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}  $ steering, matched to xpp2
xnp2 outp db2 tb2 vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}  $ steering, half the pmos width for equal on-resistance
xnn2 outn d2 tb2 vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}  $ steering, matched to xnp2
xrn2 tb2 dumpb sb2 vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}  $ run switch
xdn2 vdd dump sb2 vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}  $ dump switch, holds sb2 a Vt below vdd
xk2 sb2 ib vss vss sky130_fd_pr__nfet_01v8 w={wk} l={lk} ad={wk*0.29} as={wk*0.29} pd={2*(wk+0.29)} ps={2*(wk+0.29)}  $ 130 um2 sets 0.17 % sigma at Vgs 0.81 V
cwa2 sa2 vss 2f
cwb2 sb2 vss 2f

* steer unit 1
xs1 sa1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wj} l={lj} ad={wj*0.29} as={wj*0.29} pd={2*(wj+0.29)} ps={2*(wj+0.29)}  $ as xs2
xrp1 ta1 dump sa1 vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}  $ as xrp2
xdp1 vss dumpb sa1 vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}  $ as xdp2
xpp1 outp db1 ta1 vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}  $ as xpp2
xpn1 outn d1 ta1 vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}  $ as xpn2
xnp1 outp db1 tb1 vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}  $ as xnp2
xnn1 outn d1 tb1 vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}  $ as xnn2
xrn1 tb1 dumpb sb1 vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}  $ as xrn2
xdn1 vdd dump sb1 vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}  $ as xdn2
xk1 sb1 ib vss vss sky130_fd_pr__nfet_01v8 w={wk} l={lk} ad={wk*0.29} as={wk*0.29} pd={2*(wk+0.29)} ps={2*(wk+0.29)}  $ as xk2
cwa1 sa1 vss 2f
cwb1 sb1 vss 2f

* steer unit 0
xs0 sa0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wj} l={lj} ad={wj*0.29} as={wj*0.29} pd={2*(wj+0.29)} ps={2*(wj+0.29)}  $ as xs2
xrp0 ta0 dump sa0 vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}  $ as xrp2
xdp0 vss dumpb sa0 vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}  $ as xdp2
xpp0 outp db0 ta0 vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}  $ as xpp2
xpn0 outn d0 ta0 vdd sky130_fd_pr__pfet_01v8_lvt w={wsp} l=0.35 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}  $ as xpn2
xnp0 outp db0 tb0 vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}  $ as xnp2
xnn0 outn d0 tb0 vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}  $ as xnn2
xrn0 tb0 dumpb sb0 vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}  $ as xrn2
xdn0 vdd dump sb0 vss sky130_fd_pr__nfet_01v8_lvt w={wsn} l=0.35 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}  $ as xdn2
xk0 sb0 ib vss vss sky130_fd_pr__nfet_01v8 w={wk} l={lk} ad={wk*0.29} as={wk*0.29} pd={2*(wk+0.29)} ps={2*(wk+0.29)}  $ as xk2
cwa0 sa0 vss 2f
cwb0 sb0 vss 2f
cwout outp outn 2f
.ends dac
