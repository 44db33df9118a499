// Two cascaded sequencers against the reference model, TRIG swept in phase against CLKR.

`timescale 1ns / 1ps

module sequencer_tb;

  localparam int STEPS = 42;
  localparam realtime CLKR_PERIOD = 500.0;

  logic clkw = 0, clkr = 0, trig = 0, start = 0;
  logic resetting = 1;

  logic [15:0] we1, csel1, we2, csel2;
  logic [3:0]  rsel1, ptr1, rsel2, ptr2;
  logic        end1, end2;

  // CLOCKS
  // CLKW is offset by 3 ns so that no edge of the two clocks coincides.
  initial begin
    #3;
    forever #12.5 clkw = ~clkw;
  end
  always #250 clkr = ~clkr;

  // CASCADE
  sequencer first (
      .clkw, .clkr, .trig, .start,
      .we(we1), .csel(csel1), .rsel(rsel1), .endout(end1), .ptr(ptr1)
  );
  sequencer second (
      .clkw, .clkr, .trig, .start(end1),
      .we(we2), .csel(csel2), .rsel(rsel2), .endout(end2), .ptr(ptr2)
  );

  sequencer_model #(.NAME("first")) first_model (
      .clkw, .clkr, .trig, .start, .resetting,
      .we(we1), .csel(csel1), .rsel(rsel1), .endout(end1), .ptr(ptr1)
  );
  sequencer_model #(.NAME("second")) second_model (
      .clkw, .clkr, .trig, .start(end1), .resetting,
      .we(we2), .csel(csel2), .rsel(rsel2), .endout(end2), .ptr(ptr2)
  );

  int failures = 0;

  task automatic expect_count(input string what, input int got, input int wanted);
    if (got != wanted) begin
      failures++;
      $display("%0t %s: %0d, expected %0d", $time, what, got, wanted);
    end
  endtask

  // RESET
  // TRIG and START high for six CLKR periods reach the second macro; release in either order.
  task automatic reset_cascade(input bit start_first);
    resetting = 1;
    trig  = 1;
    start = 1;
    #(6 * CLKR_PERIOD);
    resetting = 0;
    if (start_first) begin
      start = 0;
      #(4 * CLKR_PERIOD) trig = 0;
    end else begin
      trig = 0;
      #(4 * CLKR_PERIOD) start = 0;
    end
    #(10 * CLKR_PERIOD);
  endtask

  task automatic start_pulse;
    start = 1;
    #(CLKR_PERIOD) start = 0;
  endtask

  task automatic wait_end(input int scans_first, input int scans_second);
    fork
      begin
        wait (first_model.scans == scans_first && second_model.scans == scans_second);
        #(2 * CLKR_PERIOD);
      end
      #(200 * CLKR_PERIOD);
    join_any
    disable fork;
  endtask

  // WATCHDOG
  initial begin
    #(STEPS * 400 * CLKR_PERIOD);
    $display("failures = %0d", failures + first_model.failures + second_model.failures + 1);
    $display("bench timed out");
    $finish;
  end

  initial begin
    #(2 * CLKR_PERIOD);
    for (int step = 0; step < STEPS; step++) begin
      int first_scans, second_scans, first_freezes, second_freezes;
      realtime phase, start_delay;

      phase       = step * CLKR_PERIOD / STEPS;
      start_delay = (step % 3 == 0) ? 0.0 : 100.0 + (step % 20) * 100.0;

      reset_cascade(step % 2);
      first_scans    = first_model.scans;
      second_scans   = second_model.scans;
      first_freezes  = first_model.freezes;
      second_freezes = second_model.freezes;

      // TRIG early or late against the write counter, at a phase swept against CLKR
      @(posedge clkr);
      #(phase + ((step % 4 == 1) ? 50.0 : 1500.0)) trig = 1;
      if (start_delay > 0) #(start_delay);
      start_pulse();
      wait_end(first_scans + 1, second_scans + 1);
      expect_count("first scans", first_model.scans, first_scans + 1);
      expect_count("second scans", second_model.scans, second_scans + 1);
      expect_count("first freezes", first_model.freezes, first_freezes + 1);
      expect_count("second freezes", second_model.freezes, second_freezes + 1);

      // TRIG held across both ENDs starts no new record
      #(20 * CLKR_PERIOD);
      expect_count("first freezes with TRIG held", first_model.freezes, first_freezes + 1);
      expect_count("second freezes with TRIG held", second_model.freezes, second_freezes + 1);
      trig = 0;

      // START before TRIG is held until the freeze
      #(2 * CLKR_PERIOD) start_pulse();
      #(4 * CLKR_PERIOD) trig = 1;
      #(CLKR_PERIOD) trig = 0;

      // TRIG 100 ns after the first END: the first waits for its write counter, the second is
      // frozen and discards it
      @(posedge end1);
      #100 trig = 1;
      #(CLKR_PERIOD) trig = 0;
      wait_end(first_scans + 2, second_scans + 2);
      expect_count("first scans after START", first_model.scans, first_scans + 2);
      expect_count("second scans after START", second_model.scans, second_scans + 2);
      expect_count("first freezes after START", first_model.freezes, first_freezes + 3);
      expect_count("second freezes after START", second_model.freezes, second_freezes + 2);
    end

    failures += first_model.failures + second_model.failures;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
