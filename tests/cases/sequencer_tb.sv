`timescale 1ps / 1ps

module sequencer_tb;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic       EN = 1'b0;
  logic       WE_IN = 1'b0;
  logic [3:0] A_IN = 4'd0;
  logic       PD = 1'b0;

  logic [3:0] A;
  logic       RWL_EN, WWL_EN, WE, PRE_N, SENSE_START;
  logic       CLAMP, SLEEP, SLEEP_MAIN, RDY;

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;

  sequencer dut (.*);

  // named output groups
  typedef struct packed {
    logic rwl_en, sense_start, wwl_en, we, pre_n;
  } access_t;

  typedef struct packed {
    logic clamp, sleep, sleep_main, rdy;
  } power_t;

  localparam access_t IDLE  = '{0, 0, 0, 0, 0};
  localparam access_t READ  = '{1, 1, 0, 0, 1};
  localparam access_t WRITE = '{0, 0, 1, 1, 1};

  localparam power_t READY   = '{0, 0, 0, 1};
  localparam power_t CLAMPED = '{1, 0, 0, 0};
  localparam power_t ASLEEP  = '{1, 1, 1, 0};
  localparam power_t WAKING  = '{1, 0, 1, 0};

  // behavioural model
  typedef enum {MODE_READY, MODE_DOWN, MODE_WAKING} mode_t;

  mode_t      model_mode;
  logic [3:0] model_address;
  logic       model_read, model_write;
  logic       model_clamp, model_sleep, model_sleep_main;

  task automatic model_reset();
    model_mode = MODE_DOWN;
    model_address = 4'd0;
    model_read = 1'b0;
    model_write = 1'b0;
    model_clamp = 1'b1;
    model_sleep = 1'b1;
    model_sleep_main = 1'b1;
  endtask

  // an access is taken only while RDY is already high and PD is low, but the
  // address follows every cycle with EN high, in any power state
  task automatic model_rise(logic en, logic we_in, logic pd, logic [3:0] address);
    model_read = 1'b0;
    model_write = 1'b0;
    if (en) model_address = address;
    case (model_mode)
      MODE_READY:
        if (pd) begin
          model_mode = MODE_DOWN;
        end else if (en) begin
          model_read = !we_in;
          model_write = we_in;
        end
      MODE_DOWN:
        if (!pd) model_mode = MODE_WAKING;
      MODE_WAKING:
        if (pd) model_mode = MODE_DOWN;
        else model_mode = MODE_READY;
    endcase

    // clamp follows at once, sleep and sleep_main fall here and rise only at the falling edge
    model_clamp = model_mode != MODE_READY;
    if (model_mode != MODE_DOWN) model_sleep = 1'b0;
    if (model_mode == MODE_READY) model_sleep_main = 1'b0;
  endtask

  task automatic model_fall();
    model_read = 1'b0;
    model_write = 1'b0;
    model_sleep = model_mode == MODE_DOWN;
    model_sleep_main = model_mode != MODE_READY;
  endtask

  function automatic access_t model_access();
    return '{model_read, model_read, model_write, model_write, model_read || model_write};
  endfunction

  function automatic power_t model_power();
    return '{model_clamp, model_sleep, model_sleep_main, !model_clamp};
  endfunction

  // comparisons
  function automatic access_t access_now();
    return '{RWL_EN, SENSE_START, WWL_EN, WE, PRE_N};
  endfunction

  function automatic power_t power_now();
    return '{CLAMP, SLEEP, SLEEP_MAIN, RDY};
  endfunction

  task automatic compare(string label, string source, access_t access, power_t power, logic [3:0] address);
    if (access_now() !== access || power_now() !== power || A !== address) begin
      failures++;
      $display("%t %s: access %b power %b A %0d, %s expects %b %b %0d", $realtime, label,
               access_now(), power_now(), A, source, access, power, address);
    end
  endtask

  task automatic check_model(string label);
    logic [12:0] outputs;
    outputs = {A, RWL_EN, WWL_EN, WE, PRE_N, SENSE_START, CLAMP, SLEEP, SLEEP_MAIN, RDY};
    checks++;
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("%t %s: unknown output %b", $realtime, label, outputs);
    end
    compare(label, "model", model_access(), model_power(), model_address);
  endtask

  // directed steps also name the outputs they expect, which checks the model too
  task automatic check(string label, access_t access, power_t power, logic [3:0] address);
    check_model(label);
    compare(label, "test", access, power, address);
  endtask

  task automatic reset_on();
    RST_N = 1'b0;
    model_reset();
  endtask

  // released in the low phase, the address latches open at once if EN is high
  task automatic reset_off();
    RST_N = 1'b1;
    if (!CLK && EN) model_address = A_IN;
  endtask

  // EN moves 1 ps ahead of the other pins, because in the zero-delay netlist an
  // address latch closing and its data moving in the same instant race
  task automatic set_inputs(logic en, logic we_in, logic pd, logic [3:0] address);
    EN = en;
    #1;
    WE_IN = we_in;
    PD = pd;
    A_IN = address;
  endtask

  // a 10 ns cycle with inputs settled 2 ns before the rising edge and
  // outputs checked in the middle of each phase
  task automatic cycle(string label, logic en, logic we_in, logic pd, logic [3:0] address,
                       access_t high_access, power_t high_power, logic [3:0] high_address,
                       access_t low_access, power_t low_power);
    set_inputs(en, we_in, pd, address);
    #1999 CLK = 1'b1;
    if (RST_N) model_rise(en, we_in, pd, address);
    #2500 check({label, " high"}, high_access, high_power, high_address);
    #2500 CLK = 1'b0;
    if (RST_N) model_fall();
    #2500 check({label, " low"}, low_access, low_power, high_address);
    #500;
  endtask

  // a cycle with the host's timing, its pins for the next cycle moving 0.3 ns
  // after the rising edge; starts and ends with CLK low
  task automatic host_cycle(string label, access_t access, logic next_en, logic next_we_in,
                            logic [3:0] next_address);
    CLK = 1'b1;
    model_rise(EN, WE_IN, PD, A_IN);
    #300 set_inputs(next_en, next_we_in, 1'b0, next_address);
    #2199 check({label, " high"}, access, READY, model_address);
    #2500 CLK = 1'b0;
    model_fall();
    if (next_en) model_address = next_address;
    #1 check({label, " fallen"}, IDLE, READY, model_address);
    #4999;
  endtask

  int cycles_down = 0;
  int cycles_read = 0;
  int cycles_write = 0;

  // the same cycle, checked against the model alone
  task automatic free_cycle(logic en, logic we_in, logic pd, logic [3:0] address);
    set_inputs(en, we_in, pd, address);
    #1999 CLK = 1'b1;
    if (RST_N) model_rise(en, we_in, pd, address);
    cycles_down += model_mode == MODE_DOWN;
    cycles_read += model_read;
    cycles_write += model_write;
    #2500 check_model("random high");
    #2500 CLK = 1'b0;
    if (RST_N) model_fall();
    #2500 check_model("random low");
    #500;
  endtask

  int seed = 20260;
  logic random_en, random_we, random_pd;
  logic [3:0] random_address;

  initial begin
    // reset with no clock, driven from high to low because the flops act on its edge
    #500 reset_on();
    #500 check("reset", IDLE, ASLEEP, 4'd0);
    #1000 RST_N = 1'b1;
    #1000 check("reset released", IDLE, ASLEEP, 4'd0);

    // two-step exit, the access at the second edge is not served
    cycle("exit sleep",   1, 0, 0, 4'd5, IDLE, WAKING, 4'd5, IDLE, WAKING);
    cycle("exit clamp",   1, 0, 0, 4'd5, IDLE, READY,  4'd5, IDLE, READY);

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
    cycle("enter",        1, 0, 1, 4'd7, IDLE, CLAMPED, 4'd7, IDLE, ASLEEP);
    #100000 check("clock stopped", IDLE, ASLEEP, 4'd7);
    cycle("stay",         1, 1, 1, 4'd7, IDLE, ASLEEP, 4'd7, IDLE, ASLEEP);
    cycle("exit sleep",   1, 0, 0, 4'd7, IDLE, WAKING, 4'd7, IDLE, WAKING);
    cycle("exit clamp",   1, 0, 0, 4'd7, IDLE, READY,  4'd7, IDLE, READY);
    cycle("read 7",       1, 0, 0, 4'd7, READ, READY,  4'd7, IDLE, READY);

    // a write at the edge where RDY rises is ignored as well
    cycle("enter",        0, 0, 1, 4'd0, IDLE, CLAMPED, 4'd7, IDLE, ASLEEP);
    cycle("exit sleep",   1, 1, 0, 4'd2, IDLE, WAKING,  4'd2, IDLE, WAKING);
    cycle("exit clamp",   1, 1, 0, 4'd2, IDLE, READY,   4'd2, IDLE, READY);
    cycle("write 2",      1, 1, 0, 4'd2, WRITE, READY,  4'd2, IDLE, READY);

    // power-down requested again in the middle of the exit
    cycle("enter",        0, 0, 1, 4'd0, IDLE, CLAMPED, 4'd2, IDLE, ASLEEP);
    cycle("exit sleep",   0, 0, 0, 4'd0, IDLE, WAKING,  4'd2, IDLE, WAKING);
    cycle("back down",    1, 0, 1, 4'd1, IDLE, WAKING,  4'd1, IDLE, ASLEEP);
    cycle("exit sleep",   1, 1, 0, 4'd1, IDLE, WAKING,  4'd1, IDLE, WAKING);
    cycle("exit clamp",   1, 1, 0, 4'd1, IDLE, READY,   4'd1, IDLE, READY);
    cycle("write 1",      1, 1, 0, 4'd1, WRITE, READY,  4'd1, IDLE, READY);

    // reset in power-down keeps the clamps, a later exit is the normal one
    cycle("enter",        0, 0, 1, 4'd0, IDLE, CLAMPED, 4'd1, IDLE, ASLEEP);
    reset_on();
    #1000 check("reset asleep", IDLE, ASLEEP, 4'd0);
    cycle("held in reset", 1, 0, 0, 4'd4, IDLE, ASLEEP, 4'd0, IDLE, ASLEEP);
    reset_off();
    #1 check("released with EN high", IDLE, ASLEEP, 4'd4);
    cycle("stay",         1, 0, 1, 4'd4, IDLE, ASLEEP, 4'd4, IDLE, ASLEEP);
    cycle("exit sleep",   1, 0, 0, 4'd4, IDLE, WAKING, 4'd4, IDLE, WAKING);
    cycle("exit clamp",   1, 0, 0, 4'd4, IDLE, READY,  4'd4, IDLE, READY);
    cycle("read 4",       1, 0, 0, 4'd4, READ, READY,  4'd4, IDLE, READY);

    // reset during the exit, between its two edges
    cycle("enter",        0, 0, 1, 4'd0, IDLE, CLAMPED, 4'd4, IDLE, ASLEEP);
    cycle("exit sleep",   0, 0, 0, 4'd0, IDLE, WAKING,  4'd4, IDLE, WAKING);
    reset_on();
    #1000 check("reset waking", IDLE, ASLEEP, 4'd0);
    reset_off();
    cycle("stay",         1, 0, 1, 4'd6, IDLE, ASLEEP, 4'd6, IDLE, ASLEEP);
    cycle("exit sleep",   1, 0, 0, 4'd6, IDLE, WAKING, 4'd6, IDLE, WAKING);
    cycle("exit clamp",   1, 0, 0, 4'd6, IDLE, READY,  4'd6, IDLE, READY);

    // the host's own timing: the address holds through the high phase and
    // follows at the falling edge, once the pulse has ended
    set_inputs(1, 1, 0, 4'd11);
    #1999;
    host_cycle("host write 11", WRITE, 1, 0, 4'd12);
    host_cycle("host read 12",  READ,  1, 1, 4'd13);
    host_cycle("host write 13", WRITE, 0, 0, 4'd14);
    host_cycle("host idle",     IDLE,  1, 0, 4'd15);
    host_cycle("host read 15",  READ,  1, 1, 4'd15);

    // power-down and wake-up with EN and WE held high throughout
    cycle("enter",        1, 1, 1, 4'd9, IDLE, CLAMPED, 4'd9, IDLE, ASLEEP);
    cycle("stay",         1, 1, 1, 4'd9, IDLE, ASLEEP,  4'd9, IDLE, ASLEEP);
    cycle("exit sleep",   1, 1, 0, 4'd9, IDLE, WAKING,  4'd9, IDLE, WAKING);
    cycle("exit clamp",   1, 1, 0, 4'd9, IDLE, READY,   4'd9, IDLE, READY);
    cycle("write 9",      1, 1, 0, 4'd9, WRITE, READY,  4'd9, IDLE, READY);

    // reset in the high phase of a read ends the pulse at once
    EN = 1'b1;
    WE_IN = 1'b0;
    A_IN = 4'd8;
    #2000 CLK = 1'b1;
    model_rise(1'b1, 1'b0, 1'b0, 4'd8);
    #1000 check("read 8", READ, READY, 4'd8);
    reset_on();
    #500 check("reset in read", IDLE, ASLEEP, 4'd0);
    #1000 CLK = 1'b0;
    #1000 reset_off();
    #1000 check("released", IDLE, ASLEEP, 4'd8);
    #500;

    // seeded random traffic against the model, PD held for runs of cycles and
    // an occasional reset between cycles
    random_pd = 1'b0;
    repeat (4000) begin
      random_en = $random(seed) % 4 != 0;
      random_we = $random(seed) % 2 != 0;
      random_address = $random(seed);
      if ($random(seed) % 10 == 0)
        random_pd = !random_pd;
      if ($random(seed) % 150 == 0) begin
        reset_on();
        #1000 check_model("random reset");
        reset_off();
        #500;
      end
      free_cycle(random_en, random_we, random_pd, random_address);
    end

    $display("%0d points checked, random cycles: %0d asleep, %0d reads, %0d writes",
             checks, cycles_down, cycles_read, cycles_write);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    // a miss shows in the figures, not in the exit status, so that sign-off reads the count
    if (failures != 0 || unknown_outputs != 0)
      $display("sequencer testbench failed");
    $finish;
  end

endmodule
