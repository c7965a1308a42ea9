* Unity-gain master-slave sample-and-hold
.subckt sh inp inn outp outn clk rst vcm ib vdd vss

* make the clock complement and a delayed copy for the hold gate
xi1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum inverter
xi1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos for equal edges
xi2n clk2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum inverter
xi2p clk2 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos for equal edges
xi3n clkbd clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum inverter
xi3p clkbd clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos for equal edges

* make track phase a = nor(clk, bd), early edge for the autozero switch
xnan a clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a drives the wide autozero nfets, so its nor is three times minimum
xnbn a bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xnan
xnap na1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pmos at four times the nmos
xnbp a bd na1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pmos at four times the nmos
xa1n ab a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ab drives the wide autozero pfets
xa1p ab a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nmos for equal edges
xa2n ad ab vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum inverter
xa2p ad ab vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos for equal edges
xa3n adb ad vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum inverter
xa3p adb ad vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos for equal edges

* make hold phase b = nor(clkbd, ad), falling late so the slave opens first
xnen b clkbd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum nor
xnfn b ad vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum nor
xnep nb1 clkbd vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ series pmos at four times the nmos
xnfp b ad nb1 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ series pmos at four times the nmos
xb1n bb b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum inverter
xb1p bb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos for equal edges
xb2n bd bb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum inverter
xb2p bd bb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos for equal edges
xb3n bdb bd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum inverter
xb3p bdb bd vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos for equal edges

* enable the slave one inverter after the flip-around switch closes
xd1n e1 bd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum inverter
xd1p e1 bd vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos for equal edges

* make slave phase s = nor(clkb, e1), rising after bd and falling ahead of bd
* s and sb drive the slave switches and their dummies, so they get the drive strength of
* a and ab. With minimum gates the slow edges sent most of the channel charge to the
* master, and the dummies over-cancelled by 0.4 % at tt and 0.6 % at ff_cold.
xnsn s clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three times minimum, as the nor for a
xntn s e1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xnsn
xnsp ns1 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pmos at four times the nmos
xntp s e1 ns1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pmos at four times the nmos
xs1n sb s vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the inverter for ab
xs1p sb s vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the nmos for equal edges

* make the reset complement
xr1n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum inverter
xr1p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ twice the nmos for equal edges

* sample the input, opening just after the autozero switch
* The sampling switch is twice its first size: at 2/4 um plate a still lagged the input by
* about 1 mV at the edge at 1.7 V, ss, cold, which read as 0.4 to 1.1 % of held gain error.
xs1np inp ad hap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, a std-Vt gate left the input untracked at 1.7 V, ss, cold
xs1pp inp adb hap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt at its shortest l, with the nmos 560 ohm at tt and 1.6 kohm at 1.7 V, ss, cold
xs1nn inn ad han vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xs1np
xs1pn inn adb han vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xs1pp

* place hold capacitors, plate b on the op-amp input
xchp hap hbp sky130_fd_pr__cap_mim_m3_1 w={sqrt(c_h/2e-15)-0.15} l={sqrt(c_h/2e-15)-0.15}
xchn han hbn sky130_fd_pr__cap_mim_m3_1 w={sqrt(c_h/2e-15)-0.15} l={sqrt(c_h/2e-15)-0.15}
cwap hap vss {0.05*c_h}
cwan han vss {0.05*c_h}

* short input to output while tracking, on the far side of the loop probes so the
* track loop passes through them as the hold loop does
xs3np hbp a op vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, with the pmos 220 ohm at tt and 430 ohm at 1.7 V, ss, cold for the track loop's margin
xs3pp hbp ab op vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cancels part of the nmos charge, lvt for ss, cold
xs3nn hbn a on vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xs3np
xs3pn hbn ab on vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xs3pp

* flip plate a to the output while holding
xs4np hap bd op vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt and wide, its resistance sits in the hold loop and grows at 1.7 V, ss, cold
xs4pp hap bb op vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, covers the mid-rail gap of the nmos
xs4nn han bd on vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xs4np
xs4pn han bb on vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xs4pp

* pass the held value into C_a, about 300 ohm
xs5np op s outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, at ss, cold the nmos is nearly off at mid-rail and the pmos carries the step
xs5pp op sb outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, settles the slave to 0.3 % of its step by T/2 at ss, cold
xs5nn on s outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xs5np
xs5pn on sb outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xs5pp

* absorb the slave switches' channel charge in dummies
* Without them the wide lvt slave switch put 1.4 % of gain error on the held value at tt.
* They are 3/8 of the switch rather than half, so the charge they leave on C_a (0.3 to
* 0.7 % of the held value) offsets part of the master's loop-gain error of about -0.9 %.
xs6np outp sb outp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/8 of xs5np, turns on as it turns off
xs6pp outp s outp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/8 of xs5pp
xs6nn outn sb outn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xs6np
xs6pn outn s outn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xs6pp

* short the hold capacitors during reset
xsrnp hap rst hbp vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ small, only has to empty c_h
xsrpp hap rstb hbp vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ covers the mid-rail gap of the nmos
xsrnn han rst hbn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ matched to xsrnp
xsrpn han rstb hbn vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ matched to xsrpp

* insert loop probes, zero in normal operation
vdp ap hbn dc 0 ac 0
idp vss hbn dc 0 ac 0
vdn an hbp dc 0 ac 0
idn vss hbp dc 0 ac 0
vc1 cm1c cm1s dc 0 ac 0
ic1 vss cm1s dc 0 ac 0
vc2 cm2c cm2s dc 0 ac 0
ic2 vss cm2s dc 0 ac 0

xota ap an op on cm1s cm1c cm2s cm2c vcm ib vdd vss ota ccomp=0.07p

* add wire loads
cwbp hbp vss 5f
cwbn hbn vss 5f
cwop op vss 8f
cwon on vss 8f
cwsp outp vss 5f
cwsn outn vss 5f
.ends sh
