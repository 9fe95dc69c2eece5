`timescale 1ns / 1ps

module novrix_sequencer_tb;

  localparam real PERIOD = 20.0;

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] WRITE = 2'd1;
  localparam logic [1:0] READ = 2'd2;
  localparam logic [1:0] XOR = 2'd3;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [1:0]  op = IDLE;
  logic [3:0]  addr_a = '0;
  logic [3:0]  addr_b = '0;
  logic [3:0]  addr_d = '0;
  logic [15:0] din = '0;
  logic        gclk;
  logic [3:0]  row_a;
  logic [3:0]  row_b;
  logic [3:0]  row_d;
  logic        wop;
  logic        wsel;
  logic        rsel;
  logic [15:0] data;

  novrix_sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // reference state
  logic [1:0]  model_op = IDLE;
  logic [3:0]  model_a = '0;
  logic [3:0]  model_b = '0;
  logic [3:0]  model_d = '0;
  logic [15:0] model_data = '0;

  int passed = 0;
  int failed = 0;
  int pulses = 0;
  int computes = 0;
  int seed = 7;

  always @(posedge gclk) pulses++;

  task automatic check(input string what, input logic [15:0] got, input logic [15:0] expected);
    if (got === expected) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns, %s: got %h, expected %h", $realtime, what, got, expected);
    end
  endtask

  task automatic check_registers();
    check("row_a", row_a, model_a);
    check("row_b", row_b, model_b);
    check("row_d", row_d, model_d);
    check("data", data, model_data);
    check("wop", wop, model_op == WRITE || model_op == XOR);
    check("wsel", wsel, model_op == WRITE);
    check("rsel", rsel, model_op == READ);
  endtask

  // one clock cycle, inputs set in the low phase well ahead of the edge
  task automatic cycle(input logic [1:0] next_op, input logic [3:0] a, input logic [3:0] b,
                       input logic [3:0] d, input logic [15:0] value);
    op = next_op;
    addr_a = a;
    addr_b = b;
    addr_d = d;
    din = value;
    @(posedge clk);

    if (rst_n) begin
      model_op = next_op;
      if (next_op != IDLE) begin
        model_a = a;
        model_b = (next_op == READ) ? a : b;
        model_d = d;
      end
      if (next_op == WRITE) model_data = value;
    end
    if (next_op[1]) computes++;

    // Scramble the pins in the high phase, after hold, to expose any output
    // that follows them instead of the registers.
    #(PERIOD / 8);
    {op, addr_a, addr_b, addr_d, din} = $random(seed);
    #(PERIOD / 8);
    check("gclk high phase", gclk, next_op[1]);
    check_registers();
    @(negedge clk);
    #(PERIOD / 8);
    check("gclk low phase", gclk, 1'b0);
    check_registers();
  endtask

  task automatic random_cycle();
    cycle($random(seed), $random(seed), $random(seed), $random(seed), $random(seed));
  endtask

  initial begin
    // reset, with the clock running
    #1 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    check_registers();
    check("gclk in reset", gclk, 1'b0);
    #(PERIOD / 8);
    rst_n = 1'b1;

    // directed: write, read, XOR, idle
    cycle(WRITE, 4'd3, 4'd9, 4'd5, 16'ha5c3);
    cycle(WRITE, 4'd1, 4'd2, 4'd6, 16'h0f0f);
    cycle(READ, 4'd5, 4'd12, 4'd7, 16'hffff);
    cycle(XOR, 4'd5, 4'd6, 4'd8, 16'h1234);
    cycle(IDLE, 4'd15, 4'd14, 4'd13, 16'h5555);
    cycle(XOR, 4'd8, 4'd5, 4'd8, 16'h0000);
    cycle(XOR, 4'd2, 4'd4, 4'd10, 16'hbeef);
    cycle(IDLE, 4'd0, 4'd0, 4'd0, 16'h0000);
    cycle(IDLE, 4'd9, 4'd9, 4'd9, 16'h9999);
    cycle(WRITE, 4'd0, 4'd0, 4'd11, 16'hc0de);
    cycle(XOR, 4'd11, 4'd3, 4'd11, 16'h0001);
    cycle(READ, 4'd11, 4'd3, 4'd0, 16'h0002);
    cycle(WRITE, 4'd4, 4'd7, 4'd12, 16'h7e57);

    // asynchronous reset in the high phase of a write
    op = WRITE;
    addr_d = 4'd14;
    din = 16'h3c3c;
    @(posedge clk);
    #(PERIOD / 8);
    check("data before reset", data, 16'h3c3c);
    check("row_d before reset", row_d, 4'd14);
    rst_n = 1'b0;
    {model_op, model_a, model_b, model_d, model_data} = '0;
    #1;
    check_registers();

    // inputs are ignored while reset is held
    cycle(WRITE, 4'd1, 4'd2, 4'd3, 16'hffff);
    cycle(IDLE, 4'd1, 4'd2, 4'd3, 16'hffff);
    rst_n = 1'b1;

    // random sequence, fixed seed
    repeat (400) random_cycle();

    cycle(IDLE, 4'd0, 4'd0, 4'd0, 16'h0000);
    check("gclk pulses", pulses, computes);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
