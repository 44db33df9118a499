# Review evidence

The design review (doc/design_review.rst) lists each fault found in the plan. This table names the
run that shows each fix and its figure. Rows R1 to S6 were written at the earlier landing, from the schematic; R10 to R20 and this landing's figures are in the design review and the README's results (dev runs).
the corner and the run are named with each. Rows with no figure yet say why.

| id | run | figure | result |
|---|---|---|---|
| R1 | write_kick, lvlshift and pattern benches | write_kick.kick_mv (own row, at most 0.3 mV); lvlshift.overlap_ns (own row, at least 1 ns) | this landing, extracted slice, each pair on one cell at one input level: kick 5.2 uV at ff and 49 uV at ss (dev runs); the earlier bench, which read two samples after an input step, failed at every corner in the last landing's CI run (0.575 to 0.745 mV, the input's feedthrough, R21). Earlier landing, schematic: kick 0.008 to 0.014 mV (tt, ss, sf); non-overlap 6.5 to 8.7 ns at five corners; the pattern's square-wave channel read back within 1% at tt |
| R2 | sf1_track bench; the pattern bench's sine channel | sf1_track.sf1_err_mv (own row, at most 0.1 mV) | missed, 18 to 23 mV: the boosted follower's 0.4 ns lag. Pending, see doc/failures.md |
| R3 | settle at every corner; loop bench | settle.err_pct_fs; loop.pm_dm_deg (own row, at least 60 deg) | settle at most 0.0053% FS (CI, five corners); PM 63.7 to 70.9 deg (CI tt and ff, helper ss and sf) |
| R4 | settle bench: 4 pF per side precharged to the opposite extreme through a kit switch | settle.err_pct_fs | as R3 |
| R5 | inl at ss and fs with the bottom and top codes as well as the picked code | inl.inl_pct_fs (worst of the codes) | 0.05 to 0.21% FS at five corners (CI) |
| R6 | logic_reset (Icarus, two macros cascaded), logic_bench (cascades of two and four) | logic_reset.unknown_outputs, logic_bench.failures | 0 and 0 (make logic-reset, make logic-bench) |
| R7 | logic_bench TRIG-phase sweep, 42 steps | logic_bench.failures | 0 |
| R8 | logic_bench cases; pattern bench (first capture after reset) | logic_bench.failures, logic_bench.stale_cells, pattern.errors | logic 0; the planted fault (counter full at 15) reads 109 stale slots (logic helper's run of this landing) |
| R9 | CI | the whole run's time | missed: the whole-macro pattern alone takes over an hour a corner (pending ci_time) |
| S1 | pattern bench: slots mapped to cells from PTR alone | pattern.errors | 0 at tt (dev run, re-judged, pointer 4); other corners not run yet |
| S2 | supply bench at VIN 1.6, 2.1 and 2.6 V, ripple phase stepped over 180 deg | supply.err_in_mv | 0.35 to 0.50 mV at four corners, 0.66 mV at fs (CI); 0.555 mV at fs with the 4 um gate (dev). Pending |
| S3 to S5 | logic_bench, logic_reset | logic_bench.failures | 0; RTL mutations that skip the handshake, keep TRIG while frozen or take START or TRIG without seeing it low were each caught |
| S6 | settle bench, first select after 5 us idle | settle.err_idle_pct_fs | at most 0.0004% FS, at ff and 3.6 V (helper runs) |
