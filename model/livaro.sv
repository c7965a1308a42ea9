// Livaro real-number model
`timescale 1ns / 1ps

module livaro_model;

  // clock and run
  real period;
  integer steps, cycles, seed, linear, watch_count;

  // components as built at the corner, per side, capacitors at the tuned bank code
  real r_in, r_g, r_12, r_b1, r_0;
  real c1, c2, c_a, c_0;
  real i_dac1, i_dac2, i_dac0;
  real e_dac1[0:2], e_dac2[0:2], e_dac0[0:2];

  // amplifiers: INT1 by its loaded gain, GBW and input offset, INT2 by its gain and
  // closed-loop pole
  real gain1, gbw1, vos1, gain2, pole2;

  // source resistance of the input, a side, against R_in and R_b1 in parallel
  real r_src, source_share;

  // sample-and-hold and quantizer
  real sh_gain, sh_tau, sh_delay;
  real trip[0:2];
  real cmp_delay, cmp_pole, dac1_delay, dac2_delay, dac0_delay;

  // INT1 input noise, rms a cycle at the input
  real noise_rms;

  // op-amp output swing, differential, and the integrator outputs at the release
  real swing, x1_init, y_init;

  // stimulus: components that add, each active over its own cycles
  integer parts;
  integer part_kind[0:63];
  real part_start[0:63], part_stop[0:63], part_level[0:63], part_freq[0:63], part_phase[0:63];

  // states
  real q1, x1, q2, y, y_cmp, y_last, k0, sh, master, noise;
  real cmp_decay;
  integer code, code_prev1, code_prev2, decided, end_run, watch, reset2, n, k;
  real u, t, h, v1, v2, c_sum, y_target, x1_target, i_1, i_2, i_k0, y_sample;
  real d_lin, d_lin_prev1, d_lin_prev2, early1, early2, early0;

  integer fd_stim, fd_rec, status;
  reg [1023:0] stim_file, rec_file;

  localparam real PI = 3.14159265358979;

  // draw one standard Gaussian from the seeded sequence
  function automatic real gauss(input integer unused);
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    gauss = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // input at time tt in cycles after the release, in volts differential
  function automatic real input_at(input real tt);
    integer p;
    real sum;
    sum = 0.0;
    for (p = 0; p < parts; p = p + 1)
      if (tt >= part_start[p] && tt < part_stop[p]) begin
        if (part_kind[p] == 0) sum = sum + part_level[p];
        else sum = sum + part_level[p] * $sin(2.0 * PI * part_freq[p] * tt + part_phase[p]);
      end
    input_at = sum;
  endfunction

  // differential DAC current of three units (each +-1 by its own bit) with their errors
  function automatic real dac_current(input integer units, input real unit, input real e0,
                                      input real e1, input real e2);
    real s;
    s = (units > 0 ? 1.0 + e0 : -1.0 - e0) + (units > 1 ? 1.0 + e1 : -1.0 - e1)
        + (units > 2 ? 1.0 + e2 : -1.0 - e2);
    dac_current = 2.0 * unit * s;
  endfunction

  // share of sub-step k that lies before a switching time (seconds into the period)
  function automatic real share_before(input real when, input integer k);
    real share;
    share = (when - k * h) / h;
    share_before = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
  endfunction

  // thermometer decision of the three comparators
  function automatic integer decide(input real level);
    decide = (level > trip[0]) + (level > trip[1]) + (level > trip[2]);
  endfunction

  // read a real plusarg or stop
  task automatic need(input reg [255:0] name, output real value);
    reg [511:0] pattern;
    pattern = {name, "=%f"};
    if (!$value$plusargs(pattern, value)) begin
      $display("livaro_model: missing +%0s", name);
      $fatal(1);
    end
  endtask

  initial begin
    // read the parameters
    if (!$value$plusargs("steps=%d", steps)) steps = 32;
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "livaro_model: missing +cycles");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "livaro_model: missing +seed");
    if (!$value$plusargs("linear=%d", linear)) linear = 0;
    if (!$value$plusargs("watch_count=%d", watch_count)) $fatal(1, "livaro_model: missing +watch_count");
    if (!$value$plusargs("stimulus=%s", stim_file)) $fatal(1, "livaro_model: missing +stimulus");
    if (!$value$plusargs("record=%s", rec_file)) $fatal(1, "livaro_model: missing +record");
    need("period", period);
    need("r_in", r_in); need("r_g", r_g); need("r_12", r_12); need("r_b1", r_b1); need("r_0", r_0);
    need("c1", c1); need("c2", c2); need("c_a", c_a); need("c_0", c_0);
    need("i_dac1", i_dac1); need("i_dac2", i_dac2); need("i_dac0", i_dac0);
    need("e_dac1_0", e_dac1[0]); need("e_dac1_1", e_dac1[1]); need("e_dac1_2", e_dac1[2]);
    need("e_dac2_0", e_dac2[0]); need("e_dac2_1", e_dac2[1]); need("e_dac2_2", e_dac2[2]);
    need("e_dac0_0", e_dac0[0]); need("e_dac0_1", e_dac0[1]); need("e_dac0_2", e_dac0[2]);
    need("gain1", gain1); need("gbw1", gbw1); need("vos1", vos1); need("gain2", gain2); need("pole2", pole2);
    need("r_src", r_src);
    need("sh_gain", sh_gain); need("sh_tau", sh_tau); need("sh_delay", sh_delay);
    need("trip0", trip[0]); need("trip1", trip[1]); need("trip2", trip[2]);
    need("cmp_delay", cmp_delay); need("cmp_pole", cmp_pole); need("dac1_delay", dac1_delay); need("dac2_delay", dac2_delay);
    need("dac0_delay", dac0_delay); need("noise_rms", noise_rms); need("swing", swing);
    if (!$value$plusargs("x1_init=%f", x1_init)) x1_init = 0.0;
    if (!$value$plusargs("y_init=%f", y_init)) y_init = 0.0;

    // read the stimulus: kind start stop level freq phase, one component a line
    fd_stim = $fopen(stim_file, "r");
    if (fd_stim == 0) $fatal(1, "livaro_model: cannot open the stimulus");
    parts = 0;
    while (!$feof(fd_stim) && parts < 64) begin
      status = $fscanf(fd_stim, "%d %f %f %f %f %f\n", part_kind[parts], part_start[parts],
                       part_stop[parts], part_level[parts], part_freq[parts], part_phase[parts]);
      if (status == 6) parts = parts + 1;
      else if (status != -1) $fatal(1, "livaro_model: unreadable stimulus line");
    end
    $fclose(fd_stim);
    fd_rec = $fopen(rec_file, "w");
    if (fd_rec == 0) $fatal(1, "livaro_model: cannot open the record");

    // Start from the release with the integrator outputs where the reset switches left
    // them (zero unless given), S/H and DAC0 empty, the DACs on the decisions on y = 0.
    h = period / steps;
    source_share = (r_in * r_b1 / (r_in + r_b1)) / (r_in * r_b1 / (r_in + r_b1) + r_src);
    c_sum = c2 + c_a + c_0;
    k0 = 0.0; sh = 0.0; master = 0.0;
    x1 = x1_init;
    q1 = c1 * (vos1 - x1 * (1.0 + gain1) / gain1);
    y = y_init;
    y_cmp = y;
    q2 = -y * (c_sum + gain2 * c2) / gain2;
    code_prev1 = decide(0.0);
    code_prev2 = code_prev1;
    d_lin_prev1 = 0.0;
    d_lin_prev2 = 0.0;
    end_run = 0;
    watch = 0;
    reset2 = 0;

    // The release falls on a retime edge, half a period before the first sampling edge,
    // so the run opens with the hold half of period -1.
    for (n = -1; n < cycles; n = n + 1) begin
      if (n >= 0) begin
        // sample y into the comparators and the S/H master
        y_sample = y;
        code = decide(y_cmp);
        d_lin = y_cmp / (1.5 * trip[2] - 1.5 * trip[0]) * 2.0;
        master = sh_gain * y_sample;
        noise = noise_rms * gauss(0);

        // a decision later than the retime edge leaves the previous code in the retime latch
        decided = (cmp_delay < period / 2.0) ? code : code_prev1;

        // count end codes as the logic does
        if (decided == 0 || decided == 3) begin
          if (end_run == watch_count - 1) begin
            watch = 1;
            end_run = 0;
          end else end_run = end_run + 1;
        end else end_run = 0;
        $fdisplay(fd_rec, "%0d %0d %.9e %.9e %0d %.9e", n, decided, y_sample, x1, reset2, y_cmp);
      end

      for (k = 0; k < steps; k = k + 1) begin
        if (n < 0 && k < steps / 2) continue;
        y_last = y;
        t = n + (k + 0.5) / steps;

        // the watch resets INT2 and the S/H from the falling edge for one period
        if (k == steps / 2) begin
          reset2 = watch;
          watch = 0;
        end

        // NRZ DAC code: two decisions back until each DAC's current steps, one back after it
        early1 = share_before(period / 2.0 + dac1_delay, k);
        early2 = share_before(period / 2.0 + dac2_delay, k);
        early0 = share_before(period / 2.0 + dac0_delay, k);
        if (linear != 0) begin
          i_1 = -6.0 * i_dac1 * (early1 * d_lin_prev2 + (1.0 - early1) * d_lin_prev1);
          i_2 = 6.0 * i_dac2 * (early2 * d_lin_prev2 + (1.0 - early2) * d_lin_prev1);
          i_k0 = 6.0 * i_dac0 * (early0 * d_lin_prev2 + (1.0 - early0) * d_lin_prev1);
        end else begin
          i_1 = -(early1 * dac_current(code_prev2, i_dac1, e_dac1[0], e_dac1[1], e_dac1[2])
                  + (1.0 - early1) * dac_current(code_prev1, i_dac1, e_dac1[0], e_dac1[1], e_dac1[2]));
          i_2 = early2 * dac_current(code_prev2, i_dac2, e_dac2[0], e_dac2[1], e_dac2[2])
                + (1.0 - early2) * dac_current(code_prev1, i_dac2, e_dac2[0], e_dac2[1], e_dac2[2]);
          i_k0 = early0 * dac_current(code_prev2, i_dac0, e_dac0[0], e_dac0[1], e_dac0[2])
                 + (1.0 - early0) * dac_current(code_prev1, i_dac0, e_dac0[0], e_dac0[1], e_dac0[2]);
        end
        u = source_share * input_at(t);

        // INT1: charge on C1 from R_in, the resonator R_g (fed -y) and DAC1
        v1 = q1 / c1 + x1;
        q1 = q1 + h * ((u + noise - v1) / r_in + (-y - v1) / r_g + i_1);

        // INT1 op-amp, one pole, settles towards -A*(v1 - vos1) at its GBW
        x1_target = -gain1 / (1.0 + gain1) * (q1 / c1 - vos1);
        x1 = x1_target + (x1 - x1_target) * $exp(-h * 2.0 * PI * gbw1 * (1.0 + gain1) / gain1);
        x1 = x1 > swing ? swing : (x1 < -swing ? -swing : x1);

        // DAC0 voltage across R_0, coupled into INT2 through C_0
        k0 = i_k0 * r_0 + (k0 - i_k0 * r_0) * $exp(-h / (r_0 * c_0));

        // S/H slave follows the master from its closing delay to the falling edge
        if (reset2 != 0) begin
          sh = 0.0;
          master = 0.0;
        end else if (k < steps / 2 && (k + 1) * h > sh_delay)
          sh = master + (sh - master) * $exp(-h / sh_tau);

        // INT2: charge on its summing node from R_12, the feed-in R_b1 (fed -u) and DAC2
        v2 = (q2 + c2 * y + c_a * sh + c_0 * k0) / c_sum;
        q2 = q2 + h * ((x1 - v2) / r_12 + (-u - v2) / r_b1 + i_2);

        // INT2 output settles at its loaded closed-loop pole
        y_target = -gain2 * (q2 + c_a * sh + c_0 * k0) / (c_sum + gain2 * c2);
        y = y_target + (y - y_target) * $exp(-h * 2.0 * PI * pole2);
        y = y > swing ? swing : (y < -swing ? -swing : y);

        // a watch reset shorts C2
        if (reset2 != 0) begin
          q2 = -(c_a * sh + c_0 * k0);
          y = 0.0;
        end

        // The comparators see y through their input pole. y is taken as a ramp over
        // the sub-step, so a ramp reaches them exactly one time constant late.
        cmp_decay = $exp(-h * 2.0 * PI * cmp_pole);
        y_cmp = cmp_decay * y_cmp + (1.0 - cmp_decay) * y_last
                + (y - y_last) * (1.0 - (1.0 - cmp_decay) / (h * 2.0 * PI * cmp_pole));
      end

      if (n >= 0) begin
        code_prev2 = code_prev1;
        code_prev1 = decided;
        d_lin_prev2 = d_lin_prev1;
        d_lin_prev1 = d_lin;
      end
    end
    $fclose(fd_rec);
    $finish;
  end

endmodule
