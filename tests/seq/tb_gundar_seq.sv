// Testbench of the wake-up sequencer, for the RTL and the synthesised netlist (run with vvp -N)
`timescale 1ns / 1ps
`default_nettype none

module tb_gundar_seq;

  localparam real HALF_PERIOD = 20.0;

  // We check the outputs 5 ns after every CLK edge, so that every change lands
  // in exactly one check window, and count their toggles to catch glitches.
  localparam real SETTLE = 5.0;

  // {HDR_EN1, HDR_EN2, RSEL, CLAMP, PRE_HOLD, READY}
  localparam logic [5:0] OFF      = 6'b000110;
  localparam logic [5:0] WEAK     = 6'b101110;
  localparam logic [5:0] HEADERS  = 6'b111110;
  localparam logic [5:0] RELEASED = 6'b111000;
  localparam logic [5:0] ON       = 6'b111001;

  logic CLK   = 1'b0;
  logic RST_N;
  logic WAKE  = 1'b0;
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

  always #(HALF_PERIOD) CLK = !CLK;

  // toggle and gated clock counters
  integer toggles [0:5];
  integer gated_edges = 0;

  for (genvar index = 0; index < 6; index++) begin : count
    initial toggles[index] = 0;
    always @(outputs[index]) toggles[index] = toggles[index] + 1;
  end

  always @(posedge dut.clock_gate.GCLK) gated_edges = gated_edges + 1;

  // HDR_EN1 and RSEL hazard check
  // Zero-delay models cannot show a static hazard, so we check the cover
  // instead. Whenever HDR_EN1 stays high across a CLK edge, one product of
  // state[3] | armed & sync2 | armed & sync2_held must stay high across it.
`ifdef NETLIST
  wire rail_bit = dut.\state[3] ;
`else
  wire rail_bit = dut.state[3];
`endif
  wire [2:0] rail_terms = {rail_bit, dut.armed & dut.sync2, dut.armed & dut.sync2_held};
  integer hazards = 0;

  always @(CLK) begin : hazard_check
    logic [2:0] terms_before;
    logic       high_before;
    terms_before = rail_terms;
    high_before  = HDR_EN1;
    #(SETTLE);
    if (high_before === 1'b1 && HDR_EN1 === 1'b1 && (terms_before & rail_terms) === 3'b000) begin
      hazards = hazards + 1;
      $display("hazard on HDR_EN1 and RSEL at the CLK edge before %0.1f ns", $realtime);
    end
  end

  // checks
  integer     passed = 0;
  integer     failed = 0;
  logic [5:0] last_outputs;
  string      scenario;
  string      step;

  task automatic report(input logic ok, input string message);
    if (ok) begin
      passed = passed + 1;
    end else begin
      failed = failed + 1;
      $display("FAIL at %0.1f ns, %s, %s: %s", $realtime, scenario, step, message);
    end
  endtask

  task automatic restart_counts;
    for (int index = 0; index < 6; index++) toggles[index] = 0;
    last_outputs = outputs;
  endtask

  task automatic check(input logic [5:0] expected);
    logic ok;
    ok = (outputs === expected);
    for (int index = 0; index < 6; index++)
      if (toggles[index] != ((last_outputs[index] !== expected[index]) ? 1 : 0)) ok = 1'b0;
    report(ok, $sformatf("outputs %b, expected %b, toggles %0d%0d%0d%0d%0d%0d", outputs, expected,
                         toggles[5], toggles[4], toggles[3], toggles[2], toggles[1], toggles[0]));
    restart_counts();
  endtask

  task automatic check_gated_edges(input integer expected);
    report(gated_edges == expected,
           $sformatf("%0d gated clock edges, expected %0d", gated_edges, expected));
  endtask

  // One CLK cycle: outputs after the rising edge, then after the falling edge.
  task automatic cycle(input string label, input logic [5:0] after_rise, input logic [5:0] after_fall);
    step = label;
    @(posedge CLK);
    #(SETTLE);
    check(after_rise);
    @(negedge CLK);
    #(SETTLE);
    check(after_fall);
  endtask

  task automatic idle(input integer cycles, input logic [5:0] expected);
    for (int index = 0; index < cycles; index++) cycle("idle", expected, expected);
  endtask

  // WAKE changes 2 ns after the next rising edge (E0 or J) or 3 ns before it (E1 or J+1).
  task automatic set_after_edge(input logic value, input logic [5:0] expected);
    step = value ? "E0" : "J";
    @(posedge CLK);
    #2 WAKE = value;
    #(SETTLE - 2);
    check(expected);
    @(negedge CLK);
    #(SETTLE);
    check(expected);
  endtask

  task automatic set_before_edge(input logic value);
    @(negedge CLK);
    #(HALF_PERIOD - 3);
    WAKE = value;
  endtask

  // A short forced pulse on the gated clock, as the gate can give when WAKE
  // meets its latch right at a CLK edge.
  task automatic runt_pulse(input logic wake_value);
    @(negedge CLK);
    #(HALF_PERIOD / 2);
    WAKE = wake_value;
    force dut.clock_gate.GCLK = 1'b1;
    #0.4;
    release dut.clock_gate.GCLK;
  endtask

  task automatic wake_sequence;
    cycle("E1", OFF, OFF);
    cycle("E2", WEAK, WEAK);
    cycle("E3", HEADERS, HEADERS);
    cycle("E4", ON, ON);
    cycle("E5", ON, ON);
  endtask

  task automatic sleep_sequence;
    cycle("J+1", ON, ON);
    cycle("J+2", ON, ON);
    cycle("J+3", RELEASED, RELEASED);
    cycle("J+4", HEADERS, HEADERS);
    cycle("J+5", OFF, OFF);
  endtask

  // The gate stays open for the J+6 edge and must stay shut after it.
  task automatic gate_closes;
    gated_edges = 0;
    cycle("J+6", OFF, OFF);
    check_gated_edges(1);
    idle(3, OFF);
    check_gated_edges(1);
  endtask

  initial begin
    scenario = "reset";
    step = "asserted";
    RST_N = 1'b0;
    #(SETTLE);
    report(!$isunknown(outputs), $sformatf("outputs %b", outputs));
    report(outputs === OFF, $sformatf("outputs %b, expected %b", outputs, OFF));
    restart_counts();
    idle(2, OFF);
    @(negedge CLK);
    #(SETTLE);
    RST_N = 1'b1;
    gated_edges = 0;
    idle(3, OFF);
    check_gated_edges(0);
    report(!$isunknown(outputs), $sformatf("outputs %b", outputs));

    scenario = "wake, WAKE just after an edge";
    set_after_edge(1'b1, OFF);
    gated_edges = 0;
    cycle("E1", OFF, OFF);
    check_gated_edges(1);
    cycle("E2", WEAK, WEAK);
    cycle("E3", HEADERS, HEADERS);
    cycle("E4", ON, ON);
    cycle("E5", ON, ON);
    idle(2, ON);

    scenario = "sleep, WAKE just after an edge";
    set_after_edge(1'b0, ON);
    sleep_sequence();
    gate_closes();

    scenario = "wake, WAKE just before an edge";
    set_before_edge(1'b1);
    wake_sequence();
    idle(2, ON);

    scenario = "sleep, WAKE just before an edge";
    set_before_edge(1'b0);
    sleep_sequence();
    gate_closes();

    scenario = "WAKE drops between E1 and E2";
    set_after_edge(1'b1, OFF);
    cycle("E1", OFF, OFF);
    WAKE = 1'b0;
    cycle("E2", WEAK, WEAK);
    cycle("E3", HEADERS, HEADERS);
    cycle("J+5 at E4", OFF, OFF);
    gate_closes();

    scenario = "WAKE drops between E2 and E3";
    set_after_edge(1'b1, OFF);
    cycle("E1", OFF, OFF);
    cycle("E2", WEAK, WEAK);
    WAKE = 1'b0;
    cycle("J+1", HEADERS, HEADERS);
    cycle("J+2", ON, ON);
    cycle("J+3", RELEASED, RELEASED);
    cycle("J+4", HEADERS, HEADERS);
    cycle("J+5", OFF, OFF);
    gate_closes();

    scenario = "WAKE back between J+3 and J+4";
    set_before_edge(1'b1);
    wake_sequence();
    set_after_edge(1'b0, ON);
    cycle("J+1", ON, ON);
    cycle("J+2", ON, ON);
    cycle("J+3", RELEASED, RELEASED);
    WAKE = 1'b1;
    cycle("J+4", HEADERS, HEADERS);
    cycle("J+5", OFF, OFF);
    cycle("J+6", WEAK, WEAK);
    cycle("J+7", HEADERS, HEADERS);
    cycle("J+8", ON, ON);
    idle(2, ON);

    scenario = "WAKE back between J+4 and J+5";
    set_after_edge(1'b0, ON);
    cycle("J+1", ON, ON);
    cycle("J+2", ON, ON);
    cycle("J+3", RELEASED, RELEASED);
    cycle("J+4", HEADERS, HEADERS);
    WAKE = 1'b1;
    cycle("J+5", OFF, OFF);
    cycle("J+6", WEAK, WEAK);
    cycle("J+7", HEADERS, HEADERS);
    cycle("J+8", ON, ON);
    idle(2, ON);

    scenario = "short WAKE pulse during sleep entry";
    set_after_edge(1'b0, ON);
    cycle("J+1", ON, ON);
    cycle("J+2", ON, ON);
    cycle("J+3", RELEASED, RELEASED);
    cycle("J+4", HEADERS, HEADERS);
    WAKE = 1'b1;
    cycle("J+5", OFF, OFF);
    WAKE = 1'b0;
    cycle("J+6", WEAK, WEAK);
    cycle("J+7", HEADERS, HEADERS);
    cycle("J+8", OFF, OFF);
    gate_closes();

    scenario = "runt gated clock pulse in sleep, WAKE low";
    step = "runt";
    restart_counts();
    runt_pulse(1'b0);
    #(SETTLE);
    check(OFF);
    idle(2, OFF);
    step = "wake after runt";
    set_after_edge(1'b1, OFF);
    wake_sequence();

    scenario = "asynchronous reset while awake";
    step = "asserted";
    @(posedge CLK);
    #(HALF_PERIOD / 2);
    RST_N = 1'b0;
    #2;
    check(OFF);
    WAKE = 1'b0;
    idle(1, OFF);
    @(negedge CLK);
    #(SETTLE);
    RST_N = 1'b1;
    gated_edges = 0;
    idle(3, OFF);
    check_gated_edges(0);

    scenario = "runt gated clock pulse in sleep, WAKE high";
    step = "runt";
    restart_counts();
    runt_pulse(1'b1);
    #(SETTLE);
    check(OFF);
    cycle("E2 after runt", WEAK, WEAK);
    cycle("E3 after runt", HEADERS, HEADERS);
    cycle("E4 after runt", ON, ON);
    idle(2, ON);

    scenario = "end";
    step = "final";
    report(!$isunknown(outputs), $sformatf("outputs %b", outputs));
    report(hazards == 0, $sformatf("%0d CLK edges without a stable cover of HDR_EN1", hazards));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule

`default_nettype wire
