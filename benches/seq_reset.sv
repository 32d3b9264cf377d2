// Reset test of the synthesised wake-up sequencer (run with vvp -N)
`timescale 1ns / 1ps
`default_nettype none

module seq_reset;

  localparam real PERIOD = 40.0;

  // Outputs are sampled this long after an event, which covers the unit delays
  // of the kit models on the longest reset path.
  localparam real SETTLE = 5.0;

  // {HDR_EN1, HDR_EN2, RSEL, CLAMP, PRE_HOLD, READY}
  localparam logic [5:0] ASLEEP = 6'b000110;

  // presets
  localparam int POWER_UP = 0;
  localparam int SLEEPING = 1;
  localparam int WAKING   = 2;
  localparam int AWAKE    = 3;
  localparam int ENTERING = 4;

  // WAKE while reset is held
  localparam int LOW    = 0;
  localparam int HIGH   = 1;
  localparam int UNKNOWN = 2;
  localparam int TOGGLE = 3;

  logic CLK   = 1'b0;
  logic RST_N = 1'bx;
  logic WAKE  = 1'bx;
  wire  HDR_EN1;
  wire  HDR_EN2;
  wire  RSEL;
  wire  CLAMP;
  wire  PRE_HOLD;
  wire  READY;
  wire [5:0] outputs = {HDR_EN1, HDR_EN2, RSEL, CLAMP, PRE_HOLD, READY};

  gundar_seq dut (
    .CLK      (CLK),
    .RST_N    (RST_N),
    .WAKE     (WAKE),
    .HDR_EN1  (HDR_EN1),
    .HDR_EN2  (HDR_EN2),
    .RSEL     (RSEL),
    .CLAMP    (CLAMP),
    .PRE_HOLD (PRE_HOLD),
    .READY    (READY)
  );

  // CLK rises at 0, 40, 80 ns and so on
  initial forever begin
    CLK = 1'b1;
    #(PERIOD / 2) CLK = 1'b0;
    #(PERIOD / 2);
  end

  // counters
  integer unknowns = 0;
  integer wrong    = 0;
  integer checks   = 0;
  string  label;

  task automatic check(input string where);
    logic [5:0] seen;
    seen   = outputs;
    checks = checks + 1;
    for (int index = 0; index < 6; index++) begin
      if (seen[index] === 1'bx || seen[index] === 1'bz) begin
        unknowns = unknowns + 1;
        $display("UNKNOWN at %0.2f ns, %s, %s: outputs %b", $realtime, label, where, seen);
      end else if (seen[index] !== ASLEEP[index]) begin
        wrong = wrong + 1;
        $display("WRONG at %0.2f ns, %s, %s: outputs %b, expected %b", $realtime, label, where,
                 seen, ASLEEP);
      end
    end
  endtask

  // Between the samples, every change of an output inside the window is a fault,
  // so a glitch is counted too.
  logic watching = 1'b0;

  always @(outputs) if (watching) check("change");

  // asynchronous WAKE
  // The step of 3.7 ns never lines up with the clock, so WAKE meets the clock
  // gate's latch open and closed and at both edges.
  logic toggling = 1'b0;

  always begin
    wait (toggling);
    WAKE = 1'b1;
    #3.7 if (toggling) WAKE = 1'bx;
    #3.7 if (toggling) WAKE = 1'b0;
    #3.7 if (toggling) WAKE = 1'bz;
    #3.7 if (toggling) WAKE = 1'b1;
    #3.7 if (toggling) WAKE = 1'b0;
    #3.7;
  end

  // Wait for the rising CLK edge, then for a phase in ns after it.
  task automatic at_phase(input real phase);
    @(posedge CLK);
    #(phase);
  endtask

  task automatic bring_to(input int preset);
    case (preset)
      SLEEPING: begin
        WAKE = 1'b0;
        repeat (3) @(posedge CLK);
      end
      WAKING: begin
        at_phase(7.0);
        WAKE = 1'b1;
        repeat (2) @(posedge CLK);
        #(SETTLE);
        if (HDR_EN1 !== 1'b1 || READY !== 1'b0) $fatal(1, "%s: not half way through the wake", label);
      end
      AWAKE: begin
        at_phase(7.0);
        WAKE = 1'b1;
        repeat (6) @(posedge CLK);
        #(SETTLE);
        if (READY !== 1'b1) $fatal(1, "%s: READY did not rise before reset", label);
      end
      ENTERING: begin
        at_phase(7.0);
        WAKE = 1'b1;
        repeat (6) @(posedge CLK);
        at_phase(7.0);
        WAKE = 1'b0;
        repeat (4) @(posedge CLK);
        #(SETTLE);
        if (READY !== 1'b0 || CLAMP !== 1'b1 || HDR_EN1 !== 1'b1) $fatal(1, "%s: not in sleep entry", label);
      end
      default: ;
    endcase
  endtask

  // One reset: RST_N falls at assert_phase after a rising CLK edge, WAKE does as
  // wake_mode says, falls wake_lead ns before RST_N rises at release_phase, and
  // the outputs are checked while reset is held and for four cycles after.
  task automatic reset_case(input string name, input int preset, input int wake_mode,
                            input real assert_phase, input real wake_lead,
                            input real release_phase);
    label = name;
    bring_to(preset);

    at_phase(assert_phase);
    RST_N = 1'b0;
    case (wake_mode)
      LOW:     WAKE = 1'b0;
      HIGH:    WAKE = 1'b1;
      UNKNOWN: WAKE = 1'bx;
      TOGGLE:  toggling = 1'b1;
      default: $fatal(1, "%s: no WAKE mode %0d", label, wake_mode);
    endcase
    #(SETTLE);
    check("asserted");
    watching = 1'b1;

    repeat (3) begin
      @(posedge CLK);
      #(SETTLE);
      check("held, after rise");
      @(negedge CLK);
      #(SETTLE);
      check("held, after fall");
    end

    // WAKE low ahead of the release
    at_phase(release_phase + PERIOD - wake_lead);
    toggling = 1'b0;
    WAKE = 1'b0;
    #(wake_lead);
    check("before release");
    RST_N = 1'b1;
    #(SETTLE);
    check("released");

    repeat (4) begin
      @(posedge CLK);
      #(SETTLE);
      check("after release, after rise");
      @(negedge CLK);
      #(SETTLE);
      check("after release, after fall");
    end
    watching = 1'b0;
  endtask

  initial begin
    // Nothing is reset yet, so every flop starts unknown.
    reset_case("power-up, WAKE unknown",         POWER_UP, UNKNOWN, 3.0,  6.0,  5.0);
    reset_case("asleep, WAKE high, at the edges", SLEEPING, HIGH,    0.0,  1.0,  20.0);
    reset_case("awake, WAKE high",               AWAKE,    HIGH,    20.0, 25.0, 0.0);
    reset_case("awake, WAKE unknown",            AWAKE,    UNKNOWN, 10.0, 12.0, 30.0);
    reset_case("waking, WAKE toggling",          WAKING,   TOGGLE,  27.0, 3.0,  13.0);
    reset_case("sleep entry, WAKE low",          ENTERING, LOW,     37.0, 18.0, 39.5);
    reset_case("awake, WAKE toggling",           AWAKE,    TOGGLE,  0.5,  0.5,  20.0);
    reset_case("asleep, WAKE unknown",           SLEEPING, UNKNOWN, 19.5, 21.0, 0.5);
    reset_case("waking, WAKE low",               WAKING,   LOW,     33.0, 9.0,  38.0);

    $display("reset_checks = %0d", checks);
    $display("reset_wrong = %0d", wrong);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

  // watchdog
  initial begin
    #(200 * PERIOD);
    $fatal(1, "the reset test did not finish");
  end

endmodule

`default_nettype wire
