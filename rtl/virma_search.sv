// Successive-approximation search of the VIRMA bias trim code, run after every power-down release.
`timescale 1ns / 1ps

module virma_search #(
  parameter logic [4:0] RESET_CODE = 5'd10,  // nearest the typical trim
  parameter int WAIT_CYCLES = 8,
  parameter int SETTLE_CYCLES = 4
) (
  input  logic       clk,
  input  logic       pd,
  input  logic       cmp,   // high: replica gm above target
  output logic [4:0] code,
  output logic       done
);

  typedef enum logic [1:0] {
    WAITING,
    TRIAL,
    HOLDING
  } state_t;

  state_t     state;
  logic       gated_clock;
  logic [1:0] sync;
  logic [3:0] count;
  logic [2:0] bit_index;

  // CLOCK GATE
  // Static and-gate ahead of every flop, so the clock tree stops in power-down.
  // A release of pd while clk is high gives a short first pulse; only the
  // synchroniser's first flop can take anything from it.
`ifdef SYNTHESIS
  // Synthesis is given the kit's cell, because it maps the gate freely and can
  // put an inverter on clk, which would toggle in power-down.
  sky130_fd_sc_hd__and2b_1 clock_gate (.A_N(pd), .B(clk), .X(gated_clock));
`else
  assign gated_clock = clk & ~pd;
`endif

  // RELEASE SYNCHRONISER
  always_ff @(posedge gated_clock or posedge pd) begin
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};
  end

  // SEARCH AND HOLD
  // cmp is sampled without a synchroniser: it has had SETTLE_CYCLES to settle
  // after the code edge, and a late decision lands on one flop of one bit.
  always_ff @(posedge gated_clock or posedge pd) begin
    if (pd) begin
      state     <= WAITING;
      count     <= '0;
      bit_index <= 3'd4;
      code      <= RESET_CODE;
      done      <= 1'b0;
    end else if (sync[1]) begin
      case (state)
        WAITING: begin
          if (count == 4'(WAIT_CYCLES - 1)) begin
            state <= TRIAL;
            count <= '0;
            code  <= 5'b10000;
          end else begin
            count <= count + 4'd1;
          end
        end

        TRIAL: begin
          if (count == 4'(SETTLE_CYCLES - 1)) begin
            count <= '0;
            if (cmp) code[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state <= HOLDING;
              done  <= 1'b1;
            end else begin
              code[bit_index - 3'd1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end else begin
            count <= count + 4'd1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
