// Livaro calibration and overload watch
`timescale 1ns / 1ps

module cal_fsm #(
    parameter int BIAS_WAIT = 48,
    parameter int RC_CHARGE = 8,
    parameter int SETTLE_START = 4,
    parameter int SETTLE_STEP = 3,
    parameter int RELEASE_DELAY = 2,
    parameter int WATCH_COUNT = 9
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] cmp,
    input  logic       rc_cmp,
    output logic [4:0] t0,
    output logic [4:0] t1,
    output logic [4:0] t2,
    output logic       half,
    output logic [2:0] rc,
    output logic       cal,
    output logic       rst1,
    output logic       rst2,
    output logic       dump,
    output logic       done,
    output logic       rc_start
);

  typedef enum logic [2:0] {
    BIAS,
    EMPTY,
    CHARGE,
    START,
    TRIAL,
    DECIDE,
    RELEASE,
    RUN
  } state_t;

  state_t state;
  logic [4:0] trim[3];
  logic [2:0] bit_index;
  logic [5:0] count;
  logic [5:0] end_run;
  logic [1:0] rc_index;
  logic hold, watch;

  // Registers change on the falling edge, as the retime latches do, so the loop
  // closes on a retime edge and the comparator outputs are sampled once settled.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= BIAS;
      rc <= 3'b100;
      rc_index <= 2'd2;
      rc_start <= 1'b1;
      trim[0] <= 5'd16;
      trim[1] <= 5'd16;
      trim[2] <= 5'd16;
      bit_index <= 3'd4;
      count <= '0;
      end_run <= '0;
      cal <= 1'b0;
      hold <= 1'b1;
      half <= 1'b0;
      watch <= 1'b0;
      done <= 1'b0;
    end else begin
      case (state)
        // hold the RC replica empty while the bias settles
        BIAS: begin
          count <= count + 1'b1;
          if (count == 6'(BIAS_WAIT - 1)) begin
            count <= '0;
            rc <= 3'b100;
            state <= CHARGE;
            rc_start <= 1'b0;
          end
        end

        // empty the replica for one cycle with the next trial bit set
        EMPTY: begin
          rc_start <= 1'b0;
          state <= CHARGE;
        end

        // charge the replica; a high rc_cmp reads R*C above target, so the bit stays
        // and the bank shrinks
        CHARGE: begin
          count <= count + 1'b1;
          if (count == 6'(RC_CHARGE - 1)) begin
            count <= '0;
            rc_start <= 1'b1;
            if (!rc_cmp) rc[rc_index] <= 1'b0;
            if (rc_index == 2'd0) begin
              state <= START;
            end else begin
              rc[rc_index - 1'b1] <= 1'b1;
              rc_index <= rc_index - 1'b1;
              state <= EMPTY;
            end
          end
        end

        // connect the comparators to their thresholds and let them settle
        START: begin
          cal <= 1'b1;
          half <= 1'b1;
          count <= count + 1'b1;
          if (count == 6'(SETTLE_START - 1)) begin
            count <= '0;
            for (int k = 0; k < 3; k++) trim[k] <= 5'd16;
            state <= DECIDE;
          end
        end

        // set the trial bit of all three codes
        TRIAL: begin
          for (int k = 0; k < 3; k++) trim[k][bit_index] <= 1'b1;
          count <= '0;
          state <= DECIDE;
        end

        // Keep the bit while the comparator still reads its input as above its trip
        // point. The trial bit is always set here, so the decision is loaded as the
        // bit itself: that puts cmp on the last gate before the register, where the
        // 6 ns comparator delay leaves it 1.8 ns.
        DECIDE: begin
          count <= count + 1'b1;
          if (count == 6'(SETTLE_STEP - 1)) begin
            count <= '0;
            for (int k = 0; k < 3; k++) trim[k][bit_index] <= cmp[k];
            if (bit_index == 3'd0) begin
              cal <= 1'b0;
              half <= 1'b0;
              state <= RELEASE;
            end else begin
              bit_index <= bit_index - 1'b1;
              state <= TRIAL;
            end
          end
        end

        // release shorts and dump once the first DAC code comes from a conversion
        RELEASE: begin
          count <= count + 1'b1;
          if (count == 6'(RELEASE_DELAY - 1)) begin
            count <= '0;
            hold <= 1'b0;
            done <= 1'b1;
            state <= RUN;
          end
        end

        // reset INT2 and the S/H after a run of end codes (000 and 111 alike)
        RUN: begin
          watch <= 1'b0;
          if (cmp == 3'b000 || cmp == 3'b111) begin
            if (end_run == 6'(WATCH_COUNT - 1)) begin
              watch <= 1'b1;
              end_run <= '0;
            end else begin
              end_run <= end_run + 1'b1;
            end
          end else begin
            end_run <= '0;
          end
        end

        default: state <= BIAS;
      endcase
    end
  end

  assign t0 = trim[0];
  assign t1 = trim[1];
  assign t2 = trim[2];
  assign rst1 = hold;
  assign rst2 = hold | watch;
  assign dump = hold;

endmodule
