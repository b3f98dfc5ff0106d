`timescale 1ns / 1ps

// One power-up of sar_cal with three asynchronous resets at given clock phases.
module reset_case #(
  parameter int ASSERT_PS  = 0,   // after a rising clock edge
  parameter int RELEASE_PS = 0,
  parameter int NEEDED     = 16,  // code at which the comparator turns
  parameter int INTERRUPT  = 4   // cycles into the search at the second reset
) (
  input  logic clk,
  output int   failures,
  output logic finished
);

  localparam real PERIOD = 250.0;
  localparam real FIRST_EDGE = 100.0;
  localparam real ASSERT_PHASE = ASSERT_PS / 1000.0;
  localparam real RELEASE_PHASE = RELEASE_PS / 1000.0;

  logic       rst_n = 1'b1;
  logic       above = 1'bx;  // the comparator latch has not been clocked at power-up
  logic [4:0] code;
  logic       done;
  logic       cmp_clk;

  sar_cal dut (.clk, .rst_n, .above, .code, .done, .cmp_clk);

  // COMPARATOR
  // Evaluates on the rising edge of its clock and holds until the next one.
  always @(posedge cmp_clk) above <= (code < NEEDED);

  // STATE OF THE CASE
  logic armed = 1'b0;     // reset has been asserted once
  logic in_reset = 1'b0;
  int   episode = 0;
  int   edges_since_release = 0;
  real  released_at = 0.0;
  logic first_compare_seen = 1'b1;
  logic [2:0] failed;     // unknown, held state, first compare

  initial begin
    failures = 0;
    finished = 1'b0;
    failed = '0;
  end

  function automatic real edge_time(int n);
    return FIRST_EDGE + n * PERIOD;
  endfunction

  task automatic wait_until(real t);
    #(t - $realtime);
  endtask

  task automatic report(int index, string what);
    if (!failed[index])
      $display("reset_case assert %0.3f release %0.3f episode %0d at %0.3f ns: %s (code %b done %b cmp_clk %b)",
               ASSERT_PHASE, RELEASE_PHASE, episode, $realtime, what, code, done, cmp_clk);
    failed[index] = 1'b1;
  endtask

  task automatic close_episode();
    failures += failed[0] + failed[1] + failed[2];
    failed = '0;
  endtask

  // UNKNOWN OUTPUTS
  // Each change is judged 1 ps later, once its time step has settled, and the outputs are also
  // sampled every nanosecond. The reduction stands in for $isunknown, which in Icarus 13 reports
  // every concatenation with a one-bit part as unknown.
  always @(code or done or cmp_clk)
    if (armed) begin
      #0.001;
      if ((^{code, done, cmp_clk}) === 1'bx) report(0, "unknown output");
    end

  always #1.0
    if (armed && (^{code, done, cmp_clk}) === 1'bx) report(0, "unknown output");

  // HELD STATE
  always #0.5
    if (in_reset && armed && {code, done, cmp_clk} !== {5'b10000, 1'b0, 1'b0})
      report(1, "not at mid-scale and idle in reset");

  // FIRST COMPARISON AFTER RELEASE
  // The synchronizer takes two rising edges and the search starts on the third, so the comparator
  // is first clocked after the third edge that follows the release. A release exactly on an edge
  // may be sampled by that edge, which leaves two. That edge itself is never counted.
  localparam int EARLIEST = (RELEASE_PS % 250000 == 0) ? 2 : 3;

  always @(posedge clk) if (!in_reset && $realtime > released_at) edges_since_release++;

  always @(posedge cmp_clk)
    if (!in_reset && !first_compare_seen) begin
      first_compare_seen = 1'b1;
      if (code !== 5'b10000) report(2, "first comparison not at mid-scale");
      if (edges_since_release < EARLIEST || edges_since_release > 3)
        report(2, $sformatf("first comparison %0d edges after release", edges_since_release));
    end

  // RESET SEQUENCE
  task automatic pulse(int assert_edge, int cycles_held, int run_cycles);
    real release_at;
    wait_until(edge_time(assert_edge) + ASSERT_PHASE);
    rst_n = 1'b0;
    #0.001;
    armed = 1'b1;
    in_reset = 1'b1;
    release_at = edge_time(assert_edge + cycles_held) + RELEASE_PHASE;
    if (release_at <= $realtime) release_at += PERIOD;
    wait_until(release_at);
    edges_since_release = 0;
    released_at = $realtime;
    first_compare_seen = 1'b0;
    rst_n = 1'b1;
    in_reset = 1'b0;
    wait_until(edge_time(assert_edge + cycles_held + run_cycles));
    if (!first_compare_seen) report(2, "no comparison after release");
    close_episode();
    episode++;
  endtask

  initial begin
    // power-up, interrupted search, and reset after the code is held
    pulse(2, 1, INTERRUPT + 3);
    pulse(2 + 1 + INTERRUPT + 3, 2, 20);
    pulse(2 + 1 + INTERRUPT + 3 + 2 + 20, 1, 8);
    finished = 1'b1;
  end

endmodule
