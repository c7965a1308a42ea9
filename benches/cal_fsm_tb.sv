// Calibration logic testbench
`timescale 1ns / 1ps

module cal_fsm_tb;
  localparam real PERIOD = 15.625;
  localparam real STEP = 80.0e-3 / 31.0;
  localparam int CASES = 9;
  localparam int BIAS_WAIT = 48;
  localparam int RC_CHARGE = 8;
  localparam int RELEASE_DELAY = 2;
  localparam int WATCH_COUNT = 9;
  localparam int DONE_CYCLES = 99;
  localparam int DONE_LIMIT = 200;
  localparam int TRACE = 140;
  localparam real RC_THRESHOLD = 0.9575;

  // Comparator offsets in V: the ends of the trim range, zero, points between and
  // two beyond the range
  function automatic real offset_of(input int i, input int k);
    real mv;
    case (3 * i + k)
      0: mv = -40.0;   1: mv = 0.0;     2: mv = 40.0;
      3: mv = 40.0;    4: mv = -40.0;   5: mv = 0.3;
      6: mv = -17.4;   7: mv = 6.2;     8: mv = 29.9;
      9: mv = 3.1;     10: mv = -1.2;   11: mv = -33.7;
      12: mv = -0.6;   13: mv = 12.9;   14: mv = -25.0;
      15: mv = 45.0;   16: mv = -45.0;  17: mv = 1.4;
      18: mv = -32.0;  19: mv = 20.5;   20: mv = -8.8;
      21: mv = 38.0;   22: mv = -38.0;  23: mv = 2.0;
      default: mv = (k == 0) ? -5.0 : (k == 1) ? 0.0 : 39.9;
    endcase
    return 1.0e-3 * mv;
  endfunction

  // Trim step of each case, nominal or at the ends of its 15 % budget
  function automatic real step_of(input int i);
    return STEP * (i == 6 ? 0.85 : i == 7 ? 1.15 : 1.0);
  endfunction

  // Raw R*C of each case, the design's ends included
  function automatic real rc_of(input int i);
    case (i)
      0: return 1.00;
      1: return 0.70;
      2: return 0.74;
      3: return 0.80;
      4: return 0.90;
      5: return 1.10;
      6: return 1.22;
      7: return 1.32;
      default: return 1.36;
    endcase
  endfunction

  // Code the search must reach, from design/rcbank.py
  function automatic int rc_code_of(input int i);
    case (i)
      0: return 4;
      1, 2: return 0;
      3: return 1;
      4: return 3;
      5: return 5;
      6: return 6;
      default: return 7;
    endcase
  endfunction

  // Bank capacitance of each code from the RC tuning table, for the trial sequence
  function automatic real bank_of(input int code);
    case (code)
      0: return 1.347;
      1: return 1.268;
      2: return 1.181;
      3: return 1.102;
      4: return 0.997;
      5: return 0.918;
      6: return 0.831;
      default: return 0.752;
    endcase
  endfunction

  // Clock with rising edges at 1 ns + n T, reset released on the third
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

  // Count failed checks
  int failures = 0;
  int checks = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("logic testbench: FAIL %s", what);
    end
  endtask

  // Per-case records
  logic [24:0] trace[CASES][TRACE];
  int late_changes[CASES];
  int rst2_pulses[CASES];
  int rst2_cycles[CASES];
  int other_resets[CASES];

  // Count falling edges from the reset release
  int cycle = 0;
  always @(negedge clk) if (rst_n === 1'b1) cycle <= cycle + 1;

  // Run each case on its own logic and quantizer model
  genvar i;
  for (i = 0; i < CASES; i++) begin : cases
    logic [24:0] pins_out;
    logic [2:0] q;
    logic rc_cmp;

    cal_fsm_pins dut (
        .pins_in ({rc_cmp, q, rst_n, clk}),
        .pins_out(pins_out)
    );

    // Let the comparators settle for one cycle after a trim, half or cal step: each
    // decision takes the values held at the rising edge before it, so a logic that
    // reads the decision less than a cycle after its trial bit reads the old trim.
    logic [4:0] t0_settled, t1_settled, t2_settled;
    logic half_settled, cal_settled;
    always @(posedge clk) begin
      t0_settled <= pins_out[4:0];
      t1_settled <= pins_out[9:5];
      t2_settled <= pins_out[14:10];
      half_settled <= pins_out[15];
      cal_settled <= pins_out[19];
    end

    quantizer_model #(
        .OFFSET0(offset_of(i, 0)),
        .OFFSET1(offset_of(i, 1)),
        .OFFSET2(offset_of(i, 2)),
        .TRIM_STEP(step_of(i)),
        .RC_RAW(rc_of(i))
    ) quantizer (
        .y(y),
        .clk(clk),
        .cal(cal_settled),
        .half(half_settled),
        .t0(t0_settled),
        .t1(t1_settled),
        .t2(t2_settled),
        .rc(pins_out[18:16]),
        .rc_start(pins_out[24]),
        .q(q),
        .rc_cmp(rc_cmp)
    );

    // Record the outputs 1 ns after each falling edge
    always @(negedge clk) begin
      #1.0;
      if (cycle >= 0 && cycle < TRACE) trace[i][cycle] = pins_out;
      if (pins_out[21] === 1'b1 && pins_out[20] === 1'b0) rst2_cycles[i]++;
      if (cycle > DONE_CYCLES && (pins_out[20] !== 1'b0 || pins_out[22] !== 1'b0)) other_resets[i]++;
    end

    // Outputs may change only on a falling edge, once reset is released
    always @(pins_out) if (rst_n === 1'b1 && clk !== 1'b0) late_changes[i]++;
    always @(posedge pins_out[21]) if (cycle > DONE_CYCLES) rst2_pulses[i]++;
  end

  // Reference MSB-first search over the bank table: the trial code of each window
  function automatic int rc_trial(input int i, input int window);
    int code = 0;
    for (int w = 0; w < window; w++)
      if (rc_of(i) * bank_of(code | (4 >> w)) > RC_THRESHOLD) code |= 4 >> w;
    return code | (4 >> window);
  endfunction

  // Check the RC tuning windows and the final bank code of one case
  task automatic check_rc(input int i);
    int windows = 0;
    int length = 0;
    logic [2:0] code;
    for (int c = 2; c < TRACE; c++) begin
      if (trace[i][c][24] === 1'b0) begin
        if (length == 0) begin
          check(c == BIAS_WAIT + windows * (RC_CHARGE + 1),
                $sformatf("case %0d: RC window %0d starts at cycle %0d", i, windows, c));
          code = trace[i][c][18:16];
          check(code == rc_trial(i, windows),
                $sformatf("case %0d: RC window %0d tries code %0d, not %0d", i, windows, code,
                          rc_trial(i, windows)));
        end
        length++;
      end else if (length > 0) begin
        check(length == RC_CHARGE, $sformatf("case %0d: RC window %0d lasts %0d cycles", i, windows, length));
        windows++;
        length = 0;
      end
    end
    check(windows == 3, $sformatf("case %0d: %0d RC decisions, not 3", i, windows));
    code = trace[i][TRACE-1][18:16];
    check(code == rc_code_of(i),
          $sformatf("case %0d: R*C %.2f ends at bank code %0d, not %0d", i, rc_of(i), code, rc_code_of(i)));
    $display("logic testbench: case %0d: R*C %.2f tuned to bank code %0d (%.3f of design)", i, rc_of(i),
             code, rc_of(i) * bank_of(code));
  endtask

  // Check each final trim code against the ideal one for its offset and step
  task automatic check_trim(input int i);
    for (int k = 0; k < 3; k++) begin
      logic [4:0] code;
      real ideal, residual;
      code = trace[i][DONE_CYCLES][5*k+:5];
      ideal = 15.5 + offset_of(i, k) / step_of(i);
      residual = step_of(i) * ($itor(code) - 15.5) - offset_of(i, k);
      if (ideal < 0.0)
        check(code == 5'd0, $sformatf("case %0d: comparator %0d below the range ends at %0d", i, k, code));
      else if (ideal > 31.0)
        check(code == 5'd31, $sformatf("case %0d: comparator %0d above the range ends at %0d", i, k, code));
      else
        check($itor(code) - ideal <= 0.5 + 1e-6 && ideal - $itor(code) <= 0.5 + 1e-6,
              $sformatf("case %0d: comparator %0d code %0d, ideal %.2f", i, k, code, ideal));
      check(trace[i][TRACE-1][5*k+:5] === code,
            $sformatf("case %0d: comparator %0d code moved after done", i, k));
      $display("logic testbench: case %0d: comparator %0d offset %+.1f mV, code %0d (ideal %.2f), trip point %+.2f mV",
               i, k, 1e3 * offset_of(i, k), code, ideal, 1e3 * residual);
    end
  endtask

  // Check the calibration sequence and the release of one case
  task automatic check_release(input int i);
    int cal_rise = -1, cal_fall = -1, half_rise = -1, half_fall = -1, done_rise = -1;
    int hold_fall[3] = '{-1, -1, -1};
    for (int c = 2; c < TRACE; c++) begin
      if (trace[i][c][19] && !trace[i][c-1][19]) cal_rise = c;
      if (!trace[i][c][19] && trace[i][c-1][19]) cal_fall = c;
      if (trace[i][c][15] && !trace[i][c-1][15]) half_rise = c;
      if (!trace[i][c][15] && trace[i][c-1][15]) half_fall = c;
      if (trace[i][c][23] && !trace[i][c-1][23]) done_rise = c;
      for (int k = 0; k < 3; k++) if (!trace[i][c][20+k] && trace[i][c-1][20+k]) hold_fall[k] = c;
    end
    check(trace[i][1][22:20] === 3'b111 && trace[i][1][23] === 1'b0 && trace[i][1][19] === 1'b0,
          $sformatf("case %0d: shorts and dump held, done and cal low after reset", i));
    check(cal_rise > BIAS_WAIT + 3 * RC_CHARGE + 2 && cal_rise == half_rise,
          $sformatf("case %0d: cal and half rise together after RC tuning (%0d, %0d)", i, cal_rise, half_rise));
    check(cal_fall > cal_rise && half_fall == cal_fall,
          $sformatf("case %0d: half falls with cal (%0d, %0d)", i, half_fall, cal_fall));
    for (int k = 0; k < 3; k++)
      check(hold_fall[k] == cal_fall + RELEASE_DELAY,
            $sformatf("case %0d: %s released at cycle %0d, cal fell at %0d", i,
                      k == 0 ? "rst1" : k == 1 ? "rst2" : "dump", hold_fall[k], cal_fall));
    check(done_rise == cal_fall + RELEASE_DELAY,
          $sformatf("case %0d: done rises at cycle %0d, with the release", i, done_rise));
    check(done_rise == DONE_CYCLES && done_rise <= DONE_LIMIT,
          $sformatf("case %0d: done after %0d cycles, not %0d", i, done_rise, DONE_CYCLES));
    if (i == 0)
      $display("logic testbench: cal from cycle %0d to %0d, release and done at %0d", cal_rise, cal_fall,
               done_rise);
  endtask

  // Drive y for a number of cycles, changing it just after a falling edge
  task automatic drive(input real level, input int count);
    @(negedge clk);
    #1.0 y = level;
    repeat (count - 1) @(negedge clk);
  endtask

  // Run end-code sequences and count the reset pulses on rst2 in every case
  task automatic check_watch(input string what, input int expected, input real level_a, input int count_a,
                             input real level_b, input int count_b, input real level_c, input int count_c);
    int pulses_start[CASES];
    int cycles_start[CASES];
    for (int i = 0; i < CASES; i++) begin
      pulses_start[i] = rst2_pulses[i];
      cycles_start[i] = rst2_cycles[i];
    end
    if (count_a > 0) drive(level_a, count_a);
    if (count_b > 0) drive(level_b, count_b);
    if (count_c > 0) drive(level_c, count_c);
    drive(0.1, 4);
    for (int i = 0; i < CASES; i++) begin
      check(rst2_pulses[i] - pulses_start[i] == expected,
            $sformatf("case %0d: %s gave %0d reset pulses, not %0d", i, what, rst2_pulses[i] - pulses_start[i],
                      expected));
      check(rst2_cycles[i] - cycles_start[i] == expected,
            $sformatf("case %0d: %s held rst2 for %0d cycles", i, what, rst2_cycles[i] - cycles_start[i]));
    end
    $display("logic testbench: watch: %s: %0d pulse(s) on rst2 in case 0", what, rst2_pulses[0] - pulses_start[0]);
  endtask

  // Run the calibration and then the overload watch
  initial begin
    $display("logic testbench: %0d cases, reset released at %.3f ns", CASES, 1.0 + 2 * PERIOD + 0.5);
    #(1.0 + 2 * PERIOD + 0.5) rst_n = 1'b1;
    wait (cycle == TRACE + 2);
    #1.0;

    $display("logic testbench: checking RC tuning, trim search and release");
    for (int i = 0; i < CASES; i++) begin
      check_rc(i);
      check_trim(i);
      check_release(i);
    end

    $display("logic testbench: checking the overload watch (count %0d)", WATCH_COUNT);
    check_watch("valid codes", 0, 0.1, 12, 0.0, 0, 0.0, 0);
    check_watch("one short of the count of 111", 0, 0.5, WATCH_COUNT - 1, 0.0, 0, 0.0, 0);
    check_watch("one short of the count of 000", 0, -0.5, WATCH_COUNT - 1, 0.0, 0, 0.0, 0);
    check_watch("the count of 111", 1, 0.5, WATCH_COUNT, 0.0, 0, 0.0, 0);
    check_watch("the count of 000", 1, -0.5, WATCH_COUNT, 0.0, 0, 0.0, 0);
    check_watch("000 then 111 up to the count", 1, -0.5, 4, 0.5, WATCH_COUNT - 4, 0.0, 0);
    check_watch("a valid code inside the run", 0, 0.5, WATCH_COUNT - 2, 0.1, 1, 0.5, WATCH_COUNT - 2);
    check_watch("twice the count", 2, 0.5, 2 * WATCH_COUNT, 0.0, 0, 0.0, 0);

    for (int i = 0; i < CASES; i++) begin
      check(late_changes[i] == 0, $sformatf("case %0d: %0d output changes away from a falling edge", i,
                                            late_changes[i]));
      check(other_resets[i] == 0, $sformatf("case %0d: rst1 or dump asserted %0d times after done", i,
                                            other_resets[i]));
    end

    $display("logic testbench: done, %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that never finishes, with no figure
  initial begin
    #(1000 * PERIOD);
    $display("logic testbench: error: the run did not finish in 1000 cycles");
    $fatal(1);
  end

endmodule
