`timescale 1ns / 1ps

// Resets of sar_cal at many phases of the 4 MHz clock, each case from its own power-up.
module reset_tb;

  localparam int GRID = 40;    // phases 6.25 ns apart
  localparam int EXTRA = 8;    // phases within 1 ps of an edge and near the edges
  localparam int CASES = GRID + EXTRA;

  function automatic int assert_ps(int i);
    if (i < GRID) return i * 6250;
    case (i - GRID)
      0: return 1;
      1: return 249999;
      2: return 124999;
      3: return 125001;
      4: return 500;
      5: return 126000;
      6: return 247000;
      default: return 0;
    endcase
  endfunction

  function automatic int release_ps(int i);
    if (i < GRID) return ((i * 17 + 5) % GRID) * 6250;
    case (i - GRID)
      0: return 249999;
      1: return 1;
      2: return 125001;
      3: return 124999;
      4: return 0;
      5: return 125000;
      6: return 3000;
      default: return 249000;
    endcase
  endfunction

  // CLOCK
  // 4 MHz, rising edges at 100 ns and every 250 ns after
  logic clk = 1'b0;
  initial begin
    #100.0;
    forever begin
      clk = 1'b1;
      #125.0;
      clk = 1'b0;
      #125.0;
    end
  end

  // CASES
  int   failures [CASES];
  logic finished [CASES];

  for (genvar i = 0; i < CASES; i++) begin : cases
    reset_case #(
      .ASSERT_PS(assert_ps(i)),
      .RELEASE_PS(release_ps(i)),
      .NEEDED(i % 33),
      .INTERRUPT(1 + i % 9)
    ) run (.clk, .failures(failures[i]), .finished(finished[i]));
  end

  // SUMMARY
  // A case that never finishes counts as a failure, so a hung run can't read as clean.
  initial begin : summary
    int total;
    int open;
    #40000.0;
    total = 0;
    open = 0;
    for (int i = 0; i < CASES; i++) begin
      total += failures[i];
      if (finished[i] !== 1'b1) open++;
    end
    $display("cases = %0d", CASES);
    $display("unfinished = %0d", open);
    $display("failures = %0d", total + open);
    $finish;
  end

endmodule
