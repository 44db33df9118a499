Design review
=============

The plan was reviewed twice by reading it against the specification: once before any design work
(R1 to R9) and once more on the ports, the logic's sequences and the benches (S1 to S6). Each row
gives the failing case, how bad it is, the fix, and the run that covers it. Where a run is still
missing, the row says so and the item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - WE[p] falling and WE[p+2] rising on the same edge let both gates conduct for up to 1 ns, so an
       opening cell holding the opposite extreme disturbs the input while cell p samples (1 to 10 mV,
       invisible to DC tests and to the reference half).
     - high
     - Write enables are non-overlapping by at least 1 ns at every corner: every level shifter
       turns off faster than it turns on.
     - write_kick bench (own row, 0.3 mV); lvlshift and logic_smoke benches print the overlap;
       the pattern bench's square-wave channel.
   * - R2
     - At 2 uA, SF1's source slews at about 20 V/us into SF2's gate, slower than a full-scale
       input; the charge drawn from the floating hold node afterwards leaves 5 to 10 mV.
     - high
     - A WE-gated boost leg of about 20 uA per half, off on the same edge as the gate.
     - sf1_track bench (own row, 0.1 mV at SF1's source); the pattern bench's sine channel.
   * - R3
     - The settling budget used the wrong time constant and too little slewing: 485 to 675 ns
       against 400 ns at ss and sf, top code.
     - high
     - Crossover >= 6 MHz at the lowest feedback factor, PM >= 60 deg at every code, input pair
       at gm/ID <= 12.
     - settle row at every corner; loop bench (own row pm >= 60 deg).
   * - R4
     - The SAR's 4 pF, connected late and holding its last conversion, kicks the output 100 ns
       before the sample.
     - high
     - The SAR tracks from the select edge; the kick settles inside the 400 ns.
     - settle bench: 4 pF per side precharged to the opposite extreme through a kit switch.
   * - R5
     - The virtual grounds follow the signal; an nmos trim switch turns off at the top of the
       range at 3.0 V, -40 C.
     - high
     - Transmission-gate trim switches, Ron <= 0.5% of the leg, and an always-on matched dummy
       switch at the end of each Rin.
     - inl row at ss and fs with the bottom and top codes; loop and settle benches.
   * - R6
     - A cascade can never be reset, because the next macro's START is END, which is low during
       reset.
     - high
     - END is held high while reset lasts, so reset ripples down the chain. Each macro enters
       reset three CLKR edges after it sees TRIG and START high and passes it on four periods
       later, so the host holds both high for 4N - 2 periods for N macros (the plan said 2 + 3N,
       which is short beyond four macros).
     - logic_reset and logic_bench with two sequencers cascaded.
   * - R7
     - An early START was dropped, and the frozen flag and the pointer crossed in parallel.
     - high
     - One stopped flag, the pointer loaded after it, START held pending.
     - logic_bench: TRIG swept over 42 phase steps against CLKR, START with TRIG and 0.1 to 2 us after it.
   * - R8
     - A TRIG within 18 writes of reset or re-arm freezes stale cells.
     - medium
     - Write counter saturating at 18; TRIG acts only when it is full.
     - logic_bench: TRIG during a readout held across END, TRIG 100 ns after END; the pattern bench's first capture follows reset.
   * - R9
     - INL on the whole macro at every corner does not fit into 30 minutes of CI.
     - medium
     - Whole-macro pattern once a corner; every other bench on one slice plus readout.
     - CI time recorded in the README.
   * - S1
     - The scan starts at the frozen pointer p, which never left the macro, so the user can't tell
       which cell a sample came from and per-cell trim can't be applied.
     - high
     - The frozen pointer is a static 4-bit output (PTR), held from its load until the next load.
     - pattern bench: slots are mapped to cells from PTR alone.
   * - S2
     - The supply bench at a balanced input and one ripple phase can pass while one bus source
       near the edge of saturation lets several mV through.
     - high
     - The supply bench writes at VIN 1.6, 2.1 and 2.6 V and steps the ripple phase through 180
       degrees, printing the worst.
     - supply bench.
   * - S3
     - The stopped/done handshake had no return phase, so a scan could start on cells being
       rewritten and a late done could re-arm over a new record.
     - high
     - Four-phase handshake: no scan until stopped is seen low, no new stopped until done is seen
       low.
     - logic_bench.
   * - S4
     - A TRIG during readout was kept and later froze an unrelated record.
     - high
     - TRIG edges while the array is frozen are discarded; a cascade is triggered only after its
       last END and re-arm.
     - logic_bench.
   * - S5
     - Releasing reset left a false START in the next macro of a cascade, or a TRIG taken as an
       edge.
     - high
     - After reset, START and TRIG are accepted only once each has been seen low.
     - logic_bench and logic_reset, both release orders.
   * - S6
     - The first select after a long idle starts with both buses near VDDA and the OTA inputs up
       to about 3.0 V, a state the settling bench did not cover.
     - high
     - The settle bench includes the first select after idle at both supply extremes.
     - settle bench (err_idle_pct_fs).
