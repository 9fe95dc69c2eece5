`timescale 1ns / 1ps

module novrix_macro_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  op,
  input  logic [3:0]  addr_a,
  input  logic [3:0]  addr_b,
  input  logic [3:0]  addr_d,
  input  logic [15:0] din,
  input  logic [2:0]  trim,
  input  logic        sleep,
  output logic [15:0] dout
);

  logic        gclk;
  logic [3:0]  row_a;
  logic [3:0]  row_b;
  logic [3:0]  row_d;
  logic        wop;
  logic        wsel;
  logic        rsel;
  logic [15:0] data;

  novrix_sequencer sequencer (
    .clk, .rst_n, .op, .addr_a, .addr_b, .addr_d, .din,
    .gclk, .row_a, .row_b, .row_d, .wop, .wsel, .rsel, .data
  );

  // parameters of the corner, from the file named by +params
  real vdd_v;
  real i_read_full_ua;
  real i_read_half_ua;
  real c_bitline_ff;
  real sense_threshold_v;
  real sense_delay_and_ns;
  real sense_delay_nor_ns;
  real start_table [0:7];
  real pulse_a_table [0:7];
  real gap_table [0:7];
  real pulse_b_table [0:7];
  real sense_start_table [0:7];
  real sense_width_table [0:7];
  integer parameters_read = 0;

  function automatic real parameter_value(input integer file, input string name);
    string line;
    string key;
    real value;
    integer count;
    count = $rewind(file);
    while ($fgets(line, file) != 0) begin
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", key, value) == 2 && key == name) return value;
    end
    $fatal(1, "parameter %0s missing from the parameter file", name);
  endfunction

  initial begin : read_parameters
    string path;
    integer file;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file, give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %0s", path);
    vdd_v = parameter_value(file, "vdd_v");
    i_read_full_ua = parameter_value(file, "i_read_full_ua");
    i_read_half_ua = parameter_value(file, "i_read_half_ua");
    c_bitline_ff = parameter_value(file, "c_bitline_ff");
    sense_threshold_v = parameter_value(file, "sense_threshold_v");
    sense_delay_and_ns = parameter_value(file, "sense_delay_and_ns");
    sense_delay_nor_ns = parameter_value(file, "sense_delay_nor_ns");
    for (int code = 0; code < 8; code++) begin
      start_table[code] = parameter_value(file, $sformatf("start_code%0d_ns", code));
      pulse_a_table[code] = parameter_value(file, $sformatf("pulse_a_code%0d_ns", code));
      gap_table[code] = parameter_value(file, $sformatf("gap_code%0d_ns", code));
      pulse_b_table[code] = parameter_value(file, $sformatf("pulse_b_code%0d_ns", code));
      sense_start_table[code] = parameter_value(file, $sformatf("sense_start_code%0d_ns", code));
      sense_width_table[code] = parameter_value(file, $sformatf("sense_width_code%0d_ns", code));
    end
    $fclose(file);
    parameters_read = 1;
  end

  // windows of the trim code
  real start_ns;
  real pulse_a_ns;
  real gap_ns;
  real pulse_b_ns;
  real sense_start_ns;
  real sense_width_ns;

  always @(trim or parameters_read) begin
    start_ns = start_table[trim];
    pulse_a_ns = pulse_a_table[trim];
    gap_ns = gap_table[trim];
    pulse_b_ns = pulse_b_table[trim];
    sense_start_ns = sense_start_table[trim];
    sense_width_ns = sense_width_table[trim];
  end

  // the periphery header is off in sleep, so the sequencer loses its state
  always @(posedge sleep) begin
    sequencer.op_q = 'x;
    sequencer.row_a = 'x;
    sequencer.row_b = 'x;
    sequencer.row_d = 'x;
    sequencer.data = 'x;
  end

  for (genvar column = 0; column < 16; column++) begin : columns
    novrix_column_model column_model (
      .clk, .gclk, .sleep, .row_a, .row_b, .row_d, .wop, .wsel, .rsel, .din(data[column]),
      .vdd_v, .i_read_full_ua, .i_read_half_ua, .c_bitline_ff, .sense_threshold_v,
      .sense_delay_and_ns, .sense_delay_nor_ns,
      .start_ns, .pulse_a_ns, .gap_ns, .pulse_b_ns, .sense_start_ns, .sense_width_ns,
      .dout(dout[column])
    );
  end

endmodule
