// Calibration logic reset test
`timescale 1ns / 1ps

module cal_fsm_reset;
  localparam real PERIOD = 15.625;
  localparam int DONE_CYCLES = 99;
  localparam int STATE_LIMIT = 400;
  localparam int TARGETS = 9;

  // Clock with rising edges at 1 ns + n T; reset high at time zero, so that its first
  // assertion is an edge before the first clock edge
  logic clk = 1'b0;
  logic rst_n = 1'b1;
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

  logic [2:0] q;
  logic rc_cmp;
  logic [4:0] t0, t1, t2;
  logic [2:0] rc;
  logic half, cal, rst1, rst2, dump, done, rc_start;

  cal_fsm dut (
      .clk(clk),
      .rst_n(rst_n),
      .cmp(q),
      .rc_cmp(rc_cmp),
      .t0(t0),
      .t1(t1),
      .t2(t2),
      .half(half),
      .rc(rc),
      .cal(cal),
      .rst1(rst1),
      .rst2(rst2),
      .dump(dump),
      .done(done),
      .rc_start(rc_start)
  );

  quantizer_model #(
      .OFFSET0(7.0e-3),
      .OFFSET1(-3.0e-3),
      .OFFSET2(11.0e-3)
  ) quantizer (
      .y(y),
      .clk(clk),
      .cal(cal),
      .half(half),
      .t0(t0),
      .t1(t1),
      .t2(t2),
      .rc(rc),
      .rc_start(rc_start),
      .q(q),
      .rc_cmp(rc_cmp)
  );

  // Count output bits that are unknown, or off their reset value while reset is low
  int unknown_bits = 0;
  int wrong_bits = 0;
  int samples = 0;
  int reset_checks = 0;

  task automatic check_bits(input string name, input logic [4:0] value, input logic [4:0] expected,
                            input int width, input bit in_reset, input string where);
    for (int b = 0; b < width; b++) begin
      if (value[b] !== 1'b0 && value[b] !== 1'b1) begin
        unknown_bits++;
        $display("reset test: FAIL %s[%0d] is %b %s", name, b, value[b], where);
      end else if (in_reset && value[b] !== expected[b]) begin
        wrong_bits++;
        $display("reset test: FAIL %s[%0d] is %b, not its reset value %b, %s", name, b, value[b],
                 expected[b], where);
      end
    end
  endtask

  // Check every output at once against its reset value, or only for unknowns
  task automatic check_outputs(input bit in_reset, input string where);
    check_bits("t0", t0, 5'd16, 5, in_reset, where);
    check_bits("t1", t1, 5'd16, 5, in_reset, where);
    check_bits("t2", t2, 5'd16, 5, in_reset, where);
    check_bits("half", {4'b0, half}, 5'd0, 1, in_reset, where);
    check_bits("rc", {2'b0, rc}, 5'b00100, 3, in_reset, where);
    check_bits("cal", {4'b0, cal}, 5'd0, 1, in_reset, where);
    check_bits("rst1", {4'b0, rst1}, 5'd1, 1, in_reset, where);
    check_bits("rst2", {4'b0, rst2}, 5'd1, 1, in_reset, where);
    check_bits("dump", {4'b0, dump}, 5'd1, 1, in_reset, where);
    check_bits("done", {4'b0, done}, 5'd0, 1, in_reset, where);
    check_bits("rc_start", {4'b0, rc_start}, 5'd1, 1, in_reset, where);
    if (in_reset) reset_checks++;
    else samples++;
  endtask

  // Sample for unknowns after every clock edge from the first assertion on
  bit started = 1'b0;
  always @(clk) begin
    #0.5;
    if (started) check_outputs(1'b0, $sformatf("at %.3f ns", $realtime));
  end

  // Targets: a state, the cycle within it at which reset is asserted, the assertion
  // offset after that falling edge and the release offset after a rising edge. The
  // watch target is the one-cycle reset of INT2 after a run of end codes.
  function automatic string target_state(input int n);
    case (n)
      0: return "BIAS";
      1: return "CHARGE";
      2: return "EMPTY";
      3: return "START";
      4: return "TRIAL";
      5: return "DECIDE";
      6: return "RELEASE";
      7: return "RUN";
      default: return "WATCH";
    endcase
  endfunction

  function automatic int target_cycle(input int n);
    case (n)
      0: return 17;
      1: return 5;
      2: return 2;
      3: return 3;
      4: return 2;
      5: return 4;
      6: return 2;
      7: return 6;
      default: return 1;
    endcase
  endfunction

  function automatic real assert_offset(input int n);
    case (n)
      0: return 3.1;
      1: return 5.7;
      2: return 9.3;
      3: return 11.9;
      4: return 2.3;
      5: return 13.1;
      6: return 7.1;
      7: return 4.9;
      default: return 10.7;
    endcase
  endfunction

  function automatic real release_offset(input int n);
    case (n)
      0: return 4.3;
      1: return 6.1;
      2: return 2.7;
      3: return 12.9;
      4: return 8.3;
      5: return 1.9;
      6: return 10.1;
      7: return 5.5;
      8: return 14.3;
      default: return 3.7;
    endcase
  endfunction

  // Assert reset at an offset from the last falling edge, check at once, hold it for
  // three clock cycles and check again
  task automatic assert_reset(input string where, input real offset);
    #(offset - 0.3) rst_n = 1'b0;
    #0.1 check_outputs(1'b1, $sformatf("0.1 ns after reset asserted %s", where));
    repeat (3) @(negedge clk);
    #3.3 check_outputs(1'b1, $sformatf("three cycles after reset asserted %s", where));
  endtask

  // Release reset at an odd offset after a rising edge
  task automatic release_reset(input int n);
    @(posedge clk);
    #(release_offset(n)) rst_n = 1'b1;
  endtask

  // True 0.3 ns after a falling edge while the target holds
  function automatic bit at_target(input int n);
    if (n == TARGETS - 1) return rst2 === 1'b1 && rst1 === 1'b0;
    return dut.state.name() == target_state(n);
  endfunction

  // Assert reset in every state and in the watch's reset cycle
  initial begin
    #0.4;
    $display("reset test: reset asserted at %.3f ns, before the first clock edge", $realtime);
    started = 1'b1;
    rst_n = 1'b0;
    #0.1 check_outputs(1'b1, "0.1 ns after reset asserted before the first clock edge");
    repeat (3) @(negedge clk);
    #3.3 check_outputs(1'b1, "three cycles after reset asserted before the first clock edge");

    for (int n = 0; n < TARGETS; n++) begin
      int seen, cycles, done_cycle;
      seen = 0;
      cycles = 0;
      done_cycle = -1;
      release_reset(n);
      $display("reset test: released at %.3f ns, asserting in %s, cycle %0d, %.1f ns after the falling edge",
               $realtime, target_state(n), target_cycle(n), assert_offset(n));
      while (seen < target_cycle(n)) begin
        @(negedge clk);
        cycles++;
        #0.3;
        if (done === 1'b1 && done_cycle < 0) begin
          done_cycle = cycles;
          y = 0.5;
        end
        if (at_target(n)) seen++;
        if (cycles == STATE_LIMIT) begin
          $display("reset test: error: %s not reached in %0d cycles", target_state(n), STATE_LIMIT);
          $fatal(1);
        end
      end
      if (done_cycle >= 0 && done_cycle != DONE_CYCLES) begin
        wrong_bits++;
        $display("reset test: FAIL done rose %0d cycles after the release, not %0d", done_cycle, DONE_CYCLES);
      end
      assert_reset($sformatf("in %s", target_state(n)), assert_offset(n));
      y = 0.0;
    end

    // Release a last time and calibrate to the end
    release_reset(TARGETS);
    $display("reset test: released at %.3f ns for a whole calibration", $realtime);
    for (int c = 1; c <= DONE_CYCLES; c++) begin
      @(negedge clk);
      #0.3;
      if ((done === 1'b1) != (c == DONE_CYCLES)) begin
        $display("reset test: error: done is %b %0d cycles after the last release", done, c);
        $fatal(1);
      end
    end
    $display("reset test: %0d reset checks, %0d samples, %0d unknown and %0d wrong output bits",
             reset_checks, samples, unknown_bits, wrong_bits);
    $display("unknown_outputs = %0d", unknown_bits + wrong_bits);
    $finish;
  end

  // Stop a run that never finishes, with no figure
  initial begin
    #(3000 * PERIOD);
    $display("reset test: error: the run did not finish in 3000 cycles");
    $fatal(1);
  end

endmodule
