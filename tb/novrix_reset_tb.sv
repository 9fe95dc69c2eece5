`timescale 1ns / 1ps

module novrix_reset_tb;

  localparam real PERIOD = 20.0;

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] WRITE = 2'd1;
  localparam logic [1:0] READ = 2'd2;
  localparam logic [1:0] XOR = 2'd3;

  // every input unknown at power-up
  logic        clk;
  logic        rst_n;
  logic [1:0]  op;
  logic [3:0]  addr_a;
  logic [3:0]  addr_b;
  logic [3:0]  addr_d;
  logic [15:0] din;
  logic        gclk;
  logic [3:0]  row_a;
  logic [3:0]  row_b;
  logic [3:0]  row_d;
  logic        wop;
  logic        wsel;
  logic        rsel;
  logic [15:0] data;

  novrix_sequencer dut (.*);

  localparam int OUTPUT_BITS = 32;
  localparam int REPORTED = 20;

  string name;
  int seed = 3;
  int checks = 0;
  int unknown = 0;
  int wrong = 0;
  bit idle_since_reset = 1'b0;

  function automatic logic [OUTPUT_BITS-1:0] outputs();
    return {gclk, row_a, row_b, row_d, wop, wsel, rsel, data};
  endfunction

  function automatic string bit_name(input int index);
    if (index == 31) return "gclk";
    if (index >= 27) return $sformatf("row_a[%0d]", index - 27);
    if (index >= 23) return $sformatf("row_b[%0d]", index - 23);
    if (index >= 19) return $sformatf("row_d[%0d]", index - 19);
    if (index == 18) return "wop";
    if (index == 17) return "wsel";
    if (index == 16) return "rsel";
    return $sformatf("data[%0d]", index);
  endfunction

  // Every output bit that is X or Z counts. Until the first operation after
  // reset every output must also be low, and a known high is counted apart.
  task automatic check(input string where);
    logic [OUTPUT_BITS-1:0] value;
    value = outputs();
    checks++;
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      if (value[index] !== 1'b0 && value[index] !== 1'b1) begin
        unknown++;
        if (unknown <= REPORTED)
          $display("unknown %s (%b) at %0.1f ns, %s", bit_name(index), value[index], $realtime, where);
      end else if (idle_since_reset && value[index] === 1'b1) begin
        wrong++;
        if (wrong <= REPORTED)
          $display("high %s at %0.1f ns, %s", bit_name(index), $realtime, where);
      end
    end
  endtask

  task automatic reset_released();
    rst_n = 1'b1;
    idle_since_reset = 1'b1;
  endtask

  // clock phases
  task automatic rise();
    #(PERIOD / 4) clk = 1'b1;
  endtask

  task automatic fall();
    #(PERIOD / 4) clk = 1'b0;
  endtask

  task automatic settle();
    #(PERIOD / 4);
  endtask

  // Inputs change a quarter period ahead of the rising edge and hold until
  // the next cycle. With check set, each phase is checked a quarter period in.
  task automatic cycle(input logic [1:0] next_op, input logic [3:0] a, input logic [3:0] b,
                       input logic [3:0] d, input logic [15:0] value, input bit checked);
    op = next_op;
    addr_a = a;
    addr_b = b;
    addr_d = d;
    din = value;
    if (next_op != IDLE) idle_since_reset = 1'b0;
    rise();
    settle();
    if (checked) check($sformatf("high phase, op %0d", next_op));
    fall();
    settle();
    if (checked) check($sformatf("low phase, op %0d", next_op));
  endtask

  // Idle cycles leave the address and data pins undriven, which is legal.
  task automatic idle_cycles(input int count, input bit checked);
    repeat (count) cycle(IDLE, 'z, 'z, 'z, 'z, checked);
  endtask

  task automatic random_cycle();
    cycle($random(seed), $random(seed), $random(seed), $random(seed), $random(seed), 1'b0);
  endtask

  task automatic stopped_checks(input string where);
    repeat (3) begin
      #(PERIOD / 2);
      check(where);
    end
  endtask

  // first operation, then idle
  task automatic first_operation();
    cycle(XOR, 4'd5, 4'd9, 4'd12, 16'hffff, 1'b1);
    idle_cycles(3, 1'b1);
    cycle(WRITE, 4'd1, 4'd2, 4'd3, 16'h5a96, 1'b1);
    idle_cycles(3, 1'b1);
  endtask

  // an ordinary reset with the clock running, for the cases that start later
  task automatic clean_start();
    clk = 1'b0;
    rst_n = 1'b0;
    idle_cycles(2, 1'b0);
    reset_released();
    repeat (8) random_cycle();
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name)) begin
      $display("error: no +case= given");
      $finish;
    end

    // power-up with the clock running, active operations during reset
    if (name == "running") begin
      #3 clk = 1'b0;
      repeat (2) cycle('x, 'x, 'x, 'x, 'x, 1'b0);
      rst_n = 1'b0;
      repeat (3) cycle(XOR, $random(seed), $random(seed), $random(seed), $random(seed), 1'b0);
      cycle(WRITE, 4'd15, 4'd15, 4'd15, 16'hffff, 1'b0);
      idle_cycles(1, 1'b0);
      reset_released();
      idle_cycles(3, 1'b1);
      first_operation();
    end

    // power-up with the clock stopped low through reset
    else if (name == "stopped_low") begin
      #3 clk = 1'b0;
      #5 rst_n = 1'b0;
      #5 op = XOR;
      #5 op = IDLE;
      #5 reset_released();
      stopped_checks("clock stopped low");
      settle();
      idle_cycles(3, 1'b1);
      first_operation();
    end

    // power-up with the clock stopped high through reset
    else if (name == "stopped_high") begin
      #3 clk = 1'b1;
      #5 rst_n = 1'b0;
      #5 op = XOR;
      #5 op = IDLE;
      #5 reset_released();
      stopped_checks("clock stopped high");
      fall();
      settle();
      idle_cycles(3, 1'b1);
      first_operation();
    end

    // a compute cut by reset, with the clock stopped high after its edge
    else if (name == "stopped_in_compute") begin
      clean_start();
      op = XOR;
      rise();
      settle();
      rst_n = 1'b0;
      op = IDLE;
      #(PERIOD) reset_released();
      stopped_checks("clock stopped high after a compute edge");
      fall();
      settle();
      idle_cycles(3, 1'b1);
      first_operation();
    end

    // reset asserted in the high phase of a write, clock running
    else if (name == "write_cut") begin
      clean_start();
      op = WRITE;
      addr_d = 4'd14;
      din = 16'h3c3c;
      rise();
      settle();
      rst_n = 1'b0;
      fall();
      settle();
      repeat (2) cycle(WRITE, 4'd7, 4'd7, 4'd7, 16'hffff, 1'b0);
      idle_cycles(1, 1'b0);
      reset_released();
      idle_cycles(3, 1'b1);
      first_operation();
    end

    else begin
      $display("error: unknown case %s", name);
      $finish;
    end

    $display("case %s: %0d checks, %0d unknown output bits, %0d high", name, checks, unknown, wrong);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $display("high_outputs = %0d", wrong);
    $finish;
  end

endmodule
