// Read testbench of the GUNDAR model: access, wake and leakage figures (run with vvp -N +params=FILE)
`timescale 1ns / 1ps
`default_nettype none

module model_read;

  localparam real HALF_PERIOD = 20.0;
  localparam real INPUT_DELAY = 2.0;
  localparam real WAKE_DELAY = 3.0;
  localparam real SAMPLE_DELAY = 39.0;
  localparam real RESET_RELEASE = 150.0;
  localparam real SLEEP_TIME = 10000.0;

  // row 15, words 2 and 3
  localparam logic [5:0] ONES_ADDRESS = 6'b111110;
  localparam logic [5:0] ZEROS_ADDRESS = 6'b111111;

  real        VDD = 0.0;
  real        VRET = 0.0;
  real        VSS = 0.0;
  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       WAKE = 1'b0;
  logic       CE = 1'b0;
  logic       WE = 1'b0;
  logic [5:0] A = 6'b000000;
  logic [3:0] D = 4'b0000;
  wire  [3:0] Q;
  wire        READY;

  gundar_model dut (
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

  always #(HALF_PERIOD) CLK = !CLK;

  // last change of any Q bit
  realtime q_changed_at = -1.0;
  always @(Q) q_changed_at = $realtime;

  integer  errors = 0;
  integer  unmeasured = 0;
  real     access_ns = -1.0;
  real     wake_ns = -1.0;
  real     sleep_vdd_ua, sleep_vret_ua, idle_ua;
  realtime wake_at;

  function automatic real edge_time(input integer k);
    return HALF_PERIOD + 2.0 * HALF_PERIOD * k;
  endfunction

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  task automatic missing(input string what);
    unmeasured++;
    $display("model_read: %s could not be measured", what);
  endtask

  // inputs of the access at edge k, set 2 ns after edge k - 1
  task automatic apply(input integer k, input logic enable, input logic write, input logic [5:0] address,
                       input logic [3:0] data);
    wait_until(edge_time(k - 1) + INPUT_DELAY);
    CE = enable;
    WE = write;
    A  = address;
    D  = data;
  endtask

  // A read taken at the edge now: Q is checked 1 ns before the next edge, and the access time
  // runs from the edge to the last change of any Q bit.
  task automatic check_read(input logic [5:0] address, input logic [3:0] expected, input bit timed);
    realtime edge_at;
    edge_at = $realtime;
    if (timed && Q === expected) missing($sformatf("the read of word %0d (Q was %b before it)", address, Q));
    #(SAMPLE_DELAY);
    if (Q !== expected) begin
      errors++;
      $display("model_read: word %0d read %b at %0.1f ns, expected %b", address, Q, edge_at, expected);
      if (timed) missing($sformatf("the access time of word %0d", address));
    end else if (timed && q_changed_at - edge_at > access_ns) begin
      access_ns = q_changed_at - edge_at;
    end
  endtask


  task automatic check_current(input real value, input string what);
    if (value != value || value < 0.0) missing(what);
  endtask

  initial begin
    // supplies, VDD first
    #1;
    for (int step = 1; step <= 10; step++) #1 VDD = dut.vdd * step / 10.0;
    for (int step = 1; step <= 10; step++) #1 VRET = dut.vret * step / 10.0;
    wait_until(RESET_RELEASE);
    RST_N = 1'b1;

    // first wake after edge 4, writes at edges 9 and 10, reads at 11 and 12
    wait_until(edge_time(4) + WAKE_DELAY);
    WAKE = 1'b1;
    fork
      begin
        apply(9, 1'b1, 1'b1, ONES_ADDRESS, 4'b1111);
        apply(10, 1'b1, 1'b1, ZEROS_ADDRESS, 4'b0000);
        apply(11, 1'b1, 1'b0, ONES_ADDRESS, 4'b0000);
        apply(12, 1'b1, 1'b0, ZEROS_ADDRESS, 4'b0000);
        apply(13, 1'b0, 1'b0, ZEROS_ADDRESS, 4'b0000);
      end
      begin
        wait_until(edge_time(11));
        check_read(ONES_ADDRESS, 4'b1111, 1'b1);
      end
      begin
        wait_until(edge_time(12));
        check_read(ZEROS_ADDRESS, 4'b0000, 1'b1);
      end
    join

    // awake and idle
    wait_until(edge_time(14) + WAKE_DELAY);
    if (READY !== 1'b1) missing("the idle current (READY low)");
    idle_ua = dut.i_vdd_ua + dut.i_vret_ua;
    check_current(idle_ua, "the idle current");

    // 10 us of sleep with the clock running
    wait_until(edge_time(15) + WAKE_DELAY);
    WAKE = 1'b0;
    #(SLEEP_TIME / 2);
    if (dut.header_on !== 1'b0 || dut.RSEL !== 1'b0) missing("the sleep current (the model is not asleep)");
    sleep_vdd_ua  = dut.i_vdd_ua;
    sleep_vret_ua = dut.i_vret_ua;
    check_current(sleep_vdd_ua, "the sleep current of VDD");
    check_current(sleep_vret_ua, "the sleep current of VRET");
    #(SLEEP_TIME / 2);

    // second wake, with the read of 1111 held at the inputs until READY takes it
    @(posedge CLK);
    #(WAKE_DELAY);
    WAKE = 1'b1;
    wake_at = $realtime;
    CE = 1'b1;
    WE = 1'b0;
    A  = ONES_ADDRESS;
    @(posedge READY);
    @(posedge CLK);
    fork
      check_read(ONES_ADDRESS, 4'b1111, 1'b0);
      begin
        #(INPUT_DELAY);
        A = ZEROS_ADDRESS;
      end
    join
    if (Q === 4'b1111 && q_changed_at > wake_at) wake_ns = q_changed_at - wake_at;
    else missing("the wake time");
    @(posedge CLK);
    fork
      check_read(ZEROS_ADDRESS, 4'b0000, 1'b0);
      #(INPUT_DELAY) CE = 1'b0;
    join

    // figures
    if (access_ns < 0.0) missing("the access time");
    if (access_ns >= 0.0) $display("model_access_ns = %0.4f", access_ns);
    if (wake_ns >= 0.0) $display("model_wake_ns = %0.4f", wake_ns);
    $display("model_sleep_vdd_ua = %0.6f", sleep_vdd_ua);
    $display("model_sleep_vret_ua = %0.6f", sleep_vret_ua);
    $display("model_sleep_ua = %0.6f", sleep_vdd_ua + sleep_vret_ua);
    $display("model_idle_ua = %0.6f", idle_ua);
    $display("model_errors = %0d", errors);
    if (unmeasured != 0) $fatal(1, "model_read: %0d figures could not be measured", unmeasured);
    $finish(0);
  end

  // A model that never raises READY or Q must still end the run.
  initial begin
    #(SLEEP_TIME + 3000.0);
    $fatal(1, "model_read: no result after %0.0f ns", $realtime);
  end

endmodule

`default_nettype wire
