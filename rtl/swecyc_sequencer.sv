`timescale 1ns/1ps

module swecyc_sequencer (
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

  // x and the weights x^k are unsigned Q0.22 (step 2.4e-7): 14 halvings of
  // the range leave 3.8e-6 in x, and floored products leave x^12 at most 12
  // steps low (0.002 LSB in the code). The Horner sum is signed Q8.22, as
  // |sum| < 30 / (1 - 0.5333) = 64.3 at P = 15.
  localparam int FRACTION = 22;
  localparam int NORMAL_LAST = 11;
  localparam int FORCED_LAST = 15;
  localparam int ITERATIONS = 14;

  // search range (0.4706, 0.5333], G in [1.875, 2.125)
  localparam logic [21:0] X_LOW = 22'd1973790;
  localparam logic [21:0] X_HIGH = 22'd2236963;
  localparam logic [21:0] X_HALF = 22'd2097152;

  // frame kinds
  localparam logic [1:0] KIND_NONE = 2'd0;
  localparam logic [1:0] KIND_NORMAL = 2'd1;
  localparam logic [1:0] KIND_LOW = 2'd2;
  localparam logic [1:0] KIND_HIGH = 2'd3;

  // arithmetic phases
  localparam logic [2:0] PHASE_IDLE = 3'd0;
  localparam logic [2:0] PHASE_SEARCH = 3'd1;
  localparam logic [2:0] PHASE_RESULT = 3'd2;
  localparam logic [2:0] PHASE_WAIT = 3'd3;
  localparam logic [2:0] PHASE_WEIGHTS = 3'd4;

  logic        started;
  logic [3:0]  cycle;
  logic [1:0]  kind;
  logic [1:0]  previous_kind;

  logic        armed;
  logic        pending;
  logic        calibrating;
  logic [3:0]  pairs;
  logic [4:0]  forced_left;

  logic signed [5:0]  delta [2:16];
  logic [21:0]        weight [1:12];
  logic signed [24:0] accumulator;

  logic [2:0]         phase;
  logic [3:0]         iteration;
  logic [2:0]         step;
  logic signed [29:0] horner;
  logic [21:0]        low;
  logic [21:0]        high;
  logic [21:0]        x_new;
  logic               error_new;

  // decision decode
  logic trit_plus;
  logic trit_minus;
  assign trit_plus = dp & dn;
  assign trit_minus = ~dp & ~dn;

  // trit slot: cycle 0 decides the previous frame's last trit
  logic [1:0] slot_kind;
  logic [4:0] slot_index;
  assign slot_kind = (cycle == 4'd0) ? previous_kind : kind;
  assign slot_index = (cycle != 4'd0) ? {1'b0, cycle}
                    : (previous_kind == KIND_NORMAL) ? 5'd12 : 5'd16;

  logic frame_end;
  assign frame_end = started
                   && (cycle == ((kind == KIND_NORMAL) ? 4'(NORMAL_LAST) : 4'(FORCED_LAST)));

  // code rebuild
  logic [21:0]        slot_weight;
  logic signed [24:0] term;
  logic signed [24:0] sum;
  logic signed [11:0] rounded;
  logic signed [12:0] offset_code;
  logic [9:0]         clipped_code;
  assign slot_weight = (slot_index >= 5'd1 && slot_index <= 5'd12) ? weight[slot_index] : 22'd0;
  assign term = trit_plus ? $signed({3'b000, slot_weight})
              : trit_minus ? -$signed({3'b000, slot_weight}) : 25'sd0;
  assign sum = accumulator + term;
  assign rounded = 12'((sum + 25'sd4096) >>> 13);
  assign offset_code = 13'(rounded) + 13'sd512;
  assign clipped_code = offset_code[12] ? 10'd0
                      : (offset_code > 13'sd1023) ? 10'd1023 : offset_code[9:0];

  // two chained multiply-adds
  logic [21:0]        multiplier_x;
  logic signed [29:0] horner_in;
  logic signed [5:0]  coefficient_first;
  logic signed [5:0]  coefficient_second;
  logic signed [52:0] product_first;
  logic signed [29:0] stage_first;
  logic signed [52:0] product_second;
  logic signed [29:0] stage_second;
  logic [21:0]        x_middle;
  logic [22:0]        bound_sum;
  logic [3:0]         weight_pair;

  assign bound_sum = {1'b0, low} + {1'b0, high};
  assign x_middle = bound_sum[22:1];
  assign weight_pair = {1'b0, step} + 4'd1;

  always_comb begin
    multiplier_x = x_middle;
    horner_in = horner;
    coefficient_first = 6'sd0;
    coefficient_second = 6'sd0;
    if (phase == PHASE_WEIGHTS) begin
      multiplier_x = x_new;
      horner_in = $signed({8'd0, weight[5'({weight_pair, 1'b0}) - 5'd1]});
    end else begin
      // Horner from delta(16) down to delta(2), then one bare multiply
      if (step == 3'd0)
        horner_in = 30'sd0;
      coefficient_first = delta[5'd16 - 5'({step, 1'b0})];
      if (step != 3'd7)
        coefficient_second = delta[5'd15 - 5'({step, 1'b0})];
    end
  end

  assign product_first = horner_in * $signed({1'b0, multiplier_x});
  assign stage_first = $signed(product_first[FRACTION + 29:FRACTION])
                     + $signed({{2{coefficient_first[5]}}, coefficient_first, 22'd0});
  assign product_second = stage_first * $signed({1'b0, multiplier_x});
  assign stage_second = $signed(product_second[FRACTION + 29:FRACTION])
                      + $signed({{2{coefficient_second[5]}}, coefficient_second, 22'd0});

  logic sum_above_target;
  assign sum_above_target = stage_second > $signed({4'd0, pairs, 22'd0});

  logic accept;
  assign accept = cal_start && armed && !calibrating;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started <= 1'b0;
      cycle <= 4'd0;
      kind <= KIND_NONE;
      previous_kind <= KIND_NONE;
      load <= 1'b0;
      \force <= 1'b0;
      force_up <= 1'b0;
      armed <= 1'b1;
      pending <= 1'b0;
      calibrating <= 1'b0;
      pairs <= 4'd1;
      forced_left <= 5'd0;
      for (int k = 2; k <= 16; k++)
        delta[k] <= 6'sd0;
      for (int k = 1; k <= 12; k++)
        weight[k] <= 22'(X_HALF >> (k - 1));
      accumulator <= 25'sd0;
      code <= 10'd512;
      code_valid <= 1'b0;
      radix <= 18'd131072;
      cal_done <= 1'b0;
      cal_error <= 1'b0;
      phase <= PHASE_IDLE;
      iteration <= 4'd0;
      step <= 3'd0;
      horner <= 30'sd0;
      low <= X_LOW;
      high <= X_HIGH;
      x_new <= X_HALF;
      error_new <= 1'b0;
    end else begin
      // request: single per high level of cal_start
      if (!cal_start)
        armed <= 1'b1;
      if (accept) begin
        armed <= 1'b0;
        pending <= 1'b1;
        calibrating <= 1'b1;
        pairs <= (cal_pairs == 4'd0) ? 4'd1 : cal_pairs;
        cal_done <= 1'b0;
        cal_error <= 1'b0;
        for (int k = 2; k <= 16; k++)
          delta[k] <= 6'sd0;
      end

      // framing
      started <= 1'b1;
      if (!started || frame_end) begin
        cycle <= 4'd0;
        previous_kind <= started ? kind : KIND_NONE;
        if (pending) begin
          pending <= 1'b0;
          kind <= KIND_LOW;
          forced_left <= 5'({pairs, 1'b0}) - 5'd1;
        end else if (forced_left != 5'd0) begin
          kind <= (kind == KIND_LOW) ? KIND_HIGH : KIND_LOW;
          forced_left <= forced_left - 5'd1;
        end else begin
          kind <= KIND_NORMAL;
        end
      end else begin
        cycle <= cycle + 4'd1;
      end
      load <= !started || frame_end;
      \force <= started && (cycle == 4'd0) && (kind == KIND_LOW || kind == KIND_HIGH);
      force_up <= started && (cycle == 4'd0) && (kind == KIND_HIGH);

      // normal trits
      code_valid <= 1'b0;
      if (started && slot_kind == KIND_NORMAL) begin
        if (slot_index == 5'd1)
          accumulator <= term;
        else
          accumulator <= sum;
        if (slot_index == 5'd12 && kind == KIND_NORMAL) begin
          code <= clipped_code;
          code_valid <= 1'b1;
        end
      end

      // forced trits: delta(k) sums d0(k) - d1(k)
      if (started && (slot_kind == KIND_LOW || slot_kind == KIND_HIGH) && slot_index >= 5'd2) begin
        if (trit_plus)
          delta[slot_index] <= (slot_kind == KIND_LOW) ? delta[slot_index] + 6'sd1
                                                       : delta[slot_index] - 6'sd1;
        else if (trit_minus)
          delta[slot_index] <= (slot_kind == KIND_LOW) ? delta[slot_index] - 6'sd1
                                                       : delta[slot_index] + 6'sd1;
      end

      // arithmetic
      case (phase)
        PHASE_IDLE: begin
          if (started && cycle == 4'd0 && previous_kind == KIND_HIGH && kind == KIND_NORMAL) begin
            phase <= PHASE_SEARCH;
            iteration <= 4'd0;
            step <= 3'd0;
            low <= X_LOW;
            high <= X_HIGH;
          end
        end
        PHASE_SEARCH: begin
          horner <= stage_second;
          step <= step + 3'd1;
          if (step == 3'd7) begin
            if (sum_above_target)
              high <= x_middle;
            else
              low <= x_middle;
            iteration <= iteration + 4'd1;
            if (iteration == 4'(ITERATIONS - 1))
              phase <= PHASE_RESULT;
          end
        end
        PHASE_RESULT: begin
          // an end that never moved: root outside the range
          if (low == X_LOW || high == X_HIGH) begin
            x_new <= X_HALF;
            error_new <= 1'b1;
          end else begin
            x_new <= x_middle;
            error_new <= 1'b0;
          end
          phase <= PHASE_WAIT;
        end
        PHASE_WAIT: begin
          // switch at the rebuild edge, so no code mixes old and new weights
          if (cycle == 4'd0 && previous_kind == KIND_NORMAL) begin
            weight[1] <= x_new;
            step <= 3'd0;
            phase <= PHASE_WEIGHTS;
          end
        end
        PHASE_WEIGHTS: begin
          // x^(2j) and x^(2j+1) land before their first use in the frame
          weight[5'({weight_pair, 1'b0})] <= stage_first[21:0];
          if (step != 3'd5)
            weight[5'({weight_pair, 1'b0}) + 5'd1] <= stage_second[21:0];
          step <= step + 3'd1;
          if (step == 3'd5) begin
            phase <= PHASE_IDLE;
            calibrating <= 1'b0;
            cal_done <= 1'b1;
            cal_error <= error_new;
            radix <= 18'((23'(x_new) + 23'd8) >> 4);
          end
        end
        default: phase <= PHASE_IDLE;
      endcase
    end
  end

endmodule
