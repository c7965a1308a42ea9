* Calibration logic through kit inverters
.subckt fsm_bridge clk rst_n q2 q1 q0 t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 half cal rst1 rst2 dump done rc_cmp rc_start rc2 rc1 rc0 vdd vss

* buffer the comparator outputs into the logic with kit inverters, undone at the bridge
xbq2 q2 vss vss vdd vdd bq2 sky130_fd_sc_hd__inv_1
xbq1 q1 vss vss vdd vdd bq1 sky130_fd_sc_hd__inv_1
xbq0 q0 vss vss vdd vdd bq0 sky130_fd_sc_hd__inv_1
xbrc rc_cmp vss vss vdd vdd brc sky130_fd_sc_hd__inv_1
ain [brc bq2 bq1 bq0 rst_n clk] [lrcb lqb2 lqb1 lqb0 lrst lclk] to_logic
* one threshold at mid-rail: an unknown band would give the logic extra clock edges
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)

* the logic: one input and one output vector, most significant bit first
afsm [~lrcb ~lqb2 ~lqb1 ~lqb0 lrst lclk]
+ [lstart ldone ldump lrst2 lrst1 lcal lrc2 lrc1 lrc0 lhalf
+ l2_4 l2_3 l2_2 l2_1 l2_0 l1_4 l1_3 l1_2 l1_1 l1_0 l0_4 l0_3 l0_2 l0_1 l0_0] cal_fsm
.model cal_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm"]

* drive the analog pins through kit inverters from the inverted logic outputs
aout [~lstart ~lrc2 ~lrc1 ~lrc0 ~ldone ~ldump ~lrst2 ~lrst1 ~lcal ~lhalf ~l2_4 ~l2_3 ~l2_2 ~l2_1 ~l2_0 ~l1_4 ~l1_3 ~l1_2
+ ~l1_1 ~l1_0 ~l0_4 ~l0_3 ~l0_2 ~l0_1 ~l0_0]
+ [ostart orc2 orc1 orc0 odone odump orst2 orst1 ocal ohalf o2_4 o2_3 o2_2 o2_1 o2_0 o1_4 o1_3 o1_2 o1_1 o1_0
+ o0_4 o0_3 o0_2 o0_1 o0_0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
xbstart ostart vss vss vdd vdd rc_start sky130_fd_sc_hd__inv_1
xbrc2 orc2 vss vss vdd vdd rc2 sky130_fd_sc_hd__inv_1
xbrc1 orc1 vss vss vdd vdd rc1 sky130_fd_sc_hd__inv_1
xbrc0 orc0 vss vss vdd vdd rc0 sky130_fd_sc_hd__inv_1
xbdone odone vss vss vdd vdd done sky130_fd_sc_hd__inv_1
xbdump odump vss vss vdd vdd dump sky130_fd_sc_hd__inv_1
xbrst2 orst2 vss vss vdd vdd rst2 sky130_fd_sc_hd__inv_1
xbrst1 orst1 vss vss vdd vdd rst1 sky130_fd_sc_hd__inv_1
xbcal ocal vss vss vdd vdd cal sky130_fd_sc_hd__inv_1
xbhalf ohalf vss vss vdd vdd half sky130_fd_sc_hd__inv_1
xb2_4 o2_4 vss vss vdd vdd t2_4 sky130_fd_sc_hd__inv_1
xb2_3 o2_3 vss vss vdd vdd t2_3 sky130_fd_sc_hd__inv_1
xb2_2 o2_2 vss vss vdd vdd t2_2 sky130_fd_sc_hd__inv_1
xb2_1 o2_1 vss vss vdd vdd t2_1 sky130_fd_sc_hd__inv_1
xb2_0 o2_0 vss vss vdd vdd t2_0 sky130_fd_sc_hd__inv_1
xb1_4 o1_4 vss vss vdd vdd t1_4 sky130_fd_sc_hd__inv_1
xb1_3 o1_3 vss vss vdd vdd t1_3 sky130_fd_sc_hd__inv_1
xb1_2 o1_2 vss vss vdd vdd t1_2 sky130_fd_sc_hd__inv_1
xb1_1 o1_1 vss vss vdd vdd t1_1 sky130_fd_sc_hd__inv_1
xb1_0 o1_0 vss vss vdd vdd t1_0 sky130_fd_sc_hd__inv_1
xb0_4 o0_4 vss vss vdd vdd t0_4 sky130_fd_sc_hd__inv_1
xb0_3 o0_3 vss vss vdd vdd t0_3 sky130_fd_sc_hd__inv_1
xb0_2 o0_2 vss vss vdd vdd t0_2 sky130_fd_sc_hd__inv_1
xb0_1 o0_1 vss vss vdd vdd t0_1 sky130_fd_sc_hd__inv_1
xb0_0 o0_0 vss vss vdd vdd t0_0 sky130_fd_sc_hd__inv_1
.ends
