// larquant_logic for ngspice's d_cosim (Icarus, simulation only), with one result line per
// column and conversion on standard output

`timescale 1ns/1ps

module larquant_cosim #(
  parameter int COLUMNS = 8
) (
  input  wire [3*COLUMNS+1:0] digital_in,
  output wire [17:0]          digital_out
);

  // d_cosim hands the first node of a vector to its most significant bit, and the Icarus
  // interface carries at most 32 bits a port, so COLUMNS must stay at 10 or below.
  wire                clk   = digital_in[3*COLUMNS+1];
  wire                rst_n = digital_in[3*COLUMNS];
  logic [COLUMNS-1:0] comp_f;
  logic [COLUMNS-1:0] comp_c;
  logic [COLUMNS-1:0] hold;

  for (genvar column = 0; column < COLUMNS; column++) begin : inputs
    assign comp_f[column] = digital_in[3*(COLUMNS-1-column)+2];
    assign comp_c[column] = digital_in[3*(COLUMNS-1-column)+1];
    assign hold[column]   = digital_in[3*(COLUMNS-1-column)];
  end

  logic [4:0] level;
  logic       az;
  logic       sample;
  logic       coarse;
  logic       hold_release;
  logic       run;
  logic [3:0] even_tap;
  logic [3:0] odd_tap;

  assign digital_out = {level, az, sample, coarse, hold_release, run, even_tap, odd_tap};

  logic [COLUMNS-1:0][9:0] code;
  logic [COLUMNS-1:0]      f_valid;
  logic [COLUMNS-1:0]      c_used;
  logic [COLUMNS-1:0]      overrange;
  logic [COLUMNS-1:0]      reset_miss;
  logic [COLUMNS-1:0][4:0] signal_coarse;
  logic [COLUMNS-1:0][6:0] signal_fine_f;
  logic [COLUMNS-1:0][6:0] signal_fine_c;
  logic [COLUMNS-1:0][4:0] reset_coarse;
  logic [COLUMNS-1:0][6:0] reset_fine_f;
  logic [COLUMNS-1:0][6:0] reset_fine_c;
  logic [COLUMNS-1:0]      reset_done;
  logic [COLUMNS-1:0]      signal_done;

  larquant_logic #(.COLUMNS(COLUMNS)) core (
    .clk           (clk),
    .rst_n         (rst_n),
    .comp_f        (comp_f),
    .comp_c        (comp_c),
    .hold          (hold),
    .level         (level),
    .az            (az),
    .sample        (sample),
    .coarse        (coarse),
    .hold_release  (hold_release),
    .run           (run),
    .even_tap      (even_tap),
    .odd_tap       (odd_tap),
    .code          (code),
    .f_valid       (f_valid),
    .c_used        (c_used),
    .overrange     (overrange),
    .reset_miss    (reset_miss),
    .signal_coarse (signal_coarse),
    .signal_fine_f (signal_fine_f),
    .signal_fine_c (signal_fine_c),
    .reset_coarse  (reset_coarse),
    .reset_fine_f  (reset_fine_f),
    .reset_fine_c  (reset_fine_c),
    .reset_done    (reset_done),
    .signal_done   (signal_done)
  );

  // Raw fields as printed: -1 where the event never came
  function automatic int coarse_field(input logic [4:0] raw);
    return (raw == 5'd31) ? -1 : int'(raw);
  endfunction

  function automatic int fine_field(input logic [6:0] raw);
    return (raw == 7'd0) ? -1 : int'(raw);
  endfunction

  function automatic int path_code(input logic [4:0] coarse_raw, input logic [6:0] fine_raw,
                                   input int offset);
    return (fine_raw == 7'd0) ? 0 : 64 * int'(coarse_raw) - int'(fine_raw) + offset;
  endfunction

  // Conversion start, taken from run
  realtime start_ns;

  initial start_ns = 0.0;

  always @(posedge run)
    start_ns = $realtime;

  // Result lines, printed 1 ns after the strobe so that every field has settled. Every line
  // carries every field:
  //   n yf yc         the conversion's N, Y_F and Y_C, or -1 where the event never came
  //   flags           signal: 2 f_valid + c_used; reset: 2 (Y_F found) + (Y_C found)
  //   overrange       no hold in this conversion's coarse phase
  //   code            signal: the CDS code D; reset: code_f, else code_c, else 0
  //   code_f code_c   64 n - yf and 64 n - yc + 32 of this conversion, 0 without that count
  for (genvar column = 0; column < COLUMNS; column++) begin : report
    realtime reset_ready_ns;
    realtime signal_ready_ns;
    int      reset_flags;

    always @(posedge reset_done[column]) begin
      reset_ready_ns = $realtime;
      #1;
      reset_flags = 2 * (reset_fine_f[column] != 0) + (reset_fine_c[column] != 0);
      $display("larquant col=%0d conv=reset start_ns=%.1f ready_ns=%.1f n=%0d yf=%0d yc=%0d flags=%0d overrange=%0d reset_miss=0 code=%0d code_f=%0d code_c=%0d",
               column, start_ns, reset_ready_ns,
               coarse_field(reset_coarse[column]), fine_field(reset_fine_f[column]),
               fine_field(reset_fine_c[column]), reset_flags, reset_coarse[column] == 5'd31,
               (reset_flags >= 2) ? path_code(reset_coarse[column], reset_fine_f[column], 0)
                                  : path_code(reset_coarse[column], reset_fine_c[column], 32),
               path_code(reset_coarse[column], reset_fine_f[column], 0),
               path_code(reset_coarse[column], reset_fine_c[column], 32));
    end

    always @(posedge signal_done[column]) begin
      signal_ready_ns = $realtime;
      #1;
      $display("larquant col=%0d conv=signal start_ns=%.1f ready_ns=%.1f n=%0d yf=%0d yc=%0d flags=%0d overrange=%0d reset_miss=%0d code=%0d code_f=%0d code_c=%0d",
               column, start_ns, signal_ready_ns,
               coarse_field(signal_coarse[column]), fine_field(signal_fine_f[column]),
               fine_field(signal_fine_c[column]), 2 * f_valid[column] + c_used[column],
               overrange[column], reset_miss[column], code[column],
               path_code(signal_coarse[column], signal_fine_f[column], 0),
               path_code(signal_coarse[column], signal_fine_c[column], 32));
    end
  end

endmodule
