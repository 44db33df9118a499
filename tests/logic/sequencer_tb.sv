// Cascades of two and four sequencers against the reference model and their own records.

`timescale 1ns / 1ps

module sequencer_tb;

  localparam realtime CLKR_PERIOD = 500.0;

  logic clkw = 0, clkr = 0;

  // CLOCKS
  // CLKW is offset by 3 ns so that no edge of the two clocks coincides.
  initial begin
    #3;
    forever #12.5 clkw = ~clkw;
  end
  always #250 clkr = ~clkr;

  // CASCADES
  int   failures[2], trials[2], inside_holdoff[2], outside_holdoff[2], early[2], stale[2];
  logic finished_two, finished_four;

  cascade_bench #(.MACROS(2), .PHASE_STEPS(42)) two (
      .clkw, .clkr, .failures(failures[0]), .trials(trials[0]), .misaligned_inside(inside_holdoff[0]),
      .misaligned_outside(outside_holdoff[0]), .early_trigs(early[0]), .stale_cells(stale[0]),
      .finished(finished_two)
  );
  cascade_bench #(.MACROS(4)) four (
      .clkw, .clkr, .failures(failures[1]), .trials(trials[1]), .misaligned_inside(inside_holdoff[1]),
      .misaligned_outside(outside_holdoff[1]), .early_trigs(early[1]), .stale_cells(stale[1]),
      .finished(finished_four)
  );

  // WATCHDOG
  initial begin
    #(40000 * CLKR_PERIOD);
    $display("bench timed out");
    $display("failures = %0d", failures[0] + failures[1] + 1);
    $finish;
  end

  // FIGURES
  initial begin
    wait (finished_two === 1'b1 && finished_four === 1'b1);
    $display("holdoff_trials = %0d", trials[0] + trials[1]);
    $display("misaligned_inside_holdoff = %0d", inside_holdoff[0] + inside_holdoff[1]);
    $display("misaligned_outside_holdoff = %0d", outside_holdoff[0] + outside_holdoff[1]);
    $display("early_trig_records = %0d", early[0] + early[1]);
    $display("stale_cells = %0d", stale[0] + stale[1]);
    $display("failures = %0d", failures[0] + failures[1]);
    $finish;
  end

endmodule
