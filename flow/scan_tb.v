// The routed sequencer (6_final.v, zero-delay cells) through a reset, a record and one readout scan.
// Its switching during the scan, CLKW running at 40 MHz and CLKR at 2 MHz, goes to a VCD that
// flow/report.tcl reads for the power at tt. Prints scan_slots = N (the CLKR edges the scan took).
`timescale 1ns / 1ps

module scan_tb;
  reg clkw = 0, clkr = 0, trig = 0, start = 0;
  wire [15:0] we, csel;
  wire [3:0] rsel, ptr;
  wire endout;
  integer slots = 0;

  always #12.5 clkw = ~clkw;
  initial begin
    #3;
    forever #250 clkr = ~clkr;
  end

  sequencer dut (.clkw(clkw), .clkr(clkr), .trig(trig), .start(start), .we(we), .csel(csel),
                 .rsel(rsel), .endout(endout), .ptr(ptr));

  initial begin
    // Reset: TRIG and START high over several CLKR edges, then both low
    trig = 1; start = 1;
    #3000;
    trig = 0; start = 0;
    // A record: writes run, then TRIG; the write side stops 18 writes later
    #5000;
    trig = 1;
    #2000;
    trig = 0;  // low again before START, or the two read as a reset
    #2000;
    // The scan: START rises once the read side has frozen
    start = 1;
    @(posedge rsel[0]);
    $dumpfile(`VCD);
    $dumpvars(2, scan_tb.dut);
    while (!(|csel === 1'b0 && rsel === 4'b0)) begin
      @(posedge clkr);
      slots = slots + 1;
    end
    $display("scan_slots = %0d", slots);
    $finish;
  end

  initial begin
    #200000;
    $display("scan_tb: no scan within 200 us");
    $fatal(1);
  end
endmodule
