`timescale 1ps / 1ps

module dabra_ctrl_reset_tb;

  localparam longint CLOCK_PERIOD = 1_000_000;
  localparam int     WINDOW_CYCLES = 20;
  localparam longint FIRST_CLOCK = CLOCK_PERIOD / 2;
  localparam longint SPIKE_PERIOD = 96_000;
  localparam longint SPIKE_HIGH = 2_500;
  localparam longint FIRST_SPIKE = FIRST_CLOCK;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       spike = 1'b0;
  logic [7:0] code;
  logic       valid;

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // free-running pulse train, whose rising edges meet a clk edge every 12 us
  initial begin
    #(FIRST_SPIKE);
    forever begin
      spike = 1'b1;
      #(SPIKE_HIGH) spike = 1'b0;
      #(SPIKE_PERIOD - SPIKE_HIGH);
    end
  end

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

  function automatic longint next_edge(input longint first, input longint period, input longint after);
    if (after <= first) return first;
    return first + ((after - first + period - 1) / period) * period;
  endfunction

  task automatic wait_until(input longint moment);
    if (moment > $time) #(moment - $time);
  endtask

  // a window is checked when valid rises, so two valid windows after each release are awaited
  task automatic windows_after_release(input int count);
    int seen = 0;
    int waited = 0;
    while (seen < count) begin
      @(negedge clk);
      waited++;
      if (valid === 1'b1) seen++;
      if (waited > (count + 2) * WINDOW_CYCLES + 4) begin
        scoreboard.fail("valid missing after a reset release");
        return;
      end
    end
  endtask

  task automatic release_at(input longint moment);
    wait_until(moment);
    rst_n = 1'b1;
    windows_after_release(2);
  endtask

  task automatic assert_at(input longint moment, input longint hold);
    wait_until(moment);
    rst_n = 1'b0;
    #(hold);
  endtask

  longint offsets [3] = '{0, -1, 1};
  int checked = 0;
  longint meet;

  initial begin
    // power-up, outputs unknown until the first reset
    #(3_000_000) rst_n = 1'b0;
    #(1_700_000);
    release_at($time + 123_000);
    checked++;

    // releases on and either side of a spike edge
    foreach (offsets[index]) begin
      assert_at($time + 5_432_000, 2_500_000);
      release_at(next_edge(FIRST_SPIKE, SPIKE_PERIOD, $time + 1) + offsets[index]);
      checked++;
    end

    // releases on and either side of a clk edge
    foreach (offsets[index]) begin
      assert_at($time + 7_654_000, 1_500_000);
      release_at(next_edge(FIRST_CLOCK, CLOCK_PERIOD, $time + 1) + offsets[index]);
      checked++;
    end

    // a release on an edge of both clocks
    assert_at(next_edge(FIRST_CLOCK, CLOCK_PERIOD, $time + 1) + 200_000, 3_000_000);
    meet = next_edge(FIRST_SPIKE, SPIKE_PERIOD, $time + 1);
    while ((meet - FIRST_CLOCK) % CLOCK_PERIOD != 0) meet += SPIKE_PERIOD;
    release_at(meet);
    checked++;

    // a short reset while valid is high, and one during a spike pulse
    @(posedge valid);
    #(100_000) rst_n = 1'b0;
    #(1_000) rst_n = 1'b1;
    windows_after_release(2);
    checked++;
    assert_at(next_edge(FIRST_SPIKE, SPIKE_PERIOD, $time + 1) + 1_000, 700);
    release_at($time);
    checked++;

    // a reset held across whole windows
    assert_at($time + 3_333_000, 3 * WINDOW_CYCLES * CLOCK_PERIOD);
    release_at($time + 17_000);
    checked++;

    if (checked != 11) scoreboard.fail("reset sequence cut short");
    if (scoreboard.windows < 2 * checked)
      scoreboard.fail($sformatf("%0d windows checked after %0d releases", scoreboard.windows, checked));
    $display("releases = %0d", checked);
    $display("windows = %0d", scoreboard.windows);
    $display("failures = %0d", scoreboard.failures);
    $display("unknown_outputs = %0d", scoreboard.unknown_outputs);
    $finish;
  end

endmodule
