// Record of one sequencer as its outputs show it: when each cell sampled, and what each slot reads.

`timescale 1ns / 1ps

module record_check #(
    parameter int MACROS = 1,  // macros in the cascade
    parameter int    INDEX = 1
) (
    input  logic        clkw,
    input  logic        clkr,
    input  logic        trig,
    input  logic        resetting,  // bench is applying a reset sequence
    input  logic [15:0] we,
    input  logic [15:0] csel,
    input  logic [3:0]  rsel,
    input  logic        endout,
    output int          failures,
    output int          stale_reads,
    output int          freezes,
    output int          newest,      // CLKW edge of the last record's newest sample
    output int          early_records  // records whose TRIG came before their 15th write
);

  // RECORDS
  // A record starts when reset has passed and at every END; a cell sampled before the start of
  // the record that is read holds a stale sample.
  logic in_reset = 1;
  int   record = 0;
  int   edge_count = 0;
  int   openings = 0;         // CLKW edges that opened a cell
  int   openings_at_trig = -1;
  int   sample_edge[16];
  int   sample_record[16];

  initial begin
    failures      = 0;
    stale_reads   = 0;
    freezes       = 0;
    newest        = -1;
    early_records = 0;
    for (int n = 0; n < 16; n++) begin
      sample_edge[n]   = -1;
      sample_record[n] = -1;
    end
  end

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("%0t cascade of %0d, macro %0d: %s", $time, MACROS, INDEX, message);
  endtask

  always @(posedge resetting) in_reset = 1;
  always @(negedge endout) if (!resetting && in_reset) begin
    in_reset = 0;
    record++;
    openings = 0;
    openings_at_trig = -1;
  end
  always @(posedge endout) if (!in_reset) begin
    record++;
    openings = 0;
    openings_at_trig = -1;
  end

  // TRIG against the writes of this record
  always @(posedge trig) if (!in_reset && openings_at_trig < 0) openings_at_trig = openings;

  // WRITES
  // Write instants are numbered by CLKW edge, the same in every macro of the cascade.
  logic [15:0] we_last = '0;

  function automatic int cell_of(input logic [15:0] one_hot);
    cell_of = 0;
    if (one_hot[15:8] != '0) cell_of += 8;
    if ((one_hot & 16'hF0F0) != '0) cell_of += 4;
    if ((one_hot & 16'hCCCC) != '0) cell_of += 2;
    if ((one_hot & 16'hAAAA) != '0) cell_of += 1;
  endfunction

  always @(negedge clkw) begin
    logic [15:0] closing, lowest;
    edge_count++;
    if (!in_reset && (^we) !== 1'bx) begin
      closing = we_last & ~we;
      if ((we & ~we_last) != '0) openings++;
      while (closing != '0) begin
        lowest = closing & -closing;
        sample_edge[cell_of(lowest)]   = edge_count;
        sample_record[cell_of(lowest)] = record;
        closing &= ~lowest;
      end
      if (we_last != '0 && we == '0) begin
        freezes++;
        newest = edge_count;
        if (openings_at_trig >= 0 && openings_at_trig < 15) early_records++;
      end
    end
    we_last = (^we) === 1'bx ? '0 : we;
  end

  // READS
  // Slot i of a channel must read the sample taken 15 - i writes before the newest.
  int slot = 0;

  always @(negedge clkr) begin
    int column;
    if (!in_reset && !$isunknown({csel, rsel}) && $countones(csel) == 1 && $countones(rsel) == 1) begin
      column = cell_of(csel);
      if (sample_record[column] != record) begin
        stale_reads++;
        fail($sformatf("slot %0d reads cell %0d, which holds a stale sample", slot, column));
      end else if (sample_edge[column] != newest - 15 + slot % 16) begin
        fail($sformatf("slot %0d reads cell %0d, sampled %0d writes before the newest, expected %0d",
                       slot, column, newest - sample_edge[column], 15 - slot % 16));
      end
      slot++;
    end else begin
      slot = 0;
    end
  end

endmodule
