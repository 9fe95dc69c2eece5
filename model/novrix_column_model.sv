`timescale 1ns / 1ps

module novrix_column_model (
  input  logic       clk,
  input  logic       gclk,
  input  logic       sleep,
  input  logic [3:0] row_a,
  input  logic [3:0] row_b,
  input  logic [3:0] row_d,
  input  logic       wop,
  input  logic       wsel,
  input  logic       rsel,
  input  logic       din,
  input  real        vdd_v,
  input  real        i_read_full_ua,
  input  real        i_read_half_ua,
  input  real        c_bitline_ff,
  input  real        sense_threshold_v,
  input  real        sense_delay_and_ns,
  input  real        sense_delay_nor_ns,
  input  real        start_ns,
  input  real        pulse_a_ns,
  input  real        gap_ns,
  input  real        pulse_b_ns,
  input  real        sense_start_ns,
  input  real        sense_width_ns,
  output logic       dout
);

  logic [15:0] cells;
  logic        and_q;
  logic        nor_q;
  logic        dout_q;
  logic        computing = 1'b0;
  real         bl;
  real         blb;
  real         bitline_at_b_v;
  real         access_ns;
  integer      overruns = 0;

  // The read current falls linearly from its value with the bitline at VDD to its value at half the supply, so
  // dV/dt = -(i0 + g V) / C, and uA over fF is V per ns.
  function automatic real discharged(input real level, input real width_ns);
    real conductance;
    real at_zero;
    real settled;
    real result;
    conductance = (i_read_full_ua - i_read_half_ua) / (vdd_v / 2.0);
    if (conductance <= 1.0e-9)
      result = level - i_read_full_ua * width_ns / c_bitline_ff;
    else begin
      at_zero = i_read_full_ua - conductance * vdd_v;
      settled = -at_zero / conductance;
      result = settled + (level - settled) * $exp(-conductance * width_ns / c_bitline_ff);
    end
    return (result < 0.0) ? 0.0 : result;
  endfunction

  task automatic open_row(input logic stored, input real width_ns);
    if (stored) blb = discharged(blb, width_ns);
    else bl = discharged(bl, width_ns);
  endtask

  // compute: precharge, word line A, gap, word line B, sense
  always @(posedge gclk) begin : compute
    real line_a_at;
    real fire_and;
    real fire_nor;
    logic cell_a;
    computing = 1'b1;
    and_q = 1'b0;
    nor_q = 1'b0;
    bl = vdd_v;
    blb = vdd_v;

    #(start_ns);
    line_a_at = $realtime;
    cell_a = cells[row_a];
    open_row(cell_a, pulse_a_ns);

    #(pulse_a_ns + gap_ns);
    bitline_at_b_v = cell_a ? blb : bl;
    open_row(cells[row_b], pulse_b_ns);

    #(pulse_b_ns + sense_start_ns);
    fire_and = (bl - blb > sense_threshold_v) ? sense_delay_and_ns : -1.0;
    fire_nor = (blb - bl > sense_threshold_v) ? sense_delay_nor_ns : -1.0;
    if (fire_and >= 0.0) access_ns = $realtime - line_a_at + fire_and;
    if (fire_nor >= 0.0) access_ns = $realtime - line_a_at + fire_nor;

    // an output that has not switched when sense closes is never latched
    #(sense_width_ns);
    and_q = fire_and >= 0.0 && fire_and <= sense_width_ns;
    nor_q = fire_nor >= 0.0 && fire_nor <= sense_width_ns;
    dout_q = rsel ? and_q : !(and_q || nor_q);
    computing = 1'b0;
  end

  // write-back on the low phase
  always @(negedge clk) begin
    if (computing) overruns = overruns + 1;
    if (wop === 1'b1) cells[row_d] = (wsel === 1'b1) ? din : !(and_q || nor_q);
    else if (wop !== 1'b0) cells[row_d] = 1'bx;
  end

  // sleep keeps the array and loses the latches
  always @(posedge sleep) begin
    and_q = 1'bx;
    nor_q = 1'bx;
    dout_q = 1'bx;
  end

  assign dout = sleep ? 1'b0 : dout_q;

endmodule
