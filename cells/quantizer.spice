* Three-level flash quantizer
*
* Thresholds are level shifts on the signal path. Each comparator reads yp and
* yn through its own pair of equal res_high_po resistors (3.12 k each at tt). For
* comparator 2 an IREF-mirrored sink pulls 40 uA out of the yp leg and a
* mirrored source pushes 40 uA into the yn leg, so its preamp sees y - v_thr.
* Comparator 0 has the same currents the other way round and sees y + v_thr.
* Comparator 1 has the resistors without current and sees y. Every preamp
* therefore sits at 0 V differential and at the common mode of y when y is at
* its own threshold. The sink of one comparator and the source of the other
* share each of yp and yn, so y carries only their mismatch (well under 1 uA).
* Because I_thr*r_thr tracks IREF*R_ref, the thresholds hold over corners.
*
* While cal is high every threshold current is steered to a dump node and y is
* held at 0, so each preamp sees 0 V through exactly the resistors, common mode
* and wiring it sees at its own threshold. The trim then cancels the whole
* comparator offset at that point. What it cannot see is the mismatch of the
* I*R product itself, which moves a threshold by about 1 % of v_thr and has no
* on-chip reference to be compared against.
.subckt quantizer yp yn clk cal t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 half q0 q1 q2 ib vdd vss

* Invert cal
* When cal falls, the dump switches open at once and the tap switches close only
* when calb has risen. A minimum inverter on the drawn calb line left the sinks
* without a path for 0.5 ns, and the mirror gates took several cycles to recover.
xcn calb cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight steering gates and the calb line within 0.1 ns
xcp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet

* Mirror ib into sinks and a pmos reference
xnd nd ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA diode, long l for matching in the copies
xndc ib vcn nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gives the diode the drain voltage of the cascoded sinks
xn2 k2 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA threshold sink of comparator 2, four copies of the diode
xn0 k0 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA threshold sink of comparator 0
xnr nr ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feeds the pmos diode
xnrc pb vcn nr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same drain voltage as the sinks
xnp vcp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feeds the pmos cascode bias
xpd pd pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA pmos diode, w about 3x the nmos for equal overdrive
xpdc pb vcp pd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gives the diode the drain voltage of the cascoded sources
xp2 j2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 uA threshold source of comparator 2
xp0 j0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 uA threshold source of comparator 0
xpc vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ feeds the nmos cascode bias
xb0 ib0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA bias of comparator 0
xb1 ib1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA bias of comparator 1
xb2 ib2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA bias of comparator 2

* Cascode the threshold currents
* The tap nodes swing by 0.45 V with y. Without cascodes that swing kicks the
* large mirror gates through cgd, and the threshold then drifts for tens of ns.
xdn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow diode, about 0.85 V, leaves 0.2 V on the sinks
xdp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow diode, about 0.75 V, leaves 0.4 V on the sources
xsu vcn vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up, under 1 uA into vcn, which otherwise has a stable state at 0 V with pb at vdd
xk2c k2c vcn k2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a small vgs, stays saturated down to 0.42 V at the tap
xk0c k0c vcn k0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xk2c
xj2c j2c vcp j2 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ twice the nfet width for the same overdrive
xj0c j0c vcp j0 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to xj2c

* Steer the threshold currents off while cal is high
xs2a a2p calb k2c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small drop keeps the cascode saturated at low y
xs2b vdd cal k2c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump switch
xs0a a0n calb k0c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xs0b vdd cal k0c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump switch
xt2a a2n cal j2c vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, twice the nfet width for the same drop
xt2b vss calb j2c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump switch
xt0a a0p cal j0c vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch
xt0b vss calb j0c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dump switch

* Shift y into each comparator
xr2p yp a2p vss sky130_fd_pr__res_high_po_2p85 w=2.85 l=26.18 $ 3.12 k, the kit's 2.85 um width, drawn interdigitated with the other five
xr2n yn a2n vss sky130_fd_pr__res_high_po_2p85 w=2.85 l=26.18 $ matched to xr2p
xr1p yp a1p vss sky130_fd_pr__res_high_po_2p85 w=2.85 l=26.18 $ matched to xr2p
xr1n yn a1n vss sky130_fd_pr__res_high_po_2p85 w=2.85 l=26.18 $ matched to xr2p
xr0p yp a0p vss sky130_fd_pr__res_high_po_2p85 w=2.85 l=26.18 $ matched to xr2p
xr0n yn a0n vss sky130_fd_pr__res_high_po_2p85 w=2.85 l=26.18 $ matched to xr2p


* Compare
xc0 a0p a0n clk t0_4 t0_3 t0_2 t0_1 t0_0 half q0 q0b ib0 vdd vss comparator
xc1 a1p a1n clk t1_4 t1_3 t1_2 t1_1 t1_0 half q1 q1b ib1 vdd vss comparator
xc2 a2p a2n clk t2_4 t2_3 t2_2 t2_1 t2_0 half q2 q2b ib2 vdd vss comparator
.ends quantizer
