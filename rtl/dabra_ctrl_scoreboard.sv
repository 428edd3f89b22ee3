`timescale 1ps / 1ps

module dabra_ctrl_scoreboard #(
  parameter longint CLOCK_PERIOD = 1_000_000,
  parameter int     WINDOW_CYCLES = 20,
  parameter int     SAMPLE_LATENCY = 2,
  parameter int     COUNT_WRAP = 8192
) (
  input logic       spike,
  input logic       clk,
  input logic       rst_n,
  input logic [7:0] code,
  input logic       valid
);

  localparam longint WINDOW = WINDOW_CYCLES * CLOCK_PERIOD;

  int failures = 0;
  int unknown_outputs = 0;
  int windows = 0;

  // last window, for the benches' own checks
  int     last_code = -1;
  longint last_latch = -1;
  longint last_pulses = -1;
  bit     last_exact = 0;
  bit     last_wrapped = 0;
  bit     last_near_edge = 0;

  longint edges[$];
  longint reset_release = -1;
  bit     armed = 0;
  bit     chained = 0;
  bit     valid_before = 0;
  bit     first_valid_pending = 0;
  longint sample_low;
  longint sample_high;

  always @(posedge spike) edges.push_back($time);

  // spike edges strictly before and at or before a sampling edge
  function automatic longint count_before(input longint moment);
    int low = 0;
    int high = edges.size();
    while (low < high) begin
      int middle = (low + high) / 2;
      if (edges[middle] < moment) low = middle + 1;
      else high = middle;
    end
    return low;
  endfunction

  function automatic longint count_through(input longint moment);
    return count_before(moment + 1);
  endfunction

  function automatic bit edge_near(input longint moment, input longint span);
    return count_before(moment - span) != count_through(moment + span);
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ps: %s", $time, message);
  endtask

  // reset
  always @(negedge rst_n) begin
    chained = 0;
    first_valid_pending = 0;
    #1 armed = 1;
  end

  always @(posedge rst_n) begin
    reset_release = $time;
    first_valid_pending = 1;
  end

  // unknown outputs
  // $isunknown on a concatenation returned 1 for known values in Icarus 13, so an x or z is
  // found through the reduction instead
  function automatic bit unknown(input logic [8:0] value);
    return (^value) === 1'bx;
  endfunction

  always @(code or valid)
    if (armed && unknown({code, valid})) begin
      unknown_outputs++;
      $display("FAIL at %0t ps: output unknown, code %b valid %b", $time, code, valid);
    end

  always @(negedge clk)
    if (armed && unknown({code, valid})) unknown_outputs++;

  always @(negedge clk) begin
    if (armed && rst_n === 1'b0 && (code !== 8'd0 || valid !== 1'b0))
      fail($sformatf("outputs not cleared in reset, code %0d valid %b", code, valid));
    if (valid === 1'b1) begin
      if (valid_before) fail("valid high for more than one cycle");
      check_window($time - CLOCK_PERIOD / 2);
    end
    valid_before = (valid === 1'b1);
  end

  // dabra_ctrl latches the count that its first synchroniser stage sampled two clk edges before,
  // and a spike edge at the same time as that sampling edge may fall on either side of it, so the
  // range of possible sampled counts is carried from window to window, and a pulse lost or counted
  // twice shows even where each window alone would pass
  task automatic check_window(input longint latch);
    longint stop = latch - SAMPLE_LATENCY * CLOCK_PERIOD;
    longint start = stop - WINDOW;
    longint stop_low = count_before(stop);
    longint stop_high = count_through(stop);
    longint start_low, start_high, new_low, new_high;

    if (first_valid_pending) begin
      first_valid_pending = 0;
      // the first window starts two clk edges after the release and is never valid
      if (latch - reset_release < (2 * WINDOW_CYCLES + 1) * CLOCK_PERIOD ||
          latch - reset_release > (2 * WINDOW_CYCLES + 2) * CLOCK_PERIOD)
        fail($sformatf("first valid %0d ps after the reset release", latch - reset_release));
      chained = 0;
    end

    if (chained && latch - last_latch != WINDOW) begin
      fail($sformatf("valid %0d ps after the previous one", latch - last_latch));
      chained = 0;
    end
    if (!chained) begin
      sample_low = count_before(start);
      sample_high = count_through(start);
    end
    start_low = sample_low;
    start_high = sample_high;

    if (code < 8'd255) begin
      new_low = (start_low + code > stop_low) ? start_low + code : stop_low;
      new_high = (start_high + code < stop_high) ? start_high + code : stop_high;
    end else begin
      new_low = (start_low + 255 > stop_low) ? start_low + 255 : stop_low;
      new_high = stop_high;
    end
    if (new_low > new_high) begin
      fail($sformatf("code %0d, scoreboard %0d to %0d pulses in the window ending at %0d ps",
                     code, stop_low - start_high, stop_high - start_low, stop));
      new_low = stop_low;
      new_high = stop_high;
    end

    sample_low = new_low;
    sample_high = new_high;
    chained = 1;
    windows++;

    last_code = code;
    last_latch = latch;
    last_exact = (start_low == start_high && stop_low == stop_high);
    last_pulses = stop_low - start_low;
    last_wrapped = (start_low / COUNT_WRAP) != (stop_high / COUNT_WRAP);
    last_near_edge = edge_near(stop, 10);
  endtask

endmodule
