// Self-checking bench of the GUNDAR wake-up sequencer inside the macro model (run with vvp -N +params=FILE)
`timescale 1ns / 1ps
`default_nettype none

module seq_bench;

  localparam real HALF_PERIOD = 20.0;
  localparam real PERIOD = 40.0;
  localparam real INPUT_DELAY = 2.0;
  localparam real WAKE_DELAY = 3.0;
  localparam real SAMPLE_DELAY = 39.0;
  localparam real WAKE_LIMIT_NS = 250.0;

  // Outputs are checked 5 ns after every CLK edge, so that every change lands in exactly one
  // window, and their toggles are counted to catch glitches.
  localparam real SETTLE = 5.0;

  // {HDR_EN1, HDR_EN2, RSEL, CLAMP, PRE_HOLD, READY}
  localparam logic [5:0] OFF      = 6'b000110;
  localparam logic [5:0] WEAK     = 6'b101110;
  localparam logic [5:0] HEADERS  = 6'b111110;
  localparam logic [5:0] RELEASED = 6'b111000;
  localparam logic [5:0] ON       = 6'b111001;
  localparam int CLAMP_BIT = 2;
  localparam int READY_BIT = 0;

  // word read while the sequences run
  localparam logic [5:0] HELD_ADDRESS = 6'd62;

  // pins
  real        VDD = 0.0;
  real        VRET = 0.0;
  real        VSS = 0.0;
  logic       CLK = 1'b0;
  logic       RST_N;
  logic       WAKE = 1'b0;
  logic       CE = 1'b0;
  logic       WE = 1'b0;
  logic [5:0] A = 6'd0;
  logic [3:0] D = 4'd0;
  wire  [3:0] Q;
  wire        READY;

  gundar_model macro (
    .VDD   (VDD),
    .VRET  (VRET),
    .VSS   (VSS),
    .CLK   (CLK),
    .RST_N (RST_N),
    .WAKE  (WAKE),
    .CE    (CE),
    .WE    (WE),
    .A     (A),
    .D     (D),
    .Q     (Q),
    .READY (READY)
  );

  // sequencer outputs inside the macro
  wire       HDR_EN1 = macro.HDR_EN1;
  wire       HDR_EN2 = macro.HDR_EN2;
  wire       RSEL = macro.RSEL;
  wire       CLAMP = macro.CLAMP;
  wire       PRE_HOLD = macro.PRE_HOLD;
  wire [5:0] outputs = {HDR_EN1, HDR_EN2, RSEL, CLAMP, PRE_HOLD, READY};
  wire       gated_clock = macro.sequencer.clock_gate.GCLK;

  // The clock keeps its 40 ns grid when it is stopped, and stops low.
  bit clock_running = 1'b1;
  bit clock_phase = 1'b0;

  always #(HALF_PERIOD) begin
    clock_phase = !clock_phase;
    CLK = clock_phase & clock_running;
  end

  function automatic real edge_time(input integer k);
    return HALF_PERIOD + PERIOD * k;
  endfunction

  // first rising edge after now
  function automatic integer next_edge();
    return $rtoi($floor(($realtime - HALF_PERIOD) / PERIOD)) + 1;
  endfunction

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  // check counting
  integer checks = 0;
  integer failures = 0;
  string  scenario = "power-up";
  string  step = "";

  task automatic report(input bit ok, input string message);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns, %s, %s: %s", $realtime, scenario, step, message);
    end
  endtask

  // toggle and gated clock counters
  integer     toggles [6];
  integer     gated_edges = 0;
  logic [5:0] last_outputs;

  for (genvar index = 0; index < 6; index++) begin : count
    initial toggles[index] = 0;
    always @(outputs[index]) toggles[index] = toggles[index] + 1;
  end

  always @(posedge gated_clock) gated_edges = gated_edges + 1;

  task automatic restart_counts;
    for (int index = 0; index < 6; index++) toggles[index] = 0;
    last_outputs = outputs;
  endtask

  task automatic check(input logic [5:0] expected);
    bit ok;
    ok = outputs === expected;
    for (int index = 0; index < 6; index++)
      if (toggles[index] != ((last_outputs[index] !== expected[index]) ? 1 : 0)) ok = 1'b0;
    report(ok, $sformatf("outputs %b, expected %b, toggles %0d%0d%0d%0d%0d%0d", outputs, expected,
                         toggles[5], toggles[4], toggles[3], toggles[2], toggles[1], toggles[0]));
    restart_counts();
  endtask

  // rules that hold at every moment
  // Each is judged 1 ps after any output moves, so that outputs of one edge settle together.
  bit      after_reset = 1'b0;
  bit      q_may_be_unknown = 1'b0;
  realtime ready_fell = 0.0;
  realtime clamp_rose = 0.0, clamp_fell = 0.0;
  realtime header1_rose = 0.0, header2_rose = 0.0;

  always @(outputs) begin
    #0.001;
    if (after_reset) begin
      report(!$isunknown(outputs), $sformatf("unknown outputs %b", outputs));
      report(RSEL === HDR_EN1, "RSEL differs from HDR_EN1");
      report(PRE_HOLD === CLAMP, "PRE_HOLD differs from CLAMP");
      report(!(HDR_EN2 === 1'b1 && HDR_EN1 !== 1'b1), "HDR_EN2 high without HDR_EN1");
      report(!(CLAMP === 1'b0 && {HDR_EN1, HDR_EN2} !== 2'b11), "CLAMP released without both header stages");
      report(!(READY === 1'b1 && CLAMP !== 1'b0), "READY high while clamped");
      if (READY === 1'b1)
        report(macro.VDDP >= 0.99 * macro.supply && macro.VDDA >= 0.99 * macro.supply,
               $sformatf("READY high with VDDP at %0.3f V and VDDA at %0.3f V", macro.VDDP, macro.VDDA));
    end
  end

  // order of the outputs in time, outside reset
  // READY rises at the edge that releases the clamps, a cycle before the first access
  always @(posedge READY) begin
    #0.001;
    if (RST_N === 1'b1)
      report(CLAMP === 1'b0 && $realtime - clamp_fell <= 1.0, "READY rose other than at the clamp release");
  end

  always @(negedge READY) ready_fell = $realtime;

  always @(posedge CLAMP) begin
    clamp_rose = $realtime;
    if (RST_N === 1'b1 && after_reset)
      report(READY === 1'b0 && $realtime - ready_fell >= PERIOD - 1.0,
             "CLAMP rose less than a cycle after READY fell");
  end

  always @(negedge CLAMP) begin
    clamp_fell = $realtime;
    if (RST_N === 1'b1)
      report(HDR_EN2 === 1'b1 && $realtime - header2_rose >= PERIOD - 1.0,
             "CLAMP fell less than a cycle after HDR_EN2 rose");
  end

  always @(posedge HDR_EN1) header1_rose = $realtime;

  always @(posedge HDR_EN2) begin
    header2_rose = $realtime;
    if (RST_N === 1'b1)
      report(HDR_EN1 === 1'b1 && $realtime - header1_rose >= PERIOD - 1.0,
             "HDR_EN2 rose less than a cycle after HDR_EN1");
  end

  always @(negedge HDR_EN1) begin
    if (RST_N === 1'b1 && after_reset)
      report(CLAMP === 1'b1 && $realtime - clamp_rose >= PERIOD - 1.0,
             "the header turned off less than a cycle after CLAMP rose");
  end

  // READY as the last rising edge took it, that is its level through the low phase before it
  logic ready_before_edge = 1'b0;
  logic ready_at_edge = 1'b0;

  always @(negedge CLK) ready_before_edge = READY;
  always @(posedge CLK) ready_at_edge = ready_before_edge;

  // Q while clamped or not ready
  // Isolation follows CLAMP, as in the sense block, so a read taken at the edge where READY falls
  // still shows on Q until CLAMP rises. A read clocked while READY is low must change nothing.
  always @(Q) begin
    #0.001;
    if (after_reset && !q_may_be_unknown) report(!$isunknown(Q), $sformatf("Q is %b", Q));
    if (CLAMP === 1'b1) report(Q === 4'b0000, $sformatf("Q is %b while CLAMP is high", Q));
    else if (ready_at_edge === 1'b0 && RST_N === 1'b1)
      report(Q === 4'b0000, $sformatf("Q changed to %b after an edge with READY low", Q));
  end

  // HDR_EN1 and RSEL hazard check, as in the sequencer testbench
  // Zero-delay models cannot show a static hazard, so we check the cover instead. Whenever
  // HDR_EN1 stays high across a CLK edge, one product of state[3] | armed & sync2 |
  // armed & sync2_held must stay high across it.
  wire [2:0] rail_terms = {macro.sequencer.state[3], macro.sequencer.armed & macro.sequencer.sync2,
                           macro.sequencer.armed & macro.sequencer.sync2_held};

  always @(CLK) begin : hazard_check
    logic [2:0] terms_before;
    logic       high_before;
    terms_before = rail_terms;
    high_before  = HDR_EN1;
    #(SETTLE);
    if (high_before === 1'b1 && HDR_EN1 === 1'b1)
      report((terms_before & rail_terms) !== 3'b000, "no product of HDR_EN1 stays high across the edge");
  end

  // expected memory
  logic [3:0] memory [64];

  function automatic logic [3:0] pattern(input integer address);
    return 4'(address * 5 + 3);
  endfunction

  // last change of any Q bit
  realtime q_changed_at = 0.0;
  always @(Q) q_changed_at = $realtime;

  // An access at edge k: inputs 2 ns after edge k - 1, Q checked 1 ns before edge k + 1. A read
  // that is not taken must leave Q at 0000, so only those at clamped edges are planned. Reads
  // wait for their check in a small ring, because a process forked from an automatic task can
  // outlive the task's frame in Icarus.
  integer     read_edge [4] = '{-1, -1, -1, -1};
  logic [5:0] read_address [4];
  logic [3:0] read_expected [4];

  always @(posedge CLK) begin : read_check
    integer k, slot;
    k = next_edge() - 1;
    slot = k % 4;
    #(SAMPLE_DELAY);
    if (read_edge[slot] == k) begin
      read_edge[slot] = -1;
      report(Q === read_expected[slot], $sformatf("read of word %0d at edge %0d gave %b, expected %b",
                                                  read_address[slot], k, Q, read_expected[slot]));
    end
  end

  task automatic access(input integer k, input bit write, input logic [5:0] address, input logic [3:0] data,
                        input bit taken);
    wait_until(edge_time(k - 1) + INPUT_DELAY);
    CE = 1'b1;
    WE = write;
    A  = address;
    D  = data;
    wait_until(edge_time(k));
    if (write && taken) memory[address] = data;
    if (!write) begin
      read_edge[k % 4]     = k;
      read_address[k % 4]  = address;
      read_expected[k % 4] = taken ? memory[address] : 4'b0000;
    end
  endtask

  task automatic no_access(input integer k);
    wait_until(edge_time(k - 1) + INPUT_DELAY);
    CE = 1'b0;
    WE = 1'b0;
  endtask

  // sequence plans
  // A plan lists the expected outputs after the rising and the falling edge of consecutive CLK
  // cycles, and the gated clock edges since the check of the cycle before.
  localparam int PLAN_SIZE = 200;

  string      plan_step [PLAN_SIZE];
  logic [5:0] plan_rise [PLAN_SIZE];
  logic [5:0] plan_fall [PLAN_SIZE];
  integer     plan_gated [PLAN_SIZE];
  integer     plan_length = 0;

  task automatic clear_plan;
    plan_length = 0;
  endtask

  task automatic add(input string label, input logic [5:0] after_rise, input logic [5:0] after_fall,
                     input integer gated);
    plan_step[plan_length]  = label;
    plan_rise[plan_length]  = after_rise;
    plan_fall[plan_length]  = after_fall;
    plan_gated[plan_length] = gated;
    plan_length++;
  endtask

  task automatic add_idle(input string label, input integer cycles, input logic [5:0] expected,
                          input integer gated);
    for (int index = 0; index < cycles; index++) add(label, expected, expected, gated);
  endtask

  // E1 to the given edge
  task automatic add_wake(input integer last);
    logic [5:0] after_rise [5] = '{OFF, WEAK, HEADERS, ON, ON};
    logic [5:0] after_fall [5] = '{OFF, WEAK, HEADERS, ON, ON};
    for (int index = 0; index < last; index++)
      add($sformatf("E%0d", index + 1), after_rise[index], after_fall[index], 1);
  endtask

  // J+1 to J+6, then the gate stays shut
  task automatic add_sleep;
    add("J+1", ON, ON, 1);
    add("J+2", ON, ON, 1);
    add("J+3", RELEASED, RELEASED, 1);
    add("J+4", HEADERS, HEADERS, 1);
    add("J+5", OFF, OFF, 1);
    add("J+6", OFF, OFF, 1);
    add_idle("after J+6", 3, OFF, 0);
  endtask

  // Run the plan from edge first on. With hold set, a read of HELD_ADDRESS stays at the inputs
  // and is expected to be taken at every edge after a falling edge that left READY high; Q then
  // shows that word until CLAMP rises, and 0000 otherwise. wake_at, when not negative, is the
  // WAKE rise that the first delivered read is timed from.
  realtime wake_at = -1.0;

  task automatic run_plan(input integer first, input logic [5:0] start_outputs, input bit hold,
                          input logic [3:0] held_value);
    bit         taken, delivered, first_taken;
    logic [3:0] expected_q;
    integer     k;
    string      read_state;

    wait_until(edge_time(first) - HALF_PERIOD + SETTLE + 1.0);
    step = "before";
    report(outputs === start_outputs, $sformatf("outputs %b before the sequence, expected %b", outputs, start_outputs));
    restart_counts();
    gated_edges = 0;
    if (hold) begin
      CE = 1'b1;
      WE = 1'b0;
      A  = HELD_ADDRESS;
    end
    delivered = 1'b0;
    first_taken = 1'b1;

    for (int index = 0; index < plan_length; index++) begin
      k = first + index;
      step = plan_step[index];
      taken = (index == 0) ? start_outputs[READY_BIT] : plan_fall[index - 1][READY_BIT];
      wait_until(edge_time(k) + SETTLE);
      check(plan_rise[index]);
      report(gated_edges == plan_gated[index],
             $sformatf("%0d gated clock edges, expected %0d", gated_edges, plan_gated[index]));
      gated_edges = 0;
      wait_until(edge_time(k) + HALF_PERIOD + SETTLE);
      check(plan_fall[index]);

      if (hold) begin
        if (taken) delivered = 1'b1;
        if (plan_fall[index][CLAMP_BIT]) delivered = 1'b0;
        expected_q = delivered ? held_value : 4'b0000;
        read_state = taken ? "taken" : "not taken";
        wait_until(edge_time(k) + SAMPLE_DELAY);
        report(Q === expected_q, $sformatf("Q is %b, expected %b (read %s)", Q, expected_q, read_state));
        if (taken && first_taken) begin
          first_taken = 1'b0;
          if (wake_at >= 0.0 && Q === held_value && q_changed_at > wake_at)
            report(q_changed_at - wake_at <= WAKE_LIMIT_NS,
                   $sformatf("first correct read %0.1f ns after WAKE, limit %0.0f ns", q_changed_at - wake_at,
                             WAKE_LIMIT_NS));
          else if (wake_at >= 0.0)
            report(1'b0, "no correct read after WAKE to time");
        end
      end
    end
    if (hold) CE = 1'b0;
    wake_at = -1.0;
  endtask

  task automatic set_wake(input real time_ns, input logic value);
    wait_until(time_ns);
    WAKE = value;
    if (value) wake_at = $realtime;
  endtask

  // A short forced pulse on the gated clock, as the gate gives when WAKE meets its latch right
  // at a CLK edge.
  task automatic runt_pulse(input real time_ns, input logic wake_value);
    wait_until(time_ns);
    WAKE = wake_value;
    force macro.sequencer.clock_gate.GCLK = 1'b1;
    #0.4;
    release macro.sequencer.clock_gate.GCLK;
  endtask

  // scenario helpers
  // wake with WAKE at the given offset after edge k, and the plan up to E5 and one more cycle
  task automatic wake_up(input integer k, input real offset, input bit hold);
    clear_plan();
    add("E0", OFF, OFF, 0);
    add_wake(5);
    add("after E5", ON, ON, 1);
    fork
      run_plan(k, OFF, hold, memory[HELD_ADDRESS]);
      set_wake(edge_time(k) + offset, 1'b1);
    join
  endtask

  task automatic go_to_sleep(input integer k, input real offset, input bit hold);
    clear_plan();
    add("J", ON, ON, 1);
    add_sleep();
    fork
      run_plan(k, ON, hold, memory[HELD_ADDRESS]);
      set_wake(edge_time(k) + offset, 1'b0);
    join
  endtask

  real    offsets [$];
  integer k, first;

  initial begin
    // power-up with reset held and the clock running
    scenario = "reset";
    step = "asserted";
    RST_N = 1'b0;
    #1;
    for (int index = 1; index <= 10; index++) #1 VDD = macro.vdd * index / 10.0;
    for (int index = 1; index <= 10; index++) #1 VRET = macro.vret * index / 10.0;
    report(outputs === OFF, $sformatf("outputs %b in reset, expected %b", outputs, OFF));
    report(Q === 4'b0000, $sformatf("Q is %b in reset", Q));
    after_reset = 1'b1;
    restart_counts();
    wait_until(edge_time(2) + 10.0);
    RST_N = 1'b1;

    clear_plan();
    add_idle("released", 3, OFF, 0);
    run_plan(3, OFF, 1'b0, 4'b0000);

    // first wake, then every word written and read back
    scenario = "wake from reset";
    wake_up(6, WAKE_DELAY, 1'b0);

    scenario = "fill";
    first = 13;
    clear_plan();
    add_idle("fill", 130, ON, 1);
    fork
      run_plan(first, ON, 1'b0, 4'b0000);
      begin
        for (int address = 0; address < 64; address++)
          access(first + address, 1'b1, 6'(address), pattern(address), 1'b1);
        for (int address = 0; address < 64; address++)
          access(first + 64 + address, 1'b0, 6'(address), 4'b0000, 1'b1);
        no_access(first + 128);
      end
    join

    // sleep entry with an access at every edge, the one at J+3 a write
    scenario = "sleep entry, write at J+3";
    k = next_edge() + 1;
    clear_plan();
    add("J", ON, ON, 1);
    add_sleep();
    fork
      run_plan(k, ON, 1'b0, 4'b0000);
      set_wake(edge_time(k) + WAKE_DELAY, 1'b0);
      begin
        access(k + 1, 1'b1, 6'd10, 4'b1001, 1'b1);
        access(k + 2, 1'b0, 6'd10, 4'b0000, 1'b1);
        access(k + 3, 1'b1, 6'd11, 4'b0110, 1'b1);
        access(k + 4, 1'b0, 6'd10, 4'b0000, 1'b0);
        access(k + 5, 1'b1, 6'd12, ~memory[12], 1'b0);
        access(k + 6, 1'b0, 6'd11, 4'b0000, 1'b0);
        access(k + 7, 1'b1, 6'd13, ~memory[13], 1'b0);
        access(k + 8, 1'b0, 6'd12, 4'b0000, 1'b0);
        access(k + 9, 1'b1, 6'd14, ~memory[14], 1'b0);
        no_access(k + 10);
      end
    join

    scenario = "wake after the write at J+3";
    wake_up(next_edge() + 1, WAKE_DELAY, 1'b0);
    k = next_edge() + 1;
    clear_plan();
    add_idle("read back", 6, ON, 1);
    fork
      run_plan(k, ON, 1'b0, 4'b0000);
      begin
        for (int address = 10; address <= 14; address++) access(k + address - 10, 1'b0, 6'(address), 4'b0000, 1'b1);
        no_access(k + 5);
      end
    join

    // the same with a read at J+3, which must still reach Q
    scenario = "sleep entry, read at J+3";
    k = next_edge() + 1;
    clear_plan();
    add("J", ON, ON, 1);
    add_sleep();
    fork
      run_plan(k, ON, 1'b0, 4'b0000);
      set_wake(edge_time(k) + WAKE_DELAY, 1'b0);
      begin
        access(k, 1'b1, 6'd20, 4'b1010, 1'b1);
        access(k + 1, 1'b0, 6'd21, 4'b0000, 1'b1);
        access(k + 2, 1'b1, 6'd22, 4'b0101, 1'b1);
        access(k + 3, 1'b0, 6'd20, 4'b0000, 1'b1);
        access(k + 4, 1'b1, 6'd23, ~memory[23], 1'b0);
        access(k + 5, 1'b0, 6'd22, 4'b0000, 1'b0);
        access(k + 6, 1'b1, 6'd24, ~memory[24], 1'b0);
        access(k + 7, 1'b0, 6'd23, 4'b0000, 1'b0);
        no_access(k + 8);
      end
    join

    // data retention through 10 us of sleep, 5 us of it with the clock stopped
    scenario = "retention";
    step = "sleep";
    k = next_edge() + 1;
    wait_until(edge_time(k) - 10.0);
    restart_counts();
    gated_edges = 0;
    wait_until(edge_time(k + 40) + 10.0);
    clock_running = 1'b0;
    wait_until(edge_time(k + 165) + 10.0);
    clock_running = 1'b1;
    wait_until(edge_time(k + 250) + SETTLE);
    check(OFF);
    report(gated_edges == 0, $sformatf("%0d gated clock edges in sleep", gated_edges));

    scenario = "wake after retention";
    wake_up(next_edge() + 1, WAKE_DELAY, 1'b1);
    k = next_edge() + 1;
    clear_plan();
    add_idle("read back", 66, ON, 1);
    fork
      run_plan(k, ON, 1'b0, 4'b0000);
      begin
        for (int address = 0; address < 64; address++) access(k + address, 1'b0, 6'(address), 4'b0000, 1'b1);
        no_access(k + 64);
      end
    join

    // WAKE falling at every phase of the clock, with the held read
    offsets = {0.001, 0.1, 0.5};
    for (int offset = 1; offset <= 39; offset++) offsets.push_back(offset);
    offsets.push_back(19.5);
    offsets.push_back(19.9);
    offsets.push_back(19.999);
    offsets.push_back(20.001);
    offsets.push_back(20.1);
    offsets.push_back(20.5);
    offsets.push_back(39.5);
    offsets.push_back(39.9);
    offsets.push_back(39.999);

    foreach (offsets[index]) begin
      scenario = $sformatf("WAKE falls %0.3f ns after J", offsets[index]);
      go_to_sleep(next_edge() + 1, offsets[index], 1'b1);
      scenario = $sformatf("wake after the fall at %0.3f ns", offsets[index]);
      wake_up(next_edge() + 1, WAKE_DELAY, 1'b1);
    end

    // WAKE rising at every phase of the clock, with the held read
    foreach (offsets[index]) begin
      scenario = $sformatf("sleep before the rise at %0.3f ns", offsets[index]);
      go_to_sleep(next_edge() + 1, WAKE_DELAY, 1'b0);
      scenario = $sformatf("WAKE rises %0.3f ns after E0", offsets[index]);
      wake_up(next_edge() + 1, offsets[index], 1'b1);
    end

    // WAKE dropping after every edge of the wake sequence, each case ending asleep
    scenario = "sleep before the drops";
    go_to_sleep(next_edge() + 1, WAKE_DELAY, 1'b0);
    for (int drop = 1; drop <= 5; drop++) begin
      scenario = $sformatf("WAKE drops after E%0d", drop);
      k = next_edge() + 1;
      clear_plan();
      add("E0", OFF, OFF, 0);
      case (drop)
        1: begin
          add("E1", OFF, OFF, 1);
          add("E2", WEAK, WEAK, 1);
          add("E3", HEADERS, HEADERS, 1);
          add("E4", OFF, OFF, 1);
          add("E5", OFF, OFF, 1);
        end
        2: begin
          add("E1", OFF, OFF, 1);
          add("E2", WEAK, WEAK, 1);
          add("E3", HEADERS, HEADERS, 1);
          add("E4", ON, ON, 1);
          add("E5", RELEASED, RELEASED, 1);
          add("E6", HEADERS, HEADERS, 1);
          add("E7", OFF, OFF, 1);
          add("E8", OFF, OFF, 1);
        end
        3: begin
          add("E1", OFF, OFF, 1);
          add("E2", WEAK, WEAK, 1);
          add("E3", HEADERS, HEADERS, 1);
          add("E4", ON, ON, 1);
          add("E5", ON, ON, 1);
          add("E6", RELEASED, RELEASED, 1);
          add("E7", HEADERS, HEADERS, 1);
          add("E8", OFF, OFF, 1);
          add("E9", OFF, OFF, 1);
        end
        default: begin
          add_wake(drop);
          add_sleep();
        end
      endcase
      if (drop <= 3) add_idle("after", 3, OFF, 0);
      fork
        run_plan(k, OFF, 1'b1, memory[HELD_ADDRESS]);
        set_wake(edge_time(k) + WAKE_DELAY, 1'b1);
        set_wake(edge_time(k + drop) + WAKE_DELAY, 1'b0);
      join
    end

    // WAKE rising after every edge of sleep entry, each case ending awake
    scenario = "wake before the rises";
    wake_up(next_edge() + 1, WAKE_DELAY, 1'b0);
    for (int rise = 1; rise <= 6; rise++) begin
      scenario = $sformatf("WAKE rises after J+%0d", rise);
      k = next_edge() + 1;
      clear_plan();
      add("J", ON, ON, 1);
      add("J+1", ON, ON, 1);
      add("J+2", ON, ON, 1);
      add("J+3", RELEASED, RELEASED, 1);
      add("J+4", HEADERS, HEADERS, 1);
      add("J+5", OFF, OFF, 1);
      if (rise <= 4) begin
        add("J+6", WEAK, WEAK, 1);
        add("J+7", HEADERS, HEADERS, 1);
        add("J+8", ON, ON, 1);
      end else if (rise == 5) begin
        add("J+6", OFF, OFF, 1);
        add("J+7", WEAK, WEAK, 1);
        add("J+8", HEADERS, HEADERS, 1);
        add("J+9", ON, ON, 1);
      end else begin
        add("J+6", OFF, OFF, 1);
        add("J+7", OFF, OFF, 1);
        add("J+8", WEAK, WEAK, 1);
        add("J+9", HEADERS, HEADERS, 1);
        add("J+10", ON, ON, 1);
      end
      add_idle("awake again", 2, ON, 1);
      fork
        run_plan(k, ON, 1'b1, memory[HELD_ADDRESS]);
        set_wake(edge_time(k) + WAKE_DELAY, 1'b0);
        set_wake(edge_time(k + rise) + WAKE_DELAY, 1'b1);
      join
    end

    // a WAKE pulse of one cycle during sleep entry
    scenario = "short WAKE pulse after J+4";
    k = next_edge() + 1;
    clear_plan();
    add("J", ON, ON, 1);
    add("J+1", ON, ON, 1);
    add("J+2", ON, ON, 1);
    add("J+3", RELEASED, RELEASED, 1);
    add("J+4", HEADERS, HEADERS, 1);
    add("J+5", OFF, OFF, 1);
    add("J+6", WEAK, WEAK, 1);
    add("J+7", HEADERS, HEADERS, 1);
    add("J+8", OFF, OFF, 1);
    add("J+9", OFF, OFF, 1);
    add_idle("after", 3, OFF, 0);
    fork
      run_plan(k, ON, 1'b1, memory[HELD_ADDRESS]);
      set_wake(edge_time(k) + WAKE_DELAY, 1'b0);
      set_wake(edge_time(k + 4) + WAKE_DELAY, 1'b1);
      set_wake(edge_time(k + 5) + WAKE_DELAY, 1'b0);
    join

    // runt first pulses of the clock gate in the low phase, with WAKE low and high
    scenario = "runt pulse, WAKE low";
    k = next_edge() + 1;
    clear_plan();
    add("runt", OFF, OFF, 0);
    add("after runt", OFF, OFF, 1);
    add_idle("after", 2, OFF, 0);
    fork
      run_plan(k, OFF, 1'b0, 4'b0000);
      runt_pulse(edge_time(k) + HALF_PERIOD + HALF_PERIOD / 2, 1'b0);
    join

    scenario = "runt pulse, WAKE high";
    k = next_edge() + 1;
    clear_plan();
    add("runt", OFF, OFF, 0);
    add("E2 after runt", WEAK, WEAK, 2);
    add("E3 after runt", HEADERS, HEADERS, 1);
    add("E4 after runt", ON, ON, 1);
    add("E5 after runt", ON, ON, 1);
    add("after E5", ON, ON, 1);
    fork
      run_plan(k, OFF, 1'b1, memory[HELD_ADDRESS]);
      begin
        runt_pulse(edge_time(k) + HALF_PERIOD + HALF_PERIOD / 2, 1'b1);
        wake_at = edge_time(k) + HALF_PERIOD + HALF_PERIOD / 2;
      end
    join

    // asynchronous reset while awake, then a wake with the data kept
    scenario = "reset while awake";
    step = "asserted";
    k = next_edge() + 1;
    wait_until(edge_time(k) + HALF_PERIOD / 2);
    RST_N = 1'b0;
    #2;
    report(outputs === OFF, $sformatf("outputs %b in reset, expected %b", outputs, OFF));
    report(Q === 4'b0000, $sformatf("Q is %b in reset", Q));
    WAKE = 1'b0;
    wait_until(edge_time(k + 1) + HALF_PERIOD + SETTLE);
    RST_N = 1'b1;
    clear_plan();
    add_idle("released", 3, OFF, 0);
    run_plan(k + 2, OFF, 1'b0, 4'b0000);
    scenario = "wake after reset while awake";
    wake_up(next_edge() + 1, WAKE_DELAY, 1'b1);

    // the array loses its data when VRET is removed in sleep
    scenario = "sleep before VRET is removed";
    go_to_sleep(next_edge() + 1, WAKE_DELAY, 1'b0);
    scenario = "VRET removed in sleep";
    step = "VRET off";
    VRET = 0.0;
    #1000;
    VRET = macro.vret;
    q_may_be_unknown = 1'b1;
    wake_up(next_edge() + 1, WAKE_DELAY, 1'b0);
    k = next_edge() + 1;
    wait_until(edge_time(k - 1) + INPUT_DELAY);
    CE = 1'b1;
    WE = 1'b0;
    A  = HELD_ADDRESS;
    wait_until(edge_time(k) + INPUT_DELAY);
    CE = 1'b0;
    wait_until(edge_time(k) + SAMPLE_DELAY);
    report(Q === 4'bxxxx, $sformatf("Q is %b after VRET was removed, expected xxxx", Q));

    scenario = "end";
    step = "final";
    $display("seq_bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

`default_nettype wire
