// Calibration search testbench

`timescale 1ns / 1ps

module sar_tb;

  localparam real Period = 250.0;
  localparam int MaxCycles = 25;
  localparam int TimeoutCycles = 40;
  localparam int Bits = 6;
  localparam logic [5:0] ResetCode = 6'd32;

  // Targets are kept in eighths of an LSB. The replica resistor is half an
  // LSB low, so the model keeps a trial code while it is below target + 0.5.
  localparam int Eighths = 8;
  localparam int HalfLsb = Eighths / 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       dec = 1'b0;
  logic [5:0] code;
  logic       en;
  logic       done;

  sar_cal dut (
    .clk  (clk),
    .rst_n(rst_n),
    .dec  (dec),
    .code (code),
    .en   (en),
    .done (done)
  );

  int  failures = 0;
  int  unknown_outputs = 0;
  int  runs = 0;
  int  longest = 0;
  int  target = 0;
  int  firings = 0;
  bit  clock_running = 1'b0;
  bit  watch_unknown = 1'b0;
  bit  in_reset = 1'b1;
  real last_code_change = 0.0;
  real last_firing = -1.0e9;

  // report one failure
  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t ns: %s (target %0.3f LSB)", $time, message,
               real'(target) / Eighths);
  endtask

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
      dec <= #2 decision;
      dec <= #(Period / 2 + 20.0) ~decision;
    end
  end

  // outputs never unknown once reset has been asserted
  always @(code or en or done or clk) begin
    if (watch_unknown && ($isunknown(code) || $isunknown(en) || $isunknown(done))) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("UNKNOWN at %0t ns: code %b en %b done %b", $time, code, en, done);
    end
  end

  // EN and the code move only while CLK is low
  always @(en) begin
    if (!in_reset && clk !== 1'b0)
      fail("EN changed while CLK was high");
  end

  always @(code) begin
    if (!in_reset && clk !== 1'b0)
      fail("code changed while CLK was high");
    last_code_change = $realtime;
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
    if (code !== ResetCode || en !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: code %b en %b done %b, expected reset state", when, code, en, done));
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
    in_reset = 1'b0;
  endtask

  // one calibration from reset release, with its checks
  task automatic calibrate(input int target_eighths, input real phase, input int hold_cycles);
    int cycles = 0;
    int expected;
    int error;
    logic [5:0] final_code;

    target = target_eighths;
    expected = expected_code(target_eighths);
    runs++;
    assert_reset("before calibration");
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
    if (target_eighths >= 0 && target_eighths <= Eighths * ((1 << Bits) - 1)) begin
      error = Eighths * int'(final_code) - target_eighths;
      if (error > HalfLsb || error < -HalfLsb)
        fail($sformatf("final error %0.3f LSB", real'(error) / Eighths));
    end

    // nothing moves after DONE
    firings = 0;
    repeat (hold_cycles) begin
      @(negedge clk);
      #1;
      if (code !== final_code || en !== 1'b0 || done !== 1'b1)
        fail($sformatf("after DONE: code %b en %b done %b", code, en, done));
    end
    if (firings != 0)
      fail($sformatf("%0d comparator firings after DONE", firings));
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
    $display("sar_tb: target sweep");
    for (int t = -Eighths; t <= Eighths * (1 << Bits); t++)
      calibrate(t, 0.1 + 0.2 * (t & 3), 2);

    // longer hold after DONE
    $display("sar_tb: hold after done");
    calibrate(8 * 21 + 3, 0.5, 40);

    // reset in the middle of the search, then a clean calibration
    $display("sar_tb: reset during search");
    for (int cycles = 1; cycles <= 24; cycles += 3) begin
      interrupted(8 * 45 + 5, cycles);
      calibrate(8 * 45 + 5, 0.7, 2);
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
    $display("sar_tb summary failures %0d unknown_outputs %0d", failures, unknown_outputs);
    $finish;
  end

endmodule
