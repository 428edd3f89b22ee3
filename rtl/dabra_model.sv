`timescale 1ps / 1ps

module dabra_model (
  input  logic [63:0] current,   // photocurrent in A, as $realtobits
  input  logic [3:0]  gain,      // gain code
  input  logic [2:0]  trim,      // pump code
  output logic        spike      // high time 2 ns or more, low time 2 ns or more
);

  localparam real PICOSECOND = 1e-12;
  localparam real SPIKE_HIGH = 3e-9;
  localparam real SPIKE_LOW_MIN = 2e-9;

  // block parameters
  real share;
  real swing;
  real threshold [0:15];
  real slope [0:2];
  real lost [0:2];
  real tau [0:7];
  real charge_constant;

  reg [8*512-1:0] path;
  reg [8*32-1:0] name;
  real value;
  integer file;
  integer fields;

  initial begin : parameters
    typical();

    // corner parameters, one "name value" pair a line
    if ($value$plusargs("model_parameters=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) begin
        $display("dabra_model: cannot open %0s", path);
        $fatal(1);
      end
      while (!$feof(file)) begin
        fields = $fscanf(file, "%s %f\n", name, value);
        if (fields == 2)
          set_parameter(name, value);
        else if (fields > 0 || !$feof(file)) begin
          $display("dabra_model: %0s is not a list of name value pairs", path);
          $fatal(1);
        end
      end
      $fclose(file);
    end
  end

  // typical values, from the model bench at tt on the drawn core (signoff sim signoff/dabra.toml model --corner tt, commit a2763bb)
  task automatic typical();
    share = 0.7293;
    swing = 0.3818;
    charge_constant = -1.1539e-16;
    threshold = '{4.4299e-14, 4.7896e-14, 5.1645e-14, 5.5243e-14, 5.9082e-14, 6.2682e-14, 6.6434e-14, 7.0035e-14, 7.3782e-14, 7.7384e-14, 8.1058e-14, 8.4660e-14, 8.8263e-14, 9.1865e-14, 9.5539e-14, 9.9142e-14};
    slope = '{4.7173e+05, 1.8869e+06, 3.3021e+06};
    lost = '{1.3257e-08, 1.3887e-08, 1.2837e-08};
    tau = '{5.7999e-09, 7.3316e-09, 9.2147e-09, 1.0591e-08, 1.2487e-08, 1.3704e-08, 1.5729e-08, 1.6842e-08};
  endtask

  task automatic set_parameter(input reg [8*32-1:0] key, input real number);
    if (key == "share")
      share = number;
    else if (key == "swing")
      swing = number;
    else if (key == "charge_constant")
      charge_constant = number;
    else if (indexed(key, "threshold_", 16) >= 0)
      threshold[indexed(key, "threshold_", 16)] = number;
    else if (indexed(key, "slope_", 3) >= 0)
      slope[indexed(key, "slope_", 3)] = number;
    else if (indexed(key, "lost_", 3) >= 0)
      lost[indexed(key, "lost_", 3)] = number;
    else if (indexed(key, "tau_", 8) >= 0)
      tau[indexed(key, "tau_", 8)] = number;
    else begin
      $display("dabra_model: unknown parameter %0s", key);
      $fatal(1);
    end
  endtask

  // index of a key made of stem and a decimal index below count, or -1
  function automatic integer indexed(input reg [8*32-1:0] key, input reg [8*32-1:0] stem, input integer count);
    reg [8*32-1:0] expected;
    indexed = -1;
    for (int k = 0; k < count; k++) begin
      $sformat(expected, "%0s%0d", stem, k);
      if (key == expected)
        indexed = k;
    end
  endfunction

  // membrane current, the membrane's share of the input
  function automatic real membrane_current();
    real input_current;
    input_current = (^current === 1'bx) ? 0.0 : $bitstoreal(current);
    return input_current > 0.0 ? share * input_current : 0.0;
  endfunction

  // lost time at a membrane slope, linear between the measured slopes and along the end segments beyond them
  function automatic real lost_time(input real rate);
    integer k;
    k = rate < slope[1] ? 0 : 1;
    return lost[k] + (lost[k + 1] - lost[k]) * (rate - slope[k]) / (slope[k + 1] - slope[k]);
  endfunction

  real charge;
  real remaining;
  real started;
  real rate;
  real dead;
  bit reached;

  initial begin : integrate_and_fire
    spike = 1'b0;
    #1;
    forever begin
      // reset released, pump charge
      charge = tau[trim] * membrane_current() + charge_constant;
      reached = charge >= threshold[gain];

      // membrane ramp to the threshold charge
      while (!reached) begin
        started = $realtime * PICOSECOND;
        rate = membrane_current();
        remaining = (threshold[gain] - charge) / rate;
        if (rate > 0.0) begin
          fork : ramp
            begin
              #(remaining / PICOSECOND);
              reached = 1'b1;
              disable ramp;
            end
            begin
              @(current or gain);
              disable ramp;
            end
          join
        end else
          @(current or gain);
        if (!reached)
          charge = charge + rate * ($realtime * PICOSECOND - started);
      end

      // fire, then lose the lost time of the present slope
      dead = lost_time(membrane_current() * swing / threshold[gain]);
      spike = 1'b1;
      #(SPIKE_HIGH / PICOSECOND);
      spike = 1'b0;
      #((dead - SPIKE_HIGH > SPIKE_LOW_MIN ? dead - SPIKE_HIGH : SPIKE_LOW_MIN) / PICOSECOND);
    end
  end

endmodule
