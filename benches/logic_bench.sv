`timescale 1ns/1ps

module logic_bench;

  localparam real PERIOD = 833.333;
  // comparator strobe and SR latch: dp and dn settle this long after the rising edge
  localparam real STROBE_DELAY = 40.0;
  localparam int NORMAL_TRITS = 12;
  localparam int FORCED_TRITS = 16;
  localparam int DONE_CLOCKS = 256;
  localparam int RESET_CLOCKS = 3;
  localparam int WAIT_CLOCKS = 4000;
  localparam int RUN_CLOCKS = 200000;
  localparam logic [17:0] RADIX_HALF = 18'd131072;
  localparam logic [21:0] X_HALF = 22'd2097152;
  localparam logic [31:0] ZERO_TRITS = 32'h5555_5555;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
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

  swecyc_sequencer sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .cal_start(cal_start),
    .cal_pairs(cal_pairs),
    .dp(dp),
    .dn(dn),
    .load(load),
    .\force (forcing),
    .force_up(force_up),
    .code(code),
    .code_valid(code_valid),
    .radix(radix),
    .cal_done(cal_done),
    .cal_error(cal_error)
  );

  always #(PERIOD / 2) clk = ~clk;

  // score
  int    checks = 0;
  int    failures = 0;
  int    codes_checked = 0;
  int    calibrated_codes = 0;
  int    calibrations_checked = 0;
  int    interrupted = 0;
  int    clocks = 0;
  string case_name = "start";

  task automatic finish_run();
    $display("checks = %0d", checks);
    $display("codes_checked = %0d", codes_checked);
    $display("calibrated_codes = %0d", calibrated_codes);
    $display("calibrations_checked = %0d", calibrations_checked);
    $display("interrupted_conversions = %0d", interrupted);
    $display("failures = %0d", failures);
    $finish;
  endtask

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0s, clock %0d: %0s", case_name, clocks, message);
  endtask

  task automatic expect_value(input string what, input logic [31:0] seen, input logic [31:0] wanted);
    checks++;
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

  // calibration asked for
  bit          cal_expected = 1'b0;
  int          expected_radix;
  int          expected_error;
  logic [21:0] expected_weights [1:12];
  int          last_forced_clock = -1;
  bit          forced_started = 1'b0;
  int          normal_frames_waiting = 0;
  bit          late_reported = 1'b0;
  bit          accept_due = 1'b0;
  int          start_hold = 0;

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

  task automatic start_frame();
    zero_inverted = !zero_inverted;
    frame_open = 1'b1;
    overrun_reported = 1'b0;
    checks++;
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
      checks++;
      if (last_load)
        fail("load high in two cycles running");
      if (forcing !== 1'b0 || force_up !== 1'b0)
        fail("force in the load cycle");
      if (frame_open) begin
        checks++;
        if (cycle != frame_length - 1)
          fail($sformatf("%0s frame of %0d cycles, %0d expected", frame_forced ? "forced" : "normal", cycle + 1, frame_length));
        put(trit_of(frame_trits, frame_length));
        if (frame_forced) begin
          if (forced_trits.size() == 0)
            last_forced_clock = clocks + 1;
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

  task automatic check_calibration();
    calibrations_checked++;
    checks++;
    if (forced_trits.size() != 0 || frame_forced && frame_open || last_forced_clock < 0)
      fail($sformatf("cal_done with %0d forced conversions still to run", forced_trits.size()));
    else if (clocks - last_forced_clock > DONE_CLOCKS)
      fail($sformatf("cal_done %0d clocks after the last forced trit, at most %0d", clocks - last_forced_clock, DONE_CLOCKS));
    expect_value("radix", radix, expected_radix);
    expect_value("cal_error", cal_error, expected_error);
    for (int k = 1; k <= 12; k++)
      expect_value($sformatf("weight x^%0d", k), sequencer.weight[k], expected_weights[k]);
    $display("%0s: x %0d, radix %0d, cal_error %0d, cal_done %0d clocks after the last forced trit",
             case_name, sequencer.weight[1], radix, cal_error, clocks - last_forced_clock);
  endtask

  // outputs just after the edge
  task automatic monitor();
    logic [9:0] wanted;

    if ((^{load, forcing, force_up, code, code_valid, radix, cal_done, cal_error}) === 1'bx)
      fail("unknown output");

    if (code_due) begin
      code_due = 1'b0;
      checks++;
      if (forcing === 1'b1) begin
        // the frame after it is forced: the sequencer gives no code for it
        interrupted++;
        if (code_valid !== 1'b0)
          fail("code_valid for a conversion ended by a forced frame");
      end else begin
        codes_checked++;
        wanted = (cal_done === 1'b1) ? 10'(due_after) : 10'(due_before);
        if (cal_done === 1'b1)
          calibrated_codes++;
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
    end else if (radix !== radix_last) begin
      fail($sformatf("radix moved from %0d to %0d without cal_done", radix_last, radix));
    end

    if (cal_expected && !late_reported && last_forced_clock >= 0 && forced_trits.size() == 0
        && clocks - last_forced_clock > DONE_CLOCKS) begin
      fail($sformatf("no cal_done within %0d clocks of the last forced trit", DONE_CLOCKS));
      late_reported = 1'b1;
    end

    done_last = cal_done;
    radix_last = radix;
  endtask

  always @(posedge clk) begin
    clocks++;
    if (clocks > RUN_CLOCKS) begin
      fail($sformatf("run longer than %0d clocks", RUN_CLOCKS));
      finish_run();
    end
    #1;
    if (running)
      monitor();
    #(STROBE_DELAY - 1);
    if (running)
      drive();
  end

  task automatic apply_reset();
    @(negedge clk);
    rst_n = 1'b0;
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
    for (int k = 1; k <= 12; k++)
      expect_value($sformatf("weight x^%0d in reset", k), sequencer.weight[k], X_HALF >> (k - 1));
    done_last = cal_done;
    radix_last = radix;
    @(negedge clk);
    rst_n = 1'b1;
    running = 1'b1;
  endtask

  // vectors
  int    file = 0;
  string path;

  task automatic read_number(input string what, output integer value);
    integer status;
    status = $fscanf(file, "%d", value);
    if (status != 1 || $isunknown(value)) begin
      fail($sformatf("vectors: no number for %0s", what));
      finish_run();
    end
  endtask

  task automatic read_word(input string wanted);
    logic [8*16-1:0] word;
    integer status;
    status = $fscanf(file, "%s", word);
    if (status != 1 || $sformatf("%0s", word) != wanted) begin
      fail($sformatf("vectors: '%0s' expected", wanted));
      finish_run();
    end
  endtask

  function automatic logic [31:0] pack_trit(input logic [31:0] trits, input int k, input integer trit);
    trits[2 * (k - 1) +: 2] = 2'(trit + 1);
    return trits;
  endfunction

  task automatic read_trits(input int count, input string what, output logic [31:0] trits);
    integer trit;
    trits = ZERO_TRITS;
    for (int k = 1; k <= count; k++) begin
      read_number(what, trit);
      if (trit < -1 || trit > 1) begin
        fail($sformatf("vectors: trit %0d in %0s", trit, what));
        finish_run();
      end
      trits = pack_trit(trits, k, trit);
    end
  endtask

  task automatic read_conversions();
    integer count;
    integer earlier;
    integer later;
    logic [31:0] trits;
    read_number("convert", count);
    for (int index = 0; index < count; index++) begin
      read_trits(NORMAL_TRITS, "a conversion", trits);
      read_number("a code", earlier);
      read_number("a code", later);
      if (earlier < 0 || earlier > 1023 || later < 0 || later > 1023) begin
        fail("vectors: code outside 0..1023");
        finish_run();
      end
      normal_trits.push_back(trits);
      normal_before.push_back(earlier);
      normal_after.push_back(later);
      codes_owed++;
    end
  endtask

  task automatic wait_clocks(input int count);
    int start = clocks;
    while (clocks - start < count)
      @(posedge clk);
  endtask

  task automatic calibrate();
    integer port_pairs;
    integer start_cycle;
    integer hold;
    integer x;
    integer radix_value;
    integer error;
    integer weight;
    integer waited;
    int pairs;
    logic [31:0] trits;
    logic [31:0] asked [$];

    read_number("cal_pairs", port_pairs);
    read_number("start cycle", start_cycle);
    read_number("cal_start hold", hold);
    read_number("x", x);
    read_number("radix", radix_value);
    read_number("cal_error", error);
    read_word("weights");
    for (int k = 1; k <= 12; k++) begin
      read_number("a weight", weight);
      expected_weights[k] = 22'(weight);
    end
    if (port_pairs < 0 || port_pairs > 15 || hold < 1 || start_cycle < 0 || start_cycle >= NORMAL_TRITS) begin
      fail("vectors: calibrate record out of range");
      finish_run();
    end
    pairs = (port_pairs == 0) ? 1 : port_pairs;
    for (int index = 0; index < 2 * pairs; index++) begin
      read_word("forced");
      read_trits(FORCED_TRITS, "a forced conversion", trits);
      if (trit_of(trits, 1) != index % 2) begin
        fail("vectors: forced pairs must run d(1) = 0, then +1");
        finish_run();
      end
      asked.push_back(trits);
    end

    // cal_start in the given cycle of a normal conversion, once every queued one has begun
    waited = 0;
    while (!(running && normal_trits.size() == 0 && !cal_expected && cycle == start_cycle && !frame_forced)) begin
      @(ticked);
      if (++waited > WAIT_CLOCKS) begin
        fail("no frame to start the calibration in");
        finish_run();
      end
    end
    @(negedge clk);
    cal_pairs = 4'(port_pairs);
    cal_start = 1'b1;
    start_hold = hold;
    accept_due = 1'b1;
    cal_expected = 1'b1;
    expected_radix = radix_value;
    expected_error = error;
    if (expected_weights[1] !== 22'(x)) begin
      fail("vectors: x and x^1 differ");
      finish_run();
    end
    forced_trits = asked;
    last_forced_clock = -1;
    forced_started = 1'b0;
    normal_frames_waiting = 0;
    late_reported = 1'b0;
  endtask

  task automatic wait_done();
    int start = clocks;
    while (normal_trits.size() != 0 || codes_owed != 0 || cal_expected || forced_trits.size() != 0) begin
      @(ticked);
      if (clocks - start > WAIT_CLOCKS) begin
        fail($sformatf("case unfinished after %0d clocks: %0d codes owed, calibration %0s", WAIT_CLOCKS, codes_owed,
                       cal_expected ? "open" : "closed"));
        finish_run();
      end
    end
  endtask

  initial begin
    string header;
    string record;
    logic [8*40-1:0] word;
    integer status;
    integer count;

    if (!$value$plusargs("vectors=%s", path))
      path = "tests/cases/sequencer_vectors.txt";
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("cannot open the vectors %0s", path));
      finish_run();
    end
    status = $fgets(header, file);
    if (status == 0 || header.substr(0, 10) != "# generated") begin
      fail($sformatf("%0s lacks its generated header", path));
      finish_run();
    end

    forever begin
      status = $fscanf(file, "%s", word);
      if (status != 1) begin
        fail("vectors end before their end record");
        finish_run();
      end
      record = $sformatf("%0s", word);
      if (record == "end") begin
        wait_done();
        finish_run();
      end else if (record == "case") begin
        status = $fscanf(file, "%s", word);
        case_name = $sformatf("%0s", word);
      end else if (record == "reset") begin
        read_number("reset", count);
        wait_clocks(count);
        apply_reset();
      end else if (record == "convert") begin
        read_conversions();
      end else if (record == "calibrate") begin
        calibrate();
      end else if (record == "pulse") begin
        // must be ignored: a calibration is running
        read_number("pulse", count);
        wait_clocks(count);
        @(negedge clk);
        cal_start = 1'b1;
        start_hold = 2;
      end else if (record == "wait") begin
        wait_done();
      end else begin
        fail($sformatf("vectors: unknown record %0s", record));
        finish_run();
      end
    end
  end

endmodule
