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

  swecyc_sequencer sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .cal_start(cal_start),
    .cal_pairs(cal_pairs),
    .dp(dp),
    .dn(dn),
    .load(load),
    .\force (\force ),
    .force_up(force_up),
    .code(code),
    .code_valid(code_valid),
    .radix(radix),
    .cal_done(cal_done),
    .cal_error(cal_error),
    .request(request),
    .pairs(pairs),
    .delta_valid(delta_valid),
    .delta(delta),
    .select(select),
    .ready(ready),
    .weight(weight),
    .weight_error(weight_error),
    .take(take)
  );

  swecyc_calibrator #(.COLUMNS(1)) calibrator (
    .clk(clk),
    .rst_n(rst_n),
    .request(request),
    .pairs(pairs),
    .delta_valid(delta_valid),
    .delta(delta),
    .select(select),
    .ready(ready),
    .weight(weight),
    .weight_error(weight_error),
    .take(take)
  );

endmodule
