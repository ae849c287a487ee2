`timescale 1ns / 1ps

module sinc3_tb;

  localparam int Capacity = 1 << 20;
  localparam int Taps = 46;
  localparam int Latency = 3;
  localparam int RunLength = 200;
  localparam int AlternatingLength = 256;

  logic clk = 1'b0;
  logic rst_n;
  logic bitstream;
  logic signed [12:0] word;
  logic strobe;

  sinc3 dut (
      .clk(clk),
      .rst_n(rst_n),
      .bitstream(bitstream),
      .word(word),
      .strobe(strobe)
  );

  // 5.12 MHz
  always #97.65625 clk = ~clk;

  bit stimulus[Capacity];
  int kernel[Taps];
  int clocks;
  int words;
  int failures;
  int unknown_outputs;
  int handle;
  int dump;
  string path;
  string words_path;

  // three boxcars of 16, convolved by counting
  task automatic build_kernel();
    foreach (kernel[k]) kernel[k] = 0;
    for (int a = 0; a < 16; a++)
      for (int b = 0; b < 16; b++)
        for (int c = 0; c < 16; c++) kernel[a+b+c]++;
  endtask

  task automatic append(bit value, int count);
    for (int i = 0; i < count; i++) begin
      if (clocks >= Capacity) $fatal(1, "stimulus longer than %0d clocks", Capacity);
      stimulus[clocks++] = value;
    end
  endtask

  task automatic load(string name);
    int character;
    handle = $fopen(name, "r");
    if (handle == 0) $fatal(1, "cannot open %s", name);
    character = $fgetc(handle);
    while (character != -1) begin
      case (character)
        "0": append(1'b0, 1);
        "1": append(1'b1, 1);
        "\n", "\r": ;
        default: $fatal(1, "%s: not a bit at clock %0d", name, clocks);
      endcase
      character = $fgetc(handle);
    end
    $fclose(handle);
    if (clocks == 0) $fatal(1, "%s holds no bits", name);
  endtask

  // direct sum over the bits in the window, zero before the first
  function automatic int reference(int last);
    int sum = 0;
    for (int k = 0; k < Taps; k++) if (last - k >= 0) sum += kernel[k] * stimulus[last-k];
    return sum - 2048;
  endfunction

  // a window of all ones, all zeros or alternating bits has a known word
  localparam int NoPattern = 1 << 16;

  function automatic int pattern(int last);
    int ones = 0;
    bit alternating = 1;
    if (last < Taps - 1) return NoPattern;
    for (int k = 0; k < Taps; k++) begin
      ones += stimulus[last-k];
      if (k > 0 && stimulus[last-k] == stimulus[last-k+1]) alternating = 0;
    end
    if (ones == Taps) return 2048;
    if (ones == 0) return -2048;
    return alternating ? 0 : NoPattern;
  endfunction

  function automatic int unknown_bits();
    int count = 0;
    foreach (word[i]) if ($isunknown(word[i])) count++;
    if ($isunknown(strobe)) count++;
    return count;
  endfunction

  task automatic check_word(int edge_index);
    int last = edge_index - Latency;
    int expected = pattern(last);
    bit wrong = 0;
    words++;
    if (edge_index % 16 != 15) begin
      $display("strobe at clock %0d, off the word phase", edge_index);
      wrong = 1;
    end
    if (word !== reference(last)) begin
      if (failures < 10) $display("clock %0d: word %0d, reference %0d", edge_index, word, reference(last));
      wrong = 1;
    end
    if (expected != NoPattern && word !== expected) begin
      if (failures < 10) $display("clock %0d: word %0d where the pattern holds %0d", edge_index, word, expected);
      wrong = 1;
    end
    failures += wrong;
    $fdisplay(dump, "%0d", word);
  endtask

  initial begin
    build_kernel();

    if (!$value$plusargs("bits=%s", path)) $fatal(1, "no +bits file");
    if (!$value$plusargs("words=%s", words_path)) $fatal(1, "no +words file");
    load(path);

    // full-scale runs and an alternating sequence after the stream
    append(1'b1, RunLength);
    append(1'b0, RunLength);
    for (int i = 0; i < AlternatingLength; i++) append(i % 2 == 0, 1);
    append(1'b1, RunLength);
    append(1'b0, RunLength);

    dump = $fopen(words_path, "w");
    if (dump == 0) $fatal(1, "cannot write %s", words_path);

    // clock unknown state with an unknown input, then reset it
    rst_n = 1'b1;
    bitstream = 1'bx;
    repeat (4) @(negedge clk);
    rst_n = 1'b0;
    repeat (4) @(negedge clk);

    for (int edge_index = 0; edge_index < clocks; edge_index++) begin
      rst_n = 1'b1;
      bitstream = stimulus[edge_index];
      @(posedge clk);
      @(negedge clk);
      unknown_outputs += unknown_bits();
      if (strobe === 1'b1) check_word(edge_index);
    end

    $fclose(dump);
    if (words != clocks / 16) begin
      $display("%0d words from %0d clocks", words, clocks);
      failures += words > clocks / 16 ? words - clocks / 16 : clocks / 16 - words;
    end
    if (words == 0) $fatal(1, "no words");
    $display("clocks = %0d", clocks);
    $display("words = %0d", words);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
