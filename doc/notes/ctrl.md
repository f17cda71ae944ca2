# saplow_ctrl: control logic (notes)

Files: `rtl/saplow_ctrl.sv` (the block), `tb/saplow_ctrl_tb.sv` (self-checking bench
around the real-number model), `tb/saplow_ctrl_reset_tb.sv` (reset test),
`tb/run_logic.sh` (bench `logic`), `flow/` (bench `flow`: `run.sh`, `config.mk`,
`constraint.sdc` and three small hooks), `tests/faults/ctrl_valid_early.patch` (planted
fault) and `tests/cases/ctrl_nren_rising.patch` (a variant for the whole-circuit run).

## Design

The control logic drives TRK, NR_EN and PD of the analog top and tells the back end
which held samples are good. Every output comes from a register on CLK's falling edge,
the sampling edge. The clock generator latches TRK while CLK is low and NR_EN while PH2
is high, so a value launched at a falling edge is taken in the same low phase and acts
in the track phase that follows. mode and hold_exp come from a register in the same
clock domain and are sampled on the falling edge as well.

| Port | Direction | Function |
|---|---|---|
| clk | in | CLK of the analog top, 40 MHz, high = track |
| rst_n | in | asynchronous reset, active low; released by a falling-edge register |
| mode[1:0] | in | operating mode (table below) |
| hold_exp[2:0] | in | single-shot hold of 2^hold_exp periods |
| trk, nr_en, pd | out | to TRK, NR_EN and PD of the analog top |
| sample_valid | out | high on the falling edge of a sample that the back end may use |

| mode | Name | trk | nr_en | pd | sample_valid |
|---|---|---|---|---|---|
| 00 | power-down (a bus tied low is safe) | 1 | 0 | 1 | 0 |
| 01 | noise-reduced run (the product mode) | 1 | 1 | 0 | 1 on every edge once settled |
| 10 | conventional sampling (for comparison) | 1 | 0 | 0 | 1 on every edge once settled |
| 11 | single-shot hold | 1, then 0 for 2^hold_exp launches | 1 | 0 | 1 on each sampling edge once settled, 0 on hold edges |

Reset gives the power-down state (trk 1, nr_en 0, pd 1, sample_valid 0).

Single-shot is the noise test of "Sampling Circuits That Break the kT/C Thermal Noise
Limit" (Section III): one input sample is held while the ADC converts it many times.
A frame is one track phase followed by 2^hold_exp periods in which trk = 0 skips the
track phase, so a frame lasts 2^hold_exp + 1 periods. The sample taken at edge s stays
on the output until CLK rises after edge s + 2^hold_exp. sample_valid marks it on edge s
only, and the mark covers the whole hold.

## Counts and the first valid sample

Let edge k be the falling edge that first captures a new mode or hold_exp.

- sample_valid is low on edges k to k+N-1. The first sample that can be marked valid is
  the one taken at edge k+N (in single-shot, the first one taken at or after it).
- N = WAKE_PERIODS = 40 (1 us) when pd falls at edge k. The bias lines recharge from
  the 20 uA reference; the final number comes from the whole-circuit transistor run.
- N = MODE_PERIODS = 2 for every other change outside power-down, including a change
  of hold_exp alone. Settings launched at edge k first act in the track phase that ends
  at edge k+1, so the first valid sample is the second one taken wholly under them.
- A change during wake-up does not shorten the wake count.
- A change ends a single-shot hold at the edge that captures it, and a change into or within
  single-shot starts a new frame with a track phase.

In the RTL one down-counter (`settle`) holds the number of invalid edges left. It is
loaded with WAKE_PERIODS - 1 in power-down and on the wake edge, with at least
MODE_PERIODS - 1 on any other change, and sample_valid needs it at zero.

## Implementation

Synthesis gives 21 flip-flops: nr_en equals bit 0 of the stored mode, so the two
registers were merged. trk and pd reset to 1, so they are reset flip-flops holding the
complement with an inverter after them (the library's only set flip-flop is a scan
cell). Each output still comes from one register through one-input gates, so it cannot
glitch. Yosys maps every negative-edge flip-flop as a positive-edge cell with its own
clock inverter, so the tree ends in 24 inverters. That costs about 130 um2 and changes
no figure.

## Benches

- `saplow_ctrl_tb.sv` drives the model `saplow_th` with a sampled sine (0.45 V, 13/97 of
  the sample rate, stepped at each CLK rise so that no level changes at a sampling edge).
  It walks every ordered pair of the four modes once (the sequence 0 1 2 3 0 2 1 3 2 0 3
  1 0) at hold_exp 0 and 3, 70 periods each, then hold_exp 7 and other hold_exp changes,
  a change during wake-up, a one-period power-down and a reset in the middle of a run.
  At every falling edge it compares trk, nr_en, pd and sample_valid with a reference
  written separately (edges since the last change and since pd fell, frame position).
  Outputs may move only within 1 ns after a falling edge. Every sample marked valid is
  read just before CLK rises (in single-shot, before each rise of its hold) and must be
  within 5 mV of the input at its edge. The bench counts single-shot holds on the
  DUT's own trk, and fails if too few samples of any mode were checked.
- The model wakes 990 ns after pd falls (+T_WAKE_NS=990), which the bench checks: after
  the read of the sample one period short of WAKE_PERIODS, so that a sample marked valid
  one period early reads 0 V, and before the first valid sampling edge. The model's
  noise is off (+NOISE=0).
- `saplow_ctrl_reset_tb.sv` checks each output with === against x and z while rst_n is
  low (before any clock, over rising and falling edges) and every 1 ns for 60 periods
  after each release, with each mode, and expects the power-down values during reset.
- `run_logic.sh` runs the flow's own synthesis step (ORFS `synth`, with `flow/config.mk`)
  into its folder, then both benches on the RTL and on that netlist with the kit's cell
  models, and prints each count and their sum.

Run: `signoff sim signoff/saplow.toml logic` and `signoff sim signoff/saplow.toml flow`
from the project root, or the scripts with SIGNOFF_DIR set to a scratch folder.

## Flow

The kit's stock ORFS flow for ihp-sg13g2, run by `flow/run.sh` with WORK_HOME under
$SIGNOFF_DIR and two threads. Settings and why:

| Setting | Value | Why |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast; slow 1.08 V 125 C, fast 1.32 V -40 C | the flow repairs one corner unless given both |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | some margin above zero after repair |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, the kit's notes report routing in a third of the time (not measured on this block) |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells; placed before detailed routing, they are clean |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.60 | a small block; room for the repair buffers |
| POST_FINAL_REPORT_TCL | worst slack per corner | the flow's own metrics give the worst over both corners |

We left SKIP_CTS_REPAIR_TIMING and the re-read of the SDC after the tree out. They
matter where port budgets count from the mean clock arrival, and here every port has
several nanoseconds of slack.

Constraints (`flow/constraint.sdc`): clk at 25 ns, uncertainty 0.25 ns setup and
0.05 ns hold, 5% derate early and late on cells and nets. mode, hold_exp and rst_n get
10 ns (max) and 0.5 ns (min) from CLK's falling edge, as outputs of registers on that
edge. The outputs are timed to CLK's rise (the clock generator's latches close after
it) with 4 ns for its level shifter and latch setup, which leaves 8.5 ns after the
launching edge. Each output drives 10 fF, and the inputs are driven by sg13g2_buf_4.

## Figures as run

| Figure | Value | Command |
|---|---|---|
| Logic bench failures, RTL and gates | 0 (0 + 0 + 0 + 0); 408 before the model's fix in failure 6 | `signoff sim signoff/saplow.toml logic` |
| Worst setup slack, slow corner | 7.226 ns (trk register to the trk port) | `signoff sim signoff/saplow.toml flow` |
| Worst hold slack, fast corner | 0.132 ns (register to register) | same |
| Violations after detailed routing | 0 | same |
| Cells, standard-cell area | 143 cells (21 flip-flops), 2116 um2; core 5879 um2 | same |
| CPU time | logic 17 to 18 s (16 to 19 s wall); flow 153 to 179 s (2 to 3 min wall) | `/usr/bin/time -v` |

The planted fault (`ctrl_valid_early`: the wake edge no longer reloads the count, so
sample_valid rises after 39 periods) gives 32 failures with the model fixed, 16 in each
bench run: the sample_valid check, and the held value, which reads 0 V from the model
that is still asleep. The variant `ctrl_nren_rising` moves nr_en to the rising edge.
The Icarus benches fail it (92 failures: nr_en moves away from the falling edge and
differs from the reference 1 ns after it). In the whole-circuit run (startup bench,
`make ctrl-cases`) the race does not form: the clock generator's NR_EN latch stays open
until PH2 falls, ~2.5 ns after CLK rises at tt, and nr_en reaches the pin ~0.5 ns after
the rise, so the new setting takes effect in the same track phase as one launched on
the falling edge and every held output stays right. The run fails the variant on its
row ctrl_edges instead (NR_EN edges later than 8.5 ns after a CLK fall). A second case,
`ctrl_wake_short` (WAKE_PERIODS 4, with the bench and the model told the same), passes
the Icarus benches and fails the whole-circuit run's row ctrl_valid_err.

## Failures met

1. **Outputs unknown until the first clock edge.** rst_n was declared with the value 0,
   which gives no edge in simulation, so the registers stayed at x until CLK fell. Fix:
   rst_n starts at x and falls at time zero, as a real reset does.
2. **A single-shot sample read after power-down had cut its hold.** The bench kept a
   marked sample open until its next track phase, and pd sets the model's outputs to
   0 V. Fix: a captured change ends the hold, and the doc and RTL say so.
3. **A sample marked valid too early was not checked against the model.** The held
   value was checked only where the reference expected a valid sample, so the planted
   fault showed only in the count check. Fix: every sample that the DUT marks is read.
4. **The wake time of the model had to be a window.** The model keeps sampling while
   asleep and shows the right value once awake, so with T_WAKE_NS well under
   WAKE_PERIODS x 25 ns an early mark still reads right. Fix: 990 ns, after the read of
   the sample one period early (987.3 ns) and before the first valid edge (1000 ns); the
   bench rejects a value outside that window.
5. **Icarus rejects the cell models.** Their specify blocks hold 'ifnone' conditions on
   edge-sensitive paths ("sorry: ifnone with an edge-sensitive path is not supported").
   Fix: the bench compiles a copy without those lines. Every path delay in them is zero,
   and Icarus connects the timing checks' delayed signals to the inputs.
6. **The model drops a hold on a skipped track phase.** In `saplow_th` the latch of trk
   (`trk_q = trk`) and the clearing of the hold (`if (trk_q) holding = 0`) are two
   always blocks on the same rising edge. Icarus runs the second first, so it reads the
   trk of the period before and returns the output to VCM in the first hold period of
   every single-shot frame (204 failures in each bench run). Fix, for the model's owner:
   clear the hold on the latched value in the same block, or test `trk` itself there.
   With that one line changed in a scratch copy, all four runs give 0 failures. Open
   until the model changes.
