// Directed cases for column_logic, one column a case, timed by the sequencer

`timescale 1ns / 1ps

module column_logic_tb;

  localparam int CASES = 13;

  // Comparator events as decision counts, 0 for never
  int reset_hold   [CASES];
  int reset_f_fall [CASES];
  int reset_c_fall [CASES];
  int signal_hold  [CASES];
  int signal_f_fall[CASES];
  int signal_c_rise[CASES];
  int signal_c_fall[CASES];

  initial begin
    // f_path
    reset_hold[0] = 2;  reset_f_fall[0] = 18; reset_c_fall[0] = 50;
    signal_hold[0] = 10; signal_f_fall[0] = 37; signal_c_rise[0] = 9;  signal_c_fall[0] = 69;
    // c_path: F falls inside the guard
    reset_hold[1] = 2;  reset_f_fall[1] = 17; reset_c_fall[1] = 49;
    signal_hold[1] = 6;  signal_f_fall[1] = 8;  signal_c_rise[1] = 5;  signal_c_fall[1] = 40;
    // overrange: C trips at the top level, F never does
    reset_hold[2] = 2;  reset_f_fall[2] = 16; reset_c_fall[2] = 48;
    signal_hold[2] = 0;  signal_f_fall[2] = 0;  signal_c_rise[2] = 18; signal_c_fall[2] = 0;
    // reset_miss: the reset lacks F, the signal needs it
    reset_hold[3] = 2;  reset_f_fall[3] = 5;  reset_c_fall[3] = 30;
    signal_hold[3] = 5;  signal_f_fall[3] = 45; signal_c_rise[3] = 4;  signal_c_fall[3] = 0;
    // clip_low
    reset_hold[4] = 2;  reset_f_fall[4] = 20; reset_c_fall[4] = 52;
    signal_hold[4] = 2;  signal_f_fall[4] = 25; signal_c_rise[4] = 1;  signal_c_fall[4] = 57;
    // clip_high: N = 0 in the reset, N = 17 in the signal
    reset_hold[5] = 1;  reset_f_fall[5] = 30; reset_c_fall[5] = 62;
    signal_hold[5] = 18; signal_f_fall[5] = 24; signal_c_rise[5] = 17; signal_c_fall[5] = 56;
    // f_window_end: F falls at the last decision
    reset_hold[6] = 2;  reset_f_fall[6] = 16; reset_c_fall[6] = 48;
    signal_hold[6] = 3;  signal_f_fall[6] = 76; signal_c_rise[6] = 2;  signal_c_fall[6] = 0;
    // no_path: F falls one decision too late, C never
    reset_hold[7] = 2;  reset_f_fall[7] = 16; reset_c_fall[7] = 48;
    signal_hold[7] = 3;  signal_f_fall[7] = 77; signal_c_rise[7] = 2;  signal_c_fall[7] = 0;
    // c_at_guard_end: both fall at the first decision after the guard
    reset_hold[8] = 2;  reset_f_fall[8] = 16; reset_c_fall[8] = 48;
    signal_hold[8] = 4;  signal_f_fall[8] = 9;  signal_c_rise[8] = 3;  signal_c_fall[8] = 9;
    // f_after_guard: F falls one decision after the guard
    reset_hold[9] = 2;  reset_f_fall[9] = 16; reset_c_fall[9] = 48;
    signal_hold[9] = 4;  signal_f_fall[9] = 10; signal_c_rise[9] = 3;  signal_c_fall[9] = 42;
    // hold_too_late: hold comes at decision 19
    reset_hold[10] = 2; reset_f_fall[10] = 16; reset_c_fall[10] = 48;
    signal_hold[10] = 19; signal_f_fall[10] = 40; signal_c_rise[10] = 18; signal_c_fall[10] = 0;
    // c_window_end: N = 17, F falls inside the guard, C at the last decision
    reset_hold[11] = 2; reset_f_fall[11] = 16; reset_c_fall[11] = 48;
    signal_hold[11] = 18; signal_f_fall[11] = 21; signal_c_rise[11] = 17; signal_c_fall[11] = 76;
    // c_too_late: as above with C one decision after the window
    reset_hold[12] = 2; reset_f_fall[12] = 16; reset_c_fall[12] = 48;
    signal_hold[12] = 18; signal_f_fall[12] = 21; signal_c_rise[12] = 17; signal_c_fall[12] = 77;
  end

  // Clock and reset. Unknowns are counted with a reduction XOR, because Icarus takes
  // if ($isunknown(...)) as true whatever the function returns.
  logic clk = 1'b0;
  logic rst_n;

  always #5 clk = ~clk;

  initial begin
    rst_n = 1'b0;
    #22 rst_n = 1'b1;
  end

  // Sequencer
  logic [4:0] level;
  logic       az, sample, coarse, hold_release, run;
  logic [3:0] even_tap, odd_tap;
  logic [6:0] count;
  logic       converting, signal_phase;

  sequencer row_sequencer (
    .clk (clk), .rst_n (rst_n),
    .level (level), .az (az), .sample (sample), .coarse (coarse),
    .hold_release (hold_release), .run (run),
    .even_tap (even_tap), .odd_tap (odd_tap),
    .count (count), .converting (converting), .signal_phase (signal_phase)
  );

  // One column a case
  int unknown_outputs = 0;

  for (genvar k = 0; k < CASES; k++) begin : cases
    logic       comp_f = 1'b0;
    logic       comp_c = 1'b0;
    logic       hold = 1'b0;
    logic [9:0] code;
    logic       f_valid, c_used, overrange, reset_miss;
    logic [4:0] signal_coarse, reset_coarse;
    logic [6:0] signal_fine_f, signal_fine_c, reset_fine_f, reset_fine_c;
    logic       reset_done, signal_done;

    column_logic column (
      .clk (clk), .rst_n (rst_n),
      .comp_f (comp_f), .comp_c (comp_c), .hold (hold),
      .count (count), .converting (converting), .signal_phase (signal_phase),
      .code (code), .f_valid (f_valid), .c_used (c_used),
      .overrange (overrange), .reset_miss (reset_miss),
      .signal_coarse (signal_coarse), .signal_fine_f (signal_fine_f),
      .signal_fine_c (signal_fine_c), .reset_coarse (reset_coarse),
      .reset_fine_f (reset_fine_f), .reset_fine_c (reset_fine_c),
      .reset_done (reset_done), .signal_done (signal_done)
    );

    // Comparators decide on the rising edge and move 1 ns later. The edge in count c takes
    // decision c + 1, and the column samples it one edge later.
    int decision;
    int hold_at, f_fall, c_rise, c_fall;

    always @(posedge clk) begin
      decision = converting ? int'(count) + 1 : 0;
      if (signal_phase) begin
        hold_at = signal_hold[k];
        f_fall  = signal_f_fall[k];
        c_rise  = signal_c_rise[k];
        c_fall  = signal_c_fall[k];
      end else begin
        hold_at = reset_hold[k];
        f_fall  = reset_f_fall[k];
        c_rise  = reset_hold[k] - 1;
        c_fall  = reset_c_fall[k];
      end
      #1;
      hold   <= hold_at != 0 && decision >= hold_at && decision <= 76;
      comp_f <= hold_at != 0 && decision >= hold_at && (f_fall == 0 || decision < f_fall);
      comp_c <= decision != 0 && decision >= c_rise && (c_fall == 0 || decision < c_fall);
    end

    always @(posedge clk)
      if (rst_n && (^{code, f_valid, c_used, overrange, reset_miss, signal_coarse,
                      signal_fine_f, signal_fine_c, reset_coarse, reset_fine_f,
                      reset_fine_c, reset_done, signal_done}) === 1'bx)
        unknown_outputs++;

    always @(posedge signal_done) begin
      #1;
      $display("case=%0d n=%0d yf=%0d yc=%0d reset_n=%0d reset_yf=%0d reset_yc=%0d f_valid=%0d c_used=%0d overrange=%0d reset_miss=%0d code=%0d ready_ns=%.1f",
               k, signal_coarse, signal_fine_f, signal_fine_c, reset_coarse, reset_fine_f,
               reset_fine_c, f_valid, c_used, overrange, reset_miss, code, $realtime - 1.0);
    end
  end

  // Analog controls, one line a change
  always @(level, az, sample, coarse, hold_release, run, even_tap, odd_tap, rst_n)
    if (rst_n)
      $display("controls t_ns=%.1f level=%0d az=%0d sample=%0d coarse=%0d release=%0d run=%0d even=%0d odd=%0d",
               $realtime, level, az, sample, coarse, hold_release, run, 2 * even_tap, 2 * odd_tap + 1);

  always @(negedge rst_n or posedge rst_n)
    $display("reset t_ns=%.1f rst_n=%0d", $realtime, rst_n);

  always @(posedge clk)
    if (rst_n && (^{level, az, sample, coarse, hold_release, run, even_tap, odd_tap}) === 1'bx)
      unknown_outputs++;

  // One row and the start of the next
  initial begin
    #2700;
    $display("unknown_outputs=%0d", unknown_outputs);
    $finish;
  end

endmodule
