// Reference model of one sequencer that checks its outputs edge by edge.

`timescale 1ns / 1ps

module sequencer_model #(
    parameter string NAME = "sequencer"
) (
    input logic        clkw,
    input logic        clkr,
    input logic        trig,
    input logic        start,
    input logic        resetting,  // bench is applying a reset sequence
    input logic [15:0] we,
    input logic [15:0] csel,
    input logic [3:0]  rsel,
    input logic        endout,
    input logic [3:0]  ptr
);

  int failures = 0;
  int freezes = 0;
  int scans = 0;

  // RESET WINDOW
  // From the bench's reset sequence until END, held high during reset, falls; nothing is checked.
  logic in_reset = 1;

  always @(posedge resetting) in_reset = 1;
  always @(negedge endout) if (!resetting) in_reset = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("%0t %s: %s", $time, NAME, message);
  endtask

  // ==== WRITE SIDE ====

  logic        trig1, trig2, trig_last;
  logic        running, frozen, pending;
  int          openings;
  int          edge_count;
  int          epoch;
  int          open_edge[16];
  int          sample_edge[16];
  int          sample_epoch[16];
  int          next_cell;
  logic [15:0] we_expected;
  logic        we_known;
  logic [3:0]  oldest;
  realtime     freeze_time;
  realtime     end_time;      // last END rising edge

  initial begin
    running     = 0;
    frozen      = 0;
    pending     = 0;
    epoch       = 0;
    edge_count  = 0;
    we_known    = 0;
    freeze_time = -1;
    end_time    = -1;
    for (int n = 0; n < 16; n++) begin
      open_edge[n]    = -10;
      sample_epoch[n] = -1;
    end
  end

  // Model the write edge from the inputs seen before it; the outputs are compared half a period later.
  always @(posedge clkw) begin
    logic rise;
    logic allowed;
    logic [15:0] closing;

    edge_count++;
    rise      = trig2 && !trig_last;
    trig_last = trig2;
    trig2     = trig1;
    trig1     = trig;

    if (in_reset) begin
      trig_last = 1;
      running   = 0;
      frozen    = 0;
      pending   = 0;
      openings  = 0;
      we_known  = 0;
      epoch++;
    end else if (running) begin
      allowed = !(pending && openings == 18);
      if (rise) pending = 1;

      closing = '0;
      for (int n = 0; n < 16; n++)
        if (we_expected[n] && open_edge[n] == edge_count - 2) begin
          closing[n]      = 1;
          sample_edge[n]  = edge_count;
          sample_epoch[n] = epoch;
        end
      we_expected &= ~closing;

      if (allowed) begin
        we_expected[next_cell] = 1;
        open_edge[next_cell]   = edge_count;
        if (openings < 18) openings++;
      end
      next_cell = (next_cell + 1) % 16;

      if (we_expected == '0) begin
        running     = 0;
        frozen      = 1;
        freeze_time = $realtime;
        freezes++;
        for (int n = 0; n < 16; n++) if (closing[n]) oldest = 4'(n + 1);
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
    end else if (!running && !we_known && we !== '0 && !$isunknown(we)) begin
      // first opening after reset or re-arm: take its cell and start the model here
      if ($countones(we) != 1) fail($sformatf("first opening shows we = %b", we));
      if (frozen && (end_time < 0 || $realtime - end_time > 150.0))
        fail("writing re-armed without END");
      if (frozen) epoch++;
      frozen   = 0;
      running  = 1;
      pending  = 0;
      openings = 1;
      for (int n = 0; n < 16; n++)
        if (we[n]) begin
          next_cell    = (n + 1) % 16;
          open_edge[n] = edge_count;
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

endmodule
