`timescale 1ps / 1ps

module sequencer (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       EN,
  input  logic       WE_IN,
  input  logic [3:0] A_IN,
  input  logic       PD,
  output logic [3:0] A,
  output logic       RWL_EN,
  output logic       WWL_EN,
  output logic       WE,
  output logic       PRE_N,
  output logic       SENSE_START,
  output logic       CLAMP,
  output logic       SLEEP,
  output logic       SLEEP_MAIN,
  output logic       RDY
);

  // power state, reset into power-down
  logic clamp;
  logic down;
  logic clamp_seen;
  logic down_seen;

  logic power_enable;
  logic power_enable_held;
  logic power_clock;

  // access gates
  logic accept;
  logic accept_held;
  logic read_held;
  logic write_held;
  logic address_gate_n;

  // the power state can only move while PD is high or the macro is not
  // ready, so its clock is gated on exactly that and never on EN or WE_IN
  assign power_enable = PD || clamp || down;

  always_latch begin
    if (!RST_N)
      power_enable_held <= 1'b0;
    else if (!CLK)
      power_enable_held <= power_enable;
  end

  assign power_clock = CLK && power_enable_held;

  always_ff @(posedge power_clock or negedge RST_N) begin
    if (!RST_N) begin
      clamp <= 1'b1;
      down  <= 1'b1;
    end else if (!clamp) begin
      if (PD) begin
        clamp <= 1'b1;
        down  <= 1'b1;
      end
    end else if (down) begin
      if (!PD)
        down <= 1'b0;
    end else if (PD) begin
      down <= 1'b1;
    end else begin
      clamp <= 1'b0;
    end
  end

  // the followers take the falling edge of the same gated clock, because
  // clamp and down change only at a rising edge that the gate let through
  always_ff @(negedge power_clock or negedge RST_N) begin
    if (!RST_N) begin
      clamp_seen <= 1'b1;
      down_seen  <= 1'b1;
    end else begin
      clamp_seen <= clamp;
      down_seen  <= down;
    end
  end

  // access pulses, each the clock anded with a latch that is open while CLK
  // is low. Every pulse has a latch of its own so that it falls one gate after
  // CLK, ahead of the address latches opening
  assign accept = EN && !PD && !clamp;

  always_latch begin
    if (!RST_N) begin
      accept_held <= 1'b0;
      read_held   <= 1'b0;
      write_held  <= 1'b0;
    end else if (!CLK) begin
      accept_held <= accept;
      read_held   <= accept && !WE_IN;
      write_held  <= accept && WE_IN;
    end
  end

  assign PRE_N       = CLK && accept_held;
  assign RWL_EN      = CLK && read_held;
  assign SENSE_START = RWL_EN;
  assign WWL_EN      = CLK && write_held;
  assign WE          = WWL_EN;

  // address, open in the low phase of every host cycle with EN high, so the
  // decoder settles before the edge that starts the access
  assign address_gate_n = CLK || !EN;

  always_latch begin
    if (!RST_N)
      A <= 4'd0;
    else if (!address_gate_n)
      A <= A_IN;
  end

  // the two inputs of each gate below change on opposite clock edges, so
  // sleep and sleep_main rise at the falling edge of the entry cycle
  assign SLEEP      = down && down_seen;
  assign SLEEP_MAIN = clamp && clamp_seen;
  assign CLAMP      = clamp;
  assign RDY        = !clamp;

endmodule
