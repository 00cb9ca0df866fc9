`timescale 1ns / 1ps

// Self-checking sequencer testbench: interval and calibration timing, CODE and EN
// changes at every tick, VSTIM loss and return, a faulted calibration and reset.
module tb_stim_ctrl;

  localparam real TICK = 5000.0;

  logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, vstim_ok = 1'b1;
  logic [3:0] code = 4'd0;
  logic [4:0] trim;
  logic cmp;
  logic on, sx, sd, sk, sa, sr, ss, coarse, fine, frst, lead, trim_on, half, strobe;
  logic dcode0, dcode1, dcode2, dcode3, cal_done, cal_fault;
  int failures = 0;

  stim_ctrl dut (
      .clk, .rst_n, .en, .code0(code[0]), .code1(code[1]), .code2(code[2]), .code3(code[3]),
      .cmp, .vstim_ok, .on, .sx, .sd, .sk, .sa, .sr, .ss, .coarse, .fine, .frst, .lead, .trim_on,
      .half, .strobe, .dcode0, .dcode1, .dcode2, .dcode3, .trim0(trim[0]), .trim1(trim[1]),
      .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]), .cal_done, .cal_fault);

  // Comparator: untrimmed sink error in trim steps; high while the sink with the trial
  // trim, less the half step, draws less than the source
  real error_steps = 0.3;
  always @* cmp = error_steps + $signed(trim) - 0.5 < 0.0;

  always #(TICK / 2) clk = ~clk;

  wire [3:0] dcode = {dcode3, dcode2, dcode1, dcode0};
  wire [13:0] outputs = {on, sx, sd, sk, sa, sr, ss, coarse, fine, frst, lead, trim_on, half, strobe};

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // The DAC code only changes while ON is low, since the DAC holds its leg gates while
  // ON is high: sampled a quarter tick after every edge
  logic on_before = 1'b0;
  logic [3:0] dcode_before = 4'd0;
  always @(clk) begin
    #(TICK / 4);
    check(!(on_before && on && dcode !== dcode_before),
          $sformatf("DAC code moved from %0d to %0d with ON high", dcode_before, dcode));
    on_before = on;
    dcode_before = dcode;
  end

  // Every pulse: cathodic and anodic windows of 20 ticks, a 4-tick gap, SX opening on
  // the SK edge, and an anodic phase after every cathodic one before anything else starts
  realtime sk_rise, sa_rise, sk_fall, sx_fall;
  int sa_pulses = 0, sk_pulses = 0, strobes = 0;
  logic anodic_owed = 1'b0, aborted = 1'b0, running = 1'b0;
  int sk_rises = 0;
  always @(posedge sk) if (running) begin
    sk_rise = $realtime;
    sk_rises++;
  end
  always @(negedge sx) sx_fall = $realtime;
  always @(negedge sk) if (running) begin
    sk_fall = $realtime;
    sk_pulses++;
    anodic_owed = 1'b1;
    if (!aborted) begin
      check(sk_fall - sk_rise == 20 * TICK, "cathodic window is not 20 ticks");
      check(sx_fall == sk_rise, "SX does not open on the SK edge");
    end
  end
  always @(posedge sa) if (running) begin
    sa_rise = $realtime;
    check(sa_rise - sk_fall == 4 * TICK, "gap is not 4 ticks");
  end
  always @(negedge sa) if (running) begin
    sa_pulses++;
    anodic_owed = 1'b0;
    if (!aborted) check($realtime - sa_rise == 20 * TICK, "anodic window is not 20 ticks");
  end
  always @(posedge coarse) if (running) begin
    check(!anodic_owed || aborted, "a started pulse was not finished");
    anodic_owed = 1'b0;
    aborted = 1'b0;
  end
  always @(negedge vstim_ok) aborted = 1'b1;
  always @(posedge strobe) if (running) strobes++;

  // Half-tick pattern of every calibration and interval from its first edge: h counts
  // half ticks, sampled in the middle of each half tick
  function automatic logic [13:0] expected(input logic calibration, input int h);
    logic e_on, e_sx, e_sd, e_sk, e_sa, e_sr, e_ss, e_coarse, e_fine, e_frst, e_lead, e_trim, e_half, e_strobe;
    e_coarse = h < 6;
    e_lead = h < 5;
    e_frst = h < 6;
    e_fine = h >= 1 && h <= 8;
    if (calibration) begin
      e_on = 1'b1;
      e_sx = 1'b1;
      e_sd = 1'b0;
      e_sk = 1'b0;
      e_sa = 1'b0;
      e_ss = 1'b1;
      e_trim = h >= 10;
      e_half = h >= 10;
      e_strobe = h >= 14 && h % 4 == 2;
      e_sr = h == 10 || h == 11 || (h >= 15 && h % 4 == 3);
    end else begin
      e_on = h < 98;
      e_sx = h < 10;
      e_sk = h >= 10 && h < 50;
      e_sa = h >= 58 && h < 98;
      e_sd = (h >= 10 && h < 58) || h >= 98;
      e_sr = h >= 98;
      e_ss = h >= 98;
      e_trim = h >= 10 && h < 98;
      e_half = 1'b0;
      e_strobe = 1'b0;
    end
    return {e_on, e_sx, e_sd, e_sk, e_sa, e_sr, e_ss, e_coarse, e_fine, e_frst, e_lead, e_trim, e_half, e_strobe};
  endfunction

  int patterns_checked = 0;
  task automatic follow(input logic calibration);
    int last = calibration ? 32 : 120;
    logic [3:0] started = code;
    #(TICK / 4);
    for (int h = 0; h < last; h++) begin
      if (aborted || code !== started || (h >= 6 && coarse)) return;
      // FINE may stay high through a restart of calibration, so its first half tick is free
      if ((outputs | (h == 0 ? 14'b00000000100000 : 14'b0)) !==
          (expected(calibration, h) | (h == 0 ? 14'b00000000100000 : 14'b0))) begin
        check(1'b0, $sformatf("%s half tick %0d: outputs %b, expected %b",
                              calibration ? "calibration" : "interval", h, outputs, expected(calibration, h)));
        return;
      end
      #(TICK / 2);
    end
    patterns_checked++;
  endtask

  always @(posedge coarse) if (running) fork
    follow(!cal_done);
  join_none

  // No two switches that join a node to two places at once, and never X while running
  always @(outputs) begin
    #1;
    if (rst_n) check(!$isunknown(outputs), "an output is unknown");
    check(!(sk && sa), "SK and SA closed together");
    check(!(sa && sx), "SA and SX closed together");
    check(!(strobe && sr), "strobe while X is reset");
    check(!(lead && !coarse), "LEAD closed while COARSE is open");
  end

  // A running interval keeps its code
  always @(dcode) check(!(on && cal_done), "DAC code moved while the channel was on");

  task automatic ticks(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic power_up(input logic [3:0] start_code);
    rst_n = 1'b0;
    code = start_code;
    en = 1'b1;
    vstim_ok = 1'b1;
    ticks(3);
    rst_n = 1'b1;
    running = 1'b1;
  endtask

  task automatic wait_cal_done(input int limit, output int waited);
    waited = 0;
    while (!cal_done && waited < limit) begin
      ticks(1);
      waited++;
    end
  endtask

  // New code: the old calibration ends at an interval boundary, a new one follows
  task automatic recalibrate(input logic [3:0] new_code, output logic done);
    int count = 0;
    code = new_code;
    while (cal_done && count < 420) begin
      ticks(1);
      count++;
    end
    wait_cal_done(80, count);
    done = cal_done && dcode == new_code;
  endtask

  // Ticks from now until COARSE rises, with the electrode shorted and the channel off
  // throughout
  task automatic shorted_until_coarse(input int limit, output int count);
    count = 0;
    while (!coarse && count < limit) begin
      check(ss && sd && sr && !on && !sk && !sa, "electrode not shorted while waiting to calibrate");
      ticks(1);
      count++;
    end
  endtask

  // Waits for the next interval start (SX rising with cal_done high)
  task automatic next_interval(input int limit, output logic found);
    int count = 0;
    found = 1'b0;
    while (count < limit) begin
      @(posedge clk);
      #1;
      count++;
      if (sx && cal_done && coarse) begin
        found = 1'b1;
        break;
      end
    end
  endtask

  int waited;
  logic found;
  realtime start;

  initial begin
    // Reset: known outputs, everything parked
    #1 rst_n = 1'b0;
    #1;
    check(!$isunknown(outputs) && !$isunknown({cal_done, cal_fault, dcode}), "unknown output in reset");
    check(sd && sr && ss && !on, "not parked in reset");

    // Calibration after reset release: done within 150 us
    power_up(4'd15);
    start = $realtime;
    wait_cal_done(40, waited);
    check(cal_done, "no CAL_DONE after reset");
    check($realtime - start <= 150000.0, $sformatf("calibration took %0.1f us", ($realtime - start) / 1000));
    check(strobes == 5, $sformatf("%0d strobes in calibration", strobes));
    check(dcode == 4'd15, "calibrated at the wrong code");

    // One interval, then shorting
    next_interval(5, found);
    check(found, "no interval after calibration");
    ticks(60);
    check(sk_pulses == 1 && sa_pulses == 1, "one interval did not give one pulse");
    check(ss && sd && sr && !on, "not shorting after the anodic phase");

    // CODE change at every tick of an interval: the pulse finishes, then calibration
    for (int t = 0; t < 200; t += 1) begin
      recalibrate(4'd15, found);
      next_interval(400, found);
      check(found, $sformatf("no interval before the change at tick %0d", t));
      if (t > 0) ticks(t);
      recalibrate(4'd2, found);
      check(found, $sformatf("CODE change at tick %0d: not calibrated at 2", t));
    end

    // EN falling at every tick: the pulse finishes and no other starts; a fall within
    // the synchroniser's two ticks of the boundary is taken one interval later
    for (int t = 0; t < 200; t += 1) begin
      en = 1'b1;
      next_interval(400, found);
      check(found, $sformatf("no interval before EN fell at tick %0d", t));
      if (t > 0) ticks(t);
      en = 1'b0;
      sk_rises = 0;
      ticks(420 - t);
      check(sk_rises <= int'(t < 5) + int'(t >= 198), $sformatf("EN low at tick %0d: a new pulse started", t));
      check(!anodic_owed, $sformatf("EN low at tick %0d: pulse not finished", t));
    end

    // CODE change during calibration restarts it at the new code
    for (int t = 0; t < 16; t += 1) begin
      recalibrate(4'd5, found);
      code = 4'd9;
      waited = 0;
      while (cal_done && waited < 10) begin
        ticks(1);
        waited++;
      end
      if (t > 0) ticks(t);
      code = 4'd11;
      ticks(3);
      wait_cal_done(80, waited);
      check(cal_done && dcode == 4'd11, $sformatf("CODE change at cal tick %0d: wrong code", t));
    end

    // VSTIM loss in a pulse: parked at once, and the electrode shorted for a whole
    // interval after VSTIM returns before calibration starts
    en = 1'b1;
    recalibrate(4'd15, found);
    next_interval(400, found);
    ticks(10);
    vstim_ok = 1'b0;
    ticks(4);
    check(!on && ss && sd && sr && !cal_done, "not parked after VSTIM loss");
    vstim_ok = 1'b1;
    shorted_until_coarse(300, waited);
    check(waited >= 200, $sformatf("calibration %0d ticks after VSTIM returned from a loss in a pulse", waited));

    // A second loss during that shorting starts the whole interval again
    wait_cal_done(80, waited);
    next_interval(400, found);
    ticks(30);
    vstim_ok = 1'b0;
    ticks(4);
    vstim_ok = 1'b1;
    ticks(150);
    vstim_ok = 1'b0;
    ticks(4);
    vstim_ok = 1'b1;
    shorted_until_coarse(300, waited);
    check(waited >= 200, $sformatf("calibration %0d ticks after a second loss in the shorting", waited));

    // A 3 ns dip of vstim_ok in the middle of a cathodic tick: parked by the second edge,
    // then shorted for a whole interval
    wait_cal_done(80, waited);
    next_interval(400, found);
    ticks(10);
    #(TICK / 2);
    vstim_ok = 1'b0;
    #3;
    vstim_ok = 1'b1;
    ticks(2);
    check(!on && ss && sd && sr && !cal_done, "not parked after a 3 ns dip of vstim_ok");
    shorted_until_coarse(300, waited);
    check(waited >= 198, $sformatf("calibration %0d ticks after a 3 ns dip in a pulse", waited));

    // A loss in calibration cuts no pulse: only the ramp wait
    wait_cal_done(80, waited);
    recalibrate(4'd7, found);
    code = 4'd8;
    waited = 0;
    while (cal_done && waited < 420) begin
      ticks(1);
      waited++;
    end
    ticks(8);
    vstim_ok = 1'b0;
    ticks(4);
    vstim_ok = 1'b1;
    shorted_until_coarse(300, waited);
    check(waited >= 20 && waited < 30, $sformatf("calibration %0d ticks after a loss in calibration", waited));

    // Reset released while vstim_ok is still low, as when it settles with the core supply:
    // the settling wait once it rises
    rst_n = 1'b0;
    vstim_ok = 1'b0;
    ticks(3);
    rst_n = 1'b1;
    ticks(40);
    check(!coarse && !cal_done, "calibration started without VSTIM");
    vstim_ok = 1'b1;
    start = $realtime;
    waited = 0;
    while (!coarse && waited < 100) begin
      ticks(1);
      waited++;
    end
    check($realtime - start >= 6 * TICK, "calibration after a late vstim_ok started before the settling wait");

    // A search ending on an end code flags a fault and blocks stimulation
    wait_cal_done(80, waited);
    check(trim == 5'd0 && !cal_fault, "search did not round +0.3 steps to trim 0");
    error_steps = 30.0;
    recalibrate(4'd3, found);
    check(cal_fault && trim == 5'b10000, "no CAL_FAULT for a search ending on -16");
    sk_rises = 0;
    ticks(400);
    check(sk_rises == 0, "stimulation while CAL_FAULT is high");
    error_steps = -2.6;
    recalibrate(4'd4, found);
    check(trim == 5'd3, "search did not round -2.6 steps to trim +3");
    check(found && !cal_fault, "fault not cleared by a new calibration");

    check(patterns_checked > 400, $sformatf("only %0d sequences followed", patterns_checked));
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TICK * 200000);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
