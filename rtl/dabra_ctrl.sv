`timescale 1ps / 1ps

module dabra_ctrl (
  input  logic       spike,
  input  logic       clk,
  input  logic       rst_n,
  output logic [7:0] code,
  output logic       valid
);

  localparam int COUNT_BITS = 13;
  localparam int WINDOW_CYCLES = 20;

  // pulse domain
  logic [COUNT_BITS-1:0] pulse_count;
  logic [COUNT_BITS-1:0] pulse_count_next;
  logic [COUNT_BITS-1:0] pulse_gray;

  assign pulse_count_next = pulse_count + 1'b1;

  always_ff @(posedge spike or negedge rst_n) begin
    if (!rst_n) begin
      pulse_count <= '0;
      pulse_gray  <= '0;
    end else begin
      pulse_count <= pulse_count_next;
      pulse_gray  <= pulse_count_next ^ (pulse_count_next >> 1);
    end
  end

  // reset release synchroniser
  logic [1:0] reset_sync;
  logic       clk_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign clk_rst_n = reset_sync[1];

  // gray bus synchroniser
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_sync;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= pulse_gray;
      gray_sync <= gray_meta;
    end
  end

  // gray to binary
  logic [COUNT_BITS-1:0] sampled_count;

  for (genvar bit_index = 0; bit_index < COUNT_BITS; bit_index++) begin : gray_decode
    assign sampled_count[bit_index] = ^gray_sync[COUNT_BITS-1:bit_index];
  end

  // window and output latch
  logic [4:0]            window_cycle;
  logic [COUNT_BITS-1:0] previous_count;
  logic [COUNT_BITS-1:0] window_count;
  logic                  primed;

  assign window_count = sampled_count - previous_count;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      window_cycle   <= '0;
      previous_count <= '0;
      primed         <= 1'b0;
      code           <= '0;
      valid          <= 1'b0;
    end else if (window_cycle == 5'(WINDOW_CYCLES - 1)) begin
      window_cycle   <= '0;
      previous_count <= sampled_count;
      primed         <= 1'b1;
      if (primed) begin
        code  <= (window_count > 13'd255) ? 8'd255 : window_count[7:0];
        valid <= 1'b1;
      end
    end else begin
      window_cycle <= window_cycle + 1'b1;
      valid        <= 1'b0;
    end
  end

endmodule
