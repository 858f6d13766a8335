module lodsig_ota #(parameter string NAME = "ota1", parameter int ROWS = 4096);

  localparam real PI = 3.14159265358979323846;

  real offset;
  real ugb;
  real slew;
  bit bounded_gain;
  bit finite_bandwidth;
  bit slew_limited;

  // static transfer, output against input with the offset removed
  real curve_out [0:ROWS-1];
  real curve_in [0:ROWS-1];
  int rows;

  // first row at or below each point of a uniform grid of outputs, so that a step needs no search
  localparam int GRID = 4096;
  int grid_row [0:GRID-1];
  real grid_start, grid_step;

  initial begin
    offset = lodsig_params::value({NAME, "_offset"}, 0.0);
    finite_bandwidth = lodsig_params::given({NAME, "_ugb"});
    ugb = lodsig_params::value({NAME, "_ugb"}, 0.0);
    slew_limited = lodsig_params::given({NAME, "_slew"});
    slew = lodsig_params::value({NAME, "_slew"}, 0.0);
    load_curve();
  end

  task automatic load_curve();
    int lines = lodsig_params::load();
    rows = 0;
    for (int index = 0; index < lines; index++) begin
      if (lodsig_params::key_at(index) != {NAME, "_curve"} || lodsig_params::count_at(index) <= 0) continue;
      if (lodsig_params::count_at(index) != 3) $fatal(1, "lodsig_model: a %s_curve row needs vout and vin", NAME);
      if (rows == ROWS) $fatal(1, "lodsig_model: %s_curve has more than %0d rows", NAME, ROWS);
      curve_out[rows] = lodsig_params::first_at(index);
      curve_in[rows] = lodsig_params::second_at(index);
      rows++;
    end
    bounded_gain = rows > 0;
    if (rows == 1) $fatal(1, "lodsig_model: %s_curve needs at least two rows", NAME);

    // the solver needs a positive gain everywhere
    for (int row = 1; row < rows; row++) begin
      if (curve_out[row] <= curve_out[row - 1])
        $fatal(1, "lodsig_model: %s_curve rows must rise in vout", NAME);
      if (curve_in[row] < curve_in[row - 1])
        $fatal(1, "lodsig_model: %s_curve has a negative gain near vout = %g", NAME, curve_out[row]);
    end
    if (bounded_gain) build_grid();
  endtask

  task automatic build_grid();
    int row = 0;
    grid_start = curve_out[0];
    grid_step = (curve_out[rows - 1] - curve_out[0]) / (GRID - 1);
    for (int point = 0; point < GRID; point++) begin
      while (row < rows - 2 && curve_out[row + 1] <= grid_start + point * grid_step) row++;
      grid_row[point] = row;
    end
  endtask

  // segment of the curve that holds y, the end segments beyond the ends
  function automatic int segment(real y);
    real position;
    int row;
    position = (y - grid_start) / grid_step;
    if (position <= 0.0) return 0;
    if (position >= GRID - 1) return rows - 2;
    row = grid_row[$rtoi(position)];
    while (row < rows - 2 && curve_out[row + 1] <= y) row++;
    return row;
  endfunction

  // input that holds the output at y, offset included
  function automatic real input_for(real y);
    int low;
    if (!bounded_gain) return offset;
    low = segment(y);
    return offset + curve_in[low] + (y - curve_out[low])
      * (curve_in[low + 1] - curve_in[low]) / (curve_out[low + 1] - curve_out[low]);
  endfunction

  // settled output y of load * y + network * input_for(y) = charge
  function automatic real settled(real load, real network, real charge);
    real level, low_value, high_value;
    int low;
    level = charge - network * offset;
    if (!bounded_gain) return level / load;

    // the left side rises with y and is nearly load * y, so start from that segment and walk
    low = segment(level / load);
    while (low > 0 && load * curve_out[low] + network * curve_in[low] > level) low--;
    while (low < rows - 2 && load * curve_out[low + 1] + network * curve_in[low + 1] <= level) low++;
    low_value = load * curve_out[low] + network * curve_in[low];
    high_value = load * curve_out[low + 1] + network * curve_in[low + 1];
    return curve_out[low] + (level - low_value)
      * (curve_out[low + 1] - curve_out[low]) / (high_value - low_value);
  endfunction

  // output after the time allowed, from start toward target
  function automatic real settle(real start, real target, real beta, real time_allowed);
    real step, size, tau, slewing;
    step = target - start;
    size = step < 0.0 ? -step : step;
    if (step == 0.0) return target;
    if (!finite_bandwidth) begin
      if (!slew_limited || size <= slew * time_allowed) return target;
      return start + (step > 0 ? 1.0 : -1.0) * slew * time_allowed;
    end
    tau = 1.0 / (2.0 * PI * beta * ugb);
    if (!slew_limited || size <= slew * tau)
      return target - step * $exp(-time_allowed / tau);
    slewing = size / slew - tau;
    if (slewing < time_allowed)
      return target - (step > 0 ? 1.0 : -1.0) * slew * tau * $exp(-(time_allowed - slewing) / tau);
    return start + (step > 0 ? 1.0 : -1.0) * slew * time_allowed;
  endfunction

endmodule
