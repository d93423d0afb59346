// Real-number model of sendal-taps, solved exactly once per clock period.
module sendal_taps_model (
    input  logic clk,
    input  logic d,
    input  logic bias_en,
    input  logic range_b,
    input  real  i_test,
    output real  v_out,
    output real  v_mean
);

`include "sendal_taps_params.svh"

  localparam int  TAPS = 32;
  localparam real PERIOD = 1.0 / 24.576e6;
  localparam real PI = 3.14159265358979323846;
  localparam int  DELAY_PERIODS = 8;         // longest DELAY_S, in clocks
  localparam int  FLICKER_SECTIONS = 6;      // poles 10 Hz to 1 MHz, a decade apart
  localparam real FLICKER_LOWEST_HZ = 10.0;
  localparam int  PRESET_ITERATIONS = 40;

  // STATE
  logic [TAPS:1] taps;                       // stage k in taps[k]
  real x;                                    // voltage across Cf, y - v_s
  real u;                                    // amplifier output ahead of the output stage
  real u_before;                             // u one period earlier
  real means [0:DELAY_PERIODS];              // period means of y, newest first

  // EXACT STEP, ONE SET PER RANGE
  real phi_xx [0:1], phi_xu [0:1], phi_ux [0:1], phi_uu [0:1];
  real gamma_xi [0:1], gamma_xd [0:1], gamma_ui [0:1], gamma_ud [0:1];
  real mean_ux [0:1], mean_uu [0:1], mean_ui [0:1], mean_ud [0:1];
  int  delay_whole;
  real delay_fraction;
  bit  prepared = 1'b0;

  // NOISE
  logic [63:0] random_state;
  real spare;
  bit  spare_ready;
  real white_scale;
  real flicker [0:FLICKER_SECTIONS-1];
  real flicker_pole [0:FLICKER_SECTIONS-1];
  real flicker_gain [0:FLICKER_SECTIONS-1];
  real noise_pole [0:1];
  real noise;

  function automatic real feedback(input bit r);
    return r ? RF_B : RF_A;
  endfunction

  // Element currents of the taps now held, with the edge term of every tap that changed
  function automatic real element_current(input logic [TAPS:1] present, input logic [TAPS:1] previous);
    real total, b;
    total = 0.0;
    for (int k = 1; k <= TAPS; k++) begin
      b = present[k] ? 1.0 : 0.0;
      total += I_UNIT * (W_N[k] * b - W_P[k] * (1.0 - b));
      if (present[k] != previous[k])
        total += 0.5 * DELTA_S * I_UNIT * 0.5 * (W_N[k] + W_P[k]) / PERIOD;
    end
    return total;
  endfunction

  // The output stage's odd static curve, and its delay at the Miller node, which shortens
  // toward full scale and so adds a third harmonic that rises as f^2.
  function automatic real output_stage(input real amplifier, input real previous);
    return K3 * amplifier ** 3 + K5 * amplifier ** 5
           + (KT2 * amplifier ** 2 + KT4 * amplifier ** 4) * (amplifier - previous) / PERIOD;
  endfunction

  // DISCRETISATION
  // States X = [x; u], inputs [I; d]:
  //   Cf dx/dt = I + v_s / Rin - x / Rf,  du/dt = -wa u - wa A0 v_s,  v_s = u + d - x
  task automatic discretise(input bit r);
    real rf, wa;
    real a_xx, a_xu, a_ux, a_uu;
    real b_xi, b_xd, b_ui, b_ud;
    real mu, half, delta_sq, delta, c, s, growth, det;
    real p_xx, p_xu, p_ux, p_uu;
    real i_xx, i_xu, i_ux, i_uu;
    real m_xx, m_xu, m_ux, m_uu;
    real n_ux, n_uu;

    rf = feedback(r);
    wa = 2.0 * PI * GBW_HZ / A0;
    a_xx = -(1.0 / RIN + 1.0 / rf) / CF;
    a_xu = 1.0 / (RIN * CF);
    a_ux = wa * A0;
    a_uu = -wa * (1.0 + A0);
    b_xi = 1.0 / CF;
    b_xd = 1.0 / (RIN * CF);
    b_ui = 0.0;
    b_ud = -wa * A0;

    // Phi = e^{AT} = e^{mu T} (c 1 + s (A - mu 1)), with (A - mu 1)^2 = delta^2 1
    mu = 0.5 * (a_xx + a_uu);
    half = 0.5 * (a_xx - a_uu);
    delta_sq = half * half + a_xu * a_ux;
    if (delta_sq > 0.0) begin
      delta = $sqrt(delta_sq);
      c = $cosh(delta * PERIOD);
      s = $sinh(delta * PERIOD) / delta;
    end else if (delta_sq < 0.0) begin
      delta = $sqrt(-delta_sq);
      c = $cos(delta * PERIOD);
      s = $sin(delta * PERIOD) / delta;
    end else begin
      c = 1.0;
      s = PERIOD;
    end
    growth = $exp(mu * PERIOD);
    p_xx = growth * (c + s * half);
    p_xu = growth * s * a_xu;
    p_ux = growth * s * a_ux;
    p_uu = growth * (c - s * half);

    // A^-1
    det = a_xx * a_uu - a_xu * a_ux;
    i_xx = a_uu / det;
    i_xu = -a_xu / det;
    i_ux = -a_ux / det;
    i_uu = a_xx / det;

    // M1 = integral of e^{At} over the period = A^-1 (Phi - 1)
    m_xx = i_xx * (p_xx - 1.0) + i_xu * p_ux;
    m_xu = i_xx * p_xu + i_xu * (p_uu - 1.0);
    m_ux = i_ux * (p_xx - 1.0) + i_uu * p_ux;
    m_uu = i_ux * p_xu + i_uu * (p_uu - 1.0);

    // Row u of M2 = A^-1 (M1 - T 1), the integral of the held inputs' response
    n_ux = i_ux * (m_xx - PERIOD) + i_uu * m_ux;
    n_uu = i_ux * m_xu + i_uu * (m_uu - PERIOD);

    phi_xx[r] = p_xx;
    phi_xu[r] = p_xu;
    phi_ux[r] = p_ux;
    phi_uu[r] = p_uu;

    // Gamma = M1 B
    gamma_xi[r] = m_xx * b_xi + m_xu * b_ui;
    gamma_xd[r] = m_xx * b_xd + m_xu * b_ud;
    gamma_ui[r] = m_ux * b_xi + m_uu * b_ui;
    gamma_ud[r] = m_ux * b_xd + m_uu * b_ud;

    // Mean of u over the period
    mean_ux[r] = m_ux / PERIOD;
    mean_uu[r] = m_uu / PERIOD;
    mean_ui[r] = (n_ux * b_xi + n_uu * b_ui) / PERIOD;
    mean_ud[r] = (n_ux * b_xd + n_uu * b_ud) / PERIOD;

    noise_pole[r] = $exp(-PERIOD / (rf * CF));
  endtask

  // RANDOM SEQUENCE
  // xorshift64 from a splitmix64 seed, with Box-Muller, so every simulator draws the same numbers
  task automatic seed_random(input logic [63:0] seed);
    logic [63:0] z;
    z = seed + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    random_state = (z == 64'd0) ? 64'h2545F4914F6CDD1D : z;
    spare_ready = 1'b0;
  endtask

  task automatic uniform(output real value);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    value = (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endtask

  task automatic gaussian(output real value);
    real first, second, radius;
    if (spare_ready) begin
      value = spare;
      spare_ready = 1'b0;
    end else begin
      uniform(first);
      uniform(second);
      radius = $sqrt(-2.0 * $ln(first));
      value = radius * $cos(2.0 * PI * second);
      spare = radius * $sin(2.0 * PI * second);
      spare_ready = 1'b1;
    end
  endtask

  // OUTPUT NOISE
  // White and 1/f density at the output, S = NOISE_WHITE^2 (1 + NOISE_CORNER_HZ / f). The 1/f part
  // is a sum of independent first-order sections a decade apart, each of low-frequency density
  // NOISE_WHITE^2 NOISE_CORNER_HZ (2 ln 10 / pi) / pole, which averages to 1/f over every decade.
  // The sum of the section densities ripples by -0.27 to +0.23 dB about 1/f from 100 Hz to
  // 100 kHz and lies 0.5 dB under it at 20 Hz, near the lowest pole.
  task automatic prepare_noise();
    real pole, density, draw;
    seed_random(NOISE_SEED);
    white_scale = NOISE_WHITE * $sqrt(0.5 / PERIOD);
    for (int i = 0; i < FLICKER_SECTIONS; i++) begin
      pole = FLICKER_LOWEST_HZ * 10.0 ** i;
      density = NOISE_WHITE ** 2 * NOISE_CORNER_HZ * 2.0 * $ln(10.0) / PI / pole;
      flicker_pole[i] = $exp(-2.0 * PI * pole * PERIOD);
      flicker_gain[i] = (1.0 - flicker_pole[i]) * $sqrt(0.5 * density / PERIOD);
      flicker[i] = 0.0;
    end

    // Start each section from its stationary spread, because the 10 Hz one settles over 16 ms
    if (NOISE_WHITE != 0.0)
      for (int i = 0; i < FLICKER_SECTIONS; i++) begin
        gaussian(draw);
        flicker[i] = draw * flicker_gain[i] / $sqrt(1.0 - flicker_pole[i] ** 2);
      end
    noise = 0.0;
  endtask

  task automatic next_noise(input bit r);
    real total, draw;
    if (NOISE_WHITE == 0.0) begin
      noise = 0.0;
    end else begin
      gaussian(draw);
      total = white_scale * draw;
      for (int i = 0; i < FLICKER_SECTIONS; i++) begin
        gaussian(draw);
        flicker[i] = flicker_pole[i] * flicker[i] + flicker_gain[i] * draw;
        total += flicker[i];
      end

      // feedback pole
      noise = noise_pole[r] * noise + (1.0 - noise_pole[r]) * total;
    end
  endtask

  // SET-UP
  task automatic prepare();
    real delay_periods;
    if (!prepared) begin
      discretise(1'b0);
      discretise(1'b1);
      delay_periods = DELAY_S / PERIOD;
      if (!(delay_periods >= 0.0 && delay_periods < DELAY_PERIODS))
        $fatal(1, "DELAY_S = %g s lies outside 0 to %0d clock periods", DELAY_S, DELAY_PERIODS);
      delay_whole = int'($floor(delay_periods));
      delay_fraction = delay_periods - delay_whole;
      prepare_noise();
      prepared = 1'b1;
    end
  endtask

  task automatic turn_off();
    x = 0.0;
    u = 0.0;
    u_before = 0.0;
    for (int j = 0; j <= DELAY_PERIODS; j++)
      means[j] = 0.0;
  endtask

  initial
    prepare();

  // PRESET
  // Loads the register and settles the loop on that pattern with no transitions, as an operating
  // point would. The DC balance g u + dist(u) / Rf = I is solved by Newton's method.
  task automatic preset(input logic [TAPS:1] bits);
    real rf, conductance, current, distortion, slope, residual, y;
    prepare();
    taps = bits;
    if (!bias_en) begin
      turn_off();
      v_out = 0.0;
      v_mean = 0.0;
      return;
    end

    rf = feedback(range_b);
    conductance = (1.0 + 1.0 / A0) / rf + 1.0 / (A0 * RIN);
    current = element_current(bits, bits);
    u = current / conductance;
    for (int iteration = 0; iteration < PRESET_ITERATIONS; iteration++) begin
      slope = conductance + (3.0 * K3 * u ** 2 + 5.0 * K5 * u ** 4) / rf;
      u -= (conductance * u + output_stage(u, u) / rf - current) / slope;
    end
    distortion = output_stage(u, u);
    u_before = u;
    residual = conductance * u + distortion / rf - current;
    if (!(residual * residual <= 1e-24 * current * current + 1e-36))
      $fatal(1, "preset did not settle: residual %g A", residual);

    x = u + distortion + u / A0;
    y = u + distortion;
    for (int j = 0; j <= DELAY_PERIODS; j++)
      means[j] = y;
    v_out = y;
    v_mean = y;
  endtask

  // SHIFT REGISTER
  always @(posedge clk)
    taps <= {taps[TAPS-1:1], d};

  // LOOP, ONE PERIOD PER RISING EDGE
  // The register block above updates taps only after this one has read them, so taps here is
  // the pattern of the period that ends and stages the one that starts.
  // v_out carries the step of the newly held d before the loop has answered it, so distortion
  // must be read on v_mean. In the model tests' cubic case, its HD3 at 2 and 20 kHz reads 2.1 dB
  // above that of v_mean.
  always @(posedge clk or negedge bias_en) begin : step
    logic [TAPS:1] stages;
    bit r;
    real current, distortion, mean_y, x_next, u_next;

    if (!bias_en) begin
      turn_off();
      v_out <= 0.0;
      v_mean <= 0.0;
    end else begin
      stages = {taps[TAPS-1:1], d};
      r = range_b;
      current = element_current(stages, taps) + i_test;
      distortion = output_stage(u, u_before);

      mean_y = mean_ux[r] * x + mean_uu[r] * u + mean_ui[r] * current
               + mean_ud[r] * distortion + distortion;
      x_next = phi_xx[r] * x + phi_xu[r] * u + gamma_xi[r] * current + gamma_xd[r] * distortion;
      u_next = phi_ux[r] * x + phi_uu[r] * u + gamma_ui[r] * current + gamma_ud[r] * distortion;

      for (int j = DELAY_PERIODS; j > 0; j--)
        means[j] = means[j - 1];
      means[0] = mean_y;

      next_noise(r);
      v_out <= u + distortion + noise;
      v_mean <= (1.0 - delay_fraction) * means[delay_whole] + delay_fraction * means[delay_whole + 1] + noise;
      x = x_next;
      u_before = u;
      u = u_next;
    end
  end

endmodule
