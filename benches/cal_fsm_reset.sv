// Calibration logic reset test
`timescale 1ns / 1ps

module cal_fsm_reset;
  localparam real PERIOD = 15.625;
  localparam int CYCLES = 140;

  // Drive clock, reset and comparators as the calibration testbench does: rising
  // edges at 1 ns + n T, reset low from time zero and released after two periods.
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real y = 0.0;
  initial begin
    #1.0;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  logic [24:0] pins_out;
  logic [2:0] q;
  logic rc_cmp;

  cal_fsm dut (
      .pins_in ({rc_cmp, q, rst_n, clk}),
      .pins_out(pins_out)
  );

  quantizer_model #(
      .OFFSET0(7.0e-3),
      .OFFSET1(-3.0e-3),
      .OFFSET2(11.0e-3)
  ) quantizer (
      .y(y),
      .clk(clk),
      .cal(pins_out[19]),
      .half(pins_out[15]),
      .t0(pins_out[4:0]),
      .t1(pins_out[9:5]),
      .t2(pins_out[14:10]),
      .rc(pins_out[18:16]),
      .rc_start(pins_out[24]),
      .q(q),
      .rc_cmp(rc_cmp)
  );

  // Mark every output bit that is x or z at a sample
  logic [24:0] unknown = '0;
  int samples = 0;
  task automatic sample(input string where);
    for (int b = 0; b < 25; b++)
      if (pins_out[b] !== 1'b0 && pins_out[b] !== 1'b1) begin
        if (!unknown[b]) $display("reset test: output bit %0d is %b %s", b, pins_out[b], where);
        unknown[b] = 1'b1;
      end
    samples++;
  endtask

  // Sample after every clock edge from the first falling one on, through reset and
  // beyond done. Reset is low from time zero without an edge, so the registers are
  // unknown until the first falling edge, where the reset branch takes them.
  initial begin
    $display("reset test: reset low from time zero, released at %.3f ns", 1.0 + 2 * PERIOD + 0.5);
    fork
      #(1.0 + 2 * PERIOD + 0.5) rst_n = 1'b1;
    join_none
    for (int c = 0; c < CYCLES; c++) begin
      @(negedge clk);
      #0.5 sample($sformatf("after falling edge %0d", c + 1));
      @(posedge clk);
      #0.5 sample($sformatf("after rising edge %0d", c + 2));
    end
    y = 0.5;
    repeat (20) @(negedge clk);
    #0.5 sample("after an overload");
    $display("reset test: %0d samples, done is %b", samples, pins_out[23]);
    if (pins_out[23] !== 1'b1) $display("reset test: error: calibration did not finish");
    else $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  // Stop a run that never finishes, with no figure
  initial begin
    #(1000 * PERIOD);
    $display("reset test: error: the run did not finish in 1000 cycles");
    $fatal(1);
  end

endmodule
