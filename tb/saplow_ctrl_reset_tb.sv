`timescale 1ns/1ps

module saplow_ctrl_reset_tb;

  localparam real HALF = 12.5;

  logic       clk = 1'b1;
  logic       rst_n;  // x until the first statement, so that its fall is an edge
  logic [1:0] mode = 2'b00;
  logic [2:0] hold_exp = 3'd0;
  wire        trk, nr_en, pd, sample_valid;

  saplow_ctrl dut (
    .clk(clk), .rst_n(rst_n), .mode(mode), .hold_exp(hold_exp),
    .trk(trk), .nr_en(nr_en), .pd(pd), .sample_valid(sample_valid)
  );

  int failures = 0;
  int checks = 0;

  // CHECKS
  task automatic known(input string where);
    logic [3:0] outputs;
    outputs = {trk, nr_en, pd, sample_valid};
    checks++;
    for (int i = 0; i < 4; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        failures++;
        $display("FAIL %0.1f ns: %s: %s is %b", $realtime, where,
                 i == 3 ? "trk" : i == 2 ? "nr_en" : i == 1 ? "pd" : "sample_valid", outputs[i]);
      end
  endtask

  task automatic in_reset(input string where);
    known(where);
    if (trk !== 1'b1 || nr_en !== 1'b0 || pd !== 1'b1 || sample_valid !== 1'b0) begin
      failures++;
      $display("FAIL %0.1f ns: %s: trk %b nr_en %b pd %b sample_valid %b, expected 1 0 1 0",
               $realtime, where, trk, nr_en, pd, sample_valid);
    end
  endtask

  // Checks every 1 ns from each reset release over some clocks.
  task automatic watch(input int periods, input string where);
    repeat (periods * 25) begin
      #1;
      known(where);
    end
  endtask

  initial begin
    rst_n = 1'b0;

    // no clock yet: the reset alone must set every output
    #1 in_reset("reset before any clock");
    #10;

    for (int m = 0; m < 4; m++) begin
      mode     = m[1:0];
      hold_exp = 3'(2 * m + 1);
      rst_n    = 1'b0;
      #2 in_reset($sformatf("reset asserted, mode %b", mode));
      repeat (3) @(negedge clk);
      #1 in_reset($sformatf("reset held over falling edges, mode %b", mode));
      @(posedge clk);
      #1 in_reset($sformatf("reset held over a rising edge, mode %b", mode));
      @(negedge clk);
      #3 rst_n = 1'b1;
      watch(60, $sformatf("after reset, mode %b", mode));
    end

    // reset released with no clock edge until well after it
    rst_n = 1'b0;
    #1 in_reset("reset asserted between edges");
    #7 rst_n = 1'b1;
    watch(4, "after a reset between edges");

    if (checks < 1000) begin
      failures++;
      $display("FAIL: only %0d checks ran", checks);
    end
    $display("reset checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #11;
    forever #(HALF) clk = ~clk;
  end

endmodule
