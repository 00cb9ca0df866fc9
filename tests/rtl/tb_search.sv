`timescale 1ns / 1ps

// Trim search testbench: stim_ctrl around a behavioural memory, trim, X and comparator
module tb_search;

  localparam real TICK = 5000.0;
  localparam real THRESHOLD = 0.1;  // step ticks, a quarter step decides in one tick
  localparam real LATCH_DELAY = 20.0;  // strobe to CMP, ns

  logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, vstim_ok = 1'b1;
  logic [3:0] code = 4'd0;
  logic cmp = 1'bx;
  logic on, sx, sd, sk, sa, sr, ss, coarse, fine, frst, lead, trim_on, half, strobe;
  logic dcode0, dcode1, dcode2, dcode3, trim0, trim1, trim2, trim3, trim4, cal_done, cal_fault;
  int failures = 0;

  stim_ctrl dut (
      .clk, .rst_n, .en, .code0(code[0]), .code1(code[1]), .code2(code[2]), .code3(code[3]),
      .cmp, .vstim_ok, .on, .sx, .sd, .sk, .sa, .sr, .ss, .coarse, .fine, .frst, .lead, .trim_on,
      .half, .strobe, .dcode0, .dcode1, .dcode2, .dcode3, .trim0, .trim1, .trim2, .trim3, .trim4,
      .cal_done, .cal_fault);

  wire [3:0] dcode = {dcode3, dcode2, dcode1, dcode0};
  wire signed [4:0] trim = {trim4, trim3, trim2, trim1, trim0};

  always #(TICK / 2) clk = ~clk;

  int edges = 0;
  always @(posedge clk) edges++;

  function automatic realtime edge_time(input int n);
    return (n - 0.5) * TICK;
  endfunction

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0.2f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // Channel model
  // Currents are in trim steps of the held current, positive into X. At the fine hold the
  // memory takes the untrimmed error of its code, less any trim current flowing then,
  // because the loop would absorb it. The DAC code may differ from the held one, so a
  // code change without a new sampling shows up as a gross error.
  real error_steps[0:15];
  int held_code = 0;
  real held_error = 0.0;
  real net = 0.0;
  real charge = 0.0;  // step ticks since SR opened
  realtime last = 0.0, opened = 0.0;
  logic resetting = 1'b1, sampling = 1'b1, murky = 1'b1;

  function automatic real trim_current();
    if (trim_on !== 1'b1) return 0.0;
    return $itor(trim) - (half === 1'b1 ? 0.5 : 0.0);
  endfunction

  function automatic real into_x();
    real source;
    if (held_code == 0 || sampling) return 0.0;
    source = on === 1'b1 && sx === 1'b1 ? 400.0 * dcode / held_code : 0.0;
    return source - (400.0 + held_error + trim_current());
  endfunction

  task automatic advance();
    if (!resetting) charge += net * ($realtime - last) / TICK;
    last = $realtime;

    if (sampling && coarse === 1'b0 && fine === 1'b0) begin
      held_code = dcode;
      held_error = dcode == 0 ? 0.0 : error_steps[dcode] - trim_current();
    end
    sampling = coarse !== 1'b0 || fine !== 1'b0;

    if (resetting && sr === 1'b0) opened = $realtime;
    resetting = sr !== 1'b0;
    if (sr === 1'b1) begin
      charge = 0.0;
      murky = 1'b0;
    end
    // Icarus 13 can return 1 from $isunknown on a concatenation of known bits
    if ((^{on, sx, trim_on, half, trim, dcode}) === 1'bx) murky = 1'b1;
    net = into_x();
  endtask

  always @(sr or on or sx or trim_on or half or trim or dcode or coarse or fine) advance();

  // Comparator: decides from the charge on X at the strobe and holds it in its SR latch.
  // Below the threshold it reads unknown, so that an undecided trial reaches the search.
  always @(posedge strobe) begin
    logic decision;
    advance();
    check($realtime - opened == TICK,
          $sformatf("strobe after X integrated %0.2f ticks", ($realtime - opened) / TICK));
    if (murky || resetting) decision = 1'bx;
    else if (charge > THRESHOLD) decision = 1'b1;
    else if (charge < -THRESHOLD) decision = 1'b0;
    else decision = 1'bx;
    check(decision !== 1'bx, $sformatf("comparator undecided, X integrated %0.3f step ticks", charge));
    cmp <= #(LATCH_DELAY) decision;
  end

  // Search monitor
  realtime coarse_fell = 0.0, fine_fell = 0.0, half_rose = 0.0, done_at = 0.0, search_start = 0.0;
  realtime strobe_times[$];
  int searches = 0;

  always @(negedge coarse) coarse_fell = $realtime;
  always @(negedge fine) fine_fell = $realtime;
  always @(posedge strobe) strobe_times.push_back($realtime);
  always @(posedge half) begin
    half_rose = $realtime;
    strobe_times.delete();
  end

  function automatic int rounded(input real error);
    int value = $rtoi($floor(0.5 - error));
    return value < -16 ? -16 : value > 15 ? 15 : value;
  endfunction

  // Runs half a nanosecond after the edge, ahead of the stimulus at one nanosecond
  always @(posedge cal_done) begin
    int expected;
    done_at = $realtime;
    search_start = coarse_fell - 3 * TICK;
    #0.5;
    searches++;
    expected = rounded(error_steps[dcode]);
    check(done_at - search_start == 16 * TICK,
          $sformatf("CAL_DONE at tick %0.1f of the search", (done_at - search_start) / TICK));
    check(fine_fell - search_start == 4.5 * TICK,
          $sformatf("fine hold at tick %0.1f of the search", (fine_fell - search_start) / TICK));
    check(half_rose - search_start == 5 * TICK,
          $sformatf("HALF rose at tick %0.1f of the search", (half_rose - search_start) / TICK));
    check(strobe_times.size() == 5, $sformatf("%0d strobes in the search", strobe_times.size()));
    foreach (strobe_times[i])
      check(strobe_times[i] - search_start == (7 + 2 * i) * TICK,
            $sformatf("strobe %0d at tick %0.1f of the search", i, (strobe_times[i] - search_start) / TICK));
    check(trim == expected, $sformatf("code %0d, error %0.2f steps: trim %0d, expected %0d",
                                      dcode, error_steps[dcode], trim, expected));
    check(cal_fault === (expected == -16 || expected == 15),
          $sformatf("code %0d, trim %0d: CAL_FAULT %b", dcode, trim, cal_fault));
  end

  always @(posedge cal_fault) begin
    #0.5;
    check(cal_done === 1'b1 && done_at == $realtime - 0.5, "CAL_FAULT rose outside the end of a search");
  end

  // The trim may only move while SR holds X, or with the trim off
  always @(trim) begin
    #0.5;
    check(!(trim_on === 1'b1 && sr !== 1'b1), $sformatf("TRIM moved to %0d while X integrated", trim));
  end

  int sk_rises = 0, pulse_edge = 0;
  realtime sk_rose = 0.0;
  always @(posedge sk) begin
    sk_rises++;
    sk_rose = $realtime;
    check(cal_fault !== 1'b1, "a pulse started while CAL_FAULT was high");
  end
  always @(posedge coarse) begin
    #0.5;
    if (cal_done === 1'b1) pulse_edge = edges;
  end

  // Stimulus
  task automatic ticks(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic stop_pulses();
    en = 1'b0;
    ticks(410);
  endtask

  task automatic settle(input logic [3:0] target, input int limit, output logic done);
    int count = 0;
    while (!(cal_done === 1'b1 && dcode == target) && count < limit) begin
      ticks(1);
      count++;
    end
    done = cal_done === 1'b1 && dcode == target;
  endtask

  // Next code with its own error, taken three edges later
  task automatic launch(input real error, output logic [3:0] target, output int base);
    target = 4'(code % 15 + 1);
    error_steps[target] = error;
    code = target;
    base = edges;
  endtask

  task automatic expect_search(input logic [3:0] target, input int start_edge, input int limit,
                               input string label);
    logic done;
    settle(target, limit, done);
    check(done, $sformatf("%s: no CAL_DONE at code %0d", label, target));
    if (done)
      check(search_start == edge_time(start_edge),
            $sformatf("%s: search began at %0.1f us, expected %0.1f us", label, search_start / 1000.0,
                      edge_time(start_edge) / 1000.0));
  endtask

  // Reset during tick t of a search, released at a different phase of the clock each time
  task automatic reset_search(input logic [3:0] target, input real error, input realtime phase,
                              input string label);
    int base;
    realtime released;
    rst_n = 1'b0;
    #1;
    check(cal_done === 1'b0 && cal_fault === 1'b0 && on === 1'b0, {label, ": not parked in reset"});
    error_steps[target] = error;
    code = target;
    ticks(2);
    #(phase);
    rst_n = 1'b1;
    released = $realtime;
    base = edges;
    expect_search(target, base + 9, 40, label);
    check(done_at - released <= 150000.0,
          $sformatf("%s: CAL_DONE %0.1f us after reset release", label, (done_at - released) / 1000.0));
  endtask

  real error;
  real end_errors[4] = '{15.95, -14.95, 30.0, -30.0};
  real beyond[6] = '{17.5, -17.5, 40.0, -40.0, 200.0, -200.0};
  int pulse_ticks[12] = '{0, 1, 4, 5, 24, 28, 48, 100, 196, 197, 198, 199};
  logic [3:0] first, second;
  int base, count, rises, pulse, start;

  initial begin
    foreach (error_steps[i]) error_steps[i] = 0.0;

    // Power-up
    #10;
    reset_search(4'd15, 0.3, 0.0, "power-up");
    check(trim == 0, "power-up: +0.3 steps not trimmed to 0");

    // Rounding at k + 0.05 and k + 0.95 steps of both signs, over the range and past it
    for (int k = 0; k <= 16; k++)
      for (int s = 0; s < 4; s++) begin
        error = (s[0] ? -1.0 : 1.0) * (k + (s[1] ? 0.95 : 0.05));
        launch(error, first, base);
        expect_search(first, base + 3, 40, $sformatf("error %0.2f", error));
      end
    foreach (beyond[i]) begin
      launch(beyond[i], first, base);
      expect_search(first, base + 3, 40, $sformatf("error %0.2f", beyond[i]));
      check(cal_fault === 1'b1, $sformatf("error %0.2f: no CAL_FAULT", beyond[i]));
    end

    // End codes: no pulse while CAL_FAULT is high, a good search clears it
    foreach (end_errors[i]) begin
      launch(end_errors[i], first, base);
      expect_search(first, base + 3, 40, $sformatf("end error %0.2f", end_errors[i]));
      check(cal_fault === 1'b1, $sformatf("end error %0.2f: no CAL_FAULT", end_errors[i]));
      en = 1'b1;
      rises = sk_rises;
      ticks(420);
      check(sk_rises == rises, $sformatf("end error %0.2f: pulse with CAL_FAULT high", end_errors[i]));
      check(cal_fault === 1'b1, $sformatf("end error %0.2f: CAL_FAULT fell by itself", end_errors[i]));
      launch(1.05 + i, second, base);
      expect_search(second, base + 3, 40, $sformatf("after end error %0.2f", end_errors[i]));
      check(cal_fault === 1'b0, $sformatf("end error %0.2f: CAL_FAULT not cleared", end_errors[i]));
      ticks(8);
      check(sk_rises == rises + 1 && sk_rose == edge_time(base + 24),
            $sformatf("end error %0.2f: no pulse after the good search", end_errors[i]));
      stop_pulses();
    end

    // CODE change at every tick of a search: one tick parked, then a new search at the new
    // code. A change seen from tick 14 on lands after the first search has ended, so the
    // second one starts from idle without the parked tick.
    for (int t = 0; t <= 16; t++) begin
      launch(5.95 - t, first, base);
      ticks(3 + t);
      count = searches;
      launch(t - 8.05, second, base);
      expect_search(second, base + (t <= 13 ? 4 : 3), 40, $sformatf("code change at search tick %0d", t));
      check(searches - count == (t == 14 || t == 15 ? 2 : 1),
            $sformatf("code change at search tick %0d: %0d searches finished", t, searches - count));
    end

    // CODE to 0 at every tick of a search: idle, then a search at the next code
    for (int t = 0; t <= 16; t++) begin
      launch(t - 3.05, first, base);
      ticks(3 + t);
      count = searches;
      code = 4'd0;
      ticks(5);
      check(cal_done === 1'b0 && dcode == 4'd0 && on === 1'b0,
            $sformatf("code 0 at search tick %0d: not idle", t));
      check(searches - count == (t == 14 || t == 15 ? 1 : 0),
            $sformatf("code 0 at search tick %0d: %0d searches finished", t, searches - count));
      launch(2.95 - t, second, base);
      expect_search(second, base + 3, 40, $sformatf("code back after 0 at search tick %0d", t));
    end

    // CODE change in a pulse: taken at the end of the interval
    en = 1'b1;
    foreach (pulse_ticks[i]) begin
      pulse = pulse_edge;
      count = 0;
      while (pulse_edge == pulse && count < 450) begin
        ticks(1);
        count++;
      end
      check(pulse_edge != pulse, $sformatf("code change at pulse tick %0d: no pulse", pulse_ticks[i]));
      pulse = pulse_edge;
      ticks(pulse_ticks[i]);
      launch(-6.95 + i, first, base);
      expect_search(first, pulse + (pulse_ticks[i] <= 197 ? 200 : 400), 450,
                    $sformatf("code change at pulse tick %0d", pulse_ticks[i]));
    end
    stop_pulses();

    // EN rising at every tick of a search: the first pulse at the end of the search
    for (int t = 0; t <= 16; t++) begin
      launch(t - 9.95, first, base);
      start = base + 3;
      ticks(3 + t);
      en = 1'b1;
      rises = sk_rises;
      expect_search(first, start, 40, $sformatf("EN rising at search tick %0d", t));
      ticks(10);
      start += (t + 3 > 16 ? t + 3 : 16) + 5;
      check(sk_rises > rises && sk_rose == edge_time(start),
            $sformatf("EN rising at search tick %0d: first SK at %0.1f us, expected %0.1f us", t,
                      sk_rose / 1000.0, edge_time(start) / 1000.0));
      stop_pulses();
    end

    // EN falling at every tick of a search: no pulse unless the search ended first
    for (int t = 0; t <= 16; t++) begin
      launch(11.05 - t, first, base);
      en = 1'b1;
      start = base + 3;
      ticks(3 + t);
      en = 1'b0;
      rises = sk_rises;
      expect_search(first, start, 40, $sformatf("EN falling at search tick %0d", t));
      ticks(420);
      check(sk_rises - rises == int'(t >= 14),
            $sformatf("EN falling at search tick %0d: %0d pulses", t, sk_rises - rises));
      if (t >= 14)
        check(sk_rose == edge_time(start + 21), $sformatf("EN falling at search tick %0d: late pulse", t));
    end

    // VSTIM loss at every tick of a search: a new search after the ramp wait
    for (int t = 0; t <= 16; t++) begin
      launch(4.05 + t % 8, first, base);
      ticks(3 + t);
      count = searches;
      vstim_ok = 1'b0;
      ticks(5);
      check(cal_done === 1'b0 && on === 1'b0 && trim_on === 1'b0,
            $sformatf("VSTIM lost at search tick %0d: not parked", t));
      // vstim_ok reaches the sequencer at the second edge after the loss, so only a search
      // in its last tick still finishes, and it is parked at once
      check(searches - count == (t == 15 ? 1 : 0),
            $sformatf("VSTIM lost at search tick %0d: %0d searches finished", t, searches - count));
      error_steps[first] = -error_steps[first];
      vstim_ok = 1'b1;
      base = edges;
      expect_search(first, base + 23, 60, $sformatf("VSTIM back after loss at search tick %0d", t));
    end

    // VSTIM loss while idle, in a pulse and with CAL_FAULT high
    ticks(10);
    vstim_ok = 1'b0;
    ticks(5);
    check(cal_done === 1'b0, "VSTIM lost while idle: CAL_DONE high");
    error_steps[code] = 7.95;
    vstim_ok = 1'b1;
    base = edges;
    expect_search(code, base + 23, 60, "VSTIM back after loss while idle");

    en = 1'b1;
    pulse = pulse_edge;
    ticks(20);
    check(pulse_edge != pulse, "no pulse before VSTIM loss");
    ticks(30 - (edges - pulse_edge));
    vstim_ok = 1'b0;
    ticks(5);
    check(cal_done === 1'b0 && on === 1'b0 && sa === 1'b0, "VSTIM lost in a pulse: not parked");
    error_steps[code] = -7.05;
    vstim_ok = 1'b1;
    base = edges;
    // a cut pulse is shorted for a whole interval before the search
    expect_search(code, base + 203, 240, "VSTIM back after loss in a pulse");
    stop_pulses();

    launch(25.0, first, base);
    expect_search(first, base + 3, 40, "fault before VSTIM loss");
    vstim_ok = 1'b0;
    ticks(5);
    error_steps[first] = 0.95;
    vstim_ok = 1'b1;
    base = edges;
    expect_search(first, base + 23, 60, "VSTIM back with CAL_FAULT high");
    check(cal_fault === 1'b0, "CAL_FAULT not cleared by the search after VSTIM returned");

    // Reset during every tick of a search
    for (int t = 0; t <= 16; t++) begin
      launch(-2.05 - t % 10, first, base);
      ticks(3 + t);
      reset_search(first, 12.95 - t, t * 290.0, $sformatf("reset at search tick %0d", t));
    end

    check(searches == 210, $sformatf("%0d searches finished, expected 210", searches));
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TICK * 100000);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
