// Real-number model of the Saplow track-and-hold.
`timescale 1ps / 1ps

module saplow_th (
  input  wire clk,
  input  wire trk,
  input  wire nr_en,
  input  wire pd,
  input  real vinp, vinn,
  output real voutp, voutn
);

  // CONSTANTS
  localparam real K_B = 1.380649e-23;
  localparam real VCM = 1.65;

  // BLOCK PARAMETERS (plusargs; defaults are the typical corner's block figures)
  real gm      = 5.84e-3;   // S, one device of the pair at its track point
  real gds     = 0.175e-3;  // S, its output conductance
  real gamma   = 0.99;      // S_id/(4kT gm), white part (gate resistance included)
  real f_knee  = 1.96e6;    // Hz, the pair's flicker corner
  real s_ig    = 2.0e-24;   // A^2/Hz, the pair's induced gate noise at 1 GHz (rises as f^2)
  real r_l     = 1983.0;    // Ohm
  real r_fb    = 5656.0;    // Ohm
  real r_on_in = 21.8;      // Ohm, S_IN at VCM
  real r_on_fb = 246.0;     // Ohm, S_FB at X's common mode
  real r_on_by = 246.0;     // Ohm, S_BY (conventional mode)
  real r_s     = 50.0;      // Ohm, source per side
  real cs      = 1.0e-12;   // F, the sampling capacitor
  real cp      = 0.577e-12; // F, C_X - Cs with Y held (hold configuration)
  real cgd     = 40.8e-15;  // F, the pair's gate-drain capacitance (inside Cp)
  real c_y     = 87e-15;    // F, Y to ground
  real c_w     = 54e-15;    // F, W (R_FB's far end) to ground
  real temp_c  = 27.0;
  real a0      = 1.3e4;     // hold OTA gain from X to the outputs at DC
  real f_u     = 171e6;     // Hz, hold loop crossover (beta * A_OTA)
  real slew    = 0.5;       // V/ns, differential
  real vn_hold = 160e-6;    // V rms differential, hold-phase output noise
  real t_ap    = -1.0;      // s, aperture delay from clk's fall; < 0: from the track loop
  real t_ap_nr, t_ap_conv;  // s, in use for each mode
  real t_wake_ns = 1000.0;
  real t_step  = 50.0;      // ps, output update while the hold loop settles
  integer noise_on = 1;
  integer hold_noise_on = 1;
  integer seed = 1;

  // DERIVED FIGURES
  real kt, beta, gain, tau, ratio_nr, ratio_conv, sigma_nr, sigma_conv;

  // TRACK-PHASE SAMPLED NOISE
  // One half circuit in track. The held output carries the charge q that crossed S_FB
  // onto the island X, over Cs. P is folded into X: the source R = R_s + R_on,in in series
  // with Cs gives X the admittance y_s = sCs/(1 + sRCs) to the source's noise.
  // Nodes X, Y (pair drain) and W (between R_FB and S_FB); g_f = 1/R_FB (R_FB || R_on,by
  // in conventional mode), g_sw = 1/R_on,fb, g_L = 1/R_L + g_ds:
  //   X:  (y_s + sCp + g_sw) v_x - sCgd v_y - g_sw v_w                   = i_x
  //   Y:  (g_m - sCgd) v_x + (g_L + g_f + s(Cgd + C_Y)) v_y - g_f v_w    = i_y
  //   W:  -g_sw v_x - g_f v_y + (g_f + g_sw + sC_W) v_w                  = i_w
  //   q/Cs = (g_sw (v_w - v_x) + i_sw) / (s Cs)
  // Sources, one-sided densities, with their injections (i_x, i_y, i_w; i_sw):
  //   source and S_IN   4kT R                              (y_s e, 0, 0; 0)
  //   pair and R_L      4kT (gamma g_m (1 + f_k/f) + 1/R_L)  (0, 1, 0; 0)
  //   R_FB              4kT g_f                            (0, -1, 1; 0)
  //   S_FB              4kT g_sw                           (1, 0, -1; 1)
  //   pair's gate       S_ig (f / 1 GHz)^2                 (1, 0, 0; 0)
  // Ratio = integral over 10 kHz..100 GHz of the summed |q/Cs|^2 S, over kT/Cs (per side;
  // the halves are independent, so the differential ratio to 2kT/Cs is the same).
  // With Cgd = C_Y = C_W = 0 and R -> 0 it is the architecture's first-order formula
  // (C_X/Cs)(gamma A R_L + R_L + R_F)/((1+A)(R_L+R_F)), plus R G Cs/(C_X + R G Cs), with
  // R_F = R_FB + R_on,fb.
  // C_W matters: S_FB's noise on W's capacitance is a kT/C_W charge of its own.
  localparam real F_LO = 10e3, F_HI = 100e9, TWO_PI = 6.283185307179586;
  localparam integer PER_DECADE = 40;

  real m_re[0:2][0:3], m_im[0:2][0:3];  // admittance matrix with the injection column
  real h_re, h_im;                       // q/Cs per unit injection, from the last h2 call

  function real h2(input real w, input integer src, input real r_f);
    real r, g_f, g_sw, g_l, d, ys_re, ys_im, u_re, u_im, p_re, p_im, t_re, t_im, den;
    real vx_re, vx_im, vw_re, vw_im;
    real x_re[0:2], x_im[0:2];
    integer i, j, k, best;
    begin
      r = r_s + r_on_in;
      g_f = 1.0 / r_f;
      g_sw = 1.0 / r_on_fb;
      g_l = 1.0 / r_l + gds;
      d = 1.0 + (w * r * cs) * (w * r * cs);
      ys_re = w * w * r * cs * cs / d;
      ys_im = w * cs / d;
      m_re[0][0] = ys_re + g_sw;  m_im[0][0] = ys_im + w * cp;
      m_re[0][1] = 0.0;           m_im[0][1] = -w * cgd;
      m_re[0][2] = -g_sw;         m_im[0][2] = 0.0;
      m_re[1][0] = gm;            m_im[1][0] = -w * cgd;
      m_re[1][1] = g_l + g_f;     m_im[1][1] = w * (cgd + c_y);
      m_re[1][2] = -g_f;          m_im[1][2] = 0.0;
      m_re[2][0] = -g_sw;         m_im[2][0] = 0.0;
      m_re[2][1] = -g_f;          m_im[2][1] = 0.0;
      m_re[2][2] = g_f + g_sw;    m_im[2][2] = w * c_w;
      for (i = 0; i < 3; i = i + 1) begin
        m_re[i][3] = 0.0;
        m_im[i][3] = 0.0;
      end
      case (src)
        0: begin m_re[0][3] = ys_re; m_im[0][3] = ys_im; end
        1: m_re[1][3] = 1.0;
        2: begin m_re[1][3] = -1.0; m_re[2][3] = 1.0; end
        3: begin m_re[0][3] = 1.0; m_re[2][3] = -1.0; end
        default: m_re[0][3] = 1.0;
      endcase
      // Gaussian elimination with partial pivoting
      for (k = 0; k < 3; k = k + 1) begin
        best = k;
        for (i = k + 1; i < 3; i = i + 1)
          if (m_re[i][k] ** 2 + m_im[i][k] ** 2 > m_re[best][k] ** 2 + m_im[best][k] ** 2)
            best = i;
        for (j = 0; j < 4; j = j + 1) begin
          t_re = m_re[k][j]; m_re[k][j] = m_re[best][j]; m_re[best][j] = t_re;
          t_im = m_im[k][j]; m_im[k][j] = m_im[best][j]; m_im[best][j] = t_im;
        end
        for (i = k + 1; i < 3; i = i + 1) begin
          den = m_re[k][k] ** 2 + m_im[k][k] ** 2;
          p_re = (m_re[i][k] * m_re[k][k] + m_im[i][k] * m_im[k][k]) / den;
          p_im = (m_im[i][k] * m_re[k][k] - m_re[i][k] * m_im[k][k]) / den;
          for (j = k; j < 4; j = j + 1) begin
            m_re[i][j] = m_re[i][j] - (p_re * m_re[k][j] - p_im * m_im[k][j]);
            m_im[i][j] = m_im[i][j] - (p_re * m_im[k][j] + p_im * m_re[k][j]);
          end
        end
      end
      for (i = 2; i >= 0; i = i - 1) begin
        t_re = m_re[i][3];
        t_im = m_im[i][3];
        for (j = i + 1; j < 3; j = j + 1) begin
          t_re = t_re - (m_re[i][j] * x_re[j] - m_im[i][j] * x_im[j]);
          t_im = t_im - (m_re[i][j] * x_im[j] + m_im[i][j] * x_re[j]);
        end
        den = m_re[i][i] ** 2 + m_im[i][i] ** 2;
        x_re[i] = (t_re * m_re[i][i] + t_im * m_im[i][i]) / den;
        x_im[i] = (t_im * m_re[i][i] - t_re * m_im[i][i]) / den;
      end
      // q/Cs = (g_sw (v_w - v_x) + i_sw) / (jw Cs)
      u_re = g_sw * (x_re[2] - x_re[0]) + (src == 3 ? 1.0 : 0.0);
      u_im = g_sw * (x_im[2] - x_im[0]);
      h_re = u_im / (w * cs);
      h_im = -u_re / (w * cs);
      h2 = (u_re * u_re + u_im * u_im) / ((w * cs) * (w * cs));
    end
  endfunction

  function real density(input real f, input real r_f);
    real w;
    begin
      w = TWO_PI * f;
      density = h2(w, 0, r_f) * 4.0 * kt * (r_s + r_on_in)
              + h2(w, 1, r_f) * 4.0 * kt * (gamma * gm * (1.0 + f_knee / f) + 1.0 / r_l)
              + h2(w, 2, r_f) * 4.0 * kt / r_f
              + h2(w, 3, r_f) * 4.0 * kt / r_on_fb
              + h2(w, 4, r_f) * s_ig * (f / 1e9) * (f / 1e9);
    end
  endfunction

  function real track_ratio(input real r_f);
    real f0, f1, s0, s1, sum;
    integer k, n;
    begin
      n = PER_DECADE * $rtoi($log10(F_HI / F_LO) + 0.5);
      sum = 0.0;
      f0 = F_LO;
      s0 = density(f0, r_f);
      for (k = 1; k <= n; k = k + 1) begin
        f1 = F_LO * 10.0 ** (1.0 * k / PER_DECADE);
        s1 = density(f1, r_f);
        sum = sum + 0.5 * (s0 + s1) * (f1 - f0);
        f0 = f1;
        s0 = s1;
      end
      track_ratio = sum / (kt / cs);
    end
  endfunction

  // APERTURE DELAY
  // The sampled charge follows the source through the same equations (injection 0 is the
  // source's; the charge crossing S_FB is -Cs e at DC): its phase at 1 MHz gives the
  // group delay from the sampling edge, because the track loop leaves a residual on X in
  // quadrature with the input.
  function real loop_delay(input real r_f);
    real w, unused;
    begin
      w = TWO_PI * 1e6;
      unused = h2(w, 0, r_f);
      loop_delay = -$atan2(-h_im, -h_re) / w;
    end
  endfunction

  initial begin
    void'($value$plusargs("GM=%f", gm));
    void'($value$plusargs("GDS=%f", gds));
    void'($value$plusargs("GAMMA=%f", gamma));
    void'($value$plusargs("F_KNEE=%f", f_knee));
    void'($value$plusargs("S_IG=%f", s_ig));
    void'($value$plusargs("R_L=%f", r_l));
    void'($value$plusargs("R_FB=%f", r_fb));
    void'($value$plusargs("R_ON_IN=%f", r_on_in));
    void'($value$plusargs("R_ON_FB=%f", r_on_fb));
    void'($value$plusargs("R_ON_BY=%f", r_on_by));
    void'($value$plusargs("R_S=%f", r_s));
    void'($value$plusargs("CS=%f", cs));
    void'($value$plusargs("CP=%f", cp));
    void'($value$plusargs("CGD=%f", cgd));
    void'($value$plusargs("C_Y=%f", c_y));
    void'($value$plusargs("C_W=%f", c_w));
    void'($value$plusargs("TEMP=%f", temp_c));
    void'($value$plusargs("A0=%f", a0));
    void'($value$plusargs("F_U=%f", f_u));
    void'($value$plusargs("SLEW=%f", slew));
    void'($value$plusargs("VN_HOLD=%f", vn_hold));
    void'($value$plusargs("T_AP=%f", t_ap));
    void'($value$plusargs("T_WAKE_NS=%f", t_wake_ns));
    void'($value$plusargs("T_STEP=%f", t_step));
    void'($value$plusargs("NOISE=%d", noise_on));
    void'($value$plusargs("HOLD_NOISE=%d", hold_noise_on));
    void'($value$plusargs("SEED=%d", seed));
    kt = K_B * (temp_c + 273.15);
    beta = cs / (cs + cp);
    gain = 1.0 / (1.0 + 1.0 / (a0 * beta));  // 1 - (1 + Cp/Cs)/A0
    tau = 1.0 / (TWO_PI * f_u);
    ratio_nr = track_ratio(r_fb);
    // conventional: S_BY shorts R_FB
    ratio_conv = track_ratio(1.0 / (1.0 / r_fb + 1.0 / r_on_by));
    sigma_nr = $sqrt(ratio_nr * 2.0 * kt / cs);
    sigma_conv = $sqrt(ratio_conv * 2.0 * kt / cs);
    t_ap_nr = (t_ap < 0.0) ? loop_delay(r_fb) : t_ap;
    t_ap_conv = (t_ap < 0.0) ? loop_delay(1.0 / (1.0 / r_fb + 1.0 / r_on_by)) : t_ap;
  end

  // CONTROL LATCHES (transparent while clk is low)
  reg trk_q = 1'b1, nr_q = 1'b1;

  // SAMPLE AND HOLD
  real v_held = 0.0;     // differential, settling
  real v_target = 0.0;
  real v_sample = 0.0;
  reg holding = 1'b0;    // the output shows v_held (hold, or a skipped track)
  real step;

  function real gauss(input real sigma);
    begin
      gauss = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    end
  endfunction

  // Track: outputs shorted, OTA reset; a skipped track keeps the held value.
  always @(posedge clk) begin
    trk_q = trk;
    nr_q = nr_en;
    if (trk_q) holding = 1'b0;
  end

  // Sampling edge: S_FB opens after the aperture delay; the island's charge holds the
  // input and the track-phase noise, the OTA adds its gain error and hold noise.
  always @(negedge clk) if (trk_q) begin
    #((nr_q ? t_ap_nr : t_ap_conv) * 1e12);
    v_sample = vinp - vinn;
    if (noise_on != 0) v_sample = v_sample + gauss(nr_q ? sigma_nr : sigma_conv);
    v_target = gain * v_sample;
    if (noise_on != 0 && hold_noise_on != 0) v_target = v_target + gauss(vn_hold);
    v_held = 0.0;
    holding = 1'b1;
    // Hold loop: linear settling with tau, limited to the slew rate.
    while (holding && (v_target - v_held > 1e-7 || v_held - v_target > 1e-7)) begin
      step = (v_target - v_held) * (1.0 - $exp(-t_step * 1e-12 / tau));
      if (step > slew * t_step * 1e-3) step = slew * t_step * 1e-3;
      if (step < -slew * t_step * 1e-3) step = -slew * t_step * 1e-3;
      v_held = v_held + step;
      #(t_step);
    end
  end

  // POWER-DOWN AND WAKE
  // Powered at time zero when pd starts low; after each fall of pd the outputs stay
  // at 0 V for T_WAKE_NS (a rise of pd within that time restarts the count).
  reg awake = 1'b1;
  integer pd_epoch = 0;
  always @(posedge pd) begin
    pd_epoch = pd_epoch + 1;
    awake = 1'b0;
  end
  always @(negedge pd) begin : wake
    integer my_epoch;
    pd_epoch = pd_epoch + 1;
    my_epoch = pd_epoch;
    awake = 1'b0;
    #(t_wake_ns * 1e3);
    if (my_epoch == pd_epoch) awake = 1'b1;
  end

  // OUTPUTS
  always @* begin
    if (pd !== 1'b0 || !awake) begin
      voutp = 0.0;
      voutn = 0.0;
    end else if (holding) begin
      voutp = VCM + 0.5 * v_held;
      voutn = VCM - 0.5 * v_held;
    end else begin
      voutp = VCM;
      voutn = VCM;
    end
  end

endmodule
