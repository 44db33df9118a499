# Review evidence

The design review (doc/design_review.rst) lists each fault found in the plan. This table names the
run that shows each fix and its figure. Figures are from the schematic (no block is drawn yet);
the corner and the run are named with each. Rows with no figure yet say why.

| id | run | figure | result |
|---|---|---|---|
| R1 | write_kick, lvlshift and pattern benches | write_kick.kick_mv (own row, at most 0.3 mV); lvlshift.overlap_ns (own row, at least 1 ns) | see the CI table; write_kick 0.014 mV at tt in the first helper run |
| R2 | sf1_track bench; the pattern bench's sine channel | sf1_track.sf1_err_mv (own row, at most 0.1 mV) | missed, 18 to 23 mV: the boosted follower's 0.4 ns lag. Pending, see docs/failures.md |
| R3 | settle at every corner; loop bench | settle.err_pct_fs; loop.pm_dm_deg (own row, at least 60 deg) | see the CI table |
| R4 | settle bench: 4 pF per side precharged to the opposite extreme through a kit switch | settle.err_pct_fs | see the CI table |
| R5 | inl at ss and fs with the bottom and top codes as well as the picked code | inl.inl_pct_fs (worst of the codes) | see the CI table |
| R6 | logic_reset, logic_bench (Icarus, two and four macros cascaded) | logic_reset.unknown_outputs, logic_bench.failures | 0 and 0 (make logic-reset, make logic-bench) |
| R7 | logic_bench TRIG-phase sweep, 42 steps | logic_bench.failures | 0 |
| R8 | logic_bench cases; pattern bench (first capture after reset) | logic_bench.failures, pattern.errors | logic 0; the planted fault (counter full at 16) gives 126 failures |
| R9 | CI | the whole run's time | recorded in the README |
| S1 | pattern bench: slots mapped to cells from PTR alone | pattern.errors | see the CI table |
| S2 | supply bench at VIN 1.6, 2.1 and 2.6 V, ripple phase stepped over 180 deg | supply.err_in_mv | see the CI table |
| S3 to S5 | logic_bench, logic_reset | logic_bench.failures | 0; RTL mutations that skip the handshake, keep TRIG while frozen or take START or TRIG without seeing it low were each caught |
| S6 | settle bench, first select after 5 us idle | settle.err_idle_pct_fs | see the CI table |
