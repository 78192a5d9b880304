`timescale 1ns/1ps

module logic_reset;

  localparam real PERIOD = 833.333;
  localparam int RESET_CLOCKS = 3;
  localparam int CHECKED_CLOCKS = 30;
  localparam int OUTPUT_BITS = 68;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cal_start = 1'b0;
  logic [3:0]  cal_pairs = 4'd1;
  logic        dp = 1'b0;
  logic        dn = 1'b1;
  logic        load;
  logic        \force ;
  logic        force_up;
  logic [9:0]  code;
  logic        code_valid;
  logic [17:0] radix;
  logic        cal_done;
  logic        cal_error;

  swecyc_logic column (.*);

  always #(PERIOD / 2) clk = ~clk;

  // trits from a known pattern, changed after the sampling edge
  logic [7:0] pattern = 8'b1011_0010;
  always @(posedge clk) begin
    #20;
    pattern <= {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
    dp <= pattern[0] & pattern[1];
    dn <= pattern[0];
  end

  // one flag per output bit, in port order
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int checks = 0;

  // bit by bit: $isunknown of port-driven nets misreads in Icarus 13
  task automatic check_port(input int first, input int width, input logic [17:0] value);
    for (int index = 0; index < width; index++) begin
      checks++;
      if (value[index] === 1'bx || value[index] === 1'bz)
        ever_unknown[first + index] = 1'b1;
    end
  endtask

  task automatic check_outputs();
    check_port(0, 1, load);
    check_port(1, 1, \force );
    check_port(2, 1, force_up);
    check_port(3, 10, code);
    check_port(13, 1, code_valid);
    check_port(14, 18, radix);
    check_port(32, 1, cal_done);
    check_port(33, 1, cal_error);
    // calibrator port, inside swecyc_logic
    check_port(34, 1, column.request);
    check_port(35, 4, column.pairs);
    check_port(39, 1, column.delta_valid);
    check_port(40, 6, column.delta);
    check_port(46, 1, column.take);
    check_port(47, 1, column.select);
    check_port(48, 1, column.ready);
    check_port(49, 18, column.weight);
    check_port(67, 1, column.weight_error);
  endtask

  int unknown_outputs;

  initial begin
    // reset asserted between edges, with the clock running
    #(PERIOD * 1.25);
    rst_n = 1'b0;
    #1;
    check_outputs();
    repeat (2 * RESET_CLOCKS) begin
      @(clk);
      #1;
      check_outputs();
    end

    // released while clk is low, away from the sampling edge
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    #1;
    check_outputs();

    // every edge for two and a half frames
    repeat (2 * CHECKED_CLOCKS) begin
      @(clk);
      #1;
      check_outputs();
    end

    unknown_outputs = 0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (ever_unknown[index])
        unknown_outputs++;
    $display("output_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
