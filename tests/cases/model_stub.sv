// Stand-in for gundar_model in the tests of benches/model_read.sv: Q of a read of 1111 comes
// +ones_ns after the edge and Q of any other word +others_ns after it.
`timescale 1ns / 1ps
`default_nettype none

module gundar_model (
  input  real        VDD,
  input  real        VRET,
  input  real        VSS,
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       WAKE,
  input  logic       CE,
  input  logic       WE,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic [3:0] Q,
  output logic       READY
);

  real vdd = 1.2;
  real vret = 0.8;
  real ones_ns, others_ns;
  real i_vdd_ua, i_vret_ua;

  initial begin
    if (!$value$plusargs("ones_ns=%f", ones_ns)) $fatal(1, "model_stub: no +ones_ns");
    if (!$value$plusargs("others_ns=%f", others_ns)) $fatal(1, "model_stub: no +others_ns");
  end

  // READY four edges after WAKE rises or falls, at a falling edge
  logic [3:0] wake_delay = 4'b0000;
  logic       header_on, RSEL;

  always @(posedge CLK) wake_delay <= {wake_delay[2:0], WAKE === 1'b1};
  always @(negedge CLK) READY <= wake_delay[3];

  initial READY = 1'b0;
  assign header_on = |wake_delay || READY;
  assign RSEL = header_on;

  always @* begin
    i_vdd_ua  = header_on ? 5.0 : 0.3;
    i_vret_ua = header_on ? 0.0 : 0.2;
  end

  logic [3:0] memory [64];
  logic [3:0] latched = 4'b0000;

  always @(posedge CLK) begin
    if (READY && CE && WE) memory[A] = D;
    if (READY && CE && !WE) latched <= #((memory[A] === 4'b1111) ? ones_ns : others_ns) memory[A];
  end

  assign Q = latched;

endmodule

`default_nettype wire
