module lodsig_noise #(parameter int SECTIONS = 10) (
  input logic clk,
  output real noise
);

  localparam real PI = 3.14159265358979323846;
  localparam real BAND = 20e3;
  localparam real FLICKER_LOW = 1.0;

  real white_sigma;
  real flicker_scale;
  real pole [0:SECTIONS-1];
  real drive [0:SECTIONS-1];
  real section [0:SECTIONS-1];
  int period_mask [0:SECTIONS-1];
  real flicker_sum;
  int step;
  real first_state, second_state;
  bit spare_ready;
  real spare;

  localparam real FIRST_MODULUS = 2147483563.0;
  localparam real SECOND_MODULUS = 2147483399.0;

  // L'Ecuyer's combined generator, held in reals because 64-bit vector arithmetic is several
  // times slower in the simulator; every product stays below 2**53, so it is exact
  function automatic real uniform();
    real combined;
    first_state = first_state * 40014.0;
    first_state -= FIRST_MODULUS * $floor(first_state / FIRST_MODULUS);
    second_state = second_state * 40692.0;
    second_state -= SECOND_MODULUS * $floor(second_state / SECOND_MODULUS);
    combined = first_state - second_state;
    if (combined < 1.0) combined += FIRST_MODULUS - 1.0;
    return combined / FIRST_MODULUS;
  endfunction

  // splitmix64, to spread a small seed over both states
  function automatic longint unsigned mix(longint unsigned value);
    value += 64'h9E3779B97F4A7C15;
    value = (value ^ (value >> 30)) * 64'hBF58476D1CE4E5B9;
    value = (value ^ (value >> 27)) * 64'h94D049BB133111EB;
    return value ^ (value >> 31);
  endfunction

  // Box-Muller, both values used
  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // share of a unit-variance first-order section's power between two frequencies, at its own
  // update rate
  function automatic real band_share(real p, real low, real high, real rate);
    real ratio = (1.0 + p) / (1.0 - p);
    return 2.0 / PI * ($atan(ratio * $tan(PI * high / rate)) - $atan(ratio * $tan(PI * low / rate)));
  endfunction

  initial begin
    real fclk, white, flicker, corner, rate, share;
    int seed, period;
    longint unsigned scrambled;
    fclk = lodsig_params::value("fclk", 2.56e6);
    white = lodsig_params::value("noise_white", 0.0);
    flicker = lodsig_params::value("noise_flicker", 0.0);
    seed = $rtoi(lodsig_params::value("seed", 1.0));
    void'($value$plusargs("seed=%d", seed));
    scrambled = mix(longint'(seed));
    first_state = 1.0 + real'(scrambled[31:0] % 32'd2147483562);
    second_state = 1.0 + real'(scrambled[63:32] % 32'd2147483398);
    spare_ready = 0;

    white_sigma = white * $sqrt(fclk / (2.0 * BAND));

    // Corners are spaced evenly in log f over the flicker band, each section of unit variance.
    // A section is updated only every period clocks (a power of two, at least 64 updates per
    // corner period) and held in between, because updating all of them each clock would cost
    // more than the rest of the loop.
    share = 0.0;
    for (int index = 0; index < SECTIONS; index++) begin
      corner = FLICKER_LOW * (BAND / FLICKER_LOW) ** (real'(index) / (SECTIONS - 1));
      period = 1;
      while (2.0 * period * 64.0 * corner <= fclk) period *= 2;
      period_mask[index] = period - 1;
      rate = fclk / period;
      pole[index] = $exp(-2.0 * PI * corner / rate);
      drive[index] = $sqrt(1.0 - pole[index] ** 2);
      share += band_share(pole[index], FLICKER_LOW, BAND < rate / 2.0 ? BAND : rate / 2.0, rate);
    end
    flicker_scale = flicker / $sqrt(share);

    // start the bank from its stationary spread, because the 1 Hz section would take most of a
    // second to rise from zero
    flicker_sum = 0.0;
    for (int index = 0; index < SECTIONS; index++) begin
      section[index] = flicker > 0.0 ? gaussian() : 0.0;
      flicker_sum += section[index];
    end
    step = 0;
    noise = 0.0;
  end

  // kT/C and OTA noise, sampled with u in p2
  always @(negedge clk) begin
    real sum, fresh;
    sum = 0.0;
    if (white_sigma > 0.0) sum = white_sigma * gaussian();
    if (flicker_scale > 0.0) begin
      step++;
      for (int index = SECTIONS - 1; index >= 0 && (step & period_mask[index]) == 0; index--) begin
        fresh = pole[index] * section[index] + drive[index] * gaussian();
        flicker_sum += fresh - section[index];
        section[index] = fresh;
      end
      sum += flicker_scale * flicker_sum;
    end
    noise <= sum;
  end

endmodule
