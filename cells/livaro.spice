* Livaro modulator top level
.subckt livaro vdd vss inp inn clk iref vcm d2 d1 d0 q2 q1 q0
+ t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0 t2_4 t2_3 t2_2 t2_1 t2_0
+ half cal rst1 rst2 dump rc_start rc2 rc1 rc0 rc_cmp

* bias and common mode
xbias iref ib_int1 ib_int2 ib_sh ib_q ib_dac1 ib_dac2 ib_dac0 ib_rc vcm vdd vss bias

* RC replica, tuned by the logic before the comparator search
xrctune clk rc_start rc2 rc1 rc0 rc_cmp ib_rc vdd vss rctune

* first integrator with the resonator fed from y, crossed for -g
xint1 inp inn yn yp s1p s1n x1p x1n rc2 rc1 rc0 rst1 vcm ib_int1 vdd vss int1

* adder with b1 fed in crossed, the S/H on C_a and DAC0 on C_0
xint2 x1p x1n inn inp s2p s2n shp shn k0p k0n yp yn rc2 rc1 rc0 rst2 vcm ib_int2 vdd vss int2
xsh yp yn shp shn clk rst2 vcm ib_sh vdd vss sh

* quantizer and retiming to 1.5 T
xquant yp yn clk cal t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 half q0 q1 q2 ib_q vdd vss quantizer
xretime q2 q1 q0 clk d2 d1 d0 db2 db1 db0 vdd vss retime

* feedback DACs; DAC1 is wired opposite to DAC2 and DAC0
xdac1 d2 d1 d0 db2 db1 db0 dump s1n s1p ib_dac1 vdd vss dac iu={i_dac1}
xdac2 d2 d1 d0 db2 db1 db0 dump s2p s2n ib_dac2 vdd vss dac iu={i_dac2}
xdac0 d2 d1 d0 db2 db1 db0 dump k0p k0n ib_dac0 vdd vss dac iu={i_dac0}

* add wire loads between the blocks
cwyp yp vss 20f
cwyn yn vss 20f
cwx1p x1p vss 10f
cwx1n x1n vss 10f
cws1p s1p vss 8f
cws1n s1n vss 8f
cws2p s2p vss 8f
cws2n s2n vss 8f
cwshp shp vss 8f
cwshn shn vss 8f
cwk0p k0p vss 8f
cwk0n k0n vss 8f
cwclk clk vss 40f
cwd2 d2 vss 15f
cwd1 d1 vss 15f
cwd0 d0 vss 15f
cwdb2 db2 vss 15f
cwdb1 db1 vss 15f
cwdb0 db0 vss 15f
cwq2 q2 vss 5f
cwq1 q1 vss 5f
cwq0 q0 vss 5f
cwrc2 rc2 vss 15f
cwrc1 rc1 vss 15f
cwrc0 rc0 vss 15f
cwrcs rc_start vss 5f
cwrcc rc_cmp vss 5f
.ends
