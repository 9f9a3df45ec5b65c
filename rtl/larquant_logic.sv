// The channel's conversion logic: one sequencer drives the shared analog controls and times a
// column_logic for each column. Results are per column, index 0 first.

`timescale 1ns / 1ps

module larquant_logic #(
  parameter int COLUMNS = 8
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic [COLUMNS-1:0]       comp_f,
  input  logic [COLUMNS-1:0]       comp_c,
  input  logic [COLUMNS-1:0]       hold,

  output logic [4:0]               level,
  output logic                     az,
  output logic                     sample,
  output logic                     coarse,
  output logic                     hold_release,
  output logic                     run,
  output logic [3:0]               even_tap,
  output logic [3:0]               odd_tap,

  output logic [COLUMNS-1:0][9:0]  code,
  output logic [COLUMNS-1:0]       f_valid,
  output logic [COLUMNS-1:0]       c_used,
  output logic [COLUMNS-1:0]       overrange,
  output logic [COLUMNS-1:0]       reset_miss,
  output logic [COLUMNS-1:0][4:0]  signal_coarse,
  output logic [COLUMNS-1:0][6:0]  signal_fine_f,
  output logic [COLUMNS-1:0][6:0]  signal_fine_c,
  output logic [COLUMNS-1:0][4:0]  reset_coarse,
  output logic [COLUMNS-1:0][6:0]  reset_fine_f,
  output logic [COLUMNS-1:0][6:0]  reset_fine_c,
  output logic [COLUMNS-1:0]       reset_done,
  output logic [COLUMNS-1:0]       signal_done
);

  logic [6:0] count;
  logic       converting;
  logic       signal_phase;

  sequencer row_sequencer (
    .clk          (clk),
    .rst_n        (rst_n),
    .level        (level),
    .az           (az),
    .sample       (sample),
    .coarse       (coarse),
    .hold_release (hold_release),
    .run          (run),
    .even_tap     (even_tap),
    .odd_tap      (odd_tap),
    .count        (count),
    .converting   (converting),
    .signal_phase (signal_phase)
  );

  for (genvar column = 0; column < COLUMNS; column++) begin : columns
    column_logic column_inst (
      .clk           (clk),
      .rst_n         (rst_n),
      .comp_f        (comp_f[column]),
      .comp_c        (comp_c[column]),
      .hold          (hold[column]),
      .count         (count),
      .converting    (converting),
      .signal_phase  (signal_phase),
      .code          (code[column]),
      .f_valid       (f_valid[column]),
      .c_used        (c_used[column]),
      .overrange     (overrange[column]),
      .reset_miss    (reset_miss[column]),
      .signal_coarse (signal_coarse[column]),
      .signal_fine_f (signal_fine_f[column]),
      .signal_fine_c (signal_fine_c[column]),
      .reset_coarse  (reset_coarse[column]),
      .reset_fine_f  (reset_fine_f[column]),
      .reset_fine_c  (reset_fine_c[column]),
      .reset_done    (reset_done[column]),
      .signal_done   (signal_done[column])
    );
  end

endmodule
