// kradc_cal code-stream bench
`timescale 1ns / 1ps

module tb_kradc_cal;

  localparam int MAX_SAMPLES = 512;
  localparam real PERIOD = 25.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [5:0] t1 = '0, t2 = '0, t3 = '0;
  logic [6:0] t4 = '0;
  wire cal_en, force_en, cal_done;
  wire [5:0] tap_sel, force_code;
  wire [7:0] dout;

  kradc_cal dut (.*);

  int k1 [MAX_SAMPLES], k2 [MAX_SAMPLES], k3 [MAX_SAMPLES], k4 [MAX_SAMPLES];
  int want_cal [MAX_SAMPLES], want_tap [MAX_SAMPLES], want_force [MAX_SAMPLES], want_k [MAX_SAMPLES];
  int want_dout [MAX_SAMPLES];
  int samples = 0;
  int failures = 0;
  int checks = 0;
  int done_cycle = -1;

  function automatic logic [6:0] thermometer(input int count);
    thermometer = 7'((1 << count) - 1);
  endfunction

  task automatic expect_equal(input string what, input int sample, input int got, input int want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20) $display("MISMATCH %s sample %0d: got %0d, want %0d", what, sample, got, want);
    end
  endtask

  // read the stream
  initial begin
    string path;
    int file, sample, code;
    string line;
    if (!$value$plusargs("stream=%s", path)) $fatal(1, "no +stream= given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      code = $fgets(line, file);
      if (code == 0 || line.len() < 2 || line.substr(0, 0) == "#") continue;
      code = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d", sample, k1[samples], k2[samples], k3[samples],
                     k4[samples], want_cal[samples], want_tap[samples], want_force[samples], want_k[samples],
                     want_dout[samples]);
      if (code != 10 || sample != samples) $fatal(1, "garbled line in %s: %s", path, line);
      samples++;
    end
    $fclose(file);
    if (samples < 60) $fatal(1, "%s holds only %0d samples", path, samples);
  end

  // cycle k: p1 while clk is high, p2 while it is low
  always #(PERIOD / 2) clk = ~clk;

  initial begin
    int cycle;
    #1;
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b1;
    for (cycle = 0; cycle < samples + 3; cycle++) begin
      // p1 of this cycle: stage-2 code of the last sample, flash code of the one before
      t2 = (cycle >= 1 && cycle - 1 < samples) ? 6'(thermometer(k2[cycle - 1])) : '0;
      t4 = (cycle >= 2 && cycle - 2 < samples) ? thermometer(k4[cycle - 2]) : '0;
      if (cycle < samples) begin
        expect_equal("cal_en", cycle, int'(cal_en), want_cal[cycle]);
        if (want_tap[cycle] >= 0) expect_equal("tap_sel", cycle, int'(tap_sel), 1 << want_tap[cycle]);
        expect_equal("force_en", cycle, int'(force_en), want_force[cycle]);
        if (want_k[cycle] >= 0) expect_equal("force_code", cycle, int'(force_code), int'(thermometer(want_k[cycle])));
      end
      if (cycle >= 3 && want_dout[cycle - 3] >= 0) begin
        $display("dout sample %0d = %0d", cycle - 3, dout);
        expect_equal("dout", cycle - 3, int'(dout), want_dout[cycle - 3]);
      end
      if (cal_done && done_cycle < 0) done_cycle = cycle;
      @(negedge clk);
      // p2: stage-1 code of this sample, stage-3 code of the last one
      #0.5;
      t2 = '0;
      t4 = '0;
      #1;
      t1 = (cycle < samples) ? 6'(thermometer(k1[cycle])) : '0;
      t3 = (cycle >= 1 && cycle - 1 < samples) ? 6'(thermometer(k3[cycle - 1])) : '0;
      @(posedge clk);
      #0.5;
      t1 = '0;
      t3 = '0;
      #1;
    end
    checks++;
    if (done_cycle < 0 || done_cycle > 64) begin
      failures++;
      $display("MISMATCH cal_done: first seen in cycle %0d", done_cycle);
    end
    $display("cal_done in cycle %0d", done_cycle);
    $display("%0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
