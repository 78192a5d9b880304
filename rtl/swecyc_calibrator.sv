`timescale 1ns/1ps

module swecyc_calibrator #(
  parameter int COLUMNS = 4
) (
  input  logic                   clk,
  input  logic                   rst_n,

  // one port a column, fields packed by column
  input  logic [COLUMNS-1:0]     request,
  input  logic [4*COLUMNS-1:0]   pairs,
  input  logic [COLUMNS-1:0]     delta_valid,
  input  logic [6*COLUMNS-1:0]   delta,
  output logic [COLUMNS-1:0]     select,
  output logic [COLUMNS-1:0]     ready,
  output logic [17:0]            weight,
  output logic                   weight_error,
  input  logic [COLUMNS-1:0]     take
);

  // x and the powers x^k are unsigned Q0.22 (step 2.4e-7): 14 halvings of
  // the range leave 3.8e-6 in x. The Horner sum is signed Q8.22, as
  // |sum| < 30 / (1 - 0.5333) = 64.3 at P = 15.
  localparam int FRACTION = 22;
  localparam int WEIGHT_FRACTION = 18;
  localparam int ITERATIONS = 14;
  localparam int DELTAS = 15;
  // Horner steps a clock in the search
  localparam int CHAIN = 3;
  localparam int ITERATION_CLOCKS = DELTAS / CHAIN;
  localparam int WEIGHTS = 13;
  localparam int INDEX_BITS = (COLUMNS > 1) ? $clog2(COLUMNS) : 1;

  // search range (0.4706, 0.5333], G in [1.875, 2.125)
  localparam logic [21:0] X_LOW = 22'd1973790;
  localparam logic [21:0] X_HIGH = 22'd2236963;
  localparam logic [21:0] X_HALF = 22'd2097152;

  localparam logic [1:0] STATE_IDLE = 2'd0;
  localparam logic [1:0] STATE_COLLECT = 2'd1;
  localparam logic [1:0] STATE_SEARCH = 2'd2;
  localparam logic [1:0] STATE_WEIGHTS = 2'd3;

  logic [1:0]            state;
  logic [INDEX_BITS-1:0] served;
  logic [INDEX_BITS-1:0] last_served;
  logic [3:0]            target;
  logic signed [5:0]     stored [2:16];
  logic [3:0]            count;
  logic [3:0]            iteration;
  logic signed [29:0]    horner;
  logic [21:0]           low;
  logic [21:0]           high;
  logic [21:0]           x;
  logic [21:0]           power;

  // round robin from the column after the last one served
  logic                  found;
  logic [INDEX_BITS-1:0] choice;
  always_comb begin
    found = 1'b0;
    choice = last_served;
    for (int offset = 1; offset <= COLUMNS; offset++) begin
      int index;
      index = int'(last_served) + offset;
      if (index >= COLUMNS)
        index = index - COLUMNS;
      if (!found && request[index]) begin
        found = 1'b1;
        choice = INDEX_BITS'(index);
      end
    end
  end

  logic signed [5:0] arriving;
  assign arriving = $signed(delta[6 * served +: 6]);

  // x = 1/2 + excess with |excess| < 0.034: the multipliers take the excess only
  function automatic logic signed [29:0] multiply_add(input logic signed [29:0] operand,
                                                      input logic signed [18:0] excess,
                                                      input logic signed [29:0] addend);
    logic signed [48:0] partial;
    logic signed [52:0] product;
    partial = operand * excess;
    product = (53'(operand) <<< (FRACTION - 1)) + 53'(partial);
    return $signed(product[FRACTION + 29:FRACTION]) + addend;
  endfunction

  // three multiply-adds chained: Horner steps, the first alone for the powers
  logic [22:0]        bound_sum;
  logic [21:0]        middle;
  logic signed [29:0] operand;
  logic [21:0]        factor;
  logic signed [18:0] excess;
  logic signed [29:0] addend;
  logic signed [29:0] after_one;
  logic signed [29:0] after_two;
  logic signed [29:0] after_three;

  assign bound_sum = {1'b0, low} + {1'b0, high};
  assign middle = bound_sum[22:1];

  // Horner from delta(16) down to delta(2), then one bare multiply
  logic signed [5:0] leading;
  logic signed [5:0] following_one;
  logic signed [5:0] following_two;
  logic signed [5:0] following_three;
  assign leading = stored[16];

  always_comb begin
    case (count)
      4'd1: {following_one, following_two, following_three} = {stored[12], stored[11], stored[10]};
      4'd2: {following_one, following_two, following_three} = {stored[9], stored[8], stored[7]};
      4'd3: {following_one, following_two, following_three} = {stored[6], stored[5], stored[4]};
      4'd4: {following_one, following_two, following_three} = {stored[3], stored[2], 6'sd0};
      default: {following_one, following_two, following_three} = {stored[15], stored[14], stored[13]};
    endcase
  end

  always_comb begin
    if (state == STATE_SEARCH) begin
      factor = middle;
      operand = (count == 4'd0) ? 30'(leading) <<< FRACTION : horner;
      addend = 30'(following_one) <<< FRACTION;
    end else begin
      factor = x;
      operand = $signed({8'd0, power});
      addend = 30'sd0;
    end
  end

  assign excess = 19'($signed({1'b0, factor}) - $signed({1'b0, X_HALF}));
  assign after_one = multiply_add(operand, excess, addend);
  assign after_two = multiply_add(after_one, excess, 30'(following_two) <<< FRACTION);
  assign after_three = multiply_add(after_two, excess, 30'(following_three) <<< FRACTION);

  // the last clock of an iteration moves one bound
  logic        above_target;
  logic [21:0] low_next;
  logic [21:0] high_next;
  logic        range_end;
  logic [21:0] x_found;
  assign above_target = after_three > $signed({4'd0, target, 22'd0});
  assign low_next = above_target ? low : middle;
  assign high_next = above_target ? middle : high;
  // an end that never moved: root outside the range
  assign range_end = low_next == X_LOW || high_next == X_HIGH;
  assign x_found = range_end ? X_HALF : 22'(({1'b0, low_next} + {1'b0, high_next}) >> 1);

  function automatic logic [17:0] rounded(input logic [21:0] value);
    return 18'((23'(value) + 23'd8) >> (FRACTION - WEIGHT_FRACTION));
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_IDLE;
      served <= '0;
      last_served <= INDEX_BITS'(COLUMNS - 1);
      target <= 4'd1;
      for (int k = 2; k <= 16; k++)
        stored[k] <= 6'sd0;
      count <= 4'd0;
      iteration <= 4'd0;
      horner <= 30'sd0;
      low <= X_LOW;
      high <= X_HIGH;
      x <= X_HALF;
      power <= X_HALF;
      select <= '0;
      ready <= '0;
      weight <= rounded(X_HALF);
      weight_error <= 1'b0;
    end else begin
      case (state)
        STATE_IDLE: begin
          if (found) begin
            served <= choice;
            target <= pairs[4 * choice +: 4];
            select[choice] <= 1'b1;
            count <= 4'd0;
            state <= STATE_COLLECT;
          end
        end
        STATE_COLLECT: begin
          // delta(2) first, one whenever the column marks it valid
          if (delta_valid[served]) begin
            stored[5'd2 + 5'(count)] <= arriving;
            count <= count + 4'd1;
          end
          if (delta_valid[served] && count == 4'(DELTAS - 1)) begin
            count <= 4'd0;
            iteration <= 4'd0;
            low <= X_LOW;
            high <= X_HIGH;
            state <= STATE_SEARCH;
          end
        end
        STATE_SEARCH: begin
          horner <= after_three;
          count <= count + 4'd1;
          if (count == 4'(ITERATION_CLOCKS - 1)) begin
            low <= low_next;
            high <= high_next;
            count <= 4'd0;
            iteration <= iteration + 4'd1;
            if (iteration == 4'(ITERATIONS - 1)) begin
              x <= x_found;
              power <= x_found;
              weight <= rounded(x_found);
              weight_error <= range_end;
              count <= 4'd1;
              ready[served] <= 1'b1;
              state <= STATE_WEIGHTS;
            end
          end
        end
        STATE_WEIGHTS: begin
          // the column takes x^1 .. x^13, one a clock through a whole frame
          if (take[served]) begin
            power <= after_one[21:0];
            weight <= rounded(after_one[21:0]);
            count <= count + 4'd1;
            if (count == 4'(WEIGHTS)) begin
              ready[served] <= 1'b0;
              select[served] <= 1'b0;
              last_served <= served;
              state <= STATE_IDLE;
            end
          end
        end
        default: state <= STATE_IDLE;
      endcase
    end
  end

endmodule
