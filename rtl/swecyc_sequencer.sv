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
  output logic        cal_error,

  // calibrator port
  output logic        request,
  output logic [3:0]  pairs,
  output logic        delta_valid,
  output logic [5:0]  delta,
  input  logic        select,
  input  logic        ready,
  input  logic [17:0] weight,
  input  logic        weight_error,
  output logic        take
);

  // weights x^k are unsigned Q0.18; the code sum is signed Q2.18, as
  // |sum| < 0.5333 / (1 - 0.5333) = 1.15
  localparam int WEIGHT_FRACTION = 18;
  localparam int NORMAL_LAST = 11;
  localparam int FORCED_LAST = 15;
  localparam int NORMAL_TRITS = 12;
  localparam int DELTAS = 15;

  // frame kinds
  localparam logic [1:0] KIND_NONE = 2'd0;
  localparam logic [1:0] KIND_NORMAL = 2'd1;
  localparam logic [1:0] KIND_LOW = 2'd2;
  localparam logic [1:0] KIND_HIGH = 2'd3;

  logic        started;
  logic [3:0]  cycle;
  logic [1:0]  kind;
  logic [1:0]  previous_kind;

  logic        armed;
  logic        pending;
  logic        calibrating;
  logic [4:0]  forced_left;
  logic        first_pass;
  logic        streaming;
  logic        deltas_final;
  logic [3:0]  replayed;
  logic        wrapped;

  // ring[0] is the weight of the next trit slot, delta_ring[0] the next forced k;
  // x^13 waits beside the ring for 13-trit frames
  logic [17:0]              ring [0:NORMAL_TRITS-1];
  (* keep *) logic [17:0]   thirteenth;
  logic signed [5:0]        delta_ring [0:DELTAS-1];
  logic signed [19:0]       accumulator;

  // decision decode
  logic trit_plus;
  logic trit_minus;
  assign trit_plus = dp & dn;
  assign trit_minus = ~dp & ~dn;

  // trit slot: cycle 0 decides the previous frame's last trit
  logic [1:0] slot_kind;
  logic       slot_first;
  logic       slot_last;
  assign slot_kind = (cycle == 4'd0) ? previous_kind : kind;
  assign slot_first = (cycle == 4'd1);
  assign slot_last = (cycle == 4'd0);

  logic frame_end;
  assign frame_end = started
                   && (cycle == ((kind == KIND_NORMAL) ? 4'(NORMAL_LAST) : 4'(FORCED_LAST)));

  logic normal_slot;
  logic forced_slot;
  assign normal_slot = started && slot_kind == KIND_NORMAL;
  assign forced_slot = started && (slot_kind == KIND_LOW || slot_kind == KIND_HIGH) && cycle != 4'd1;

  // code rebuild
  logic signed [19:0] term;
  logic signed [19:0] sum;
  logic signed [11:0] rounded;
  logic signed [12:0] offset_code;
  logic [9:0]         clipped_code;
  assign term = trit_plus ? $signed({2'b00, ring[0]})
              : trit_minus ? -$signed({2'b00, ring[0]}) : 20'sd0;
  assign sum = (slot_first ? 20'sd0 : accumulator) + term;
  assign rounded = 12'((sum + 20'sd256) >>> (WEIGHT_FRACTION - 9));
  assign offset_code = 13'(rounded) + 13'sd512;
  assign clipped_code = offset_code[12] ? 10'd0
                      : (offset_code > 13'sd1023) ? 10'd1023 : offset_code[9:0];

  // forced trits: delta(k) sums d0(k) - d1(k)
  logic signed [5:0] delta_step;
  assign delta_step = !forced_slot ? 6'sd0
                    : trit_plus ? ((slot_kind == KIND_LOW) ? 6'sd1 : -6'sd1)
                    : trit_minus ? ((slot_kind == KIND_LOW) ? -6'sd1 : 6'sd1) : 6'sd0;

  logic accept;
  assign accept = cal_start && armed && !calibrating;

  logic last_forced_trit;
  assign last_forced_trit = started && cycle == 4'd0 && previous_kind == KIND_HIGH && kind == KIND_NORMAL;

  // deltas to the calibrator: live through the last forced frame when it was chosen by
  // that frame's d(2), else replayed from the ring once the frame is over
  logic last_frame_slot;
  logic live_step;
  logic replay_step;
  assign last_frame_slot = forced_slot && forced_left == 5'd0 && slot_kind == KIND_HIGH;
  assign live_step = last_frame_slot && ((cycle == 4'd2) ? select : streaming);
  assign replay_step = select && deltas_final && !streaming && replayed != 4'(DELTAS);

  // clock gates: the rings hold most of the flops and turn on few edges
  logic ring_clock;
  logic delta_clock;
  swecyc_clock_gate ring_gate (.clk(clk), .enable(normal_slot), .gated(ring_clock));
  swecyc_clock_gate delta_gate (.clk(clk), .enable(forced_slot || replay_step), .gated(delta_clock));

  // the delta ring and the accumulator go without reset: both are written before they are read
  assign delta = delta_valid ? delta_ring[DELTAS - 1] : 6'sd0;

  always_ff @(posedge ring_clock or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < NORMAL_TRITS; k++)
        ring[k] <= 18'd131072 >> k;
    end else begin
      for (int k = 0; k < NORMAL_TRITS - 1; k++)
        ring[k] <= ring[k + 1];
      ring[NORMAL_TRITS - 1] <= (take && !wrapped) ? weight : ring[0];
    end
  end

  always_ff @(posedge ring_clock)
    accumulator <= sum;

  // the first forced frame writes every delta afresh
  always_ff @(posedge delta_clock) begin
    for (int k = 0; k < DELTAS - 1; k++)
      delta_ring[k] <= delta_ring[k + 1];
    delta_ring[DELTAS - 1] <= (first_pass ? 6'sd0 : delta_ring[0]) + delta_step;
  end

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
      first_pass <= 1'b0;
      streaming <= 1'b0;
      deltas_final <= 1'b0;
      replayed <= 4'd0;
      delta_valid <= 1'b0;
      request <= 1'b0;
      take <= 1'b0;
      wrapped <= 1'b0;
      thirteenth <= 18'd131072 >> NORMAL_TRITS;
      code <= 10'd512;
      code_valid <= 1'b0;
      radix <= 18'd131072;
      cal_done <= 1'b0;
      cal_error <= 1'b0;
    end else begin
      // request: single per high level of cal_start
      if (!cal_start)
        armed <= 1'b1;
      if (accept) begin
        armed <= 1'b0;
        pending <= 1'b1;
        calibrating <= 1'b1;
        pairs <= (cal_pairs == 4'd0) ? 4'd1 : cal_pairs;
        first_pass <= 1'b1;
        streaming <= 1'b0;
        deltas_final <= 1'b0;
        replayed <= 4'd0;
        cal_done <= 1'b0;
        cal_error <= 1'b0;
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
          // the last forced frame: ask for the calibrator
          if (forced_left == 5'd1)
            request <= 1'b1;
        end else begin
          kind <= KIND_NORMAL;
        end
      end else begin
        cycle <= cycle + 4'd1;
      end
      load <= !started || frame_end;
      \force <= started && (cycle == 4'd0) && (kind == KIND_LOW || kind == KIND_HIGH);
      force_up <= started && (cycle == 4'd0) && (kind == KIND_HIGH);

      // normal trits: the ring turns once a slot and stands at x^1 at every frame start
      code_valid <= 1'b0;
      if (normal_slot && slot_last && kind == KIND_NORMAL) begin
        code <= clipped_code;
        code_valid <= 1'b1;
      end
      if (forced_slot && slot_last)
        first_pass <= 1'b0;

      // calibrator: deltas out, then weights in through a whole normal frame
      if (last_frame_slot && cycle == 4'd2)
        streaming <= select;
      if (last_forced_trit)
        deltas_final <= 1'b1;
      if (replay_step)
        replayed <= replayed + 4'd1;
      delta_valid <= live_step || replay_step;
      if (request && ready && !take && cycle == 4'd0 && kind == KIND_NORMAL && started) begin
        request <= 1'b0;
        take <= 1'b1;
        wrapped <= 1'b0;
      end
      if (take && slot_last)
        wrapped <= 1'b1;
      if (take && wrapped && slot_first) begin
        thirteenth <= weight;
        take <= 1'b0;
        wrapped <= 1'b0;
        calibrating <= 1'b0;
        cal_done <= 1'b1;
        cal_error <= weight_error;
        radix <= ring[0];
      end
    end
  end

endmodule

// gate of a clock: the enable passes while clk is low, so the gated clock never glitches
module swecyc_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(gated));
`else
  logic held;
  always_latch
    if (!clk)
      held <= enable;
  assign gated = clk & held;
`endif

endmodule
