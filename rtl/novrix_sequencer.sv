module novrix_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  op,
  input  logic [3:0]  addr_a,
  input  logic [3:0]  addr_b,
  input  logic [3:0]  addr_d,
  input  logic [15:0] din,
  output logic        gclk,
  output logic [3:0]  row_a,
  output logic [3:0]  row_b,
  output logic [3:0]  row_d,
  output logic        wop,
  output logic        wsel,
  output logic        rsel,
  output logic [15:0] data
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] WRITE = 2'd1;
  localparam logic [1:0] READ = 2'd2;
  localparam logic [1:0] XOR = 2'd3;

  logic [1:0] op_q;
  logic       address_clk;
  logic       data_clk;
  logic       compute_enable;

  // The address and data registers clock from the gates, a gate delay after
  // clk, so every input must be held for 0.5 ns after the rising edge.
  sg13g2_lgcp_1 address_gate (.GCLK(address_clk), .CLK(clk), .GATE(op != IDLE));
  sg13g2_lgcp_1 data_gate (.GCLK(data_clk), .CLK(clk), .GATE(op == WRITE));

  // The compute start is enabled from the op pins, never from op_q. A level
  // registered on this edge would stay high for a clock-to-output delay into
  // the next cycle and start a false compute.

  // The compute gate is a latch with reset and an AND rather than the kit's
  // clock gate, whose latch has no reset. With the clock held high through
  // reset that latch keeps its power-up state, and gclk with it, until the
  // clock next falls.
  sg13g2_dllrq_1 compute_latch (.Q(compute_enable), .D(op[1]), .GATE_N(clk), .RESET_B(rst_n));
  sg13g2_and2_1 compute_gate (.X(gclk), .A(clk), .B(compute_enable));

  // operation, cleared by idle cycles
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) op_q <= IDLE;
    else op_q <= op;

  // row addresses
  always_ff @(posedge address_clk or negedge rst_n)
    if (!rst_n) begin
      row_a <= '0;
      row_b <= '0;
      row_d <= '0;
    end else begin
      row_a <= addr_a;
      row_b <= (op == READ) ? addr_a : addr_b;  // a read compares row A with itself
      row_d <= addr_d;
    end

  // write data
  always_ff @(posedge data_clk or negedge rst_n)
    if (!rst_n) data <= '0;
    else data <= din;

  // phase levels
  assign wop = (op_q == WRITE) || (op_q == XOR);
  assign wsel = op_q == WRITE;
  assign rsel = op_q == READ;

endmodule
