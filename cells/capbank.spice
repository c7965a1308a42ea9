* Loop capacitor bank
.subckt capbank top bot en2 en1 en0 vss c=1p

* Each part is sized from c and the bank_* parameters of values.spice. The switches
* sit on the virtual-ground side, where the voltage is steady, and their width grows
* with the part so that R_on*C stays near 60 ps (a zero at 2.6 GHz).
.param cf={c*bank_min} p0={c*bank_min*bank_w0} p1={c*bank_min*bank_w1} p2={c*bank_min*bank_w2}
.param s0={max(0.42, 20*p0/1e-12)} s1={max(0.42, 20*p1/1e-12)} s2={max(0.42, 20*p2/1e-12)}

* fixed part, bottom plate on the driven side
xcf top bot sky130_fd_pr__cap_mim_m3_1 w={sqrt(cf/2e-15)-0.15} l={sqrt(cf/2e-15)-0.15}

* switched parts, connected while en is high
xc2 n2 bot sky130_fd_pr__cap_mim_m3_1 w={sqrt(p2/2e-15)-0.15} l={sqrt(p2/2e-15)-0.15}
xs2 top en2 n2 vss sky130_fd_pr__nfet_01v8_lvt w={s2} l=0.15 ad={s2*0.29} as={s2*0.29} pd={2*(s2+0.29)} ps={2*(s2+0.29)} $ lvt keeps R_on low with the gate a Vt above VDD/2
xc1 n1 bot sky130_fd_pr__cap_mim_m3_1 w={sqrt(p1/2e-15)-0.15} l={sqrt(p1/2e-15)-0.15}
xs1 top en1 n1 vss sky130_fd_pr__nfet_01v8_lvt w={s1} l=0.15 ad={s1*0.29} as={s1*0.29} pd={2*(s1+0.29)} ps={2*(s1+0.29)} $ scaled as xs2
xc0 n0 bot sky130_fd_pr__cap_mim_m3_1 w={sqrt(p0/2e-15)-0.15} l={sqrt(p0/2e-15)-0.15}
xs0 top en0 n0 vss sky130_fd_pr__nfet_01v8_lvt w={s0} l=0.15 ad={s0*0.29} as={s0*0.29} pd={2*(s0+0.29)} ps={2*(s0+0.29)} $ scaled as xs2

* add bottom-plate and wire loads
cwb bot vss {0.05*(cf+p0+p1+p2)}
cw2 n2 vss 2f
cw1 n1 vss 2f
cw0 n0 vss 2f
cwt top vss 3f
.ends capbank
