// Cascade of sequencers with its host, checked against the reference model macro by macro.

`timescale 1ns / 1ps

module cascade_bench #(
    parameter int    MACROS = 2,
    parameter int    PHASE_STEPS = 0   // TRIG-phase sweep against CLKR, 0 for none
) (
    input  logic clkw,
    input  logic clkr,
    output int   failures,
    output int   trials,             // hold-off trials
    output int   misaligned_inside,  // trials misaligned with TRIG inside the hold-off
    output int   misaligned_outside, // trials misaligned with TRIG outside it, each a failure
    output int   early_trigs,        // records whose TRIG came before their 15th write
    output int   stale_cells,        // slots that read a cell sampled before the record began
    output logic finished
);

  localparam realtime CLKR_PERIOD = 500.0;
  localparam realtime HOLD_OFF = 1000.0;   // host rule: TRIG after the last END falls
  localparam realtime HOST_SKEW = 40.0;     // host edges after a CLKR edge, never on one

  typedef enum int {
    AFTER_SCAN,
    TRIG_FIRST,
    START_FIRST,
    START_THEN_TRIG
  } order_t;

  logic trig = 0, start = 0;
  logic resetting = 1;

  // CASCADE
  wire [15:0] we[MACROS], csel[MACROS];
  wire [3:0]  rsel[MACROS], ptr[MACROS];
  wire        endout[MACROS], start_chain[MACROS];
  wire int    model_failures[MACROS], record_failures[MACROS], stale[MACROS];
  wire int    freezes[MACROS], record_freezes[MACROS], scans[MACROS], newest[MACROS];
  wire int    early[MACROS];

  assign start_chain[0] = start;

  wire last_end = endout[MACROS-1];

  for (genvar k = 0; k < MACROS; k++) begin : macro
    if (k > 0) assign start_chain[k] = endout[k-1];

    sequencer sequencer (
        .clkw, .clkr, .trig, .start(start_chain[k]),
        .we(we[k]), .csel(csel[k]), .rsel(rsel[k]), .endout(endout[k]), .ptr(ptr[k])
    );
    sequencer_model #(.MACROS(MACROS), .INDEX(k + 1)) model (
        .clkw, .clkr, .trig, .start(start_chain[k]), .resetting,
        .we(we[k]), .csel(csel[k]), .rsel(rsel[k]), .endout(endout[k]), .ptr(ptr[k]),
        .failures(model_failures[k]), .freezes(freezes[k]), .scans(scans[k])
    );
    record_check #(.MACROS(MACROS), .INDEX(k + 1)) record (
        .clkw, .clkr, .trig, .resetting,
        .we(we[k]), .csel(csel[k]), .rsel(rsel[k]), .endout(endout[k]),
        .failures(record_failures[k]), .stale_reads(stale[k]), .freezes(record_freezes[k]),
        .newest(newest[k]), .early_records(early[k])
    );
  end


  int bench_failures = 0;
  int base[MACROS];     // scans of each macro before the record under test
  int wanted[MACROS];   // scans of each macro to wait for
  realtime release_time;  // host's last release edge of the last reset
  int      by_order[4], outside_by_order[4], misaligned_by_order[4];

  // The hold-off counts from the first fall of the last END after a reference instant: the
  // host's release, or the END rise that closed the previous trial.
  realtime reference = 0, fall_after_reference = -1;

  always @(negedge last_end) if (fall_after_reference < reference) fall_after_reference = $realtime;

  task automatic set_reference;
    reference            = $realtime;
    fall_after_reference = -1;
  endtask

  task automatic expect_count(input string what, input int got, input int wanted);
    if (got != wanted) begin
      bench_failures++;
      $display("%0t cascade of %0d: %s %0d, expected %0d", $time, MACROS, what, got, wanted);
    end
  endtask

  // HOST
  task automatic start_pulse;
    start = 1;
    #(CLKR_PERIOD) start = 0;
  endtask

  // Wait for every macro to reach its count of scans, or give up after the timeout.
  task automatic wait_scans(input int periods);
    fork
      begin
        for (int k = 0; k < MACROS; k++) while (scans[k] < wanted[k]) @(negedge clkr);
        #(2 * CLKR_PERIOD);
      end
      #(periods * CLKR_PERIOD);
    join_any
    disable fork;
  endtask

  // Wait for the last END to fall, or give up after the timeout.
  task automatic wait_last_end_fall(input int periods, output bit fell);
    fell = 0;
    fork
      begin
        @(negedge last_end);
        fell = 1;
      end
      #(periods * CLKR_PERIOD);
    join_any
    disable fork;
  endtask

  // RESET
  // TRIG and START high for 4N - 2 CLKR periods reach the last of N macros. The sweep's release
  // waits for the last END to fall, which after a START-first release is three periods a macro.
  task automatic reset_hold;
    #(HOST_SKEW);
    resetting = 1;
    trig  = 1;
    start = 1;
    #((4 * MACROS - 2) * CLKR_PERIOD);
    resetting = 0;
  endtask

  // START_THEN_TRIG drops TRIG one period after START, which can be before the last END falls,
  // and returns at once.
  task automatic reset_release(input order_t order, output bit fell);
    set_reference();
    fell = 1;
    if (order == START_FIRST) begin
      start = 0;
      wait_last_end_fall(4 * MACROS + 4, fell);
      trig = 0;
    end else if (order == START_THEN_TRIG) begin
      start = 0;
      #(CLKR_PERIOD) trig = 0;
    end else begin
      trig = 0;
      #(CLKR_PERIOD) start = 0;
      wait_last_end_fall(8, fell);
    end
    release_time = $realtime;
    if (!fell) begin
      bench_failures++;
      $display("%0t cascade of %0d: END of macro %0d did not fall after reset", $time, MACROS, MACROS);
    end
  endtask

  // HOLD-OFF TRIAL
  // TRIG rises at trig_time, START one period later. Every macro must freeze on the same CLKW
  // edge once the host rule holds; inside the hold-off a misalignment is printed. The trial ends
  // when the last END rises, so that an after-scan trial can follow it; complete says that every
  // macro froze once and scanned once.
  task automatic trial(input order_t order, input realtime trig_time, output bit complete);
    int      freezes_before[MACROS];
    bit      aligned, ended;
    string   when, what, side;
    realtime after_fall;

    trials++;
    if (trig_time < $realtime) begin
      bench_failures++;
      $display("%0t cascade of %0d: trial TRIG scheduled in the past", $time, MACROS);
    end
    #(trig_time - $realtime);
    for (int k = 0; k < MACROS; k++) freezes_before[k] = record_freezes[k];
    trig = 1;
    #(CLKR_PERIOD + HOST_SKEW) start_pulse();
    trig = 0;

    ended = 0;
    fork
      begin
        @(posedge last_end);
        ended = 1;
      end
      #((65 * MACROS + 20) * CLKR_PERIOD);
    join_any
    disable fork;

    aligned = 1;
    what    = "";
    for (int k = 0; k < MACROS && aligned; k++)
      if (record_freezes[k] != freezes_before[k] + 1) begin
        aligned = 0;
        what = $sformatf("macro %0d froze %0d times", k + 1, record_freezes[k] - freezes_before[k]);
      end
    for (int k = 1; k < MACROS && aligned; k++)
      if (newest[k] != newest[0]) begin
        aligned = 0;
        side = newest[k] > newest[0] ? "after" : "before";
        what = $sformatf("macro %0d's newest sample is %0d write periods %s macro 1's", k + 1,
                         newest[k] > newest[0] ? newest[k] - newest[0] : newest[0] - newest[k], side);
      end

    // the last macro's scan is counted half a period after its END rises
    complete = ended && record_freezes[MACROS-1] == freezes_before[MACROS-1] + 1;
    for (int k = 0; k < MACROS - 1; k++) if (scans[k] != base[k] + 1) complete = 0;
    for (int k = 0; k < MACROS; k++) base[k]++;
    if (aligned && !complete) begin
      aligned = 0;
      what = "the scans did not all end";
    end

    // A TRIG before the last END fell counts from that fall, whenever it came.
    after_fall = trig_time - fall_after_reference;
    side = after_fall < 0 ? "before" : "after";
    if (fall_after_reference < reference) begin
      after_fall = -1;
      when = $sformatf("%s, TRIG before the last END fell, which it never did", order.name());
    end else begin
      when = $sformatf("%s, TRIG %.1f us %s the last END fell", order.name(),
                       (after_fall < 0 ? -after_fall : after_fall) / 1000.0, side);
    end
    if (order != AFTER_SCAN)
      when = {when, $sformatf(" (%.1f us after the host released reset)",
                              (trig_time - release_time) / 1000.0)};
    by_order[order]++;
    if (after_fall >= HOLD_OFF) outside_by_order[order]++;
    if (!aligned) misaligned_by_order[order]++;
    if (!aligned) begin
      if (after_fall < HOLD_OFF) begin
        misaligned_inside++;
        $display("cascade of %0d inside hold-off: %s, %s", MACROS, when, what);
      end else begin
        misaligned_outside++;
        bench_failures++;
        $display("%0t cascade of %0d outside hold-off: %s, %s", $time, MACROS, when, what);
      end
    end
  endtask

  // Sweep of TRIG against the hold-off in 0.1 us steps: after reset, TRIG first 0 to 1.6 us and
  // START first 0.1 to 1.6 us after the last END falls (TRIG falls with it), and START with
  // TRIG one period later 0.3 to 3 us after TRIG falls; after a scan, from the last END's rise
  // to 1.5 us after its fall, each on the record of an after-reset trial, or of a fresh one
  // outside the hold-off where that trial did not complete.
  task automatic holdoff_sweep;
    bit      fell, complete;
    order_t  order;
    realtime after_fall;
    int      after_scan_step;

    after_scan_step = -5;
    for (int step = 0; step < 61; step++) begin
      order      = step < 17 ? TRIG_FIRST : step < 33 ? START_FIRST : START_THEN_TRIG;
      after_fall = (step < 17 ? step : step < 33 ? step - 16 : step - 30) * 100.0;
      reset_hold();
      reset_release(order, fell);
      for (int k = 0; k < MACROS; k++) base[k] = scans[k];
      trial(order, $realtime + after_fall, complete);

      if (after_scan_step <= 15) begin
        if (!complete) begin
          reset_hold();
          reset_release(TRIG_FIRST, fell);
          for (int k = 0; k < MACROS; k++) base[k] = scans[k];
          trial(TRIG_FIRST, $realtime + 2 * HOLD_OFF, complete);
        end
        set_reference();
        trial(AFTER_SCAN, $realtime + CLKR_PERIOD + after_scan_step * 100.0, complete);
        after_scan_step++;
      end
    end
    #(2 * CLKR_PERIOD);
  endtask

  // TRIG-PHASE SWEEP
  // The first reset releases in either order and leaves the write counter full; TRIG early or
  // late against CLKR, START with TRIG and 0.1 to 2 us after it, TRIG held across END, START
  // before TRIG and TRIG 100 ns after the first END.
  task automatic phase_sweep;
    for (int step = 0; step < PHASE_STEPS; step++) begin
      int      scans_before[MACROS], freezes_before[MACROS];
      realtime phase, start_delay;

      phase       = step * CLKR_PERIOD / PHASE_STEPS;
      start_delay = (step % 3 == 0) ? 0.0 : 100.0 + (step % 20) * 100.0;

      reset_hold();
      if (step % 2) begin
        start = 0;
        #(4 * CLKR_PERIOD) trig = 0;
      end else begin
        trig = 0;
        #(4 * CLKR_PERIOD) start = 0;
      end
      #(10 * CLKR_PERIOD);
      for (int k = 0; k < MACROS; k++) begin
        scans_before[k]   = scans[k];
        freezes_before[k] = freezes[k];
        wanted[k]         = scans[k] + 1;
      end

      @(posedge clkr);
      #(phase + ((step % 4 == 1) ? 50.0 : 1500.0)) trig = 1;
      if (start_delay > 0) #(start_delay);
      start_pulse();
      wait_scans(200);
      for (int k = 0; k < MACROS; k++) begin
        expect_count($sformatf("macro %0d scans", k + 1), scans[k], scans_before[k] + 1);
        expect_count($sformatf("macro %0d freezes", k + 1), freezes[k], freezes_before[k] + 1);
      end

      // TRIG held across the ENDs starts no new record
      #(20 * CLKR_PERIOD);
      for (int k = 0; k < MACROS; k++)
        expect_count($sformatf("macro %0d freezes with TRIG held", k + 1), freezes[k], freezes_before[k] + 1);
      trig = 0;

      // START before TRIG is held until the freeze
      #(2 * CLKR_PERIOD) start_pulse();
      #(4 * CLKR_PERIOD) trig = 1;
      #(CLKR_PERIOD) trig = 0;

      // TRIG 100 ns after the first END: the first macro waits for its write counter, the
      // others are frozen and discard it
      @(posedge endout[0]);
      #100 trig = 1;
      #(CLKR_PERIOD) trig = 0;
      for (int k = 0; k < MACROS; k++) wanted[k] = scans_before[k] + 2;
      wait_scans(200);
      for (int k = 0; k < MACROS; k++) begin
        expect_count($sformatf("macro %0d scans after START", k + 1), scans[k], scans_before[k] + 2);
        expect_count($sformatf("macro %0d freezes after START", k + 1), freezes[k],
                     freezes_before[k] + (k == 0 ? 3 : 2));
      end
    end
  endtask

  // SEQUENCE
  initial begin
    order_t kind;

    finished           = 0;
    for (int order = 0; order < 4; order++) begin
      by_order[order]            = 0;
      outside_by_order[order]    = 0;
      misaligned_by_order[order] = 0;
    end
    failures           = 0;
    trials             = 0;
    misaligned_inside  = 0;
    misaligned_outside = 0;
    #(2 * CLKR_PERIOD);
    phase_sweep();
    holdoff_sweep();
    #(4 * CLKR_PERIOD);

    stale_cells = 0;
    early_trigs = 0;
    for (int k = 0; k < MACROS; k++) begin
      stale_cells += stale[k];
      early_trigs += early[k];
    end
    if (early_trigs == 0) begin
      bench_failures++;
      $display("cascade of %0d: no record had its TRIG before its 15th write", MACROS);
    end
    $display("cascade of %0d: %0d hold-off trials, %0d misaligned inside the hold-off, %0d outside it",
             MACROS, trials, misaligned_inside, misaligned_outside);
    for (int order = 0; order < 4; order++) begin
      kind = order_t'(order);
      $display("cascade of %0d, %s: %0d trials, %0d outside the hold-off, %0d misaligned", MACROS,
               kind.name(), by_order[order], outside_by_order[order], misaligned_by_order[order]);
    end
    $display("cascade of %0d: %0d records with TRIG before their 15th write, %0d stale cells read",
             MACROS, early_trigs, stale_cells);

    failures = bench_failures;
    for (int k = 0; k < MACROS; k++) failures += model_failures[k] + record_failures[k];
    finished = 1;
  end

endmodule
