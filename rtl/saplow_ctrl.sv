// Control logic of the Saplow track-and-hold, every output launched on CLK's falling edge.
module saplow_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] mode,
  input  logic [2:0] hold_exp,
  output logic       trk,
  output logic       nr_en,
  output logic       pd,
  output logic       sample_valid
);

  // MODES
  localparam logic [1:0] MODE_DOWN   = 2'b00;
  localparam logic [1:0] MODE_NOISE  = 2'b01;
  localparam logic [1:0] MODE_PLAIN  = 2'b10;
  localparam logic [1:0] MODE_SINGLE = 2'b11;

  // Let edge k be the falling edge that first captures a new mode or hold_exp. sample_valid
  // is low on edges k .. k+N-1, and the first valid sample is the one taken at edge k+N
  // (in single-shot, the first taken at or after it), with N = WAKE_PERIODS when pd falls
  // at edge k and N = MODE_PERIODS otherwise. A change during wake-up does not shorten the
  // wake count. Settings launched at edge k first act in the track phase that ends at
  // edge k+1, so with MODE_PERIODS = 2 the first valid sample is the second one taken
  // wholly under them.
  localparam int WAKE_PERIODS = 40;  // 1 us for the bias lines to recharge
  localparam int MODE_PERIODS = 2;   // at least 1
  localparam int SETTLE_BITS  = $clog2(WAKE_PERIODS + 1);

  // STATE
  logic [1:0]             mode_last;
  logic [2:0]             hold_exp_last;
  logic [SETTLE_BITS-1:0] settle;     // invalid edges left after this one
  logic [6:0]             hold_left;  // trk = 0 launches left in this hold

  logic                   changed;
  logic                   waking;
  logic [SETTLE_BITS-1:0] settle_less;
  logic [SETTLE_BITS-1:0] settle_next;

  assign changed     = (mode != mode_last) || (hold_exp != hold_exp_last);
  assign waking      = (mode_last == MODE_DOWN);
  assign settle_less = (settle == '0) ? '0 : settle - 1'b1;

  // SETTLING COUNT
  always_comb begin
    if (mode == MODE_DOWN || waking)
      settle_next = SETTLE_BITS'(WAKE_PERIODS - 1);
    else if (changed && settle_less < SETTLE_BITS'(MODE_PERIODS - 1))
      settle_next = SETTLE_BITS'(MODE_PERIODS - 1);
    else
      settle_next = settle_less;
  end

  // REGISTERS
  // rst_n must be released by a register on the same falling edge: the flow times its
  // recovery and removal as an input of that edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_last     <= MODE_DOWN;
      hold_exp_last <= '0;
      settle        <= SETTLE_BITS'(WAKE_PERIODS - 1);
      hold_left     <= '0;
      trk           <= 1'b1;
      nr_en         <= 1'b0;
      pd            <= 1'b1;
      sample_valid  <= 1'b0;
    end else begin
      mode_last     <= mode;
      hold_exp_last <= hold_exp;
      settle        <= settle_next;
      pd            <= (mode == MODE_DOWN);
      nr_en         <= (mode == MODE_NOISE) || (mode == MODE_SINGLE);

      // a track phase ran before this edge (trk = 1), so this edge takes a new sample
      sample_valid  <= (mode != MODE_DOWN) && !changed && (settle == '0) && trk;

      // single-shot frame: one track phase, then 2^hold_exp launches of trk = 0
      hold_left <= '0;
      if (mode != MODE_SINGLE || changed) begin
        trk <= 1'b1;
      end else if (trk) begin
        trk       <= 1'b0;
        hold_left <= 7'((1 << hold_exp) - 1);
      end else if (hold_left != '0) begin
        trk       <= 1'b0;
        hold_left <= hold_left - 1'b1;
      end else begin
        trk <= 1'b1;
      end
    end
  end

endmodule
