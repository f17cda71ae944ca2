`timescale 1ns/1ps

module saplow_ctrl_tb;

  // SETTINGS
  localparam real PERIOD       = 25.0;
  localparam real HALF         = PERIOD / 2.0;
  localparam int  WAKE_PERIODS = 40;  // must equal the RTL's
  localparam int  MODE_PERIODS = 2;   // must equal the RTL's
  localparam real TOLERANCE    = 5e-3;
  localparam real AMPLITUDE    = 0.45;
  localparam real VCM          = 1.65;
  localparam real READ_NS      = HALF - 0.2;  // held output read this long after CLK falls
  localparam real LAUNCH_NS    = 1.0;  // outputs may move this long after CLK falls
  localparam real SOURCE_NS    = 3.0;  // mode and hold_exp register's clock-to-output

  // DUT AND MODEL
  logic       clk = 1'b1;
  logic       rst_n;  // x until the first statement, so that its fall is an edge
  logic [1:0] mode = 2'b00;
  logic [2:0] hold_exp = 3'd0;
  wire        trk, nr_en, pd, sample_valid;
  real        vinp = VCM, vinn = VCM;
  real        voutp, voutn;

  saplow_ctrl dut (
    .clk(clk), .rst_n(rst_n), .mode(mode), .hold_exp(hold_exp),
    .trk(trk), .nr_en(nr_en), .pd(pd), .sample_valid(sample_valid)
  );

  saplow_th model (
    .clk(clk), .trk(trk), .nr_en(nr_en), .pd(pd),
    .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn)
  );

  always #(HALF) clk = ~clk;

  // MODEL WAKE-UP
  // The model's outputs stay at 0 V for +T_WAKE_NS after pd falls. It must wake after the
  // read of the sample one period short of WAKE_PERIODS (so that a sample marked valid
  // too early reads 0 V) and by the edge of the first valid one.
  real t_wake_ns = -1.0;

  initial begin
    if (!$value$plusargs("T_WAKE_NS=%f", t_wake_ns)
        || t_wake_ns <= (WAKE_PERIODS - 1) * PERIOD + READ_NS || t_wake_ns > WAKE_PERIODS * PERIOD) begin
      $display("FAIL: +T_WAKE_NS=%0.1f is outside (%0.1f, %0.1f] ns", t_wake_ns,
               (WAKE_PERIODS - 1) * PERIOD + READ_NS, WAKE_PERIODS * PERIOD);
      $display("failures = 1");
      $finish;
    end
  end

  // INPUT
  // A sampled sine that steps at each CLK rise, so the level at a falling edge is never
  // in a race with the model's sampling, and a stale sample differs from a fresh one.
  int  step = 0;
  real vin_now = 0.0;

  always @(posedge clk) begin
    step    = step + 1;
    vin_now = AMPLITUDE * $sin(2.0 * 3.14159265358979 * step * 13.0 / 97.0 + 0.3);
    vinp    = VCM + vin_now / 2.0;
    vinn    = VCM - vin_now / 2.0;
  end

  // FAILURES
  int failures = 0;

  task automatic fail(input string text);
    failures++;
    $display("FAIL %0.1f ns: %s", $realtime, text);
  endtask

  // OUTPUTS MOVE ONLY AT CLK FALLING EDGES
  realtime t_fall = -1.0e9;
  realtime t_reset_fall = -1.0e9;
  logic    started = 1'b0;

  always @(negedge clk) t_fall = $realtime;
  always @(negedge rst_n) t_reset_fall = $realtime;

  always @(trk or nr_en or pd or sample_valid) begin
    if (started && rst_n !== 1'b0 && $realtime != t_reset_fall
        && !($realtime >= t_fall && $realtime < t_fall + LAUNCH_NS))
      fail($sformatf("output moved away from a CLK falling edge (trk %b nr_en %b pd %b sample_valid %b)",
                     trk, nr_en, pd, sample_valid));
  end

  // REFERENCE
  logic [1:0] ref_mode_last = 2'b00;
  logic [2:0] ref_hold_last = 3'd0;
  logic       ref_trk_last  = 1'b1;
  int         frame_position = 0;
  int         since_change   = 0;
  int         since_wake     = 0;
  int         edge_count     = 0;
  int         wake_edge      = -1;
  int         change_edge    = -1;
  int         checked_samples [4] = '{0, 0, 0, 0};
  int         holds_seen     = 0;

  // held sample waiting for its read at the end of its hold
  logic       pending = 1'b0;
  real        pending_vin;
  int         pending_edge;
  logic [1:0] pending_mode;

  always @(negedge rst_n) begin
    ref_mode_last  = 2'b00;
    ref_hold_last  = 3'd0;
    ref_trk_last   = 1'b1;
    frame_position = 0;
    pending        = 1'b0;
  end

  always @(negedge clk) begin : edge_check
    logic [1:0] m;
    logic [2:0] h;
    logic       changed, sampling;
    logic       want_trk, want_nr_en, want_pd, want_valid;
    real        vin_edge;
    int         frame_length;

    m        = mode;
    h        = hold_exp;
    vin_edge = vin_now;
    edge_count++;

    if (rst_n === 1'b1) begin
      changed  = (m != ref_mode_last) || (h != ref_hold_last);
      sampling = ref_trk_last;

      since_change = changed ? 0 : since_change + 1;
      if (m == 2'b00)
        since_wake = -1;
      else if (ref_mode_last == 2'b00)
        since_wake = 0;
      else
        since_wake = since_wake + 1;
      // a change ends the hold of a marked sample at the edge that captures it
      if (changed) begin
        change_edge = edge_count;
        pending     = 1'b0;
      end
      if (m != 2'b00 && ref_mode_last == 2'b00) wake_edge = edge_count;

      // single-shot frame: track once, then 2^h periods of hold
      frame_length = (1 << h) + 1;
      if (m != 2'b11 || changed)
        frame_position = 0;
      else
        frame_position = (frame_position + 1) % frame_length;

      want_pd    = (m == 2'b00);
      want_nr_en = (m == 2'b01) || (m == 2'b11);
      want_trk   = (m != 2'b11) || (frame_position == 0);
      want_valid = (m != 2'b00) && sampling
                   && since_change >= MODE_PERIODS && since_wake >= WAKE_PERIODS;

      ref_mode_last = m;
      ref_hold_last = h;
      ref_trk_last  = want_trk;
    end else begin
      want_pd = 1'b1; want_nr_en = 1'b0; want_trk = 1'b1; want_valid = 1'b0;
    end

    #(LAUNCH_NS);

    if (pd !== want_pd)
      fail($sformatf("mode %b: pd %b, expected %b", m, pd, want_pd));
    if (nr_en !== want_nr_en)
      fail($sformatf("mode %b: nr_en %b, expected %b", m, nr_en, want_nr_en));
    if (trk !== want_trk)
      fail($sformatf("mode %b hold_exp %0d: trk %b, expected %b", m, h, trk, want_trk));
    if (sample_valid !== want_valid) begin
      if (want_valid)
        fail($sformatf("mode %b: sample_valid low %0d periods after pd fell, %0d after the last change (expected high)",
                       m, edge_count - wake_edge, edge_count - change_edge));
      else
        fail($sformatf("mode %b: sample_valid high %0d periods after pd fell, %0d after the last change (expected low)",
                       m, edge_count - wake_edge, edge_count - change_edge));
    end

    if (rst_n === 1'b1 && sample_valid === 1'b1) begin
      if (want_valid && (edge_count - change_edge == MODE_PERIODS || edge_count - wake_edge == WAKE_PERIODS))
        $display("info %0.1f ns: mode %b first valid sample %0d periods after pd fell, %0d after the last change",
                 $realtime, m, edge_count - wake_edge, edge_count - change_edge);
      pending      = 1'b1;
      pending_vin  = vin_edge;
      pending_edge = edge_count;
      pending_mode = m;
    end

    // held output just before CLK rises; a track phase ends the hold when trk is high
    #(READ_NS - LAUNCH_NS);
    if (pending) begin
      if ($abs((voutp - voutn) - pending_vin) > TOLERANCE)
        fail($sformatf("mode %b: held %0.4f V, %0d periods after its sampling edge, input there %0.4f V",
                       pending_mode, voutp - voutn, edge_count - pending_edge, pending_vin));
      if (trk === 1'b1) begin
        checked_samples[pending_mode]++;
        if (pending_mode == 2'b11 && edge_count - pending_edge == (1 << h)) holds_seen++;
        pending = 1'b0;
      end
    end
  end

  // SINGLE-SHOT HOLD LENGTH ON THE DUT'S OWN TRK
  int zeros = 0;
  int hold_start_change = -1;

  always @(negedge clk) begin
    #(LAUNCH_NS);
    if (mode === 2'b11 && rst_n === 1'b1 && pd === 1'b0) begin
      if (trk === 1'b0) begin
        if (zeros == 0) hold_start_change = change_edge;
        zeros++;
      end else if (zeros > 0) begin
        if (hold_start_change == change_edge && change_edge != edge_count && zeros != (1 << hold_exp))
          fail($sformatf("single-shot hold of %0d periods, expected %0d", zeros, 1 << hold_exp));
        zeros = 0;
      end
    end else begin
      zeros = 0;
    end
  end

  // STIMULUS
  // mode and hold_exp move SOURCE_NS after a falling edge, as from a register of that edge
  task automatic apply(input logic [1:0] m, input logic [2:0] h, input int periods);
    mode     = m;
    hold_exp = h;
    repeat (periods) @(negedge clk);
    #(SOURCE_NS);
  endtask

  // every ordered pair of the four modes once: 01 12 23 30 02 21 13 32 20 03 31 10
  logic [1:0] walk [13] = '{2'd0, 2'd1, 2'd2, 2'd3, 2'd0, 2'd2, 2'd1, 2'd3, 2'd2, 2'd0, 2'd3, 2'd1, 2'd0};
  int         walk_exp [2] = '{0, 3};

  initial begin
    rst_n = 1'b0;
    #1 started = 1'b1;
    repeat (4) @(negedge clk);
    #(SOURCE_NS);
    rst_n = 1'b1;
    apply(2'b00, 3'd0, 5);

    // MODE WALK
    foreach (walk_exp[j])
      foreach (walk[i])
        apply(walk[i], walk_exp[j], 70);

    // HOLD_EXP CHANGES
    apply(2'b11, 3'd3, 70);
    apply(2'b11, 3'd7, 300);
    apply(2'b11, 3'd1, 30);
    apply(2'b01, 3'd1, 20);
    apply(2'b01, 3'd5, 20);

    // CHANGE DURING WAKE-UP AND A ONE-PERIOD POWER-DOWN
    apply(2'b00, 3'd0, 10);
    apply(2'b01, 3'd0, 10);
    apply(2'b10, 3'd0, 60);
    apply(2'b00, 3'd0, 1);
    apply(2'b01, 3'd0, 60);

    // RESET IN THE MIDDLE OF A RUN
    #4 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #(SOURCE_NS) rst_n = 1'b1;
    apply(2'b01, 3'd0, 60);
    apply(2'b11, 3'd2, 40);
    apply(2'b00, 3'd0, 5);

    // COVERAGE
    if (checked_samples[1] < 100) fail($sformatf("only %0d valid samples checked in mode 01", checked_samples[1]));
    if (checked_samples[2] < 100) fail($sformatf("only %0d valid samples checked in mode 10", checked_samples[2]));
    if (checked_samples[3] < 10)  fail($sformatf("only %0d valid samples checked in mode 11", checked_samples[3]));
    if (holds_seen < 5)           fail($sformatf("only %0d full single-shot holds checked", holds_seen));
    $display("checked samples: mode 01 %0d, mode 10 %0d, mode 11 %0d (full holds %0d)",
             checked_samples[1], checked_samples[2], checked_samples[3], holds_seen);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
