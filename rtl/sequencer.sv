// Write pointer, trigger freeze and readout scan of the illstore waveform memory.

module sequencer (
    input  logic        clkw,   // 40 MHz write clock
    input  logic        clkr,   // 2 MHz read clock
    // In a cascade the host raises TRIG no sooner than 1 us after the last macro's END falls,
    // after a scan or a reset: a macro not yet re-armed drops the edge or waits for its 18 writes.
    input  logic        trig,
    input  logic        start,
    output logic [15:0] we,
    output logic [15:0] csel,
    output logic [3:0]  rsel,
    output logic        endout,
    output logic [3:0]  ptr     // oldest cell of the frozen record
);

  localparam logic [4:0] WRITES_FULL = 5'd18;

  // ==== READ CLOCK DOMAIN ====

  // INPUT SYNCHRONISERS
  logic trig_r1, trig_r2, start_r1, start_r2;

  always_ff @(posedge clkr) begin
    trig_r1  <= trig;
    trig_r2  <= trig_r1;
    start_r1 <= start;
    start_r2 <= start_r1;
  end

  // RESET DETECTION
  // Reset is TRIG and START seen high on two consecutive read clock edges.
  logic both_high, both_high_last, reset_read, reset_flag;

  assign both_high  = trig_r2 & start_r2;
  assign reset_read = both_high & both_high_last;

  always_ff @(posedge clkr) begin
    both_high_last <= both_high;
    reset_flag     <= reset_read;
  end

  // STOPPED SYNCHRONISER
  logic stopped;
  logic stopped_r1, stopped_r2;

  always_ff @(posedge clkr) begin
    if (reset_read) begin
      stopped_r1 <= 1'b0;
      stopped_r2 <= 1'b0;
    end else begin
      stopped_r1 <= stopped;
      stopped_r2 <= stopped_r1;
    end
  end

  // START REQUEST
  // The edge detector starts from high, so a START still held after reset is not a request.
  logic start_last, start_rise, start_pending;

  assign start_rise = start_r2 & ~start_last;

  // READ SEQUENCE
  typedef enum logic [1:0] {
    READ_IDLE,
    READ_FROZEN,
    READ_SCAN,
    READ_DONE
  } read_state_t;

  read_state_t read_state;
  logic [3:0]  pointer;         // write pointer, static while stopped
  logic [3:0]  read_pointer;
  logic [5:0]  slot;
  logic        done;

  // CSEL and RSEL are one-hot registers, loaded at the first slot and rotated at each next one,
  // so no decode glitch reaches a level shifter and no readout addresses two cells at once.

  always_ff @(posedge clkr) begin
    if (reset_read) begin
      read_state     <= READ_IDLE;
      start_last     <= 1'b1;
      start_pending  <= 1'b0;
      read_pointer   <= 4'd0;
      slot           <= 6'd0;
      rsel           <= '0;
      csel           <= '0;
      done           <= 1'b0;
      endout         <= 1'b1;
    end else begin
      start_last <= start_r2;
      endout     <= 1'b0;
      if (start_rise) start_pending <= 1'b1;

      case (read_state)
        READ_IDLE: begin
          if (stopped_r2) begin
            read_pointer <= pointer;
            read_state   <= READ_FROZEN;
          end
        end

        READ_FROZEN: begin
          if (start_pending) begin
            start_pending <= start_rise;
            slot          <= 6'd0;
            rsel          <= 4'b0001;
            csel          <= 16'd1 << read_pointer;
            read_state    <= READ_SCAN;
          end
        end

        READ_SCAN: begin
          if (slot == 6'd63) begin
            rsel       <= '0;
            csel       <= '0;
            endout     <= 1'b1;
            done       <= 1'b1;
            read_state <= READ_DONE;
          end else begin
            slot <= slot + 6'd1;
            csel <= {csel[14:0], csel[15]};
            if (slot[3:0] == 4'd15) rsel <= rsel << 1;
          end
        end

        READ_DONE: begin
          // Hold done until the write side has dropped stopped.
          if (!stopped_r2) begin
            done       <= 1'b0;
            read_state <= READ_IDLE;
          end
        end

        default: read_state <= READ_IDLE;
      endcase
    end
  end

  assign ptr = read_pointer;

  // ==== WRITE CLOCK DOMAIN ====

  // SYNCHRONISERS
  logic trig_w1, trig_w2, trig_last, trig_rise;
  logic reset_w1, reset_write;
  logic done_w1, done_w2;

  always_ff @(posedge clkw) begin
    trig_w1     <= trig;
    trig_w2     <= trig_w1;
    reset_w1    <= reset_flag;
    reset_write <= reset_w1;
  end

  always_ff @(posedge clkw) begin
    if (reset_write) begin
      done_w1 <= 1'b0;
      done_w2 <= 1'b0;
    end else begin
      done_w1 <= done;
      done_w2 <= done_w1;
    end
  end

  assign trig_rise = trig_w2 & ~trig_last;

  // WRITE SEQUENCE
  // pointer is the cell that samples at the next edge; open[0] says it tracks, open[1] that the
  // cell after it does.
  typedef enum logic [1:0] {
    WRITE_RUN,
    WRITE_HALT,
    WRITE_STOPPED
  } write_state_t;

  write_state_t write_state;
  logic [1:0]   open;
  logic [4:0]   writes;
  logic         trig_pending;
  logic         opening;
  logic [3:0]   pointer_next;
  logic [1:0]   open_next;

  assign opening      = !(trig_pending && writes == WRITES_FULL);
  assign pointer_next = pointer + 4'd1;
  assign open_next    = {opening, open[1]};

  always_ff @(posedge clkw) begin
    if (reset_write) begin
      write_state  <= WRITE_RUN;
      trig_last    <= 1'b1;
      trig_pending <= 1'b0;
      pointer      <= 4'd0;
      open         <= 2'b00;
      writes       <= 5'd0;
      stopped      <= 1'b0;
      we           <= '0;
    end else begin
      trig_last <= trig_w2;

      case (write_state)
        WRITE_RUN: begin
          if (trig_rise) trig_pending <= 1'b1;
          pointer <= pointer_next;
          open    <= open_next;
          if (opening && writes != WRITES_FULL) writes <= writes + 5'd1;
          we <= ({15'd0, open_next[0]} << pointer_next)
              | ({15'd0, open_next[1]} << 4'(pointer_next + 4'd1));
          if (open_next == 2'b00) write_state <= WRITE_HALT;
        end

        WRITE_HALT: begin
          // Wait for the previous done to clear before raising stopped again.
          if (!done_w2) begin
            stopped     <= 1'b1;
            write_state <= WRITE_STOPPED;
          end
        end

        WRITE_STOPPED: begin
          if (done_w2) begin
            stopped      <= 1'b0;
            trig_pending <= 1'b0;
            open         <= 2'b00;
            writes       <= 5'd0;
            write_state  <= WRITE_RUN;
          end
        end

        default: write_state <= WRITE_RUN;
      endcase
    end
  end

endmodule
