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

  // block parameters, typical values of the drawn core
  real share = 0.7812;
  real swing = 0.36;
  real threshold [0:15];
  real slope [0:2];
  real lost [0:2];
  real tau [0:7];
  real charge_constant = 0.0;

  initial begin : typical
    for (int code = 0; code < 16; code++)
      threshold[code] = 0.36 * (175e-15 + code * 9.5e-15);
    slope[0] = 0.125e-6 * 0.7812 / 251e-15;
    slope[1] = 0.500e-6 * 0.7812 / 251e-15;
    slope[2] = 0.875e-6 * 0.7812 / 251e-15;
    lost[0] = 6.0e-9;
    lost[1] = 6.5e-9;
    lost[2] = 7.0e-9;
    for (int code = 0; code < 8; code++)
      tau[code] = (5 + 2 * code) * 47e-9 / 50;
  end

  // corner parameters, one "name value" pair a line
  reg [8*512-1:0] path;
  reg [8*32-1:0] name;
  real value;
  integer file;
  integer fields;

  initial begin : corner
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
