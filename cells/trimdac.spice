* Comparator trim DAC
.subckt trimdac t4 t3 t2 t1 t0 half outp outn nbias vdd vss

* Invert the code bits
xi4 t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xj4 t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for balanced edges
xi3 t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xj3 t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for balanced edges
xi2 t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xj2 t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for balanced edges
xi1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xj1 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for balanced edges
xi0 t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xj0 t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for balanced edges
xih halfb half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xjh halfb half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for balanced edges

* Restore half locally for its switch
* The half line runs the length of the quantizer beside the clock. Its switch passes
* every kick on its gate into outn while half is high, so during calibration the
* preamp read 3 mV away from where it reads in operation.
xik halfi halfb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xjk halfi halfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for balanced edges

* Sink the binary-weighted units from the tail reference
xu4 s4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=8 m=16 mult=16 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ 16 units, long l keeps units matched, w sized for +-42 mV at ss_cold
xu3 s3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=8 m=8 mult=8 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ 8 units
xu2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=8 m=4 mult=4 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ 4 units
xu1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=8 m=2 mult=2 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ 2 units
xu0 s0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=8 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ 1 unit, the LSB is two units differential
xuh sh nbias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=8 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ 1 unit moved between outn and vdd, half an LSB

* Steer each unit to one preamp output
xp4 outp t4 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only, smallest drain cap on the preamp output
xn4 outn t4b s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xp3 outp t3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xn3 outn t3b s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xp2 outp t2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xn2 outn t2b s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xp1 outp t1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xn1 outn t1b s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xp0 outp t0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xn0 outn t0b s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xph outn halfi sh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xnh vdd halfb sh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.33 as=0.33 pd=2.88 ps=2.88 $ dump keeps the unit in saturation when half is low
.ends trimdac
