// A column samples its comparators and hold on the rising edge, where the sequencer's count
// names the decision just taken. It takes the coarse count N from the first hold and, after the
// guard, the fine counts of comparators F and C. The signal conversion then subtracts the reset
// code of the path that it used (F if F was still high after the guard, else C).

`timescale 1ns / 1ps

module column_logic
  import larquant_timing::*;
(
  input  logic       clk,
  input  logic       rst_n,

  input  logic       comp_f,
  input  logic       comp_c,
  input  logic       hold,

  input  logic [6:0] count,
  input  logic       converting,
  input  logic       signal_phase,

  output logic [9:0] code,
  output logic       f_valid,
  output logic       c_used,
  output logic       overrange,
  output logic       reset_miss,

  output logic [4:0] signal_coarse,
  output logic [6:0] signal_fine_f,
  output logic [6:0] signal_fine_c,
  output logic [4:0] reset_coarse,
  output logic [6:0] reset_fine_f,
  output logic [6:0] reset_fine_c,

  output logic       reset_done,
  output logic       signal_done
);

  // Working registers of the conversion in progress
  logic       held;
  logic [4:0] hold_decision;
  logic       f_armed;
  logic [6:0] fine_f;
  logic [6:0] fine_c;

  logic [6:0] first_fine;
  logic [4:0] coarse_now;
  logic       use_f;
  logic       use_c;
  logic [6:0] signal_fine;
  logic [6:0] reset_fine;
  logic       reset_found;
  logic [13:0] difference;
  logic       negative;
  logic [9:0] difference_low;
  logic [9:0] code_next;
  logic       reset_miss_next;

  // A fine count of zero means no trip, because no trip can come before decision 6.
  always_comb begin
    first_fine = 7'(hold_decision) + 7'(GUARD + 1);
    coarse_now = held ? hold_decision - 5'd1 : 5'(NO_COARSE);

    use_f = held && fine_f != 7'd0;
    use_c = held && !use_f && fine_c != 7'd0;

    signal_fine = use_f ? fine_f : fine_c;
    reset_fine  = use_f ? reset_fine_f : reset_fine_c;
    reset_found = reset_fine != 7'd0;
  end

  // Per-path CDS: D = 64 (Ns - Nr) - (Ys - Yr), so the C path's +32 cancels
  assign difference = 14'({coarse_now, 6'd0}) - 14'({reset_coarse, 6'd0})
                    - 14'(signal_fine) + 14'(reset_fine);
  assign negative       = difference[13];
  assign difference_low = difference[9:0];

  always_comb begin
    reset_miss_next = 1'b0;
    if (!held)
      code_next = 10'd1023;
    else if (!(use_f || use_c))
      code_next = 10'd0;
    else if (!reset_found) begin
      code_next       = 10'd0;
      reset_miss_next = 1'b1;
    end else if (negative)
      code_next = 10'd0;
    else if (difference > 14'd1023)
      code_next = 10'd1023;
    else
      code_next = difference_low;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held          <= 1'b0;
      hold_decision <= 5'd0;
      f_armed       <= 1'b0;
      fine_f        <= 7'd0;
      fine_c        <= 7'd0;
      code          <= 10'd0;
      f_valid       <= 1'b0;
      c_used        <= 1'b0;
      overrange     <= 1'b0;
      reset_miss    <= 1'b0;
      signal_coarse <= 5'(NO_COARSE);
      signal_fine_f <= 7'd0;
      signal_fine_c <= 7'd0;
      reset_coarse  <= 5'(NO_COARSE);
      reset_fine_f  <= 7'd0;
      reset_fine_c  <= 7'd0;
      reset_done    <= 1'b0;
      signal_done   <= 1'b0;
    end else begin
      reset_done  <= 1'b0;
      signal_done <= 1'b0;

      if (converting) begin
        // Decision 0 was taken before the conversion started
        if (count == 7'd0) begin
          held          <= 1'b0;
          hold_decision <= 5'd0;
          f_armed       <= 1'b0;
          fine_f        <= 7'd0;
          fine_c        <= 7'd0;
        end else if (count <= 7'(LAST_FINE_DECISION)) begin
          // Coarse count
          if (!held && hold && count <= 7'(LAST_COARSE_DECISION)) begin
            held          <= 1'b1;
            hold_decision <= count[4:0];
          end

          // Fine counts after the guard
          if (held && count == first_fine)
            f_armed <= comp_f;
          if (held && count > first_fine && f_armed && fine_f == 7'd0 && !comp_f)
            fine_f <= count;
          if (held && count >= first_fine && fine_c == 7'd0 && !comp_c)
            fine_c <= count;
        end else if (count == 7'(RESULT_COUNT)) begin
          if (signal_phase) begin
            code          <= code_next;
            f_valid       <= use_f;
            c_used        <= use_c;
            overrange     <= !held;
            reset_miss    <= reset_miss_next;
            signal_coarse <= coarse_now;
            signal_fine_f <= fine_f;
            signal_fine_c <= fine_c;
            signal_done   <= 1'b1;
          end else begin
            reset_coarse <= coarse_now;
            reset_fine_f <= fine_f;
            reset_fine_c <= fine_c;
            reset_done   <= 1'b1;
          end
        end
      end
    end
  end

endmodule
