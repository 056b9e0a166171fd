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
  output logic       BIAS_EN,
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

  // access pulses, toggled at the rising edge and followed at the falling edge
  logic read_toggle, read_seen;
  logic write_toggle, write_seen;
  logic access_toggle, access_seen;

  logic accept;
  logic read_pulse;
  logic write_pulse;

  assign accept = EN && !PD && !clamp;

  always_ff @(posedge CLK or negedge RST_N) begin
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

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      A             <= 4'd0;
      read_toggle   <= 1'b0;
      write_toggle  <= 1'b0;
      access_toggle <= 1'b0;
    end else if (accept) begin
      A             <= A_IN;
      read_toggle   <= read_toggle ^ !WE_IN;
      write_toggle  <= write_toggle ^ WE_IN;
      access_toggle <= !access_toggle;
    end
  end

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      clamp_seen  <= 1'b1;
      down_seen   <= 1'b1;
      read_seen   <= 1'b0;
      write_seen  <= 1'b0;
      access_seen <= 1'b0;
    end else begin
      clamp_seen  <= clamp;
      down_seen   <= down;
      read_seen   <= read_toggle;
      write_seen  <= write_toggle;
      access_seen <= access_toggle;
    end
  end

  // each control is one xor of a rising-edge and a falling-edge flop, so it
  // rises a gate after the address flops and never glitches between accesses
  assign read_pulse  = read_toggle ^ read_seen;
  assign write_pulse = write_toggle ^ write_seen;

  assign RWL_EN      = read_pulse;
  assign SENSE_START = read_pulse;
  assign WWL_EN      = write_pulse;
  assign WE          = write_pulse;
  assign PRE_N       = access_toggle ^ access_seen;

  // the two inputs of each gate below change on opposite clock edges, so
  // sleep and sleep_main rise at the falling edge of the entry cycle
  assign SLEEP      = down && down_seen;
  assign SLEEP_MAIN = clamp && clamp_seen;
  assign CLAMP      = clamp;
  assign RDY        = !clamp;
  assign BIAS_EN    = !(write_pulse || SLEEP);

endmodule
