`timescale 1ns/1ps

// one column: its sequencer, the comparators that the vectors stand for, and its checks
module logic_column #(
  parameter int COLUMN = 0,
  parameter int COLUMNS = 4
) (
  input  logic        clk,
  input  logic        rst_n,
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

  // comparator strobe and SR latch: dp and dn settle this long after the rising edge
  localparam real STROBE_DELAY = 40.0;
  localparam int NORMAL_TRITS = 12;
  localparam int FORCED_TRITS = 16;
  localparam int RING_WEIGHTS = 13;
  // a queued column at its worst frame phase: choice, 15 deltas replayed, 70 search clocks,
  // 11 to the frame start and 13 weights; alone, 85 or 109
  localparam int DONE_CLOCKS = 112;
  localparam int RESET_CLOCKS = 3;
  localparam int WAIT_CLOCKS = 4000;
  localparam logic [17:0] RADIX_HALF = 18'd131072;
  localparam logic [31:0] ZERO_TRITS = 32'h5555_5555;

  logic        cal_start = 1'b0;
  logic [3:0]  cal_pairs = 4'd1;
  logic        dp = 1'b0;
  logic        dn = 1'b1;
  logic        load;
  logic        forcing;
  logic        force_up;
  logic [9:0]  code;
  logic        code_valid;
  logic [17:0] radix;
  logic        cal_done;
  logic        cal_error;

  swecyc_sequencer sequencer (.*, .\force (forcing));

  task automatic fail(input string message);
    logic_bench.failures++;
    $display("FAIL %0s, column %0d, clock %0d: %0s", logic_bench.case_name, COLUMN, logic_bench.clocks, message);
  endtask

  task automatic expect_value(input string what, input logic [31:0] seen, input logic [31:0] wanted);
    logic_bench.checks++;
    if (seen !== wanted)
      fail($sformatf("%0s is %0d, expected %0d", what, seen, wanted));
  endtask

  // trits d(1..16) packed two bits each, as trit + 1
  function automatic int trit_of(input logic [31:0] trits, input int k);
    return int'(trits[2 * (k - 1) +: 2]) - 1;
  endfunction

  function automatic string trits_text(input logic [31:0] trits, input int count);
    string text = "";
    for (int k = 1; k <= count; k++)
      text = {text, (trit_of(trits, k) > 0) ? "+" : (trit_of(trits, k) < 0) ? "-" : "0"};
    return text;
  endfunction

  // conversions asked for by the vectors
  logic [31:0] normal_trits [$];
  int          normal_before [$];
  int          normal_after [$];
  logic [31:0] forced_trits [$];
  int          codes_owed = 0;

  // weights the ring must hold, x^1 .. x^13
  logic [17:0] ring_weights [1:RING_WEIGHTS];
  logic [17:0] expected_weights [1:RING_WEIGHTS];

  // calibration asked for
  bit          cal_expected = 1'b0;
  int          expected_radix;
  int          expected_error;
  int          last_forced_clock = -1;
  bit          forced_started = 1'b0;
  int          normal_frames_waiting = 0;
  bit          late_reported = 1'b0;
  bit          accept_due = 1'b0;
  int          start_hold = 0;
  int          services_seen [0:COLUMNS-1];

  // frame being driven
  bit          running = 1'b0;
  int          cycle = 0;
  bit          last_load = 1'b0;
  bit          frame_open = 1'b0;
  bit          frame_forced = 1'b0;
  bit          frame_queued = 1'b0;
  bit          overrun_reported = 1'b0;
  int          frame_length = NORMAL_TRITS;
  logic [31:0] frame_trits = ZERO_TRITS;
  int          frame_before = 512;
  int          frame_after = 512;
  bit          zero_inverted = 1'b0;

  // code that the next edge must give
  bit          code_due = 1'b0;
  bit          due_queued = 1'b0;
  int          due_before = 512;
  int          due_after = 512;
  logic [31:0] due_trits = ZERO_TRITS;

  logic        done_last = 1'b0;
  logic [17:0] radix_last = RADIX_HALF;
  logic        select_last = 1'b0;

  event ticked;

  task automatic put(input int trit);
    // drive every other frame's zeros as 10, the inconsistent pair that decodes to 0
    if (trit > 0)
      {dp, dn} = 2'b11;
    else if (trit < 0)
      {dp, dn} = 2'b00;
    else
      {dp, dn} = zero_inverted ? 2'b10 : 2'b01;
  endtask

  // the ring stands at x^1 at the start of every frame, and loads only while take is high
  task automatic check_ring();
    if (take === 1'b1)
      return;
    for (int k = 1; k <= NORMAL_TRITS; k++)
      expect_value($sformatf("ring x^%0d at the frame start", k), sequencer.ring[k - 1], ring_weights[k]);
    expect_value("x^13 at the frame start", sequencer.thirteenth, ring_weights[RING_WEIGHTS]);
  endtask

  task automatic start_frame();
    zero_inverted = !zero_inverted;
    frame_open = 1'b1;
    overrun_reported = 1'b0;
    logic_bench.checks++;
    check_ring();
    if (forcing === 1'b1) begin
      frame_forced = 1'b1;
      frame_queued = 1'b0;
      frame_length = FORCED_TRITS;
      forced_started = 1'b1;
      if (forced_trits.size() == 0) begin
        fail("forced frame with no calibration asked for");
        frame_trits = ZERO_TRITS;
      end else begin
        frame_trits = forced_trits.pop_front();
        if (force_up !== (trit_of(frame_trits, 1) == 1))
          fail($sformatf("force_up is %0d in the forced frame of d(1) = %0d", force_up, trit_of(frame_trits, 1)));
      end
      // the comparators' own d(1), which the forcing overrides, is the other one
      put((trit_of(frame_trits, 1) == 1) ? 0 : 1);
    end else begin
      if (force_up !== 1'b0)
        fail("force_up without force");
      frame_forced = 1'b0;
      frame_length = NORMAL_TRITS;
      if (cal_expected && forced_trits.size() != 0) begin
        normal_frames_waiting++;
        if (forced_started)
          fail("normal frame between forced frames");
        else if (normal_frames_waiting > 1)
          fail("forced frames do not start by the second frame after cal_start");
      end
      if (normal_trits.size() != 0) begin
        frame_trits = normal_trits.pop_front();
        frame_before = normal_before.pop_front();
        frame_after = normal_after.pop_front();
        frame_queued = 1'b1;
      end else begin
        frame_trits = ZERO_TRITS;
        frame_before = 512;
        frame_after = 512;
        frame_queued = 1'b0;
      end
      put(trit_of(frame_trits, 1));
    end
  endtask

  // after the strobe: d(k) of cycle k, and the frame's last trit in the next frame's cycle 0
  task automatic drive();
    if (start_hold > 0) begin
      start_hold--;
      if (start_hold == 0)
        cal_start = 1'b0;
    end

    if (load === 1'b1) begin
      logic_bench.checks++;
      if (last_load)
        fail("load high in two cycles running");
      if (forcing !== 1'b0 || force_up !== 1'b0)
        fail("force in the load cycle");
      if (frame_open) begin
        logic_bench.checks++;
        if (cycle != frame_length - 1)
          fail($sformatf("%0s frame of %0d cycles, %0d expected", frame_forced ? "forced" : "normal", cycle + 1, frame_length));
        put(trit_of(frame_trits, frame_length));
        if (frame_forced) begin
          if (forced_trits.size() == 0) begin
            last_forced_clock = logic_bench.clocks + 1;
            for (int other = 0; other < COLUMNS; other++)
              services_seen[other] = logic_bench.services[other];
          end
        end else begin
          code_due = 1'b1;
          due_queued = frame_queued;
          due_before = frame_before;
          due_after = frame_after;
          due_trits = frame_trits;
        end
      end else begin
        put(0);
      end
      frame_open = 1'b0;
      cycle = 0;
      last_load = 1'b1;
    end else begin
      last_load = 1'b0;
      cycle++;
      if (cycle == 1) begin
        start_frame();
      end else begin
        if (forcing !== 1'b0 || force_up !== 1'b0)
          fail($sformatf("force in cycle %0d", cycle));
        if (!frame_open || cycle >= frame_length) begin
          if (!overrun_reported)
            fail($sformatf("cycle %0d with no load, frame of %0d cycles", cycle, frame_length));
          overrun_reported = 1'b1;
          put(0);
        end else begin
          put(trit_of(frame_trits, cycle));
        end
      end
    end
    -> ticked;
  endtask

  // cal_done comes within DONE_CLOCKS of the later of the last forced trit and the calibrator's last release
  task automatic check_calibration();
    int from;
    int waited;
    int since_from;
    string queued_text = "";
    logic_bench.calibrations_checked++;
    logic_bench.checks++;
    from = (logic_bench.last_release > last_forced_clock) ? logic_bench.last_release : last_forced_clock;
    waited = logic_bench.clocks - last_forced_clock;
    since_from = logic_bench.clocks - from;
    if (forced_trits.size() != 0 || frame_forced && frame_open || last_forced_clock < 0)
      fail($sformatf("cal_done with %0d forced conversions still to run", forced_trits.size()));
    else if (since_from > DONE_CLOCKS)
      fail($sformatf("cal_done %0d clocks after the last forced trit or the calibrator's release, at most %0d",
                     since_from, DONE_CLOCKS));
    if (sequencer.streaming)
      logic_bench.live_deltas++;
    else
      logic_bench.replayed_deltas++;
    if (from == last_forced_clock) begin
      logic_bench.alone++;
      if (waited > logic_bench.longest_alone)
        logic_bench.longest_alone = waited;
    end else begin
      logic_bench.queued++;
      if (since_from > logic_bench.longest_queued)
        logic_bench.longest_queued = since_from;
      queued_text = $sformatf(" (queued, %0d after the release)", since_from);
    end

    // round robin: no other column served twice while this one waited
    for (int other = 0; other < COLUMNS; other++) begin
      logic_bench.checks++;
      if (other != COLUMN && logic_bench.services[other] - services_seen[other] > 1)
        fail($sformatf("column %0d served %0d times while this column waited", other,
                       logic_bench.services[other] - services_seen[other]));
    end

    expect_value("radix", radix, expected_radix);
    expect_value("cal_error", cal_error, expected_error);
    // the edge of cal_done is the first slot of a frame: the ring has turned once
    for (int k = 1; k <= NORMAL_TRITS; k++)
      expect_value($sformatf("ring x^%0d", k), sequencer.ring[(k + NORMAL_TRITS - 2) % NORMAL_TRITS], expected_weights[k]);
    expect_value("ring x^13", sequencer.thirteenth, expected_weights[RING_WEIGHTS]);
    for (int k = 1; k <= RING_WEIGHTS; k++)
      ring_weights[k] = expected_weights[k];
    $display("%0s, column %0d, clock %0d: radix %0d, cal_error %0d, cal_done %0d clocks after the last forced trit%0s",
             logic_bench.case_name, COLUMN, logic_bench.clocks, radix, cal_error, waited, queued_text);
  endtask

  // outputs just after the edge
  task automatic monitor();
    logic [9:0] wanted;

    if ((^{load, forcing, force_up, code, code_valid, radix, cal_done, cal_error, request, pairs, delta_valid, delta, take}) === 1'bx)
      fail("unknown output");

    if (code_due) begin
      code_due = 1'b0;
      logic_bench.checks++;
      if (forcing === 1'b1) begin
        // the frame after it is forced: the sequencer gives no code for it
        logic_bench.interrupted++;
        if (code_valid !== 1'b0)
          fail("code_valid for a conversion ended by a forced frame");
      end else begin
        logic_bench.codes_checked++;
        wanted = (cal_done === 1'b1) ? 10'(due_after) : 10'(due_before);
        if (cal_done === 1'b1)
          logic_bench.calibrated_codes++;
        if (code_valid !== 1'b1)
          fail($sformatf("no code_valid for trits %0s", trits_text(due_trits, NORMAL_TRITS)));
        else if (code !== wanted)
          fail($sformatf("code %0d, expected %0d, trits %0s, %0s weights", code, wanted,
                         trits_text(due_trits, NORMAL_TRITS), (cal_done === 1'b1) ? "calibrated" : "earlier"));
      end
      if (due_queued)
        codes_owed--;
    end else if (code_valid !== 1'b0) begin
      fail("code_valid with no conversion ending");
    end

    if (accept_due) begin
      accept_due = 1'b0;
      expect_value("cal_done after cal_start", cal_done, 0);
      expect_value("cal_error after cal_start", cal_error, 0);
    end else if (done_last === 1'b1 && cal_done === 1'b0) begin
      fail("cal_done fell with no calibration started");
    end

    if (cal_done === 1'b1 && done_last !== 1'b1) begin
      if (cal_expected) begin
        cal_expected = 1'b0;
        check_calibration();
      end else begin
        fail("cal_done with no calibration asked for");
      end
      logic_bench.last_release = logic_bench.clocks;
      logic_bench.services[COLUMN]++;
    end else if (radix !== radix_last) begin
      fail($sformatf("radix moved from %0d to %0d without cal_done", radix_last, radix));
    end

    if (cal_expected && !late_reported && last_forced_clock >= 0 && forced_trits.size() == 0
        && logic_bench.clocks - last_forced_clock > COLUMNS * DONE_CLOCKS) begin
      fail($sformatf("no cal_done within %0d clocks of the last forced trit", COLUMNS * DONE_CLOCKS));
      late_reported = 1'b1;
    end

    // chosen inside the last forced frame, past its d(2): the deltas come replayed
    if (select === 1'b1 && select_last !== 1'b1 && sequencer.request && !sequencer.deltas_final
        && sequencer.cycle > 4'd2)
      logic_bench.chosen_late++;
    select_last = select;

    done_last = cal_done;
    radix_last = radix;
  endtask

  always @(posedge clk) begin
    #1;
    if (running)
      monitor();
    #(STROBE_DELAY - 1);
    if (running)
      drive();
  end

  // reset: every column's records stop, its outputs are checked in reset
  task automatic follow_reset();
    @(negedge rst_n);
    running = 1'b0;
    cal_start = 1'b0;
    start_hold = 0;
    if (normal_trits.size() != 0)
      fail($sformatf("reset with %0d conversions still queued", normal_trits.size()));
    normal_trits.delete();
    normal_before.delete();
    normal_after.delete();
    forced_trits.delete();
    codes_owed = 0;
    cal_expected = 1'b0;
    accept_due = 1'b0;
    code_due = 1'b0;
    frame_open = 1'b0;
    last_load = 1'b0;
    cycle = 0;
    repeat (RESET_CLOCKS) @(posedge clk);
    #1;
    expect_value("load in reset", load, 0);
    expect_value("force in reset", forcing, 0);
    expect_value("force_up in reset", force_up, 0);
    expect_value("code_valid in reset", code_valid, 0);
    expect_value("cal_done in reset", cal_done, 0);
    expect_value("cal_error in reset", cal_error, 0);
    expect_value("radix in reset", radix, RADIX_HALF);
    expect_value("request in reset", request, 0);
    expect_value("take in reset", take, 0);
    for (int k = 1; k <= RING_WEIGHTS; k++)
      ring_weights[k] = RADIX_HALF >> (k - 1);
    for (int k = 1; k <= NORMAL_TRITS; k++)
      expect_value($sformatf("ring x^%0d in reset", k), sequencer.ring[k - 1], ring_weights[k]);
    expect_value("x^13 in reset", sequencer.thirteenth, ring_weights[RING_WEIGHTS]);
    done_last = cal_done;
    radix_last = radix;
    @(posedge rst_n);
    running = 1'b1;
  endtask

  // all columns meet at every record without a column tag
  task automatic meet();
    int generation = logic_bench.generation;
    logic_bench.arrivals++;
    wait (logic_bench.generation != generation);
  endtask

  // vectors
  string path;
  int    file = 0;
  string line;
  int    line_number = 0;

  task automatic broken(input string message);
    fail($sformatf("vectors line %0d: %0s", line_number, message));
    logic_bench.finish_run();
  endtask

  // the next line of this column or for every column
  task automatic next_line(output string tag, output string record);
    integer status;
    int column;
    forever begin
      status = $fgets(line, file);
      line_number++;
      if (status == 0)
        broken("vectors end before their end record");
      status = $sscanf(line, "%s %s", tag, record);
      if (status < 1)
        continue;
      if (tag.substr(0, 0) != "@")
        return;
      status = $sscanf(tag.substr(1, tag.len() - 1), "%d", column);
      if (status != 1)
        broken("no column in the tag");
      if (column == COLUMN)
        return;
    end
  endtask

  function automatic logic [31:0] pack_trit(input logic [31:0] trits, input int k, input integer trit);
    trits[2 * (k - 1) +: 2] = 2'(trit + 1);
    return trits;
  endfunction

  // numbers after the tag and the record's name
  integer values [1:18];

  task automatic line_numbers(input string kind, input int count);
    integer status;
    string tag;
    string record;
    status = $sscanf(line, "%s %s %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d", tag, record,
                     values[1], values[2], values[3], values[4], values[5], values[6], values[7], values[8],
                     values[9], values[10], values[11], values[12], values[13], values[14], values[15],
                     values[16], values[17], values[18]);
    if (record != kind || status != count + 2)
      broken($sformatf("'%0s' with %0d numbers expected", kind, count));
  endtask

  task automatic trits_of(input int count, output logic [31:0] trits);
    trits = ZERO_TRITS;
    for (int k = 1; k <= count; k++) begin
      if (values[k] < -1 || values[k] > 1)
        broken($sformatf("trit %0d", values[k]));
      trits = pack_trit(trits, k, values[k]);
    end
  endtask

  task automatic read_conversion();
    logic [31:0] trits;
    line_numbers("convert", NORMAL_TRITS + 2);
    trits_of(NORMAL_TRITS, trits);
    if (values[13] < 0 || values[13] > 1023 || values[14] < 0 || values[14] > 1023)
      broken("code outside 0..1023");
    normal_trits.push_back(trits);
    normal_before.push_back(values[13]);
    normal_after.push_back(values[14]);
    codes_owed++;
  endtask

  task automatic wait_clocks(input int count);
    int start = logic_bench.clocks;
    while (logic_bench.clocks - start < count)
      @(posedge clk);
  endtask

  task automatic calibrate();
    integer port_pairs;
    integer start_cycle;
    integer hold;
    integer busy;
    integer x;
    integer radix_value;
    integer error;
    integer status;
    integer waited;
    int pairs_run;
    string tag;
    string record;
    logic [31:0] trits;
    logic [31:0] asked [$];

    line_numbers("calibrate", 7);
    port_pairs = values[1];
    start_cycle = values[2];
    hold = values[3];
    busy = values[4];
    x = values[5];
    radix_value = values[6];
    error = values[7];
    next_line(tag, record);
    line_numbers("weights", RING_WEIGHTS);
    for (int k = 1; k <= RING_WEIGHTS; k++)
      expected_weights[k] = 18'(values[k]);
    if (port_pairs < 0 || port_pairs > 15 || hold < 1 || start_cycle < 0 || start_cycle >= NORMAL_TRITS)
      broken("calibrate record out of range");
    if (values[1] != radix_value)
      broken("radix and x^1 differ");
    pairs_run = (port_pairs == 0) ? 1 : port_pairs;
    for (int index = 0; index < 2 * pairs_run; index++) begin
      next_line(tag, record);
      line_numbers("forced", FORCED_TRITS);
      trits_of(FORCED_TRITS, trits);
      if (trit_of(trits, 1) != index % 2)
        broken("forced pairs must run d(1) = 0, then +1");
      asked.push_back(trits);
    end

    // cal_start in the given cycle of a normal conversion, once every queued one has begun
    waited = 0;
    while (!(running && normal_trits.size() == 0 && !cal_expected && cycle == start_cycle && !frame_forced)) begin
      @(ticked);
      if (++waited > WAIT_CLOCKS) begin
        fail("no frame to start the calibration in");
        logic_bench.finish_run();
      end
    end
    @(negedge clk);
    if (busy) begin
      logic_bench.checks++;
      if (logic_bench.calibrator.state == 2'd0 || logic_bench.calibrator.served == COLUMN)
        fail("cal_start while the calibrator serves no other column");
      else
        logic_bench.busy_starts++;
    end
    cal_pairs = 4'(port_pairs);
    cal_start = 1'b1;
    start_hold = hold;
    accept_due = 1'b1;
    cal_expected = 1'b1;
    expected_radix = radix_value;
    expected_error = error;
    forced_trits = asked;
    last_forced_clock = -1;
    forced_started = 1'b0;
    normal_frames_waiting = 0;
    late_reported = 1'b0;
  endtask

  task automatic wait_done();
    int start = logic_bench.clocks;
    while (normal_trits.size() != 0 || codes_owed != 0 || cal_expected || forced_trits.size() != 0) begin
      @(ticked);
      if (logic_bench.clocks - start > WAIT_CLOCKS) begin
        fail($sformatf("case unfinished after %0d clocks: %0d codes owed, calibration %0s", WAIT_CLOCKS, codes_owed,
                       cal_expected ? "open" : "closed"));
        logic_bench.finish_run();
      end
    end
  endtask

  initial begin
    string header;
    string tag;
    string record;
    integer status;
    integer count;

    for (int k = 1; k <= RING_WEIGHTS; k++)
      ring_weights[k] = RADIX_HALF >> (k - 1);
    if (!$value$plusargs("vectors=%s", path))
      path = "tests/cases/sequencer_vectors.txt";
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("cannot open the vectors %0s", path));
      logic_bench.finish_run();
    end
    status = $fgets(header, file);
    line_number = 1;
    if (status == 0 || header.substr(0, 10) != "# generated") begin
      fail($sformatf("%0s lacks its generated header", path));
      logic_bench.finish_run();
    end

    forever begin
      next_line(tag, record);
      if (tag == "end") begin
        wait_done();
        meet();
        if (COLUMN == 0)
          logic_bench.finish_run();
        forever
          @(posedge clk);
      end else if (tag == "case") begin
        status = $sscanf(line, "%s %s", tag, record);
        if (COLUMN == 0)
          logic_bench.case_name = record;
      end else if (tag == "reset") begin
        status = $sscanf(line, "%s %d", tag, count);
        if (status != 2)
          broken("reset without its clocks");
        if (COLUMN == 0) begin
          logic_bench.reset_delay = count;
          logic_bench.resets_due++;
        end
        meet();
        follow_reset();
      end else if (tag == "wait") begin
        wait_done();
        meet();
      end else if (record == "convert") begin
        read_conversion();
      end else if (record == "calibrate") begin
        calibrate();
      end else if (record == "pulse" || record == "idle") begin
        status = $sscanf(line, "%s %s %d", tag, record, count);
        if (status != 3)
          broken($sformatf("%0s without its clocks", record));
        wait_clocks(count);
        if (record == "pulse") begin
          // must be ignored: a calibration is running
          @(negedge clk);
          cal_start = 1'b1;
          start_hold = 2;
        end
      end else begin
        broken($sformatf("unknown record %0s %0s", tag, record));
      end
    end
  end

endmodule

module logic_bench;

  localparam real PERIOD = 833.333;
  localparam int COLUMNS = 4;
  localparam int RESET_CLOCKS = 3;
  localparam int RUN_CLOCKS = 200000;

  logic clk = 1'b0;
  // unknown until the first reset record, so that its fall is an edge
  logic rst_n = 1'bx;

  always #(PERIOD / 2) clk = ~clk;

  // score, kept here for every column
  int    checks = 0;
  int    failures = 0;
  int    codes_checked = 0;
  int    calibrated_codes = 0;
  int    calibrations_checked = 0;
  int    interrupted = 0;
  int    alone = 0;
  int    queued = 0;
  int    longest_alone = 0;
  int    longest_queued = 0;
  int    busy_starts = 0;
  int    live_deltas = 0;
  int    chosen_late = 0;
  int    replayed_deltas = 0;
  int    clocks = 0;
  int    last_release = -1;
  int    services [0:COLUMNS-1];
  string case_name = "start";

  // meeting of the columns
  int arrivals = 0;
  int generation = 0;
  int resets_due = 0;
  int reset_delay = 0;

  task automatic finish_run();
    $display("checks = %0d", checks);
    $display("codes_checked = %0d", codes_checked);
    $display("calibrated_codes = %0d", calibrated_codes);
    $display("calibrations_checked = %0d", calibrations_checked);
    $display("calibrations_alone = %0d", alone);
    $display("calibrations_queued = %0d", queued);
    $display("longest_alone_clocks = %0d", longest_alone);
    $display("longest_queued_clocks = %0d", longest_queued);
    $display("starts_while_serving = %0d", busy_starts);
    $display("deltas_live = %0d", live_deltas);
    $display("deltas_replayed = %0d", replayed_deltas);
    $display("chosen_inside_last_frame = %0d", chosen_late);
    $display("interrupted_conversions = %0d", interrupted);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // calibrator port, packed by column
  logic [COLUMNS-1:0]   request;
  logic [4*COLUMNS-1:0] pairs;
  logic [COLUMNS-1:0]   delta_valid;
  logic [6*COLUMNS-1:0] delta;
  logic [COLUMNS-1:0]   select;
  logic [COLUMNS-1:0]   ready;
  logic [17:0]          weight;
  logic                 weight_error;
  logic [COLUMNS-1:0]   take;

  swecyc_calibrator #(.COLUMNS(COLUMNS)) calibrator (.*);

  for (genvar column = 0; column < COLUMNS; column++) begin : columns
    logic_column #(.COLUMN(column), .COLUMNS(COLUMNS)) slice (
      .clk(clk),
      .rst_n(rst_n),
      .request(request[column]),
      .pairs(pairs[4 * column +: 4]),
      .delta_valid(delta_valid[column]),
      .delta(delta[6 * column +: 6]),
      .select(select[column]),
      .ready(ready[column]),
      .weight(weight),
      .weight_error(weight_error),
      .take(take[column])
    );
  end

  always @(posedge clk) begin
    clocks++;
    if (clocks > RUN_CLOCKS) begin
      failures++;
      $display("FAIL %0s: run longer than %0d clocks", case_name, RUN_CLOCKS);
      finish_run();
    end
    #1;
    if (rst_n === 1'b1 && (^{select, ready, weight, weight_error}) === 1'bx) begin
      failures++;
      $display("FAIL %0s, clock %0d: unknown calibrator output", case_name, clocks);
    end
  end

  // the columns meet at every record without a column tag; a reset record resets them all
  initial begin
    for (int column = 0; column < COLUMNS; column++)
      services[column] = 0;
    forever begin
      wait (arrivals == COLUMNS);
      arrivals = 0;
      if (resets_due > 0) begin
        resets_due--;
        generation++;
        reset_all();
      end else begin
        generation++;
      end
    end
  end

  task automatic reset_all();
    int start = clocks;
    while (clocks - start < reset_delay)
      @(posedge clk);
    @(negedge clk);
    $display("%0s, clock %0d: reset with the calibrator in state %0d serving column %0d, takes %b", case_name,
             clocks, calibrator.state, calibrator.served, take);
    rst_n = 1'b0;
    last_release = -1;
    repeat (RESET_CLOCKS) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
  endtask

endmodule
