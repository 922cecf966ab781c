// Power-up offset calibration of the track-and-hold trim DAC.
`timescale 1ns/1ps

module th_cal (
    input  logic       clk, rst_n, cmp,
    output logic       short_en, cmp_en, cmp_swap, cal_done,
    output logic [6:0] trim    // half steps, bit 0 is the DAC's half unit
);

  typedef enum logic [2:0] {SETTLE, SEARCH, APPLY, RELEASE, IDLE} state_t;

  localparam logic [2:0] SETTLE_LAST = 3'd5;  // with the two synchroniser edges, 8 cycles
  localparam logic [2:0] DECIDE = 3'd3;

  state_t     state;
  logic [1:0] reset_sync;
  logic [2:0] count;
  logic [5:0] pointer;       // one-hot trial bit
  logic [5:0] first_code;    // result of the first search
  logic [5:0] search_code;   // trial code, the upper six bits of trim
  logic [5:0] decided;       // trial code after this decision
  logic [6:0] mean_code;     // sum of both searches and one half step
  logic       keep;
  logic       decide;

  // RESET RELEASE
  // Deassertion is synchronised so that every register leaves reset on the same edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  // DECISION
  // The swapped search sees the output with inverted sign, so a high comparator keeps the bit.
  assign keep      = cmp_swap ? cmp : !cmp;
  assign decide    = (state == SEARCH) && (count == DECIDE);
  assign decided   = keep ? search_code : search_code & ~pointer;

  // MEAN CODE
  // The half unit stays off in the searches, so search code k and applied code 2k carry the same
  // current. A search ends on the last code below the balance, so in half steps the middle of its
  // last step is 2c + 1, and the mean of the two searches is c1 + c2 + 1.
  assign search_code = trim[6:1];
  assign mean_code   = {1'b0, first_code} + {1'b0, search_code} + 7'd1;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= SETTLE;
      count      <= '0;
      pointer    <= 6'b100000;
      first_code <= '0;
      trim       <= 7'd64;
      cmp_swap   <= 1'b0;
      short_en   <= 1'b1;
      cal_done   <= 1'b0;
    end else if (reset_sync[1]) begin
      case (state)
        SETTLE: begin
          count <= count + 3'd1;
          if (count == SETTLE_LAST) begin
            count <= '0;
            state <= SEARCH;
          end
        end

        SEARCH: begin
          count <= count + 3'd1;
          if (decide) begin
            count <= '0;
            if (!pointer[0]) begin
              trim    <= {decided | (pointer >> 1), 1'b0};
              pointer <= pointer >> 1;
            end else if (!cmp_swap) begin
              first_code <= decided;
              trim       <= 7'd64;
              pointer    <= 6'b100000;
              cmp_swap   <= 1'b1;
            end else begin
              trim  <= {decided, 1'b0};
              state <= APPLY;
            end
          end
        end

        APPLY: begin
          trim  <= mean_code;
          state <= RELEASE;
        end

        RELEASE: begin
          short_en <= 1'b0;
          cal_done <= 1'b1;
          state    <= IDLE;
        end

        default: ;
      endcase
    end
  end

  // COMPARATOR REQUEST
  // Registered on the falling edge, so cmp_en settles before the strobe window opens late in
  // the hold phase and holds until the next falling edge. Gating it with that window cannot race.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) cmp_en <= 1'b0;
    else        cmp_en <= decide;

endmodule
