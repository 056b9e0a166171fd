`timescale 1ps / 1ps

module sequencer_tb;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic       EN = 1'b0;
  logic       WE_IN = 1'b0;
  logic [3:0] A_IN = 4'd0;
  logic       PD = 1'b0;

  logic [3:0] A;
  logic       RWL_EN, WWL_EN, WE, PRE_N, SENSE_START, BIAS_EN;
  logic       CLAMP, SLEEP, SLEEP_MAIN, RDY;

  int failures = 0;
  int unknown_outputs = 0;

  sequencer dut (.*);

  // named output groups
  typedef struct packed {
    logic rwl_en, sense_start, wwl_en, we, pre_n, bias_en;
  } access_t;

  typedef struct packed {
    logic clamp, sleep, sleep_main, rdy;
  } power_t;

  localparam access_t IDLE       = '{0, 0, 0, 0, 0, 1};
  localparam access_t IDLE_SLEEP = '{0, 0, 0, 0, 0, 0};
  localparam access_t READ       = '{1, 1, 0, 0, 1, 1};
  localparam access_t WRITE      = '{0, 0, 1, 1, 1, 0};

  localparam power_t READY   = '{0, 0, 0, 1};
  localparam power_t CLAMPED = '{1, 0, 0, 0};
  localparam power_t ASLEEP  = '{1, 1, 1, 0};
  localparam power_t WAKING  = '{1, 0, 1, 0};

  function automatic access_t access_now();
    return '{RWL_EN, SENSE_START, WWL_EN, WE, PRE_N, BIAS_EN};
  endfunction

  function automatic power_t power_now();
    return '{CLAMP, SLEEP, SLEEP_MAIN, RDY};
  endfunction

  task automatic check(string label, access_t access, power_t power, logic [3:0] address);
    logic [13:0] outputs;
    outputs = {A, RWL_EN, WWL_EN, WE, PRE_N, SENSE_START, BIAS_EN, CLAMP, SLEEP, SLEEP_MAIN, RDY};
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("%t %s: unknown output %b", $realtime, label, outputs);
    end
    if (access_now() !== access || power_now() !== power || A !== address) begin
      failures++;
      $display("%t %s: access %b power %b A %0d, expected %b %b %0d", $realtime, label,
               access_now(), power_now(), A, access, power, address);
    end
  endtask

  // a 10 ns cycle with inputs settled 2 ns before the rising edge and
  // outputs checked in the middle of each phase
  task automatic cycle(string label, logic en, logic we_in, logic pd, logic [3:0] address,
                       access_t high_access, power_t high_power, logic [3:0] high_address,
                       access_t low_access, power_t low_power);
    EN = en;
    WE_IN = we_in;
    PD = pd;
    A_IN = address;
    #2000 CLK = 1'b1;
    #2500 check({label, " high"}, high_access, high_power, high_address);
    #2500 CLK = 1'b0;
    #2500 check({label, " low"}, low_access, low_power, high_address);
    #500;
  endtask

  initial begin
    // reset with no clock, driven from high to low because the flops act on its edge
    #500 RST_N = 1'b0;
    #500 check("reset", IDLE_SLEEP, ASLEEP, 4'd0);
    #1000 RST_N = 1'b1;
    #1000 check("reset released", IDLE_SLEEP, ASLEEP, 4'd0);

    // two-step exit, the access at the second edge is not served
    cycle("exit sleep",   1, 0, 0, 4'd5, IDLE, WAKING, 4'd0, IDLE, WAKING);
    cycle("exit clamp",   1, 0, 0, 4'd5, IDLE, READY,  4'd0, IDLE, READY);

    // reads, back to back, then writes and an idle cycle
    cycle("read 5",       1, 0, 0, 4'd5, READ,  READY, 4'd5, IDLE, READY);
    cycle("read 6",       1, 0, 0, 4'd6, READ,  READY, 4'd6, IDLE, READY);
    cycle("read 6 again", 1, 0, 0, 4'd6, READ,  READY, 4'd6, IDLE, READY);
    cycle("write 9",      1, 1, 0, 4'd9, WRITE, READY, 4'd9, IDLE, READY);
    cycle("write 10",     1, 1, 0, 4'd10, WRITE, READY, 4'd10, IDLE, READY);
    cycle("read 10",      1, 0, 0, 4'd10, READ,  READY, 4'd10, IDLE, READY);
    cycle("idle",         0, 0, 0, 4'd3, IDLE,  READY, 4'd10, IDLE, READY);
    cycle("write 3",      1, 1, 0, 4'd3, WRITE, READY, 4'd3, IDLE, READY);

    // entry ignores the access and needs no later edge
    cycle("enter",        1, 0, 1, 4'd7, IDLE, CLAMPED, 4'd3, IDLE_SLEEP, ASLEEP);
    #100000 check("clock stopped", IDLE_SLEEP, ASLEEP, 4'd3);
    cycle("stay",         1, 1, 1, 4'd7, IDLE_SLEEP, ASLEEP, 4'd3, IDLE_SLEEP, ASLEEP);
    cycle("exit sleep",   1, 0, 0, 4'd7, IDLE, WAKING, 4'd3, IDLE, WAKING);
    cycle("exit clamp",   1, 0, 0, 4'd7, IDLE, READY,  4'd3, IDLE, READY);
    cycle("read 7",       1, 0, 0, 4'd7, READ, READY,  4'd7, IDLE, READY);

    // power-down requested again in the middle of the exit
    cycle("enter",        0, 0, 1, 4'd0, IDLE, CLAMPED, 4'd7, IDLE_SLEEP, ASLEEP);
    cycle("exit sleep",   0, 0, 0, 4'd0, IDLE, WAKING,  4'd7, IDLE, WAKING);
    cycle("back down",    1, 0, 1, 4'd1, IDLE, WAKING,  4'd7, IDLE_SLEEP, ASLEEP);
    cycle("exit sleep",   1, 1, 0, 4'd1, IDLE, WAKING,  4'd7, IDLE, WAKING);
    cycle("exit clamp",   1, 1, 0, 4'd1, IDLE, READY,   4'd7, IDLE, READY);
    cycle("write 1",      1, 1, 0, 4'd1, WRITE, READY,  4'd1, IDLE, READY);

    // reset in power-down keeps the clamps, a later exit is the normal one
    cycle("enter",        0, 0, 1, 4'd0, IDLE, CLAMPED, 4'd1, IDLE_SLEEP, ASLEEP);
    RST_N = 1'b0;
    #1000 check("reset asleep", IDLE_SLEEP, ASLEEP, 4'd0);
    cycle("held in reset", 1, 0, 0, 4'd4, IDLE_SLEEP, ASLEEP, 4'd0, IDLE_SLEEP, ASLEEP);
    RST_N = 1'b1;
    cycle("stay",         1, 0, 1, 4'd4, IDLE_SLEEP, ASLEEP, 4'd0, IDLE_SLEEP, ASLEEP);
    cycle("exit sleep",   1, 0, 0, 4'd4, IDLE, WAKING, 4'd0, IDLE, WAKING);
    cycle("exit clamp",   1, 0, 0, 4'd4, IDLE, READY,  4'd0, IDLE, READY);
    cycle("read 4",       1, 0, 0, 4'd4, READ, READY,  4'd4, IDLE, READY);

    // reset in the high phase of a read ends the pulse at once
    EN = 1'b1;
    WE_IN = 1'b0;
    A_IN = 4'd8;
    #2000 CLK = 1'b1;
    #1000 check("read 8", READ, READY, 4'd8);
    RST_N = 1'b0;
    #500 check("reset in read", IDLE_SLEEP, ASLEEP, 4'd0);
    #1000 CLK = 1'b0;
    #1000 RST_N = 1'b1;
    #1000 check("released", IDLE_SLEEP, ASLEEP, 4'd0);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0)
      $fatal(1, "sequencer testbench failed");
    $finish;
  end

endmodule
