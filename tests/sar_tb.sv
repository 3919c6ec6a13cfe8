// Calibration search testbench

`timescale 1ns / 1ps

module sar_tb;

  localparam real Period = 250.0;
  localparam int MaxCycles = 25;
  localparam int TimeoutCycles = 40;
  localparam int Bits = 6;
  localparam int TopCode = (1 << Bits) - 1;
  localparam logic [5:0] ResetCode = 6'd32;

  // Targets are kept in eighths of an LSB. The replica resistor is half an
  // LSB low, so the model keeps a trial code while it is below target + 0.5.
  localparam int Eighths = 8;
  localparam int HalfLsb = Eighths / 2;

  // TRACK passes a two-stage synchroniser, so the code, EN and HOLD must be
  // final from the third falling edge after TRACK changes.
  localparam int FreezeEdges = 3;

  // The replica and the reference copy are taken as back 1 us after HOLD falls.
  localparam real ReplicaWake = 1000.0;

  // Tracking moves one LSB every 4 cycles once it has started, and starts
  // within 24 cycles, so 8 LSB take at most 14 us at 4 MHz.
  localparam int CyclesPerLsb = 4;
  localparam int LoopLatency = 24;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       dec = 1'b0;
  logic       track = 1'b0;
  logic [5:0] code;
  logic       en;
  logic       done;
  logic       hold;
  logic       cal_fail;

  sar_cal dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .dec     (dec),
    .track   (track),
    .code    (code),
    .en      (en),
    .done    (done),
    .hold    (hold),
    .cal_fail(cal_fail)
  );

  int  failures = 0;
  int  unknown_outputs = 0;
  int  runs = 0;
  int  longest = 0;
  int  target = 0;
  int  firings = 0;
  int  track_low_edges = 0;
  int  track_high_edges = 0;
  int  trial_freezes = 0;
  bit  clock_running = 1'b0;
  bit  watch_unknown = 1'b0;
  bit  in_reset = 1'b1;
  bit  frozen_valid = 1'b0;
  logic [5:0] frozen_code;
  logic       frozen_fail;
  logic [5:0] last_code = ResetCode;
  real last_code_change = 0.0;
  real last_firing = -1.0e9;
  real hold_fell = -1.0e9;

  // tracking targets in eighths of an LSB, from code 22: small and large
  // steps, a step across a rounding edge, both ends and back
  int steps [13] = '{8 * 21 + 2, 8 * 27 + 1, 8 * 19 + 5, 8 * 19 + 4, 8 * 63 + 3, 8 * 70,
                     8 * 55, 8 * 2 - 2, -8 * 3, 8 * 1 - 4, 8 * 1 - 3, 8 * 9, 8 * 36};

  // report one failure
  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t ns: %s (target %0.3f LSB)", $time, message,
               real'(target) / Eighths);
  endtask

  function automatic bit at_end(input logic [5:0] value);
    return value == 6'd0 || value == 6'(TopCode);
  endfunction

  // free-running clock, parked low when stopped
  always begin
    #(Period / 2);
    if (clock_running)
      clk = ~clk;
    else
      clk = 1'b0;
  end

  // replica and comparator model
  // DEC is valid from 2 ns after the firing edge until 20 ns past the next
  // falling edge, and inverted outside that window, so a design that reads
  // it on any other edge gets wrong answers.
  logic decision;

  always @(posedge clk) begin
    if (en === 1'b1) begin
      decision = (Eighths * int'(code) - HalfLsb < target);
      firings++;
      last_firing = $realtime;
      if ($realtime - last_code_change < Period)
        fail($sformatf("comparator fired %0.1f ns after a code change",
                       $realtime - last_code_change));
      if (hold !== 1'b0) begin
        fail("comparator fired with the sense supply off");
        decision = ~decision;
      end else if ($realtime - hold_fell < ReplicaWake) begin
        fail($sformatf("comparator fired %0.1f ns after HOLD fell", $realtime - hold_fell));
        decision = ~decision;
      end
      if (done === 1'b1 && track_low_edges >= FreezeEdges)
        fail("comparator fired with TRACK low");
      dec <= #2 decision;
      dec <= #(Period / 2 + 20.0) ~decision;
    end
  end

  // outputs never unknown once reset has been asserted
  always @(code or en or done or hold or cal_fail or clk) begin
    if (watch_unknown && ($isunknown(code) || $isunknown(en) || $isunknown(done)
                          || $isunknown(hold) || $isunknown(cal_fail))) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("UNKNOWN at %0t ns: code %b en %b done %b hold %b cal_fail %b",
                 $time, code, en, done, hold, cal_fail);
    end
  end

  // outputs move only while CLK is low
  always @(en) begin
    if (!in_reset && clk !== 1'b0)
      fail("EN changed while CLK was high");
    if (en === 1'b1 && hold !== 1'b0)
      fail("EN rose with HOLD high");
  end

  always @(done or hold or cal_fail) begin
    if (!in_reset && clk !== 1'b0)
      fail($sformatf("done %b hold %b cal_fail %b changed while CLK was high", done, hold, cal_fail));
  end

  always @(negedge hold)
    hold_fell = $realtime;

  // after DONE the code moves by one LSB at a time
  always @(code) begin
    if (!in_reset && clk !== 1'b0)
      fail("code changed while CLK was high");
    if (!in_reset && done === 1'b1 && (int'(code) - int'(last_code)) ** 2 != 1)
      fail($sformatf("code stepped from %0d to %0d after DONE", last_code, code));
    last_code = code;
    last_code_change = $realtime;
  end

  // a new freeze starts at DONE and at every change of TRACK
  always @(posedge done or track)
    frozen_valid = 1'b0;

  // count edges since TRACK changed, and check HOLD, EN and the frozen code
  always @(negedge clk) begin
    #1;
    if (track === 1'b1) begin
      track_high_edges++;
      track_low_edges = 0;
    end else begin
      track_low_edges++;
      track_high_edges = 0;
    end

    if (!in_reset && done !== 1'b1 && (hold !== 1'b0 || cal_fail !== 1'b0))
      fail($sformatf("hold %b cal_fail %b before DONE", hold, cal_fail));

    if (!in_reset && done === 1'b1 && track_high_edges >= FreezeEdges && hold !== 1'b0)
      fail("HOLD high while tracking");

    if (!in_reset && done === 1'b1 && track_low_edges >= FreezeEdges) begin
      if (hold !== 1'b1 || en !== 1'b0)
        fail($sformatf("TRACK low: hold %b en %b", hold, en));
      if (cal_fail !== at_end(code))
        fail($sformatf("cal_fail %b at code %0d", cal_fail, code));
      if (!frozen_valid) begin
        frozen_code  = code;
        frozen_fail  = cal_fail;
        frozen_valid = 1'b1;
      end else if (code !== frozen_code || cal_fail !== frozen_fail) begin
        fail($sformatf("code %0d cal_fail %b moved from %0d %b with TRACK low",
                       code, cal_fail, frozen_code, frozen_fail));
      end
    end
  end

  // code value expected for a target
  function automatic int expected_code(input int target_eighths);
    int result = 0;
    for (int candidate = 1; candidate < (1 << Bits); candidate++)
      if (Eighths * candidate - HalfLsb < target_eighths)
        result = candidate;
    return result;
  endfunction

  // check the reset state
  task automatic check_reset_state(input string when);
    if (code !== ResetCode || en !== 1'b0 || done !== 1'b0 || hold !== 1'b0 || cal_fail !== 1'b0)
      fail($sformatf("%s: code %b en %b done %b hold %b cal_fail %b, expected reset state",
                     when, code, en, done, hold, cal_fail));
  endtask

  // assert reset between clock edges
  task automatic assert_reset(input string when);
    #(Period * 0.3);
    in_reset = 1'b1;
    rst_n = 1'b0;
    #1;
    check_reset_state(when);
  endtask

  // release reset at a given phase of the clock
  task automatic release_reset(input real phase);
    @(posedge clk);
    #(Period * phase);
    rst_n = 1'b1;
    #1;
    last_code = code;
    in_reset = 1'b0;
  endtask

  // change TRACK at a phase of the clock, clear of its edges
  task automatic set_track(input logic level, input real phase);
    @(negedge clk);
    #(Period * phase);
    track = level;
  endtask

  // with TRACK high the code stays on the rounded target, apart from trials
  // of the code above
  task automatic watch_tracking(input int expected, input int cycles);
    int tracking_firings = firings;
    int on_trial = 0;
    repeat (cycles) begin
      @(negedge clk);
      #1;
      if (int'(code) == expected + 1)
        on_trial++;
      else if (int'(code) != expected)
        fail($sformatf("tracking: code %0d, expected %0d or one above", code, expected));
    end
    if (firings == tracking_firings)
      fail("tracking: no comparison");

    // the code above is tried at most one cycle in four
    if (4 * on_trial > cycles)
      fail($sformatf("tracking: %0d of %0d cycles on the code above", on_trial, cycles));
  endtask

  // drop TRACK and check the frozen code
  task automatic freeze(input int expected, input real phase);
    set_track(1'b0, phase);
    repeat (FreezeEdges + 2) @(negedge clk);
    #2;
    if (int'(code) != expected)
      fail($sformatf("frozen at code %0d, expected %0d", code, expected));
    if (hold !== 1'b1 || en !== 1'b0 || cal_fail !== at_end(code))
      fail($sformatf("frozen: hold %b en %b cal_fail %b", hold, en, cal_fail));
  endtask

  // raise TRACK and check that HOLD falls in time
  task automatic resume(input real phase);
    set_track(1'b1, phase);
    repeat (FreezeEdges) @(negedge clk);
    #2;
    if (hold !== 1'b0)
      fail("HOLD still high after TRACK rose");
  endtask

  // follow a new target with TRACK high, then freeze on it
  task automatic follow(input int target_eighths, input real phase);
    int expected = expected_code(target_eighths);
    int distance = expected - int'(code);
    int deadline;
    int cycles = 0;

    if (distance < 0)
      distance = -distance;
    deadline = CyclesPerLsb * distance + LoopLatency;
    target = target_eighths;

    // reach the rounded target in time
    while (int'(code) != expected && cycles <= deadline) begin
      @(negedge clk);
      #1;
      cycles++;
    end
    if (int'(code) != expected)
      fail($sformatf("tracking: code %0d after %0d cycles, expected %0d", code, cycles, expected));

    watch_tracking(expected, 48);
    freeze(expected, phase);
  endtask

  // one calibration from reset release, with its checks
  task automatic calibrate(input int target_eighths, input real phase, input int hold_cycles,
                           input logic track_level);
    int cycles = 0;
    int expected;
    int error;
    logic [5:0] final_code;

    target = target_eighths;
    expected = expected_code(target_eighths);
    runs++;
    assert_reset("before calibration");
    track = track_level;
    firings = 0;
    release_reset(phase);

    // count rising edges until DONE
    while (done !== 1'b1 && cycles < TimeoutCycles) begin
      @(posedge clk or posedge done);
      if (clk === 1'b1 && done !== 1'b1)
        cycles++;
    end
    #1;
    if (cycles > longest)
      longest = cycles;

    if (done !== 1'b1)
      fail($sformatf("DONE not set within %0d cycles", TimeoutCycles));
    else if (cycles > MaxCycles)
      fail($sformatf("calibration took %0d cycles", cycles));
    if (en !== 1'b0)
      fail("EN high with DONE");
    if (firings != Bits)
      fail($sformatf("%0d comparator firings for %0d bits", firings, Bits));

    // final error within half an LSB, and the exact rounded code
    final_code = code;
    if (int'(final_code) != expected)
      fail($sformatf("code %0d, expected %0d", final_code, expected));
    if (target_eighths >= 0 && target_eighths <= Eighths * TopCode) begin
      error = Eighths * int'(final_code) - target_eighths;
      if (error > HalfLsb || error < -HalfLsb)
        fail($sformatf("final error %0.3f LSB", real'(error) / Eighths));
    end

    // HOLD rises with DONE while TRACK is low, and CAL_FAIL marks the ends
    if (hold !== ~track_level)
      fail($sformatf("hold %b at DONE with track %b", hold, track_level));
    if (cal_fail !== at_end(final_code))
      fail($sformatf("cal_fail %b at DONE with code %0d", cal_fail, final_code));

    // nothing moves after DONE while TRACK is low
    if (track_level === 1'b0) begin
      firings = 0;
      repeat (hold_cycles) begin
        @(negedge clk);
        #1;
        if (code !== final_code || en !== 1'b0 || done !== 1'b1 || hold !== 1'b1)
          fail($sformatf("after DONE: code %b en %b done %b hold %b", code, en, done, hold));
      end
      if (firings != 0)
        fail($sformatf("%0d comparator firings after DONE", firings));
    end else begin
      watch_tracking(expected, hold_cycles);
    end
  endtask

  // calibration cut short by reset
  task automatic interrupted(input int target_eighths, input int reset_after_cycles);
    target = target_eighths;
    assert_reset("before interrupted calibration");
    release_reset(0.4);
    repeat (reset_after_cycles) @(posedge clk);
    assert_reset($sformatf("reset %0d cycles into the search", reset_after_cycles));

    // reset must hold with the clock running
    repeat (3) begin
      @(negedge clk);
      #1;
      check_reset_state("reset held with clock");
    end
  endtask

  initial begin
    $display("sar_tb: reset with no clock");

    // reset state with no clock, then release and hold the reset code
    #5;
    rst_n = 1'b0;
    #1;
    watch_unknown = 1'b1;
    check_reset_state("reset with no clock");
    #(Period * 2);
    rst_n = 1'b1;
    #(Period * 20);
    check_reset_state("released with no clock");
    in_reset = 1'b1;
    rst_n = 1'b0;
    #(Period);
    clock_running = 1'b1;

    // every target, in eighths of an LSB, from one LSB below code 0 to one above 63
    $display("sar_tb: target sweep, TRACK low");
    for (int t = -Eighths; t <= Eighths * (1 << Bits); t++)
      calibrate(t, 0.1 + 0.2 * (t & 3), 2, 1'b0);

    // the same with TRACK high from reset, so tracking follows DONE
    $display("sar_tb: target sweep, TRACK high");
    for (int t = -Eighths; t <= Eighths * (1 << Bits); t++)
      calibrate(t, 0.1 + 0.2 * (t & 3), 40, 1'b1);

    // longer hold after DONE
    $display("sar_tb: hold after done");
    calibrate(8 * 21 + 3, 0.5, 40, 1'b0);

    // tracking steps up and down, across a rounding edge and to both ends
    $display("sar_tb: tracking steps");
    resume(0.35);
    follow(8 * 21 + 5, 0.6);
    foreach (steps[index]) begin
      resume(0.15 + 0.1 * (index % 8));
      follow(steps[index], 0.2 + 0.1 * (index % 7));
    end

    // the target moves while TRACK is low, and the code waits
    $display("sar_tb: target moves while frozen");
    calibrate(8 * 40, 0.3, 0, 1'b0);
    target = 8 * 46;
    repeat (60) @(negedge clk);
    #1;
    if (code !== 6'd40)
      fail($sformatf("code %0d moved while TRACK was low", code));
    resume(0.45);
    follow(8 * 46, 0.55);

    // TRACK falls at every quarter cycle of a tracking period and its wake
    $display("sar_tb: TRACK falls mid-comparison");
    calibrate(8 * 17 + 2, 0.2, 0, 1'b0);
    for (int quarter = 0; quarter < 4 * 48; quarter++) begin
      set_track(1'b1, 0.3);
      #(Period * quarter / 4);
      if (int'(code) == 18)
        trial_freezes++;
      track = 1'b0;
      repeat (FreezeEdges + 2) @(negedge clk);
      #2;
      if (int'(code) != 17)
        fail($sformatf("TRACK fell %0d quarter cycles after rising: frozen at %0d", quarter, code));
    end
    if (trial_freezes == 0)
      fail("no TRACK fall met a trial code");

    // reset while tracking, then a calibration with TRACK still high
    $display("sar_tb: reset while tracking");
    resume(0.25);
    repeat (30) @(negedge clk);
    assert_reset("reset while tracking");
    repeat (3) begin
      @(negedge clk);
      #1;
      check_reset_state("reset held while TRACK is high");
    end
    calibrate(8 * 50 + 6, 0.6, 40, 1'b1);
    freeze(expected_code(8 * 50 + 6), 0.7);

    // reset in the middle of the search, then a clean calibration
    $display("sar_tb: reset during search");
    for (int cycles = 1; cycles <= 24; cycles += 3) begin
      interrupted(8 * 45 + 5, cycles);
      calibrate(8 * 45 + 5, 0.7, 40, cycles[0]);
    end

    // reset after DONE
    assert_reset("reset after done");

    // stop the clock with reset released and check the held code
    $display("sar_tb: clock stopped");
    clock_running = 1'b0;
    #(Period);
    rst_n = 1'b1;
    #(Period * 10);
    check_reset_state("clock stopped after reset");

    $display("sar_tb: %0d calibrations, longest %0d cycles from reset release", runs, longest);
    $display("sar_tb: %0d of %0d TRACK falls met a trial code", trial_freezes, 4 * 48);
    $display("sar_tb summary failures %0d unknown_outputs %0d", failures, unknown_outputs);
    $finish;
  end

endmodule
