`timescale 1ns / 1ps

// Sequencer and trim search of the stimulator channel. It runs every interval (sampling,
// cathodic, gap, anodic, shorting) and every calibration (sampling, then five comparator
// trials of a successive-approximation search on the offset-binary trim) on the 200 kHz
// tick, and calibrates again after reset, on a new code and after a loss of VSTIM. CODE
// and EN are taken only between intervals, so a started pulse always finishes, and a
// search that ends on an end code raises CAL_FAULT and blocks stimulation. A pulse cut
// short by a loss of VSTIM leaves its electrode shorted for a whole interval before the
// channel calibrates or pulses again.
module stim_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic code0,
    input  logic code1,
    input  logic code2,
    input  logic code3,
    input  logic cmp,
    input  logic vstim_ok,
    output logic on,
    output logic sx,
    output logic sd,
    output logic sk,
    output logic sa,
    output logic sr,
    output logic ss,
    output logic coarse,
    output logic fine,
    output logic frst,
    output logic lead,
    output logic trim_on,
    output logic half,
    output logic strobe,
    output logic dcode0,
    output logic dcode1,
    output logic dcode2,
    output logic dcode3,
    output logic trim0,
    output logic trim1,
    output logic trim2,
    output logic trim3,
    output logic trim4,
    output logic cal_done,
    output logic cal_fault
);

  localparam int SETTLE_TICKS = 6;  // bias settling after reset release
  localparam int RAMP_TICKS = 20;  // longest VSTIM ramp from the vstim_ok trip to 4.5 V
  localparam int CAL_TICKS = 16;
  localparam int INTERVAL_TICKS = 200;

  typedef enum logic [1:0] {
    WAIT,
    IDLE,
    CAL,
    PULSE
  } state_t;

  typedef struct packed {
    logic on;
    logic sx;
    logic sd;
    logic sk;
    logic sa;
    logic sr;
    logic ss;
    logic coarse;
    logic trim_on;
    logic half;
    logic trial;
  } drive_t;

  // SD, SR and SS closed: Y, X and ELEC parked at VRET
  localparam drive_t PARKED = 11'b00100110000;

  // Reset release and input synchronisers
  logic rst_meta, rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
    else {rst_sync, rst_meta} <= {rst_meta, 1'b1};

  logic [3:0] code_meta, code_sync;
  logic en_meta, en_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_meta <= '0;
      code_sync <= '0;
      {en_sync, en_meta} <= 2'b00;
    end else begin
      code_meta <= {code3, code2, code1, code0};
      code_sync <= code_meta;
      {en_sync, en_meta} <= {en_meta, en};
    end

  // vstim_ok clears its first two flops at once and is released through them. The analog
  // blocks turn off on any low pulse of OK, however short, so the sequencer must see
  // every one and park and calibrate again. A third flop without the clear hands the
  // sequencer a clocked level: a clear that lands just before an edge must never reach
  // some of its registers and not others.
  logic ok_meta, ok_held, ok_sync, ok_clear_n;
  assign ok_clear_n = rst_n & vstim_ok;
  always_ff @(posedge clk or negedge ok_clear_n)
    if (!ok_clear_n) {ok_held, ok_meta} <= 2'b00;
    else {ok_held, ok_meta} <= {ok_meta, 1'b1};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ok_sync <= 1'b0;
    else ok_sync <= ok_held;

  // Sequencer
  state_t state, state_next;
  logic [7:0] tick, tick_next;
  logic [7:0] wait_ticks, wait_next;
  logic [3:0] code_held, code_next;
  logic calibrated, calibrated_next;
  logic vstim_seen, vstim_seen_next;
  logic aborted, aborted_next;
  logic fault, fault_next;
  logic [4:0] search;  // offset binary, TRIM + 16

  always_comb begin
    state_next = state;
    tick_next = tick + 8'd1;
    wait_next = wait_ticks;
    code_next = code_held;
    calibrated_next = calibrated;
    vstim_seen_next = vstim_seen;
    aborted_next = aborted;
    fault_next = fault;

    if (!ok_sync) begin
      // VSTIM lost: park everything, and once it is back give it the longest ramp time
      // before calibrating. Before the first rise after reset only the settling wait
      // applies, because vstim_ok itself settles with the core supply and the 20-tick
      // wait would break the calibration time. RST_N must stay low until VSTIM is up, so
      // a dip in the first ticks after the release gets the settling wait only.
      // A loss inside an interval may leave tens of nC of a cut pulse on the electrode,
      // which shorting takes a whole interval to clear, so that wait is 200 ticks and a
      // further loss during it starts it again.
      state_next = WAIT;
      tick_next = '0;
      calibrated_next = 1'b0;
      if (state == PULSE) aborted_next = 1'b1;
      if (aborted_next) wait_next = 8'(INTERVAL_TICKS);
      else if (vstim_seen) wait_next = 8'(RAMP_TICKS);
    end else begin
      vstim_seen_next = 1'b1;
      case (state)
        WAIT:
          if (tick_next >= wait_ticks) begin
            state_next = IDLE;
            aborted_next = 1'b0;
          end

        CAL:
          if (code_sync != code_held) begin
            // New code during the search: one tick parked with ON low, then a new search
            // at that code. The DAC's leg gates are held while ON is high, so its code
            // may only change while ON is low.
            state_next = WAIT;
            tick_next = '0;
            wait_next = 8'd1;
          end else if (tick == 8'(CAL_TICKS - 1)) begin
            calibrated_next = 1'b1;
            fault_next = search == 5'd0 || search == 5'd31;
            state_next = IDLE;
          end

        PULSE:
          if (tick == 8'(INTERVAL_TICKS - 1)) state_next = IDLE;

        default: ;
      endcase

      // Between intervals: the only place where CODE and EN are taken
      if (state_next == IDLE) begin
        tick_next = '0;
        if (code_sync == '0) begin
          code_next = '0;
          calibrated_next = 1'b0;
          fault_next = 1'b0;
        end else if (!calibrated_next || code_sync != code_next) begin
          state_next = CAL;
          code_next = code_sync;
          calibrated_next = 1'b0;
          fault_next = 1'b0;
        end else if (en_sync && !fault_next) begin
          state_next = PULSE;
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      state <= WAIT;
      tick <= '0;
      wait_ticks <= 8'(SETTLE_TICKS);
      code_held <= '0;
      calibrated <= 1'b0;
      vstim_seen <= 1'b0;
      aborted <= 1'b0;
      fault <= 1'b0;
    end else begin
      state <= state_next;
      tick <= tick_next;
      wait_ticks <= wait_next;
      code_held <= code_next;
      calibrated <= calibrated_next;
      vstim_seen <= vstim_seen_next;
      aborted <= aborted_next;
      fault <= fault_next;
    end

  // Switch pattern of a tick
  function automatic drive_t pattern(state_t s, logic [7:0] t);
    drive_t d = PARKED;
    case (s)
      PULSE: begin
        d.on = t <= 8'd48;
        d.sx = t <= 8'd4;
        d.sk = t >= 8'd5 && t <= 8'd24;
        d.sa = t >= 8'd29 && t <= 8'd48;
        d.sd = (t >= 8'd5 && t <= 8'd28) || t >= 8'd49;
        d.sr = t >= 8'd49;
        d.ss = t >= 8'd49;
        d.coarse = t <= 8'd2;
        d.trim_on = t >= 8'd5 && t <= 8'd48;
      end
      CAL: begin
        d.on = 1'b1;
        d.sx = 1'b1;
        d.sd = 1'b0;
        d.sr = t == 8'd5;
        d.coarse = t <= 8'd2;
        d.trim_on = t >= 8'd5;
        d.half = t >= 8'd5;
        d.trial = t >= 8'd7 && t[0];
      end
      default: ;
    endcase
    return d;
  endfunction

  // Registered so that no decode glitch reaches a switch
  drive_t drive;
  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) drive <= PARKED;
    else drive <= pattern(state_next, tick_next);

  // Half-tick edges: the coarse lead opens at 2.5, half a tick before the coarse hold,
  // so that the coarse loop settles again before the switch defines the held charge; the
  // fine hold at 4.5; and in each trial the strobe from 7 to 7.5 and the X reset from
  // 7.5 to 8, so that the strobe and the reset never share an edge
  logic lead_late, fine_late, trial_late;
  always_ff @(negedge clk or negedge rst_sync)
    if (!rst_sync) begin
      lead_late  <= 1'b0;
      fine_late  <= 1'b0;
      trial_late <= 1'b0;
    end else begin
      lead_late  <= (state == CAL || state == PULSE) && tick == 8'd2;
      fine_late  <= (state == CAL || state == PULSE) && tick <= 8'd3;
      trial_late <= drive.trial;
    end

  // Search: the first trial is 16 with the half step on from tick 5; at the middle of
  // each strobe tick the decision keeps or clears the trial bit and the next bit is set,
  // so the trim changes while SR holds X at VRET and never during an integration.
  // A high decision means that the sink, with the trial trim and less the half step,
  // still draws less than the source.
  logic [2:0] trial_bit;
  assign trial_bit = 3'(4 - (tick - 8'd7) / 2);

  always_ff @(negedge clk or negedge rst_sync)
    if (!rst_sync) search <= 5'b10000;
    else if (state == CAL && tick == 8'd0) search <= 5'b10000;
    else if (state == CAL && drive.trial) begin
      search[trial_bit] <= cmp;
      if (trial_bit != 3'd0) search[trial_bit-1] <= 1'b1;
    end

  assign on = drive.on;
  assign sx = drive.sx;
  assign sd = drive.sd;
  assign sk = drive.sk;
  assign sa = drive.sa;
  assign sr = drive.sr | (drive.trial & trial_late);
  assign ss = drive.ss;
  assign coarse = drive.coarse;
  assign frst = drive.coarse;
  assign lead = drive.coarse & ~lead_late;
  assign fine = fine_late;
  assign trim_on = drive.trim_on;
  assign half = drive.half;
  assign strobe = drive.trial & ~trial_late;
  assign {dcode3, dcode2, dcode1, dcode0} = code_held;
  assign {trim4, trim3, trim2, trim1, trim0} = search ^ 5'b10000;
  assign cal_done = calibrated;
  assign cal_fault = fault;

endmodule
