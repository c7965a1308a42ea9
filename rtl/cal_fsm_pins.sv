// Livaro calibration logic for d_cosim
`timescale 1ns / 1ps

// Pack the ports into one input and one output vector, because the co-simulation
// bridge maps vectors by position; the order below is what benches/fsm_bridge.inc wires.
module cal_fsm_pins (
    // {rc_cmp, cmp[2:0], rst_n, clk}
    input  logic [5:0]  pins_in,
    // {rc_start, done, dump, rst2, rst1, cal, rc[2:0], half, t2, t1, t0}
    output logic [24:0] pins_out
);

  cal_fsm logic_core (
      .clk(pins_in[0]),
      .rst_n(pins_in[1]),
      .cmp(pins_in[4:2]),
      .rc_cmp(pins_in[5]),
      .t0(pins_out[4:0]),
      .t1(pins_out[9:5]),
      .t2(pins_out[14:10]),
      .half(pins_out[15]),
      .rc(pins_out[18:16]),
      .cal(pins_out[19]),
      .rst1(pins_out[20]),
      .rst2(pins_out[21]),
      .dump(pins_out[22]),
      .done(pins_out[23]),
      .rc_start(pins_out[24])
  );

endmodule
