// Successive-approximation search of the output common-mode DAC code.
module sar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       above,
  output logic [4:0] code,
  output logic       done,
  output logic       cmp_clk
);

  logic [1:0] reset_sync;
  logic       reset_n;
  logic       decide;  // second period of a bit, comparator clocked
  logic [4:0] trial;

  // RESET SYNCHRONIZER
  // The first stage samples rst_n rather than a constant, so the netlist needs no tie cell. The
  // tie cell's diode node floats at low supply and stalled ngspice during the supply ramp.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], rst_n};

  assign reset_n = reset_sync[1];

  // TRIAL BIT
  // Every bit below the trial bit is still clear, so the trial bit is the lowest set bit of the code.
  assign trial = code & (~code + 5'd1);

  // SEARCH
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code   <= 5'b10000;
      decide <= 1'b0;
      done   <= 1'b0;
    end else begin
      decide <= !decide && !done;
      if (decide) begin
        code <= (code & ~trial) | (trial & {5{above}}) | (trial >> 1);
        done <= trial[0];
      end
    end

  // COMPARATOR CLOCK
  // decide changes only just after a rising edge of clk, while the high clock holds the gate shut.
  // This keeps cmp_clk free of glitches without a gating cell.
  assign cmp_clk = decide & ~clk;

endmodule
