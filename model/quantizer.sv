// Livaro quantizer model
`timescale 1ns / 1ps

module quantizer_model #(
    parameter real V_THR = 0.25,
    parameter real OFFSET0 = 0.0,
    parameter real OFFSET1 = 0.0,
    parameter real OFFSET2 = 0.0,
    parameter real TRIM_STEP = 80.0e-3 / 31.0,
    parameter real DELAY = 3.3,
    parameter real RC_RAW = 1.0,
    parameter real RC_THRESHOLD = 0.9575,
    parameter real CHARGE_TIME = 7.5 * 15.625,
    parameter real BANK_MIN = 0.752,
    parameter real BANK_W0 = 0.105,
    parameter real BANK_W1 = 0.221025,
    parameter real BANK_W2 = 0.4652576
) (
    input  real        y,
    input  logic       clk,
    input  logic       cal,
    input  logic       half,
    input  logic [4:0] t0,
    input  logic [4:0] t1,
    input  logic [4:0] t2,
    input  logic [2:0] rc,
    input  logic       rc_start,
    output logic [2:0] q,
    output logic       rc_cmp
);

  // Trip-point shift of a trim code in V: code 0 sits near -40 mV and code 31 near
  // +40 mV, and half lowers the trip point by half a step.
  function automatic real trim_shift(input logic [4:0] code, input logic half_on);
    return TRIM_STEP * ($itor(code) - 15.5 - (half_on ? 0.5 : 0.0));
  endfunction

  // Bank capacitance at a code, relative to the design value; a part is connected
  // while its bit is low
  function automatic real bank_ratio(input logic [2:0] code);
    return BANK_MIN * (1.0 + BANK_W0 * (code[0] ? 0.0 : 1.0) + BANK_W1 * (code[1] ? 0.0 : 1.0)
                       + BANK_W2 * (code[2] ? 0.0 : 1.0));
  endfunction

  // Input of one comparator against its own trip point. With cal high the comparator
  // sees its own threshold, so only its offset and the trim remain.
  function automatic real overdrive(input real threshold, input real offset,
                                    input logic [4:0] code);
    real seen;
    seen = cal ? 0.0 : y - threshold;
    return seen + offset - trim_shift(code, half);
  endfunction

  // Decide on the rising edge and drive q after the comparator delay
  logic [2:0] decision;
  always @(posedge clk) begin
    decision[0] = overdrive(-V_THR, OFFSET0, t0) > 0.0;
    decision[1] = overdrive(0.0, OFFSET1, t1) > 0.0;
    decision[2] = overdrive(V_THR, OFFSET2, t2) > 0.0;
    q <= #(DELAY) decision;
  end

  // Charge the replica from the fall of rc_start and compare it with the tap on each
  // rising edge. The ramp stays under the tap, and rc_cmp high, until the charge
  // time reaches the replica's R*C against the threshold.
  realtime charge_start;
  always @(negedge rc_start) charge_start = $realtime;

  always @(posedge clk) begin
    if (rc_start === 1'b0)
      rc_cmp <= #(DELAY) RC_RAW * bank_ratio(rc) * CHARGE_TIME
                         > RC_THRESHOLD * ($realtime - charge_start);
  end

endmodule
