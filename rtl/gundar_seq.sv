// Always-on wake-up sequencer of the GUNDAR macro. WAKE goes through a two-stage
// synchroniser, then the FSM turns on the weak header and the VDD rail select,
// then the strong header, and finally releases the clamps. It undoes this in
// reverse order when WAKE falls. The sequencer runs on a gated copy of CLK, and
// every output comes from a flop or from a hazard-free OR of flops. In sleep an
// OR gate holds the clock gate's input high, so a running CLK toggles nothing
// but that gate's one input.
//
// Edges are rising CLK edges unless noted. E1 is the first one after WAKE rises,
// J the last one before WAKE falls.
//
//   Edge          Event
//   E1            sync1 set, clock gate open
//   E2            sync2 set, HDR_EN1 and RSEL asserted
//   E3            HDR_EN2 asserted
//   E4            CLAMP and PRE_HOLD deasserted, READY asserted
//   E5            first access taken
//   J+1, J+2      sync1 cleared, then sync2 cleared
//   J+3           READY deasserted, the access taken at J+3 completes
//   J+4           CLAMP and PRE_HOLD asserted
//   J+5           HDR_EN1, HDR_EN2 and RSEL deasserted
//   J+6           clock gate closes if WAKE, sync1 and sync2 are low
//
// A WAKE drop seen while the clamps are still on skips to the J+5 step at the
// next edge. A WAKE rise seen during sleep entry lets the entry finish, and the
// wake then restarts with HDR_EN1 and RSEL at J+6.

module gundar_seq (
  input  logic CLK,
  input  logic RST_N,
  input  logic WAKE,
  output logic HDR_EN1,
  output logic HDR_EN2,
  output logic RSEL,
  output logic CLAMP,
  output logic PRE_HOLD,
  output logic READY
);

  // The encoding carries the outputs: bit 3 powers HDR_EN1 and RSEL, bit 2 is
  // HDR_EN2, bit 1 is CLAMP and PRE_HOLD, and bit 0 marks sleep entry.
  typedef enum logic [3:0] {
    SLEEP   = 4'b0010,
    PARKED  = 4'b0011,
    HEADER1 = 4'b1010,
    HEADER2 = 4'b1110,
    AWAKE   = 4'b1100,
    DRAIN   = 4'b1101,
    RECLAMP = 4'b1111
  } state_t;

  state_t state;
  state_t next_state;
  logic   sync1;
  logic   sync2;
  logic   sync2_held;
  logic   armed;
  logic   gate;
  logic   entry_open;
  logic   entry_clock;
  logic   gated_clock;
  logic   early_power;

  // clock gate
  // PARKED counts as awake here, so the clock runs one more edge after sleep
  // entry and armed is set again before it stops.
  assign gate = WAKE | sync1 | sync2 | (state != SLEEP);

  // clock entry
  // A closed clock gate still draws 0.14 uA at the fast hot corner
  // from its internal clock nodes, so an OR gate parks its CLK input high once
  // the gate has closed. entry_open takes gate at a rising edge, so the entry
  // shuts while CLK is high, one edge after the gate latched its 0, and GCLK
  // stays low. WAKE reopens it at once through gate; a WAKE that lands right at
  // a CLK edge can then give the same runt as the clock gate's own latch. Reset
  // sets entry_open, so the gate latches WAKE and the entry shuts one edge later.
  sky130_fd_sc_hd__or2_1 clock_entry (
    .A (CLK),
    .B (!(gate | entry_open)),
    .X (entry_clock)
  );

  always_ff @(posedge entry_clock or negedge RST_N) begin
    if (!RST_N) entry_open <= 1'b1;
    else        entry_open <= gate;
  end

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (entry_clock),
    .GATE (gate),
    .GCLK (gated_clock)
  );

  // WAKE synchroniser
  always_ff @(posedge gated_clock or negedge RST_N) begin
    if (!RST_N) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= WAKE;
      sync2 <= sync1;
    end
  end

  // next state
  always_comb begin
    case (state)
      SLEEP:
        if (sync2) next_state = HEADER2;
        else       next_state = SLEEP;
      PARKED:
        if (sync2) next_state = HEADER1;
        else       next_state = SLEEP;
      HEADER1:
        if (sync2) next_state = HEADER2;
        else       next_state = PARKED;
      HEADER2:
        if (sync2) next_state = AWAKE;
        else       next_state = PARKED;
      AWAKE:
        if (sync2) next_state = AWAKE;
        else       next_state = DRAIN;
      DRAIN:   next_state = RECLAMP;
      RECLAMP: next_state = PARKED;
      default: next_state = PARKED;
    endcase
  end

  // state and arming
  // armed follows the rail bit one edge late. It keeps the early path alive
  // across the edge where the FSM takes over HDR_EN1 and RSEL, and keeps that
  // path off during the first cycle after sleep entry.
  always_ff @(posedge gated_clock or negedge RST_N) begin
    if (!RST_N) begin
      state <= SLEEP;
      armed <= 1'b1;
    end else begin
      state <= next_state;
      armed <= !state[3];
    end
  end

  // falling-edge register
  // sync2_held bridges a sync2 that drops at E3 while the FSM raises bit 3 on
  // the same edge, so HDR_EN1 and RSEL cannot glitch.
  always_ff @(negedge gated_clock or negedge RST_N) begin
    if (!RST_N) sync2_held <= 1'b0;
    else        sync2_held <= sync2;
  end

  // READY
  // READY changes at the edge where the state enters or leaves AWAKE, so the
  // control block's latch has a whole cycle to take it. The kit cells' path from
  // CLK to READY takes most of a half cycle at 1.08 V and 0 C with slow PMOS. The
  // latch closes at that same edge, before READY moves, because the clock gate
  // and the flop are slower than the control block's CLKD buffer.
  always_ff @(posedge gated_clock or negedge RST_N) begin
    if (!RST_N) READY <= 1'b0;
    else        READY <= (next_state == AWAKE);
  end

  // outputs
  assign early_power = armed & (sync2 | sync2_held);
  assign HDR_EN1     = state[3] | early_power;
  assign RSEL        = state[3] | early_power;
  assign HDR_EN2     = state[2];
  assign CLAMP       = state[1];
  assign PRE_HOLD    = state[1];

endmodule
