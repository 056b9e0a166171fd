`timescale 1ps / 1ps

// d_cosim maps element 0 of each instance vector to the most significant
// bit, so the concatenations below list the pins in subcircuit order
module sequencer_cosim (
  input  logic [8:0]  pins_in,
  output logic [12:0] pins_out
);

  logic       CLK, RST_N, EN, WE_IN, PD;
  logic [3:0] A_IN, A;
  logic       RWL_EN, WWL_EN, WE, PRE_N, SENSE_START;
  logic       CLAMP, SLEEP, SLEEP_MAIN, RDY;

  assign {CLK, RST_N, EN, WE_IN, A_IN[0], A_IN[1], A_IN[2], A_IN[3], PD} = pins_in;

  assign pins_out = {A[0], A[1], A[2], A[3], RWL_EN, WWL_EN, WE, PRE_N, SENSE_START,
                     CLAMP, SLEEP, SLEEP_MAIN, RDY};

  sequencer core (.*);

endmodule
