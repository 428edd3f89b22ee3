`timescale 1ps / 1ps

module dabra_ctrl_tb;

  localparam longint CLOCK_PERIOD = 1_000_000;
  localparam int     WINDOW_CYCLES = 20;
  localparam longint WINDOW = WINDOW_CYCLES * CLOCK_PERIOD;
  localparam longint SHORTEST_PERIOD = 5_000;
  localparam longint SHORTEST_HIGH = 2_000;
  localparam int     COUNT_WRAP = 8192;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        directed_spike = 1'b0;
  logic        from_model = 1'b0;
  real         input_current = 0.0;
  logic [63:0] current_bits;
  logic        model_spike;
  logic        spike;
  logic [7:0]  code;
  logic        valid;

  assign current_bits = $realtobits(input_current);
  assign spike = from_model ? model_spike : directed_spike;

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  dabra_model model (
    .current (current_bits),
    .gain    (4'd8),
    .trim    (3'd4),
    .spike   (model_spike)
  );

  dabra_ctrl dut (
    .spike (spike),
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .valid (valid)
  );

  dabra_ctrl_scoreboard #(
    .CLOCK_PERIOD  (CLOCK_PERIOD),
    .WINDOW_CYCLES (WINDOW_CYCLES)
  ) scoreboard (
    .spike (spike),
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .valid (valid)
  );

  // coverage
  int model_zero = 0, model_counted = 0, model_saturated = 0;
  int exact_zero = 0, exact_one = 0, exact_middle = 0, exact_254 = 0, exact_255 = 0,
      exact_256 = 0, exact_hundreds = 0;
  int wrapped = 0, near_edge = 0;
  int pulses_at_edges = 0;
  longint latch;
  int target;

  task automatic next_window();
    int waited = 0;
    do begin
      @(negedge clk);
      waited++;
      if (waited > 3 * WINDOW_CYCLES) begin
        scoreboard.fail("no valid for three windows");
        finish_bench();
      end
    end while (valid !== 1'b1);
    #1;
    latch = scoreboard.last_latch;

    if (from_model) begin
      $display("model at %0.4g A: code %0d", input_current, scoreboard.last_code);
      if (scoreboard.last_code == 0) model_zero++;
      else if (scoreboard.last_code < 255) model_counted++;
      else model_saturated++;
    end
    if (scoreboard.last_exact) begin
      case (scoreboard.last_pulses)
        0: exact_zero++;
        1: exact_one++;
        254: exact_254++;
        255: exact_255++;
        256: exact_256++;
        default: begin
          if (scoreboard.last_pulses >= 100 && scoreboard.last_pulses <= 200) exact_middle++;
          if (scoreboard.last_pulses >= 300) exact_hundreds++;
        end
      endcase
    end
    if (scoreboard.last_wrapped && scoreboard.last_code < 255) wrapped++;
    if (scoreboard.last_near_edge) near_edge++;
  endtask

  task automatic pulse_at(input longint moment, input longint high);
    if (moment < $time) begin
      scoreboard.fail("pulse scheduled in the past");
      return;
    end
    #(moment - $time) directed_spike = 1'b1;
    #(high) directed_spike = 1'b0;
  endtask

  // count pulses spread over cycles 1 to 17 of the window that follows the last valid
  task automatic burst(input int count);
    longint period, high, first;
    if (count == 0) return;
    period = 16 * CLOCK_PERIOD / count;
    if (period > 100_000) period = 100_000;
    if (period < SHORTEST_PERIOD) begin
      scoreboard.fail($sformatf("burst of %0d pulses does not fit a window", count));
      return;
    end
    high = (period / 2 > SHORTEST_HIGH) ? period / 2 : SHORTEST_HIGH;
    first = latch + CLOCK_PERIOD + 1_234;
    for (int index = 0; index < count; index++)
      pulse_at(first + index * period, high);
  endtask

  task automatic finish_bench();
    if (model_zero == 0) scoreboard.fail("coverage: no model window at code 0");
    if (model_counted == 0) scoreboard.fail("coverage: no model window between codes 1 and 254");
    if (model_saturated == 0) scoreboard.fail("coverage: no saturated model window");
    if (exact_zero == 0) scoreboard.fail("coverage: no window of 0 pulses");
    if (exact_one == 0) scoreboard.fail("coverage: no window of 1 pulse");
    if (exact_middle == 0) scoreboard.fail("coverage: no window of 100 to 200 pulses");
    if (exact_254 == 0) scoreboard.fail("coverage: no window of 254 pulses");
    if (exact_255 == 0) scoreboard.fail("coverage: no window of 255 pulses");
    if (exact_256 == 0) scoreboard.fail("coverage: no window of 256 pulses");
    if (exact_hundreds == 0) scoreboard.fail("coverage: no window of 300 pulses or more");
    if (wrapped < 2) scoreboard.fail("coverage: fewer than two unsaturated windows across the count wrap");
    if (near_edge < 8) scoreboard.fail("coverage: fewer than eight windows with a spike edge at a sampling edge");
    $display("windows = %0d", scoreboard.windows);
    $display("wrapped_windows = %0d", wrapped);
    $display("edge_windows = %0d", near_edge);
    $display("failures = %0d", scoreboard.failures);
    $display("unknown_outputs = %0d", scoreboard.unknown_outputs);
    $finish;
  endtask

  real currents [7] = '{0.0, 5e-9, 125e-9, 500e-9, 1e-6, 1.3e-6, 2.5e-6};
  int counts [12] = '{0, 1, 2, 128, 254, 255, 256, 257, 400, 600, 1000, 0};
  longint offsets [8] = '{0, -1, 1, -3, 3, -10, 10, 0};

  initial begin
    // reset
    #(10_000) rst_n = 1'b0;
    #(2 * CLOCK_PERIOD + 321_000) rst_n = 1'b1;
    next_window();

    // model of the analog core
    from_model = 1'b1;
    foreach (currents[index]) begin
      input_current = currents[index];
      repeat (3) next_window();
    end
    input_current = 0.0;
    next_window();
    from_model = 1'b0;
    next_window();

    // directed counts, each in its own window
    foreach (counts[index]) begin
      burst(counts[index]);
      next_window();
    end

    // windows across the count wrap, one through it and one that ends on it
    for (int pass = 0; pass < 2; pass++) begin
      target = (pass == 0) ? 100 : 150;
      while (COUNT_WRAP - scoreboard.edges.size() % COUNT_WRAP > 3000 + target) begin
        burst(3000);
        next_window();
      end
      burst(COUNT_WRAP - scoreboard.edges.size() % COUNT_WRAP - target);
      next_window();
      burst(pass == 0 ? 200 : 150);
      next_window();
    end
    burst(120);
    next_window();

    // spike edges on and a few ps either side of every clk edge
    foreach (offsets[window_index]) begin
      for (int cycle = 1; cycle < WINDOW_CYCLES; cycle++) begin
        pulse_at(latch + cycle * CLOCK_PERIOD + offsets[(window_index + cycle) % 8], SHORTEST_HIGH);
        pulses_at_edges++;
        if (cycle == 5)
          for (int index = 0; index < 40; index++)
            pulse_at(latch + cycle * CLOCK_PERIOD + 7_000 + index * 20_000, SHORTEST_HIGH);
      end
      next_window();
    end
    next_window();
    next_window();

    finish_bench();
  end

endmodule
