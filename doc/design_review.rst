Design review
=============

The plan was reviewed twice by reading it against the specification: once before any design work
(R1 to R9), once more on the ports, the logic's sequences and the benches (S1 to S6), and a third
time against the first whole-macro landing (R10 to R21), and a fourth time against the landing of
the model, the flow and the drawn slice (R22 to R35: R22 to R30 and R35 on the landed design, R31 to
R34 on the plan's modes and second drawn block), and a fifth time against the landing of the
restated benches (R36 to R39). Each row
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
   * - R10
     - The write_kick bench opened the next cell 1 ns after the last closed; the macro's shifters
       gave 6.5 to 8.7 ns, leaving the sampling cell 16.5 ns to settle the kick.
     - high
     - Write-enable shifters with a shorter turn-on delay (the rppd of the delay RC 28 um long,
       about 15 kohm) turn on 1 to 5 ns after the neighbour turns off; the select shifters keep
       their 5 ns gap. write_kick drives WE and WEB through kit buffers and these shifters.
     - lvlshift bench (own rows write_nonoverlap at least 1 ns and write_nonoverlap_max at most
       5 ns); write_kick at every corner.
   * - R11
     - The noise bench passed the hold nodes' kT/C through the readout's 8 MHz filter, so about 8%
       of its power reached the figure.
     - medium
     - The sampled noise of the track phase (.noise of the hold nodes' difference, integrated to
       100 GHz) is added in power at the DC gain, beside the read path's .noise at codes 0, 8 and
       15; the figure is an estimate and counts the read path's share of kT/C twice.
     - noise bench at every corner.
   * - R12
     - The README quoted figures of a netlist that had since changed.
     - medium
     - Every figure in the README names the run of the netlist that lands.
     - README's results table (this landing's CI run).
   * - R13
     - CI took 90 minutes on 8 cores and could not finish on 2.
     - high
     - Fewer timepoints in the whole-macro decks (clocks only while needed, smooth sources after the
       freeze, a maximum step and trtol the scan can take), one ngspice process a signoff job, a
       pseudo-transient operating point where Newton fails.
     - .ci/run prints the whole run's wall and CPU time: 102 min and 730.1 CPU-minutes in the
       clean-clone run of this landing, missed; pending row ci_time until both hold.
   * - R14
     - The SF1 row measured a first-order lag that an aperture delay absorbs, not the error of the
       held value.
     - medium
     - Own row held_sine_error: the held 20 MHz full-scale sine read back through slow captures at
       the held levels, after one delay fitted over all samples, at most 0.3 mV at every corner. The
       old row sf1_tracking stays pending.
     - sf1_track bench at every corner. Missed, 2.28 to 16.6 mV, worst at tt (clean-clone CI run
       of this landing, extracted slice): the track phase's lag differs between rising and
       falling samples (doc/failures.md); pending.
   * - R15
     - A cascade misaligned when TRIG followed the last END by less than about 0.5 us.
     - high
     - Host rule at the TRIG port: no sooner than 1 us after the last macro's END falls.
     - logic_bench: cascades of 2 and 4 macros, TRIG in 0.1 us steps after a scan; inside the
       hold-off a misalignment is printed, outside it every macro must agree.
   * - R16
     - After a START-first reset release the macros left reset up to three CLKR periods apart,
       and a TRIG soon after was taken by one and not the next.
     - high
     - The same hold-off after the last END falls after reset.
     - logic_bench, TRIG-first and START-first releases and START with TRIG one period later.
   * - R17
     - CSEL and RSEL were combinational decodes: a glitch could raise two selects.
     - high
     - Registered one-hot outputs.
     - logic_bench checks one-hot at every select change; a yosys test checks that every select,
       write enable, PTR and END bit comes from a flip-flop.
   * - R18
     - The planted counter fault at 16 read no stale cell.
     - low
     - The fault at 15, which leaves a cell unwritten, caught by the own row logic_stale_cells.
     - fault entry (tests/faults/write_counter_15.patch).
   * - R19
     - The cell benches loaded the buses with an ideal 1.9 V virtual ground and a bias stand-in.
     - medium
     - bandwidth, droop, gain, write_kick and sf1_track use the bias block and the readout
       (benches/readpath.sp: slicepath), no ideal element between blocks.
     - those benches; bandwidth's operating point converges without a transient fallback.
   * - R20
     - No TRIG soon after reset, and PTR checked only during scans.
     - medium
     - Both cases in the logic bench.
     - logic_bench: TRIGs before the 15th write wait for 18 writes and read no stale cell; PTR may
       change only once a record.
   * - R21
     - The drawn slice couples the input to each signal hold node: 0.72 fF of wiring from the
       input track and straps against 0.07 fF to the reference node, so a held cell moves 0.66 mV
       when the input steps 1 V (write_kick bench, extracted slice, ff, dev run), twice the
       architecture's 0.3 mV feedthrough budget. Found because the write_kick bench read two
       samples after an input step, which failed the row at every corner in CI.
     - high
     - Open: the same coupling onto the reference node (a dummy off gate from the input, or the
       input straps drawn alike on both halves) or a shield between the input straps and the hold
       node. The write_kick bench now compares each pair at one input level.
     - write_kick prints feedthrough_mv; no row judges it yet (pending input_feedthrough).
   * - R22
     - The supply row's worst figure was mostly the bench: its clean reference segment was the
       first write after power-up, when the drawn slice's 0.249 fF between neighbouring reference
       hold nodes kicks cell 0 as cell 1 is first written (0.51 mV input-referred with no ripple at
       all, ff). The ripple error that remains is a read-chain term: the bus sources see the ripple
       on Vds and reach the two buses unequally through SF2s whose currents differ at the range ends.
     - high
     - Bench part: the supply and supply mismatch benches write every cell before their clean
       segment; the split by supply group is a make target outside CI (make supply-paths).
       Circuit part: each bus source cascoded, with its cascode's gate from a local diode, so its
       share of the read term at fs fell from 0.210 to 0.317 mV to 0.067 to 0.089 mV.
     - supply and supply_mismatch at every corner and sample (extracted slice); the split's table
       in the README. With a settled clean segment (every cell written first, 4.5 us after
       power-up) the row is met at the worst phases of write and read (R37), 0.157 to 0.334 mV
       (fs), and the mismatch row in ten samples of ten, 0.346 to 0.423 mV (clean-clone CI run
       of 32b9a49).
   * - R23
     - The model's supply coupling and droop are measured at VIN = VREF, where the halves cancel.
     - medium
     - Open: coupling and droop at the trim levels, as functions of the input; the bench's static
       lines following VDDA.
     - Not run yet (model bench, next issues); the README notes the model's small-signal coupling.
   * - R24
     - The droop row read its cells across an input change, so it measured the off gate's
       feedthrough (0.200 / 0.531 / 0.502 mV at ff for the 1.6 / 2.1 / 2.6 V cells).
     - high
     - The droop bench reads start and end at the sine's rising zero crossings, 1.31 us and
       101.31 us (input 2.1 V at both); feedthrough keeps its own figure in write_kick.
     - droop at every corner and droop_mismatch's ten samples (extracted slice); figures in the
       README and doc/failures.md.
   * - R25
     - Input feedthrough onto the signal hold node is differential: 0.655 fF, 0.49 fF of it inside
       the drawn gate.
     - high
     - Open: a matched metal coupling from VIN onto each reference hold node.
     - Not built; pending input_feedthrough.
   * - R26
     - The held-sine error is the gate's conductance changing with level, and the bench drove WE
       and WEB from ideal simultaneous edges.
     - high
     - sf1_track drives WE and WEB through the write-enable shifters from kit buffers. A booted
       track switch (spice/trackswitch.sp): with the gate booted, the switch's asymmetry between
       current into and out of the hold node is a term as large as the conductance's slope, so the
       pmos is sized to cancel both at tt rather than to flatten the conductance. Not yet in the
       cell: it adds 64% of the macro's transistors (R39).
     - sf1_track at every corner on the transmission gate (extracted slice, pending
       held_sine_error); the switch's one-half table (make tables) and a scratch slice run,
       0.151 to 0.485 mV over the corners (doc/failures.md, attempt 2), and with the switch at
       twice the widths 0.183 to 0.228 mV (attempt 3; a boost fixed at 2.5 or 2.8 V was worse at
       every corner); switch_stress at ff and ss.
   * - R27
     - The gain trim picks its top code at every corner: no authority to raise a low-gain part.
     - high
     - Open: Rf's range moved so the typical part picks a middle code.
     - Not built; the inl bench prints the picked code (15 at every corner so far).
   * - R28
     - The replica bias is a feedback loop whose stability was not shown.
     - medium
     - Own row replica_phase_margin >= 45 deg: the loop opened by Blackman's impedance formula at
       VBN with the slice's 88 sink units, WE low and high, the VBP line as in the macro.
     - replica_loop bench at every corner (extracted slice).
   * - R29
     - model_agreement compares two DC-derived INL figures and cannot fail on the terms the model
       adds.
     - medium
     - Open: the largest per-level residual difference and the curvature at the
       range ends.
     - Not built.
   * - R30
     - CI costs 415 to 508 CPU-minutes (64 to 77 minutes on 8 cores); a 2-core machine could land
       nothing.
     - high
     - Each bench given only the schedule its row needs and the whole-macro pattern's iterations
       cut, each change compared side by side with the landed deck (README, doc/failures.md).
     - .ci/run prints wall and CPU time: 3,169 s (52 min) and 303.7 CPU-minutes in the clean-clone
       run of this landing, against 40 minutes and 200; pending ci_time, with the pattern's profile
       and eleven attempts in doc/failures.md.
   * - R31 to R34
     - Review of the plan's modes and second drawn block: pins taken asynchronously, the record
       period, the Miller fault in a drawn block, the drawn OTA's cost.
     - high
     - Open: these belong to the modes and the drawn OTA, which are not built yet.
     - Not built (signoff/ota.limits.toml is held, unused until the OTA is drawn).
   * - R35
     - Neighbouring hold nodes of the drawn slice couple (0.249 fF between reference nodes of cells
       0 and 1); a full-scale write could kick a held neighbour on every record across a slice
       boundary.
     - medium
     - Open: every hold-to-hold capacitance listed from the extraction, a grounded
       shield where one exceeds 0.1 fF. The supply benches no longer take a first record as their
       reference (R22).
     - Not built.
   * - R36, R37
     - The supply_mismatch bench takes its chain gain from one reading, and the supply bench reads
       four fixed phases of the ripple at one delay from write to read per cell, so a read half a
       ripple period after the write, where the two terms can add, was never run.
     - medium
     - R37: each cell read twice, half a ripple period apart, in two rippled segments 90 degrees
       apart; the write and read terms' amplitudes are added. R36 open.
     - supply and supply_mismatch at every corner and sample: 0.482 mV at fs before the bus
       sources were cascoded (cell 2: write term 0.031, read term 0.451), 0.334 mV after.
   * - R38
     - The slice configuration's bandwidth bench converged only by ngspice's transient fallback.
     - low
     - Node sets on the bias lines, the bus load's replica, the buses, the OTA and the outputs, and
       100 Gohm from every node to ground, as in the loop bench; no node inside the slice is set.
       The fallback point at ss had left the bus load's replica 49.5 mV from the slice's own; solved,
       they agree within 0.05 mV, and the figures did not move (53.1946 MHz at ss).
     - signoff run signoff/slice.toml with no fallback note (SIGNOFF PASS in dev runs and in the CI
       run of this landing).
   * - R39
     - The CI budget (200 CPU-minutes) is out of reach while the locked function row holds the
       whole macro at five corners: the pattern is about 152 CPU-minutes of it.
     - high
     - ci_time stays pending with its figure; each landing stays within 330 CPU-minutes and 60
       minutes on an idle 8-core machine, new runs measured and paid for. The booted switch in
       every cell would pass that budget by itself (the pattern's power-up took 482 s against 281 s
       side by side with a 10-transistor cut), so it is held out of the cell.
     - .ci/run's printed wall and CPU time (README); pending ci_time and trackswitch_in_cell.

The logic benches cascade two and four macros (logic_bench) and two (logic_reset).

