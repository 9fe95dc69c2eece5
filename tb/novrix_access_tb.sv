`timescale 1ns / 1ps

module novrix_access_tb;

  localparam real PERIOD = 20.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  op = 2'd0;
  logic [3:0]  addr_a = '0;
  logic [3:0]  addr_b = '0;
  logic [3:0]  addr_d = '0;
  logic [15:0] din = '0;
  logic [2:0]  trim = 3'd0;
  logic        sleep = 1'b0;
  logic [15:0] dout;

  novrix_macro_model macro (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic operate(input logic [1:0] kind, input int a, input int b, input int d, input logic [15:0] data);
    op = kind;
    addr_a = a;
    addr_b = b;
    addr_d = d;
    din = data;
    @(posedge clk);
    #1.0;
  endtask

  // both operands hold 1 in the low byte, so AND fires there, and 0 in the high byte, where NOR fires
  integer code;
  real and_ns;
  real nor_ns;
  initial begin
    if (!$value$plusargs("trim=%d", code)) $fatal(1, "no trim code, give +trim=N");
    trim = code;
    #(2 * PERIOD);
    rst_n = 1'b1;
    @(posedge clk);
    #1.0;
    operate(2'd1, 0, 0, 0, 16'h00FF);
    operate(2'd1, 0, 0, 1, 16'h00FF);
    operate(2'd3, 0, 1, 2, 16'h0000);
    operate(2'd0, 0, 0, 0, 16'h0000);
    operate(2'd0, 0, 0, 0, 16'h0000);
    and_ns = macro.columns[0].column_model.access_ns;
    nor_ns = macro.columns[15].column_model.access_ns;
    if (dout !== 16'h0000) $display("Error: dout %h after the XOR of equal rows", dout);
    $display("model_access_and_ns = %0.5f", and_ns);
    $display("model_access_nor_ns = %0.5f", nor_ns);
    $display("model_bitline_at_b_v = %0.5f", macro.columns[15].column_model.bitline_at_b_v);
    $finish;
  end

endmodule
