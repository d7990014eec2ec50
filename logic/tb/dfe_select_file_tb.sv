// File-driven harness for dfe_select.
//
//   +in=PATH   input words, one per line: 40 hex digits (160 bits),
//              UI 0 in the least significant bits (s_in[5*u + k])
//   +out=PATH  output, one line per word: "<data 8 hex> <err 8 hex>"
//
// Each word is applied for one clock after reset; the registered outputs
// are sampled one clock later. Ends with "words = N" on stdout. Any missing
// plusarg, unreadable file, malformed line or X on an output is fatal.

`timescale 1ps/1ps

module dfe_select_file_tb;

  localparam int  NHEX   = 40;
  localparam time PERIOD = 2000;  // 500 MHz word clock

  logic         clk   = 1'b0;
  logic         rst_n = 1'b0;
  logic [159:0] s_in  = '0;
  logic [31:0]  data;
  logic [31:0]  err;

  dfe_select dut (
    .clk   (clk),
    .rst_n (rst_n),
    .s_in  (s_in),
    .data  (data),
    .err   (err)
  );

  always #(PERIOD/2) clk = ~clk;

  string  in_path, out_path;
  integer fin, fout;
  integer nwords;
  integer lineno;

  // Read one line of the input file.
  // Sets ok = 1 with the word in w, ok = 0 at end of file; fatal on a
  // malformed line.
  task automatic read_word(output bit ok, output logic [159:0] w);
    integer c;
    integer ndig;
    logic [3:0] nib;
    bit bad;
    w    = '0;
    ndig = 0;
    bad  = 0;
    ok   = 0;
    c    = $fgetc(fin);
    if (c == -1) return;
    lineno = lineno + 1;
    while (c != -1 && c != "\n") begin
      if (c != "\r") begin
        if      (c >= "0" && c <= "9") nib = c - "0";
        else if (c >= "a" && c <= "f") nib = c - "a" + 10;
        else if (c >= "A" && c <= "F") nib = c - "A" + 10;
        else    bad = 1;
        if (!bad && ndig < NHEX) w = {w[155:0], nib};
        ndig = ndig + 1;
      end
      c = $fgetc(fin);
    end
    if (bad || ndig != NHEX)
      $fatal(1, "%s:%0d: expected %0d hex digits", in_path, lineno, NHEX);
    ok = 1;
  endtask

  initial begin : run
    logic [159:0] w;
    bit           ok;

    if (!$value$plusargs("in=%s", in_path))
      $fatal(1, "missing +in=PATH");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "missing +out=PATH");

    fin = $fopen(in_path, "r");
    if (fin == 0)
      $fatal(1, "cannot open input file %s", in_path);
    fout = $fopen(out_path, "w");
    if (fout == 0)
      $fatal(1, "cannot open output file %s", out_path);

    nwords = 0;
    lineno = 0;

    // Reset for a few clocks; inputs change on the falling edge.
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    forever begin
      read_word(ok, w);
      if (!ok) break;
      s_in = w;
      @(negedge clk);
      if ($isunknown({data, err}))
        $fatal(1, "X on outputs for word %0d", nwords);
      $fwrite(fout, "%08h %08h\n", data, err);
      nwords = nwords + 1;
    end

    $fclose(fin);
    $fclose(fout);
    $display("words = %0d", nwords);
    $finish(0);
  end

endmodule
