// Records held samples of the track-and-hold model for a tone or a zero input.
`timescale 1ps / 1ps

module saplow_th_tb;

  localparam real VCM = 1.65, PI = 3.141592653589793;
  localparam integer T_CLK = 25000;  // ps, 40 MS/s

  // RECORD SETTINGS (plusargs)
  integer count = 4096;     // held samples
  integer cycles = 0;       // tone periods in the record; 0 = zero input
  integer nr = 1;           // nr_en
  integer skip = 4;         // periods before the record
  real amplitude = 1.0;     // V differential peak
  real t_ap;               // s, the model's aperture delay in the recorded mode
  reg [1023:0] out_file;

  reg clk = 1'b1, trk = 1'b1, nr_en = 1'b1, pd = 1'b0;
  real vinp = VCM, vinn = VCM, voutp, voutn;
  integer fd, n;

  saplow_th dut (
    .clk(clk), .trk(trk), .nr_en(nr_en), .pd(pd),
    .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn)
  );

  // Input set 1 ps ahead of each sampling instant to its value there: the model reads it
  // only at that instant, so the record is exact with no fine input grid.
  always @(negedge clk) begin : input_drive
    real t, v;
    t_ap = (nr != 0) ? dut.t_ap_nr : dut.t_ap_conv;
    if (t_ap * 1e12 < 2.0) t_ap = 2e-12;
    #($rtoi(t_ap * 1e12) - 1);
    t = ($realtime + 1.0) * 1e-12;
    v = (cycles == 0) ? 0.0
      : amplitude * $sin(2.0 * PI * cycles * t / (count * T_CLK * 1e-12));
    vinp = VCM + 0.5 * v;
    vinn = VCM - 0.5 * v;
  end

  initial begin
    void'($value$plusargs("COUNT=%d", count));
    void'($value$plusargs("CYCLES=%d", cycles));
    void'($value$plusargs("NR=%d", nr));
    void'($value$plusargs("AMPLITUDE=%f", amplitude));
    if (!$value$plusargs("OUT=%s", out_file)) out_file = "held.txt";
    nr_en = (nr != 0);
    fd = $fopen(out_file, "w");
    if (fd == 0) begin
      $display("saplow_th_tb: cannot open the record file");
      $finish;
    end
    // Read each hold 1 ps before clk rises.
    for (n = -skip; n < count; n = n + 1) begin
      #(T_CLK / 2) clk = 1'b0;
      #(T_CLK / 2 - 1);
      if (n >= 0) $fdisplay(fd, "%.9e", voutp - voutn);
      #1 clk = 1'b1;
    end
    $fclose(fd);
    $display("gain = %.9f", dut.gain);
    $display("ratio_nr_equation = %.6f", dut.ratio_nr);
    $display("ratio_conv_equation = %.6f", dut.ratio_conv);
    $display("sigma_nr_v = %.6e", dut.sigma_nr);
    $display("tau_hold_ns = %.4f", dut.tau * 1e9);
    $display("aperture_ns = %.4f", ((nr != 0) ? dut.t_ap_nr : dut.t_ap_conv) * 1e9);
    $finish;
  end

endmodule
