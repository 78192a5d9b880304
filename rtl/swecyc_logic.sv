`timescale 1ns/1ps

module swecyc_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic [3:0]  cal_pairs,
  input  logic        dp,
  input  logic        dn,
  output logic        load,
  output logic        \force ,
  output logic        force_up,
  output logic [9:0]  code,
  output logic        code_valid,
  output logic [17:0] radix,
  output logic        cal_done,
  output logic        cal_error
);

  logic        request;
  logic [3:0]  pairs;
  logic [5:0]  delta;
  logic        delta_valid;
  logic        select;
  logic        ready;
  logic [17:0] weight;
  logic        weight_error;
  logic        take;

  swecyc_sequencer sequencer (.*);

  swecyc_calibrator #(.COLUMNS(1)) calibrator (.*);

endmodule
