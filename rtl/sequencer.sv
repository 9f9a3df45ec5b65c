// Larquant row timing, shared by the sequencer and every column

`timescale 1ns / 1ps

package larquant_timing;

  // Row, in clock cycles from the end of reset
  localparam int ROW_CYCLES      = 219;
  localparam int AZ_END          = 20;
  localparam int SAMPLE_END      = 22;
  localparam int RESET_START     = 26;
  localparam int TRANSFER_START  = 104;
  localparam int TRANSFER_END    = 138;
  localparam int SIGNAL_START    = 141;

  // Conversion, in counts from its first cycle
  localparam int CONVERSION_CYCLES = 78;
  localparam int COARSE_CYCLES     = 18;
  localparam int TOP_LEVEL         = 17;
  localparam int RUN_CYCLES        = 76;
  localparam int TAP_LEVEL         = 31;

  // Column decisions, in decision counts. The decision seen at count 76 is the one taken on
  // the last rising edge with run high, which closes the 76-cycle fine window.
  localparam int LAST_COARSE_DECISION = 18;
  localparam int GUARD                = 4;
  localparam int LAST_FINE_DECISION   = RUN_CYCLES;
  localparam int RESULT_COUNT         = LAST_FINE_DECISION + 1;

  // Raw field read when its event never came
  localparam int NO_COARSE = 31;

endpackage

// The sequencer runs the row on the falling clock edge: auto-zero and sampling, the reset
// conversion, the transfer of the signal level and the signal conversion, then the next row.
// Every analog control is a register on that edge. The conversion count and phase go to the
// columns, which sample them on the rising edge half a cycle later.

module sequencer
  import larquant_timing::*;
(
  input  logic       clk,
  input  logic       rst_n,

  output logic [4:0] level,
  output logic       az,
  output logic       sample,
  output logic       coarse,
  output logic       hold_release,
  output logic       run,
  // bits 4 to 1 of the level on each staircase bus; level bit 0 picks the bus
  output logic [3:0] even_tap,
  output logic [3:0] odd_tap,

  output logic [6:0] count,
  output logic       converting,
  output logic       signal_phase
);

  logic [7:0] row;
  logic [7:0] row_next;

  logic [4:0] level_next;
  logic       az_next;
  logic       sample_next;
  logic       coarse_next;
  logic       hold_release_next;
  logic       run_next;
  logic [4:0] level_after;
  logic [3:0] even_next;
  logic [3:0] odd_next;
  logic [6:0] count_next;
  logic [4:0] count_level;
  logic       converting_next;
  logic       signal_next;

  // Decode of the coming cycle
  assign row_next = (row == 8'(ROW_CYCLES - 1)) ? 8'd0 : row + 8'd1;

  always_comb begin
    converting_next = 1'b0;
    signal_next     = 1'b0;
    count_next      = 7'd0;
    if (row_next >= 8'(RESET_START) && row_next < 8'(RESET_START + CONVERSION_CYCLES)) begin
      converting_next = 1'b1;
      count_next      = 7'(row_next - 8'(RESET_START));
    end else if (row_next >= 8'(SIGNAL_START) && row_next < 8'(SIGNAL_START + CONVERSION_CYCLES)) begin
      converting_next = 1'b1;
      signal_next     = 1'b1;
      count_next      = 7'(row_next - 8'(SIGNAL_START));
    end
  end

  assign count_level = count_next[4:0];

  always_comb begin
    az_next     = row_next < 8'(AZ_END);
    sample_next = row_next < 8'(SAMPLE_END)
               || (row_next >= 8'(TRANSFER_START) && row_next < 8'(TRANSFER_END));

    run_next     = converting_next && count_next < 7'(RUN_CYCLES);
    coarse_next  = converting_next && count_next < 7'(COARSE_CYCLES);
    hold_release_next = !run_next;

    // The staircase sits at the tap only while a column samples. Elsewhere it rests at level 0,
    // so the comparators' last decision before a conversion is a clear "below" and no stale
    // comp_f can set a hold at the first coarse edge.
    if (run_next && count_next <= 7'(TOP_LEVEL))
      level_next = count_level;
    else if (run_next)
      level_next = 5'(TOP_LEVEL);
    else if (sample_next)
      level_next = 5'(TAP_LEVEL);
    else
      level_next = 5'd0;
  end

  // Staircase buses. The bus of the level's parity carries the level; the idle bus already
  // holds the next level of its own parity, so the ramp generator selects that tap a cycle
  // before it is used. After level 17 and at the tap the next level is 0; after a
  // conversion's last count the next level is the tap, which the odd bus prepares.
  assign level_after = level_next + 5'd1;

  always_comb begin
    if (!level_next[0]) begin
      even_next = level_next[4:1];
      odd_next  = (converting_next && !run_next) ? 4'b1111 : level_after[4:1];
    end else begin
      odd_next  = level_next[4:1];
      even_next = (level_next == 5'(TOP_LEVEL) || level_next == 5'(TAP_LEVEL))
                ? 4'd0 : level_after[4:1];
    end
  end

  // Row registers, idle at auto-zero during reset
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row          <= 8'd0;
      level        <= 5'(TAP_LEVEL);
      az           <= 1'b1;
      sample       <= 1'b1;
      coarse       <= 1'b0;
      hold_release <= 1'b1;
      run          <= 1'b0;
      even_tap     <= 4'd0;
      odd_tap      <= 4'b1111;
      count        <= 7'd0;
      converting   <= 1'b0;
      signal_phase <= 1'b0;
    end else begin
      row          <= row_next;
      level        <= level_next;
      az           <= az_next;
      sample       <= sample_next;
      coarse       <= coarse_next;
      hold_release <= hold_release_next;
      run          <= run_next;
      even_tap     <= even_next;
      odd_tap      <= odd_next;
      count        <= count_next;
      converting   <= converting_next;
      signal_phase <= signal_next;
    end
  end

endmodule
