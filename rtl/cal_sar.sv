// Successive-approximation search of the transconductor DAC code, with the replica's trial sequence.
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,    // asynchronous assert, synchronised release
    input  logic       cmp,      // replica Gm above target
    output logic [5:0] code,
    output logic       cal_en,   // SC phases running
    output logic       done,
    output logic       settle,   // replica output on its dump, P and N reset in phi2
    output logic       sel_p,    // replica output integrates on P
    output logic       sel_n,    // replica output integrates on N
    output logic       chop,     // replica input above vcm
    output logic       strobe    // comparator evaluates
);

  localparam int unsigned TRIAL_CYCLES = 5;  // one settle cycle, then P N N P

  logic [1:0] reset_sync;
  logic [5:0] code_q;
  logic [5:0] pending;  // bit decided by the running strobe
  logic       running;
  logic       last;
  logic [2:0] phase;
  logic [2:0] bit_index;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  // SEARCH AND TRIAL SEQUENCE
  // The code rests at mid-scale in reset, so the bias has settled on the first
  // trial's code before the search starts. Each cycle's Csc dump comes at its
  // start (phi1, clock high), before the output node has moved, so the packet
  // does not depend on the integrated voltage.
  always_ff @(posedge clk or negedge reset_sync[1]) begin
    if (!reset_sync[1]) begin
      code_q    <= 6'b100000;
      pending   <= '0;
      cal_en    <= 1'b0;
      done      <= 1'b0;
      running   <= 1'b0;
      last      <= 1'b0;
      phase     <= '0;
      bit_index <= 3'd5;
      settle    <= 1'b1;
      sel_p     <= 1'b0;
      sel_n     <= 1'b0;
      strobe    <= 1'b0;
    end else begin
      if (strobe) begin
        code_q <= code;
        strobe <= 1'b0;
      end

      if (!running && !done && !last) begin
        running <= 1'b1;
        cal_en  <= 1'b1;
        phase   <= '0;
      end else if (last) begin
        last    <= 1'b0;
        done    <= 1'b1;
        cal_en  <= 1'b0;
      end else if (running) begin
        if (phase == 3'(TRIAL_CYCLES - 1)) begin
          phase   <= '0;
          settle  <= 1'b1;
          sel_p   <= 1'b0;
          strobe  <= 1'b1;
          pending <= 6'b1 << bit_index;
          if (bit_index == 3'd0) begin
            running <= 1'b0;
            last    <= 1'b1;
          end else begin
            code_q[bit_index - 3'd1] <= 1'b1;
            bit_index <= bit_index - 3'd1;
          end
        end else begin
          phase  <= phase + 3'd1;
          settle <= 1'b0;
          sel_p  <= (phase == 3'd0) || (phase == 3'd3);
          sel_n  <= (phase == 3'd1) || (phase == 3'd2);
        end
      end
    end
  end

  // The decided bit follows the comparator through the strobe cycle, so the DAC
  // moves a few nanoseconds after the trial ends and the new code has the whole
  // settle cycle. The comparator's latch holds its previous result until it
  // regenerates, which gives a glitch of a few nanoseconds on that bit only.
  assign code = strobe ? ((code_q & ~pending) | (cmp ? 6'b0 : pending)) : code_q;
  assign chop = !sel_n;

endmodule
