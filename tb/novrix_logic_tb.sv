`timescale 1ns / 1ps

module novrix_logic_tb;

  localparam real PERIOD = 20.0;
  localparam real DOUT_SAMPLE = 0.3;
  localparam real HOLD = 1.0;

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] WRITE = 2'd1;
  localparam logic [1:0] READ = 2'd2;
  localparam logic [1:0] XOR = 2'd3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  op = IDLE;
  logic [3:0]  addr_a = '0;
  logic [3:0]  addr_b = '0;
  logic [3:0]  addr_d = '0;
  logic [15:0] din = '0;
  logic [2:0]  trim = 3'd0;
  logic        sleep = 1'b0;
  logic [15:0] dout;

  novrix_macro_model macro (.*);

  // clock, stopped low in standby
  logic clock_on = 1'b1;
  always begin
    #(PERIOD / 2);
    if (clock_on || clk) clk = ~clk;
  end

  // reference macro
  logic [15:0] rows [0:15];
  logic [15:0] shown;
  logic        shown_valid = 1'b0;

  integer checks = 0;
  integer failures = 0;

  task automatic check(input string what, input logic [15:0] got, input logic [15:0] expected);
    checks++;
    if (got !== expected) begin
      failures++;
      $display("FAIL at %0.1f ns, %0s: got %h, expected %h", $realtime, what, got, expected);
    end
  endtask

  function automatic logic [15:0] stored_row(input int row);
    logic [15:0] word;
    word[0] = macro.columns[0].column_model.cells[row];
    word[1] = macro.columns[1].column_model.cells[row];
    word[2] = macro.columns[2].column_model.cells[row];
    word[3] = macro.columns[3].column_model.cells[row];
    word[4] = macro.columns[4].column_model.cells[row];
    word[5] = macro.columns[5].column_model.cells[row];
    word[6] = macro.columns[6].column_model.cells[row];
    word[7] = macro.columns[7].column_model.cells[row];
    word[8] = macro.columns[8].column_model.cells[row];
    word[9] = macro.columns[9].column_model.cells[row];
    word[10] = macro.columns[10].column_model.cells[row];
    word[11] = macro.columns[11].column_model.cells[row];
    word[12] = macro.columns[12].column_model.cells[row];
    word[13] = macro.columns[13].column_model.cells[row];
    word[14] = macro.columns[14].column_model.cells[row];
    word[15] = macro.columns[15].column_model.cells[row];
    return word;
  endfunction

  task automatic check_rows(input string when);
    for (int row = 0; row < 16; row++)
      check($sformatf("row %0d %0s", row, when), stored_row(row), rows[row]);
  endtask

  // One operation a cycle. It is entered HOLD after a rising edge and sets the pins for the next edge. Just before
  // that edge it samples dout, which shows the operation of the cycle then ending, and it returns HOLD after it.
  logic [15:0] sampled;
  string       shown_by = "";

  task automatic operate(input logic [1:0] kind, input int a, input int b, input int d, input logic [15:0] data);
    op = kind;
    addr_a = a;
    addr_b = b;
    addr_d = d;
    din = data;
    #(PERIOD - HOLD - DOUT_SAMPLE);
    sampled = dout;
    if (shown_valid) check($sformatf("dout, %0s", shown_by), dout, shown);
    @(posedge clk);
    case (kind)
      WRITE: rows[d] = data;
      READ: begin
        shown = rows[a];
        shown_valid = 1'b1;
      end
      XOR: begin
        shown = rows[a] ^ rows[b];
        shown_valid = 1'b1;
        rows[d] = shown;
      end
      default: ;
    endcase
    shown_by = $sformatf("op %0d (a %0d, b %0d, d %0d) from %0.1f ns", kind, a, b, d, $realtime);
    #(HOLD);
  endtask

  task automatic idle();
    operate(IDLE, 0, 0, 0, 16'h0000);
  endtask

  task automatic write_row(input int d, input logic [15:0] data);
    operate(WRITE, 0, 0, d, data);
  endtask

  task automatic read_row(input int a, output logic [15:0] value);
    operate(READ, a, 0, 0, 16'h0000);
    idle();
    value = sampled;
  endtask

  task automatic xor_rows(input int a, input int b, input int d);
    operate(XOR, a, b, d, 16'h0000);
  endtask

  // quarter round on words held as two rows each, low half first
  function automatic logic [31:0] rotate(input logic [31:0] word, input int bits);
    return (word << bits) | (word >> (32 - bits));
  endfunction

  task automatic quarter_round(input logic [31:0] a, b, c, d, output logic [31:0] ao, bo, co, do_);
    a = a + b; d = rotate(d ^ a, 16);
    c = c + d; b = rotate(b ^ c, 12);
    a = a + b; d = rotate(d ^ a, 8);
    c = c + d; b = rotate(b ^ c, 7);
    ao = a; bo = b; co = c; do_ = d;
  endtask

  task automatic read_word(input int word, output logic [31:0] value);
    logic [15:0] low;
    logic [15:0] high;
    operate(READ, 2 * word, 0, 0, 16'h0000);
    operate(READ, 2 * word + 1, 0, 0, 16'h0000);
    low = sampled;
    idle();
    high = sampled;
    value = {high, low};
  endtask

  task automatic write_word(input int word, input logic [31:0] value);
    write_row(2 * word, value[15:0]);
    write_row(2 * word + 1, value[31:16]);
  endtask

  // target ^= source inside the macro, the first half with D = A and the second with D = B
  task automatic xor_word(input int target, input int source);
    xor_rows(2 * target, 2 * source, 2 * target);
    xor_rows(2 * source + 1, 2 * target + 1, 2 * target + 1);
  endtask

  task automatic add_word(input int target, input int source);
    logic [31:0] x;
    logic [31:0] y;
    read_word(target, x);
    read_word(source, y);
    write_word(target, x + y);
  endtask

  task automatic rotate_word(input int word, input int bits);
    logic [31:0] x;
    read_word(word, x);
    write_word(word, rotate(x, bits));
  endtask

  // words a, b, c and d of the state sit in rows 8 to 15
  task automatic macro_quarter_round(input logic [31:0] a, b, c, d, output logic [31:0] ao, bo, co, do_);
    write_word(4, a);
    write_word(5, b);
    write_word(6, c);
    write_word(7, d);
    add_word(4, 5); xor_word(7, 4); rotate_word(7, 16);
    add_word(6, 7); xor_word(5, 6); rotate_word(5, 12);
    add_word(4, 5); xor_word(7, 4); rotate_word(7, 8);
    add_word(6, 7); xor_word(5, 6); rotate_word(5, 7);
    read_word(4, ao);
    read_word(5, bo);
    read_word(6, co);
    read_word(7, do_);
  endtask

  task automatic check_quarter_round(input string name, input logic [31:0] a, b, c, d);
    logic [31:0] expected [0:3];
    logic [31:0] got [0:3];
    quarter_round(a, b, c, d, expected[0], expected[1], expected[2], expected[3]);
    macro_quarter_round(a, b, c, d, got[0], got[1], got[2], got[3]);
    for (int word = 0; word < 4; word++) begin
      check($sformatf("%0s word %0d low", name, word), got[word][15:0], expected[word][15:0]);
      check($sformatf("%0s word %0d high", name, word), got[word][31:16], expected[word][31:16]);
    end
  endtask

  // standby: clock stopped low, sleep, then two idle cycles with the sequencer reset
  task automatic sleep_and_wake();
    idle();
    clock_on = 1'b0;
    wait (!clk);
    #(PERIOD);
    sleep = 1'b1;
    #(PERIOD);
    check("dout in sleep", dout, 16'h0000);
    check_rows("in sleep");
    #(10 * PERIOD);
    sleep = 1'b0;
    rst_n = 1'b0;
    #(PERIOD);
    clock_on = 1'b1;
    @(posedge clk);
    #(HOLD);
    shown_valid = 1'b0;
    idle();
    rst_n = 1'b1;
    idle();
    check_rows("after wake");
  endtask

  logic [31:0] vector_in [0:3];
  logic [31:0] vector_out [0:3];

  task automatic read_vector();
    string path;
    integer file;
    integer count;
    string line;
    if (!$value$plusargs("vector=%s", path)) $fatal(1, "no quarter-round vector, give +vector=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %0s", path);
    count = 0;
    while (!$feof(file) && count < 8) begin
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if (count == 0 && $sscanf(line, "%h %h %h %h", vector_in[0], vector_in[1], vector_in[2], vector_in[3]) == 4)
        count = 4;
      else if (count == 4 && $sscanf(line, "%h %h %h %h", vector_out[0], vector_out[1], vector_out[2], vector_out[3]) == 4)
        count = 8;
      else $fatal(1, "unreadable line in %0s: %0s", path, line);
    end
    $fclose(file);
    if (count != 8) $fatal(1, "%0s holds no quarter-round vector", path);
  endtask

  integer code;
  integer seed = 7;
  logic [15:0] word;

  initial begin
    if (!$value$plusargs("trim=%d", code)) $fatal(1, "no trim code, give +trim=N");
    trim = code;
    read_vector();

    // reset
    #(2 * PERIOD);
    rst_n = 1'b1;
    @(posedge clk);
    #(HOLD);

    // writes and reads of every row
    for (int row = 0; row < 16; row++) write_row(row, 16'hA5C3 ^ (16'h1111 * row));
    idle();
    check_rows("after writes");
    for (int row = 15; row >= 0; row--) read_row(row, word);

    // operand patterns covering all four input pairs in every column
    write_row(0, 16'hA5C3);
    write_row(1, 16'h6F09);
    write_row(2, ~16'hA5C3);
    write_row(3, ~16'h6F09);
    xor_rows(0, 1, 5);
    xor_rows(0, 3, 6);
    xor_rows(2, 1, 7);
    xor_rows(2, 3, 8);

    // hold through idle and write cycles, a read of the row just written
    read_row(5, word);
    write_row(4, 16'h0FF0);
    idle();
    idle();
    read_row(4, word);
    xor_rows(4, 1, 9);
    xor_rows(9, 9, 10);

    // in place, D = A and D = B, and back to back with alternating results
    xor_rows(4, 1, 4);
    xor_rows(1, 4, 4);
    for (int step = 0; step < 6; step++) xor_rows(0, 2, 11 + step % 2);
    xor_rows(0, 1, 0);
    xor_rows(0, 1, 0);
    idle();
    check_rows("after the XORs");

    // random operations
    for (int step = 0; step < 200; step++) begin
      int kind;
      kind = $urandom(seed) % 4;
      seed = seed + 1;
      operate(kind, $urandom % 16, $urandom % 16, $urandom % 16, $urandom);
    end
    idle();
    check_rows("after the random operations");

    // standby and wake, then an XOR at once
    sleep_and_wake();
    xor_rows(0, 1, 2);
    read_row(2, word);

    // quarter rounds: the published vector, then random states
    check_quarter_round("vector", vector_in[0], vector_in[1], vector_in[2], vector_in[3]);
    begin
      logic [31:0] got [0:3];
      macro_quarter_round(vector_in[0], vector_in[1], vector_in[2], vector_in[3], got[0], got[1], got[2], got[3]);
      for (int index = 0; index < 4; index++) begin
        check($sformatf("published word %0d low", index), got[index][15:0], vector_out[index][15:0]);
        check($sformatf("published word %0d high", index), got[index][31:16], vector_out[index][31:16]);
      end
    end
    for (int round = 0; round < 4; round++)
      check_quarter_round($sformatf("random round %0d", round), $urandom, $urandom, $urandom, $urandom);
    idle();
    check_rows("at the end");

    // compute windows must close before the write-back
    idle();
    check("compute windows past the falling edge", macro.columns[0].column_model.overruns, 0);

    $display("checks = %0d", checks);
    $display("model_access_ns = %0.4f", macro.columns[0].column_model.access_ns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
