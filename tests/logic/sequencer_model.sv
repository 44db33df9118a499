// Reference model of one sequencer that checks its outputs edge by edge.

`timescale 1ns / 1ps

module sequencer_model #(
    parameter int MACROS = 1,  // macros in the cascade
    parameter int    INDEX = 1
) (
    input  logic        clkw,
    input  logic        clkr,
    input  logic        trig,
    input  logic        start,
    input  logic        resetting,  // bench is applying a reset sequence
    input  logic [15:0] we,
    input  logic [15:0] csel,
    input  logic [3:0]  rsel,
    input  logic        endout,
    input  logic [3:0]  ptr,
    output int          failures,
    output int          freezes,
    output int          scans
);

  initial begin
    failures = 0;
    freezes  = 0;
    scans    = 0;
  end

  // RESET WINDOW
  // From the bench's reset sequence until END, held high during reset, falls; nothing is checked.
  logic in_reset = 1;

  always @(posedge resetting) in_reset = 1;
  always @(negedge endout) if (!resetting) in_reset = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("%0t cascade of %0d, macro %0d: %s", $time, MACROS, INDEX, message);
  endtask

  // ==== WRITE SIDE ====

  logic        trig1, trig2, trig_last;
  logic        running, frozen, pending;
  int          openings;
  int          edge_count;
  int          epoch;
  int          opened_last;    // cell opened at the last edge, -1 for none
  int          opened_before;  // cell opened at the edge before, closes at this one
  int          sample_edge[16];
  int          sample_epoch[16];
  int          next_cell;
  logic [15:0] we_expected;
  logic        we_known;
  logic [3:0]  oldest;
  logic        ptr_loaded;    // PTR has taken this record's oldest cell
  realtime     freeze_time;
  realtime     end_time;      // last END rising edge

  initial begin
    running     = 0;
    frozen      = 0;
    pending     = 0;
    epoch       = 0;
    edge_count  = 0;
    we_known    = 0;
    ptr_loaded  = 0;
    freeze_time = -1;
    end_time    = -1;
    opened_last   = -1;
    opened_before = -1;
    for (int n = 0; n < 16; n++) sample_epoch[n] = -1;
  end

  // Model the write edge from the inputs seen before it; the outputs are compared half a period later.
  // A cell tracks for two periods: the one opened two edges ago closes and samples.
  always @(posedge clkw) begin
    logic rise;
    logic allowed;
    int   closing;

    edge_count++;
    rise      = trig2 && !trig_last;
    trig_last = trig2;
    trig2     = trig1;
    trig1     = trig;

    if (in_reset) begin
      trig_last  = 1;
      running    = 0;
      frozen     = 0;
      pending    = 0;
      openings   = 0;
      we_known   = 0;
      ptr_loaded = 0;
      epoch++;
    end else if (running) begin
      allowed = !(pending && openings == 18);
      if (rise) pending = 1;

      closing = opened_before;
      if (closing >= 0) begin
        we_expected[closing]  = 0;
        sample_edge[closing]  = edge_count;
        sample_epoch[closing] = epoch;
      end

      opened_before = opened_last;
      opened_last   = -1;
      if (allowed) begin
        we_expected[next_cell] = 1;
        opened_last            = next_cell;
        if (openings < 18) openings++;
      end
      next_cell = (next_cell + 1) % 16;

      if (we_expected == '0) begin
        running     = 0;
        frozen      = 1;
        freeze_time = $realtime;
        freezes++;
        oldest = 4'(closing + 1);
        for (int n = 0; n < 16; n++)
          if (sample_epoch[n] != epoch) fail($sformatf("cell %0d frozen with a stale sample", n));
        for (int n = 0; n < 16; n++)
          if (sample_edge[n] != edge_count - 15 + ((n - oldest + 16) % 16))
            fail($sformatf("cell %0d sampled out of order", n));
      end
    end
  end

  always @(negedge clkw) begin
    if (in_reset) begin
      // nothing
    end else if (!running && !we_known && we !== '0 && (^we) !== 1'bx) begin
      // first opening after reset or re-arm: take its cell and start the model here
      if ($countones(we) != 1) fail($sformatf("first opening shows we = %b", we));
      if (frozen && (end_time < 0 || $realtime - end_time > 150.0))
        fail("writing re-armed without END");
      if (frozen) epoch++;
      frozen        = 0;
      ptr_loaded    = 0;
      running       = 1;
      pending       = 0;
      openings      = 1;
      opened_before = -1;
      for (int n = 0; n < 16; n++)
        if (we[n]) begin
          next_cell   = (n + 1) % 16;
          opened_last = n;
        end
      we_expected = we;
      we_known    = 1;
    end else if (running || frozen) begin
      if (frozen) we_expected = '0;
      if (we !== we_expected)
        fail($sformatf("we = %b, expected %b", we, we_expected));
      if (frozen) we_known = 0;
    end
  end

  // ==== READ SIDE ====

  logic    start1, start2, start_last, start_pending;
  logic    scanning;
  int      slot;
  logic [3:0] read_pointer;
  realtime start_time;

  initial begin
    scanning      = 0;
    start_pending = 0;
  end

  always @(posedge endout) if (!in_reset) end_time = $realtime;

  always @(posedge clkr) begin
    logic rise;
    rise       = start2 && !start_last;
    start_last = start2;
    start2     = start1;
    start1     = start;
    if (in_reset) begin
      start_last    = 1;
      start_pending = 0;
      scanning      = 0;
    end else if (rise) begin
      start_pending = 1;
      start_time    = $realtime;
    end
  end

  always @(negedge clkr) begin
    if (!in_reset) begin
      if ($isunknown(csel) || $isunknown(rsel) || $isunknown(endout) || $isunknown(ptr))
        fail("unknown read output");
      if ($countones(csel) > 1 || $countones(rsel) > 1) fail("two selects at once");

      if (scanning) begin
        slot++;
        if (slot == 64) begin
          scanning = 0;
          if (endout !== 1'b1 || csel !== '0 || rsel !== '0) fail("END missing after the last slot");
          scans++;
        end else begin
          if (rsel !== 4'(1 << (slot / 16)) || csel !== 16'(1 << ((read_pointer + slot) % 16)))
            fail($sformatf("slot %0d selects row %b column %h", slot, rsel, csel));
          if (ptr !== read_pointer) fail("pointer moved during the scan");
        end
      end else if (rsel !== '0 || csel !== '0) begin
        // first slot of a scan
        if (!frozen) fail("scan without a frozen record");
        if (!start_pending) fail("scan without START");
        if ($realtime - (freeze_time > start_time ? freeze_time : start_time) > 2500.0)
          fail("scan started late");
        if (ptr !== oldest) fail($sformatf("pointer %0d, oldest cell %0d", ptr, oldest));
        read_pointer  = oldest;
        start_pending = 0;
        scanning      = 1;
        slot          = 0;
        if (rsel !== 4'b0001 || csel !== 16'(1 << oldest))
          fail($sformatf("first slot selects row %b column %h", rsel, csel));
      end else if (endout !== 1'b0) begin
        fail("END outside a scan");
      end
    end
  end

  // SELECTS ON EVERY OUTPUT EDGE
  // Checked 1 ps after each change, once every register of that clock edge has been updated.
  always @(csel or rsel) begin
    #0.001;
    if (!in_reset && !$isunknown({csel, rsel})) begin
      if ($countones(csel) > 1) fail($sformatf("two column selects at once, csel = %h", csel));
      if ($countones(rsel) > 1) fail($sformatf("two row selects at once, rsel = %b", rsel));
      if (csel != '0 && rsel == '0) fail("column select without its row select");
      if (rsel != '0 && csel == '0) fail("row select without a column select");
    end
  end

  // PTR BETWEEN LOADS
  // PTR may change once a record, after the freeze and before the scan, to the oldest cell.
  always @(ptr) begin
    if (!in_reset) begin
      if (!frozen || ptr_loaded || scanning) fail($sformatf("PTR moved to %0d between loads", ptr));
      else if (ptr !== oldest) fail($sformatf("PTR loaded %0d, oldest cell %0d", ptr, oldest));
      ptr_loaded = 1;
    end
  end

endmodule
