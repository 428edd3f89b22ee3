`timescale 1ps / 1ps

module dabra_model_run;

  localparam real PICOSECOND = 1e-12;
  localparam time CLOCK_PERIOD = 1_000_000;
  localparam time RESET_RELEASE = 1_000_000;

  logic [63:0] current;
  logic [3:0]  gain;
  logic [2:0]  trim;
  logic        spike;
  logic        clk;
  logic        rst_n;
  logic [7:0]  code;
  logic        valid;

  dabra_model model (
    .current (current),
    .gain    (gain),
    .trim    (trim),
    .spike   (spike)
  );

  dabra_ctrl control (
    .spike (spike),
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .valid (valid)
  );

  integer gain_code;
  integer trim_code;
  reg [8*256-1:0] path;
  integer file;
  integer fields;
  real level_current;
  real level_end;
  real ramp_start;
  real ramp_stop;
  real ramp_from;
  real ramp_to;
  real stop;
  bit spikes;
  bit ramp;

  // settings
  initial begin
    if (!$value$plusargs("gain=%d", gain_code) || !$value$plusargs("trim=%d", trim_code)) begin
      $display("dabra_model_run: +gain and +trim are needed");
      $fatal(1);
    end
    gain = gain_code[3:0];
    trim = trim_code[2:0];
    spikes = $test$plusargs("spikes");
    ramp = $value$plusargs("ramp_start=%f", ramp_start);
    current = $realtobits(0.0);
    clk = 1'b0;
    rst_n = 1'b0;
  end

  // conversion control clock and reset
  always #(CLOCK_PERIOD / 2) clk = ~clk;

  initial #(RESET_RELEASE) rst_n = 1'b1;

  // input levels from a file of "current end" lines, each level held until its end (s)
  initial begin : levels
    if (!ramp) begin
      if (!$value$plusargs("levels=%s", path)) begin
        $display("dabra_model_run: +levels or +ramp_start is needed");
        $fatal(1);
      end
      file = $fopen(path, "r");
      if (file == 0) begin
        $display("dabra_model_run: cannot open %0s", path);
        $fatal(1);
      end
      while (!$feof(file)) begin
        fields = $fscanf(file, "%f %f\n", level_current, level_end);
        if (fields != 2) begin
          $display("dabra_model_run: %0s is not a list of current and end pairs", path);
          $fatal(1);
        end
        current = $realtobits(level_current);
        #(level_end / PICOSECOND - $realtime);
      end
      $fclose(file);
      $finish;
    end
  end

  // linear ramp, set at each rising clock edge to its value at the middle of the cycle
  initial begin : sweep
    if (ramp) begin
      if (!$value$plusargs("ramp_stop=%f", ramp_stop) || !$value$plusargs("ramp_from=%f", ramp_from)
          || !$value$plusargs("ramp_to=%f", ramp_to) || !$value$plusargs("stop=%f", stop)) begin
        $display("dabra_model_run: a ramp needs +ramp_stop, +ramp_from, +ramp_to and +stop");
        $fatal(1);
      end
      forever begin
        @(posedge clk);
        if ($realtime * PICOSECOND >= stop)
          $finish;
        current = $realtobits(ramp_value($realtime * PICOSECOND + CLOCK_PERIOD * PICOSECOND / 2));
      end
    end
  end

  function automatic real ramp_value(input real moment);
    if (moment <= ramp_start)
      return ramp_from;
    if (moment >= ramp_stop)
      return ramp_to;
    return ramp_from + (ramp_to - ramp_from) * (moment - ramp_start) / (ramp_stop - ramp_start);
  endfunction

  // records: rising spike edges and latched codes, times in ps
  always @(posedge spike)
    if (spikes)
      $display("spike %0d", $time);

  always @(negedge clk)
    if (valid)
      $display("window %0d %0d", $time, code);

endmodule
