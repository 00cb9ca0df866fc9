`timescale 1ns / 1ps

// Reset testbench: every output of stim_ctrl known in reset and after release
module tb_reset;

  localparam real TICK = 5000.0;
  localparam int OUTPUTS = 25;

  logic clk, rst_n, en, vstim_ok, cmp;
  logic [3:0] code;
  wire [OUTPUTS-1:0] outputs;

  stim_ctrl dut (
      .clk, .rst_n, .en, .code0(code[0]), .code1(code[1]), .code2(code[2]), .code3(code[3]),
      .cmp, .vstim_ok, .on(outputs[0]), .sx(outputs[1]), .sd(outputs[2]), .sk(outputs[3]),
      .sa(outputs[4]), .sr(outputs[5]), .ss(outputs[6]), .coarse(outputs[7]), .fine(outputs[8]),
      .frst(outputs[9]), .lead(outputs[10]), .trim_on(outputs[11]), .half(outputs[12]),
      .strobe(outputs[13]), .dcode0(outputs[14]), .dcode1(outputs[15]), .dcode2(outputs[16]),
      .dcode3(outputs[17]), .trim0(outputs[18]), .trim1(outputs[19]), .trim2(outputs[20]),
      .trim3(outputs[21]), .trim4(outputs[22]), .cal_done(outputs[23]), .cal_fault(outputs[24]));

  string names[OUTPUTS] = '{"on", "sx", "sd", "sk", "sa", "sr", "ss", "coarse", "fine", "frst", "lead",
                            "trim_on", "half", "strobe", "dcode0", "dcode1", "dcode2", "dcode3", "trim0",
                            "trim1", "trim2", "trim3", "trim4", "cal_done", "cal_fault"};

  // Clock, stopped at unknown until started
  logic clock_on = 1'b0;
  always begin
    #(TICK / 2);
    if (clock_on) clk = clk !== 1'b1;
  end

  // Comparator stand-in: any known decision will do, alternating keeps the trim off its ends
  always @(posedge outputs[13]) cmp <= #20 cmp !== 1'b1;

  // Unknown outputs
  logic [OUTPUTS-1:0] unknown = '0, reported = '0;
  string phase = "";

  task automatic look();
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !reported[i]) begin
        reported[i] = 1'b1;
        unknown[i] = 1'b1;
        $display("FAIL at %0.3f us, %s: %s unknown", $realtime / 1000.0, phase, names[i]);
      end
  endtask

  task automatic enter(input string name);
    phase = name;
    reported = '0;
  endtask

  task automatic watch(input int quarters);
    repeat (quarters) begin
      #(TICK / 4);
      look();
    end
  endtask

  // Every output change, once settled
  logic watching = 1'b0;
  always @(outputs)
    if (watching) begin
      #1;
      look();
    end

  // The bench has only run if every release led to a search and a pulse
  int searches = 0, pulses = 0;
  always @(posedge outputs[23]) searches++;
  always @(posedge outputs[3]) pulses++;

  task automatic expect_activity(input int before_searches, input int before_pulses);
    if (searches == before_searches || pulses == before_pulses)
      $fatal(1, "%s: %0d searches and %0d pulses, the bench did not run", phase,
             searches - before_searches, pulses - before_pulses);
  endtask

  task automatic inputs_unknown();
    {en, vstim_ok, cmp, code} = 'x;
  endtask

  task automatic inputs_known(input logic [3:0] at_code);
    en = 1'b1;
    vstim_ok = 1'b1;
    cmp = 1'b0;
    code = at_code;
  endtask

  int searches_before, pulses_before;

  initial begin
    // Power-up: clock and inputs unknown, then RST_N falls
    enter("reset, clock and inputs unknown");
    inputs_unknown();
    #1 rst_n = 1'b0;
    #1 watching = 1'b1;
    look();
    watch(20);

    enter("reset, clock running, inputs unknown");
    clk = 1'b0;
    clock_on = 1'b1;
    watch(40);

    enter("reset, inputs known");
    inputs_known(4'd9);
    watch(40);

    enter("after reset release");
    searches_before = searches;
    pulses_before = pulses;
    rst_n = 1'b1;
    watch(4 * 480);
    expect_activity(searches_before, pulses_before);

    // Reset in a pulse, with the clock stopped at unknown and the inputs unknown
    wait (outputs[3] === 1'b1);
    #(TICK / 3);
    rst_n = 1'b0;
    enter("reset from a pulse, clock and inputs unknown");
    clock_on = 1'b0;
    clk = 1'bx;
    inputs_unknown();
    watch(20);

    enter("reset from a pulse, inputs known");
    clk = 1'b0;
    clock_on = 1'b1;
    inputs_known(4'd3);
    watch(20);

    enter("after release from a pulse");
    searches_before = searches;
    pulses_before = pulses;
    rst_n = 1'b1;
    watch(4 * 480);
    expect_activity(searches_before, pulses_before);

    // Reset in a search
    code = 4'd12;
    wait (outputs[12] === 1'b1);
    #(TICK * 3.7);
    rst_n = 1'b0;
    enter("reset from a search, inputs unknown");
    inputs_unknown();
    watch(20);

    enter("reset from a search, inputs known");
    inputs_known(4'd12);
    watch(20);

    enter("after release from a search");
    searches_before = searches;
    pulses_before = pulses;
    rst_n = 1'b1;
    watch(4 * 480);
    expect_activity(searches_before, pulses_before);

    // Released idle at code 0 and without VSTIM, then both arrive
    rst_n = 1'b0;
    enter("reset, idle inputs");
    inputs_known(4'd0);
    vstim_ok = 1'b0;
    watch(20);

    enter("after release at code 0 without VSTIM");
    searches_before = searches;
    pulses_before = pulses;
    rst_n = 1'b1;
    watch(4 * 40);
    vstim_ok = 1'b1;
    watch(4 * 20);
    code = 4'd1;
    watch(4 * 480);
    expect_activity(searches_before, pulses_before);

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

  initial begin
    #(TICK * 20000);
    $fatal(1, "time-out in %s", phase);
  end

endmodule
