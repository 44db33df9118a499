# illstore

illstore is a four-channel, sixteen-deep, fully differential analog waveform memory for an
ultrasonic flaw-detection receiver, as a hard macro in IHP SG13G2. It samples four inputs at
40 MS/s into switched-capacitor cells, freezes on a trigger, and plays the record back at 2 MS/s
into a 12-bit differential SAR. A production trim, run by the tester, picks the global gain code and
fits every cell's offset and gain for correction after the ADC.

Every analog block is a hand-written SPICE subcircuit on the kit's sg13_hv devices, cap_cmim and
rsil; the sequencer is synthesisable SystemVerilog that runs with the circuit through ngspice's
d_cosim (Icarus).

```
 VIN0..3 --200 ohm--+      +---------- array: 4 channels x 16 cells (16 slices of 4 cells + replica) ----------+
 VREF 2.1 V --------+----->| cell: signal and reference halves, each a transmission gate onto 1 pF cap_cmim,  |
                           |  SF1 nmos (2 uA from the replica's VBN, +20 uA boost while writing),              |
                           |  SF2 pmos in its own well onto BUSS / BUSR, drain through RSEL[c] and CSEL[k]      |
                           +-------------------------------------------------------------------------------------+
 CLKW CLKR TRIG START --> sequencer.sv --> WE[15:0] CSEL[15:0] RSEL[3:0] --> level shifters (1.2 V to VDDA)
                            |--> END, PTR[3:0]        GTRIM[3:0] --> level shifters --> trim switches
 IBIAS 10 uA --> bias --> replicas (VBP), bus sources and OTA (VBPR, VBNR)
 BUSS, BUSR --> readout: 200 uA cascoded bus sources, Rin 10 kohm with dummy switch, fully differential two-stage
                Miller OTA with CMFB to 1.50 V, Rf 18 to 27 kohm in 16 codes --> VOUTP / VOUTN (4 pF each)
```

## Results

Figures below come from a run of `.ci/run` on a clean clone of this landing (commit 32b9a49,
8 cores, HOME empty, nothing else running), read from the run's spec/values.csv and each bench's
log in build/signoff/illstore/spec. The later commit changes documents. The run ended SIGNOFF OPEN
for illstore, every failing item on signoff/pending, with the three planted faults caught (799 s),
and `signoff run signoff/slice.toml` at SIGNOFF PASS; it took **5,433 s (91 min) of wall time and
578.1 CPU-minutes**. The budget is 40 minutes and 200 CPU-minutes (pending ci_time). The pattern
decks ran in 109,642 iterations at tt (109,369 before the bus sources were cascoded) and took 2,563
to 3,065 s of analysis a corner, against 3,088 to 3,650 s in the last landing's CI run. This
landing restates the two supply benches (the ripple's phase at the write and at the reading taken
apart) and cascodes the readout's bus sources; every other row's worst figure moved by at most 1.3% of its limit.

Which blocks each row simulates: the drawn slice is the one drawn block, and every bench that holds
it simulates its extraction (fingers joined, layout/merge.py); the level shifters, kit buffers,
bias, replica loads, the other 60 followers and the readout are schematics in every bench; the
whole-macro rows hold 16 extracted slices and the sequencer as RTL in d_cosim; settle and loop hold
no slice, the level-shifter rows no cell of the array; the logic rows come from Icarus and the flow
rows from OpenROAD. The datasheet's table names the blocks row by row.

| row | limit | figure (worst, and spread over the corners) | worst at |
|---|---|---|---|
| function: cells read wrong, whole macro | 0 | 0 at all five corners; worst cell 0.176 to 0.300% FS after one offset and gain | sf |
| power while reading, CLKW running (mW) | <= 7.5 | 4.575: the macro's circuit 4.442, the sequencer 0.134 (flow's report at tt) | tt |
| INL after trim (% FS) | <= 0.4 | 0.213 (0.089 to 0.213) | ff |
| noise, sampled kT/C plus read path (uV rms, estimate) | <= 300 | 256.6 (176.2 to 256.6) | ff |
| supply error, worst phases of write and read (mV) | <= 0.5 | 0.334 (0.157 to 0.334) | fs |
| supply error, 10 mismatch samples, worst phases (mV) | <= 0.5 | 0.423 (0.346 to 0.423) | fs |
| settle at 400 ns (% FS) | <= 0.05 | 0.0047 | sf |
| droop, 125 C, read at equal input (mV) | <= 1.0 | 0.495 (0.381 to 0.495) | ff |
| droop, 10 mismatch samples (mV) | <= 1.0 | 0.500 (0.489 to 0.500) | ff |
| sampling bandwidth (MHz) | >= 40 | 53.0 (53.0 to 91.7) | sf |
| DM phase margin (deg), own row 60 | >= 45 | 61.5 (61.5 to 70.9) | fs |
| CM phase margin (deg) | >= 45 | 63.2 (63.2 to 71.5) | ff |
| replica bias loop phase margin (deg), own row (R28) | >= 45 | 58.9 (58.9 to 64.7) | fs |
| start-up (us) | <= 10 | 2.23 (1.86 to 2.23) | sf |
| model against transistors, INL after trim (% FS) | <= 0.1 | 0.0498 (0.0102 to 0.0498) | fs |
| write kick (mV), own row (R1, R10) | <= 0.3 | 0.058 (0.005 to 0.058) | sf |
| input feedthrough onto a held cell, 1 V step (mV), no row yet (R21) | architecture's budget 0.3 | **0.665** (0.555 to 0.665; write_kick's feedthrough_mv in the CI run) | fs |
| write non-overlap (ns), own rows (R1, R10) | 1 to 5 | 2.25 to 3.37 | fs, sf |
| select gap (ns), own row | >= 5 | 6.42 (6.42 to 8.52) | ff |
| held 20 MHz sine after one delay (mV), own row (R14), write enables through the shifters | <= 0.3 | **11.3** (1.35 to 11.3); the booted switch, not yet in the cell: 0.183 to 0.228 (scratch slice run, schematic, this landing) | tt |
| SF1 source tracking (mV), own row (R2) | <= 0.1 | **34.1** (24.2 to 34.1) | ff |
| gain spread, 30 samples (sigma/mean), stretch | <= 0.01 | 0.00149 | tt |
| droop, 125 C (mV), stretch | <= 0.5 | 0.495 (met at all five corners, 1% margin) | ff |
| logic bench failures and stale cells; reset test, unknown outputs | 0 | 0; 0 | RTL |
| sequencer flow: violations; setup and hold slack, slow and fast, 5% derate (ns) | 0; >= 0 | 0; 19.25 (slow), 0.123 (fast) | OpenROAD |
| track switch gate oxide; drain to source; forward bias (V), own rows, ff and ss | <= 3.3; <= 5.3; <= 0.3 | **3.91** (ff; 3.22 at ss); 4.05; 0.217 | ff |
| planted faults: write counter 15, Miller quarter, bus source dropped zero | caught | caught (logic_stale_cells, cm_phase_margin, model_agreement) | |
| slice DRC / LVS / extracted bandwidth | 0 / match / >= 40 MHz | 0 / match / 53.2 to 91.7 MHz, solved operating points | slice.toml |

Figures in bold are missed; each stands in signoff/pending with its attempts (doc/failures.md). The datasheet (doc/datasheet.md) gives the rows by corner.

![pattern read back at tt](doc/plots/pattern_tt.png)

The pattern plot is the pattern deck at tt, its 16 slices extracted (a dev run before the CI run
of commit 6ab23f0, doc/plots/pattern_plot.py on that run's folder, before the bus sources were
cascoded); the layout picture is doc/plots/slice_layout.png,
generated by layout/plot.py.

### Cost by bench

CPU seconds of one run of each bench at tt, before and after the changes of the last landing
(measured then) and of this one, each with /usr/bin/time around `signoff sim` or ngspice's rusage
on one process. The dev runs were made on machines loaded with six to twelve other simulations, so
the seconds carry 15% of spread or more; iterations and timepoints do not. "Runs in CI" counts the
runs that `signoff run` makes of the bench, faults included. This landing changed two benches;
their iterations are counted side by side at fs, and the seconds of the new decks are those of the
CI run, with eight simulations on eight cores:

| bench | runs in CI | before | after | what changed |
|---|---|---|---|---|
| supply | 5 | 68,768 iterations, 18,853 timepoints (fs) | 89,815 iterations, 24,586 timepoints (fs); 421 to 526 s a corner in CI | each cell read twice, the first segment writes only |
| supply_mismatch | 10 samples at fs | 78 s a sample (fs, dev run) | 152 s a sample in CI; 113 to 126 s in a dev run with seven other simulations | three segments of one write and two readings, 10 ns maximum step |

Together they add about 18 CPU-minutes to CI at this run's speed. No cut elsewhere pays for them
yet (pending ci_time).

The table of the last landing (switch_stress simulates the doubled switch since, its cost not
measured apart):

| bench | runs in CI | before (s) | after (s) | what changed |
|---|---|---|---|---|
| sf1_track | 5 | 134 (30,379 iterations) | 213 (33,769 iterations) | write enables through the shifters from kit buffers, 0.5 ns maximum step; both decks run side by side on one loaded machine (76 s in the table below) |
| switch_stress | 2 (ff, ss) | new | 17 to 33 | new rows on the booted switch |
| bandwidth (slice configuration) | 3 | 157 (whole configuration, with DRC and LVS) | 56 | solved operating point, no transient fallback |

The table of the landing before:

| bench | runs in CI | before (s) | after (s) | what changed |
|---|---|---|---|---|
| pattern | 5 | 2,547 (121,537 iterations) | 2,024 (109,369 iterations) | the writes at trtol 7 |
| inl | 5 (three codes at ss and fs, two elsewhere) | 1,033 | 1,033 | unchanged: a two-level pick with the row select held (617 s at tt) stopped at ss in CI and was taken back |
| power | 1 | 1,430 | 571 | CLKW for the writes and the measured slots only; trtol 7 after the power-up |
| supply | 5 | 569 (40,116 timepoints) | 224 (18,516 timepoints) | three levels in one write and read cycle |
| supply_mismatch | 10 samples at fs | 85 a sample (fs) | 78 a sample (fs) | every cell written first, then cell 0 alone |
| model | 10 (5 and the bus-source fault's 5) | 162 | 162 | unchanged (follows the inl bench's schedule) |
| loop | 10 (5 and the Miller fault's 5) | 227 | 43 | solved operating points, no optran |
| write_kick | 5 | 118 | 118 | unchanged |
| sf1_track | 5 | 76 | 76 | unchanged |
| droop | 5 and 10 samples at ff | 74 | 21 | 50 ns step and print step |
| settle | 5 | 33 | 32 | solved operating points |
| noise | 5 | 46 | 4 | solved operating points |
| lvlshift | 5 | 14 | 14 | unchanged |
| gain | 30 samples at tt | 10 a sample | 10 a sample | unchanged |
| replica_loop | 5 | new | 9 | new row (R28) |
| startup, bandwidth | 5 each | 9, 6 | 9, 6 | unchanged |
| logic_bench, logic_reset, flow (reports) | 1 each | 43, 1, 1 | 43, 1, 1 | unchanged |

The whole-macro pattern is the budget's obstacle: in this landing's CI run its five corners at
trtol 1 through the scan took 14,498 s of analysis, about 242 CPU-minutes against the 200 for the
whole run (9,146 s on the machine of the CI run of 6ab23f0). With trtol 7 through the scan it halves, and that run
stopped on 'timestep too small' at a slot's first edge at two of five corners (doc/failures.md,
attempts 6 to 11); ci_time stays pending.

### Supply paths (make supply-paths, outside CI)

The supply bench's ripple (50 mV at 1 MHz) on one VDDA group at a time, nine groups, at fs
(sweeps/supply_paths.toml, benches/supply_paths.py; one dev run with the cascoded bus sources,
about 210 CPU-minutes, extracted slice). Each cell's error splits into the term frozen when its
write closes and the term at its reading, as in the supply bench; each figure is the amplitude of
one term in mV, input-referred, after the run with no ripple at all is taken off. The groups' terms
add as phasors, so the sum of the nine is summed component by component. Cells 0 to 3 hold 1.6,
2.1, 2.6 and 1.6 V; cell 1's terms are below 0.01 mV in every group and are left out.

| VDDA group rippled | cell 0 write | cell 0 read | cell 2 write | cell 2 read | cell 3 write | cell 3 read |
|---|---|---|---|---|---|---|
| all | 0.163 | 0.169 | 0.026 | 0.225 | 0.141 | 0.169 |
| cells (the other 60 cells, the slice's wiring to VDDA) | 0.001 | 0.003 | 0.001 | 0.002 | 0.001 | 0.003 |
| SF1 drains | 0.019 | 0.041 | 0.019 | 0.046 | 0.019 | 0.041 |
| gate wells | 0.008 | 0.003 | 0.007 | 0.005 | 0.008 | 0.003 |
| replica and bias | 0.001 | 0.004 | 0.001 | 0.005 | 0.001 | 0.004 |
| bus sources, their cascodes and gate lines | 0.000 | 0.067 | 0.002 | 0.089 | 0.001 | 0.067 |
| OTA | 0.001 | 0.041 | 0.001 | 0.048 | 0.000 | 0.041 |
| trim network | 0.000 | 0.048 | 0.001 | 0.069 | 0.000 | 0.048 |
| write shifters | 0.190 | 0.001 | 0.049 | 0.001 | 0.170 | 0.001 |
| select shifters | 0.001 | 0.007 | 0.001 | 0.002 | 0.001 | 0.007 |
| sum of the nine | 0.163 | 0.169 | 0.024 | 0.230 | 0.141 | 0.169 |
| all less the sum | 0.000 | 0.000 | 0.006 | 0.004 | 0.000 | 0.000 |
| none (the bench's floor) | 0.002 | 0.001 | 0.009 | 0.002 | 0.001 | 0.003 |

The read term is odd about VIN = VREF: the two SF2s carry currents apart at the range ends, so
any common current on the buses reaches the two Rin unequally. Before the bus sources were
cascoded they gave 0.210 to 0.317 mV of it, two thirds (doc/failures.md); the rest is now shared
by the bus sources, the trim network's static lines, the OTA and the SF1 drains. The write term of
the 1.6 V cells is the write-enable shifters', whose high level is VDDA at the instant the cell
closes, and is now as large as the read term. A gate line and every pmos it drives share a group,
and each share is its run less the no-ripple run: an earlier split at ff that broke both rules
missed the all-groups run by up to 0.49 mV (doc/failures.md).

### Crossings (make crossings, outside CI)

Each block's shortest bench once at four corners that the specification's five do not hold
(sweeps/crossings.toml): ff_low (ff, 125 C, VDDA 3.0 V), ss_hot (ss, 125 C, 3.0 V), ss_rcbcs
(ss devices, bcs resistors and capacitors, -40 C, 3.0 V) and ff_rcwcs (ff devices, wcs passives,
125 C, 3.6 V). One run of earlier landings, on the schematic slice (before the drawn slice was
merged), except droop and the replica loop, which were run on the extracted slice (dev runs);
every row met. None of them was run again after the bus sources were cascoded; the cascode's
headroom at ss_hot is in the design notes (operating points):

| row | limit | worst | at |
|---|---|---|---|
| sampling bandwidth (MHz) | >= 40 | 43.3 | ss_hot |
| droop, 125 C (mV) | <= 1.0 | 0.534 (0.381 to 0.534) | ff_low |
| replica loop phase margin (deg), own row | >= 45 | 59.8 (59.8 to 65.0) | ff_low |
| write non-overlap (ns), own rows | 1 to 5 | 1.73 to 3.73 | ss_rcbcs, ff_rcwcs |
| select gap (ns), own row | >= 5 | 5.88 | ss_rcbcs |
| start-up (us) | <= 10 | 2.23 | ss_hot |
| settle at 400 ns (% FS) | <= 0.05 | 0.0060 | ss_hot |
| DM phase margin (deg), own row 60 | >= 45 | 61.8 | ss_rcbcs |
| CM phase margin (deg) | >= 45 | 63.1 | ff_low |

The stretch row droop_low (0.5 mV) is missed at ff_low (0.534 mV); the landing before's 0.639 mV
at ff_rcwcs came from the old droop deck, which read across an input change. The bandwidth at
ss_hot keeps the least margin (8%).

## Commands

`signoff` is required: it is the project's sign-off tool, and only a last line of SIGNOFF PASS is
signed off (SIGNOFF OPEN means that everything that failed is on signoff/pending).

| what | command |
|---|---|
| main job: the whole macro at tt, printing the pattern read back (over an hour) | `make main` |
| tests: pytest, then `signoff run` on each configuration in signoff/ | `make test` |
| sizing tables (gm/ID, level-shifter delay, track switch conductance and held-sine error) | `make tables` |
| the sequencer through the stock OpenROAD flow (part of `make build`, about 2 minutes) | `make flow` |
| the cell model's long records (outside CI) | `make model-mismatch`, `model-linearity`, `model-sine`, `model-trim` |
| the datasheet's curves (outside CI, about 25 CPU-minutes) | `make datasheet-plots` |
| crossings: each block's shortest bench at four corners outside the specification's five (outside CI) | `make crossings` |
| supply paths: the supply ripple on one VDDA group at a time, at fs (outside CI, about 210 CPU-minutes) | `make supply-paths` |

CI runs `.ci/run`, which installs the Python packages of requirements.txt, builds the Icarus image
of the sequencer and runs `make test`.

## Ports

| port | kind | use |
|---|---|---|
| VIN0..VIN3 | analog in | 1.6 to 2.6 V from 200 ohms, one a channel |
| VREF | analog in | 2.1 V, sampled by every reference half and divided to the 1.50 V output common mode |
| IBIAS | analog in | 10 uA into the pin |
| CLKW, CLKR | logic in | 40 MHz write and 2 MHz read clocks, free-running |
| TRIG, START | logic in | trigger (rising edge) and read request; both high for 4N - 2 CLKR periods reset N cascaded macros; in a cascade, TRIG no sooner than 1 us after the last macro's END falls, after a scan or a reset (design review R15, R16) |
| GTRIM[3:0] | logic in | global gain code, Rf = 18 kohm + 600 ohm per LSB over Rin = 10 kohm |
| VOUTP, VOUTN | analog out | differential readout, 1.50 V common mode, SAR samples 400 ns after the select |
| END | logic out | one CLKR period after the last slot, and high during reset |
| PTR[3:0] | logic out | the frozen write pointer: slot i of channel c is column (PTR + i) mod 16 |

PTR was added after the plan: without it the user cannot tell which physical cell a sample came
from, and per-cell trim could not be applied (design review S1).

## Design notes

The first-cut sizes come from the gm/ID tables (`make tables`, tables/mos.py) and the
level-shifter delay table (tables/delay.py). The plan's budgets were checked against them, and
where one moved the reason is given here. Figures here are from the schematic slice, from sizing
runs of this and earlier landings where no bench is named, and were not re-run on the extracted
slice; the Results table above holds this landing's figures, each with its run.

- **Headroom.** At fs, -40 C, 3.0 V and VIN 2.6 V the bus sits at 2.63 V by the table (SF2 at a
  pessimistic 216 uA) and 2.51 V in a DC run, inside the plan's VDDA - 0.3 V = 2.7 V. At sf and
  VIN 1.6 V the in-cell sink keeps 0.83 V across it against a Vdsat of 0.31 V. The cascoded bus
  source needs two saturation voltages under the bus: with VDDA 50 mV below the corner's and a
  2.6 V hold, the source sits 25 to 45 mV and the cascode 48 mV or more above its Vdsat, the least
  at ss and 125 C (operating points of the readout at the five corners, ss at 125 C and ff at
  3.0 V). The line holds, with little to spare at the hot slow corner.
- **SF1 body effect.** A least-squares line over 1.6 to 2.6 V leaves 2.2 (ss) to 2.9 mV (sf) at
  SF1's source, close to the plan's 2.5 mV. Through the whole follower into the bus the residue is
  0.85 to 1.9 mV input-referred, because SF2's current swing partly cancels SF1's curvature. The
  4 mV INL row is where this margin is spent; the inl bench measures it after trim.
- **Transmission gate (moved twice).** The first cut (nmos 2/0.45, pmos 4/0.4) gave 52 MHz at ss
  and sf; 6/0.45 and 6/0.4 gave 73 MHz but 1.14 mV of droop at ff, 125 C (the pmos drain's
  junction to its n-well). The gate is now nmos 4/0.45 and pmos 4/0.4, the hold node on the shared
  middle diffusion: droop and bandwidth are in the results table.
- **SF1 tracking and the held sine (open).** The boosted SF1 follows a 20 MHz full-scale input
  with a first-order lag of about 0.4 ns, so its source is 18 to 32 mV from equilibrium at the
  sampling instant (29.0 to 42.3 mV on the extracted slice, Results), far from the plan's 0.1 mV; a common aperture delay absorbs such a lag (design
  review R14). The restated row, the held sine after one fitted delay, is missed too: the track
  phase's lag is larger on one slope than the other, because the gate's on-resistance differs at
  the two hold levels (doc/failures.md). Both rows are pending.
- **Booted track switch (designed, not yet in the cell).** spice/trackswitch.sp keeps a CMOS pair
  of the same geometry for both halves. Its nmos (4 um) gate rides the input about 0.9 VDDA above
  it while the cell tracks, from a 190 fF boot capacitor charged from VDDA while the cell holds; the
  gate comes down through a cascode, and the top plate's pmos sits in a well at the higher of the
  plate and VDDA. The pmos (2.6 um) stays on WEB and is sized so that its conductance slope and its
  own rising-against-falling asymmetry cancel the booted nmos's. The pair is 435 to 884 ohm over the
  corners, and its conductance is deliberately not flat (2.1 to 8.5% over 1.6 to 2.6 V): a pmos
  that makes it flat leaves the nmos's asymmetry as even error (make tables, tables/switch.py;
  doc/failures.md). The first cut, at half these widths, missed 0.3 mV at three corners; the error
  goes as the square of the time constant, so the widths were doubled (attempt 3). In the slice
  with the readout, the write enables through the shifters (a scratch copy whose cell used the
  switch, schematic, dev runs of this landing), the held-sine figure is 0.185 mV at tt, 0.228 at
  ss, 0.186 at ff, 0.228 at sf and 0.183 at fs, against 1.35 to 11.3 mV for the transmission gate,
  and the droop at ff, 125 C, is 0.487 mV against 0.735 mV for the transmission gate's cell run
  beside it (schematic, both). A boost held at a fixed 2.5 or 2.8 V in place of VDDA was worse at
  every corner (doc/failures.md). Its stress rows (switch_stress bench) are met at ss; at ff the
  gate oxide is 3.91 V against the kit's 3.3 V, since every device driven rail to rail sees the
  specification's 3.6 V. The boot capacitors recharge from VDDA while their cells hold, so they
  add to the power while writing, not to the power row (during readout): 62.9 to 84.2 fC a switch a
  write, 60.4 uW (ss) to 97.0 uW (ff) at 40 MS/s with eight switches a write (make tables, the
  one-half deck with the switches on their own supply, schematic, this landing). No bench measures
  the whole macro's write power yet. The switch adds 14 transistors and a capacitor a half, 64%
  more transistors in the whole macro, which the CI budget does not hold (pending
  trackswitch_in_cell).
- **Replica.** One VBP unit feeds a copy of SF1 (gate at VREF) and of the sink; an nmos follower
  shifts its control node down to VBN. The in-cell sink carries 1.997 to 2.004 uA at all five
  corners, 4 uA a replica in all.
- **Readout.** OTA 503 to 544 uA, bias 42 uA, the bus sources' cascode bias 10 uA. The output
  common mode is 16 to 30 mV above 1.50 V because the common-mode amplifier's degeneration limits
  its gain. The idle OTA input reaches 3.03 V at ff, 3.6 V, and the first select after idle
  settles inside the limit (review S6).
- **Bus sources (cascoded).** The two SF2s carry currents apart at the range ends, so any common
  current on the buses reaches Rin unequally and turns into a differential output. Uncascoded,
  the sources let VDDA ripple through their gate line's lag and their own output conductance,
  two thirds of the supply error's read term at fs. Each 200 uA source (480/1 um) now has a
  960/0.5 um cascode whose gate comes from an 8/1 um diode on one 10 uA unit of the OTA's line;
  the read term at fs fell from 0.45 to 0.22 mV (supply bench, extracted slice, dev runs before
  and the CI run of 32b9a49 after; doc/failures.md).
- **Level shifters.** Every output turns off in about 1.7 ns and on after an RC delay. The select
  and trim shifters' rppd is 80 um long (about 42 kohm), so a select rises more than 5 ns after the
  last one fell; the write-enable shifters' is 28 um (about 15 kohm), so the next cell opens 2.2 to
  3.4 ns after the last closed (lvlshift bench, five corners): never overlapping, and leaving the
  sampling cell most of its 25 ns to settle the opening cell's kick (design review R10).

### Bench simplifications

- The pattern deck runs CLKW for 30 periods only, from just before the reset reaches the write
  side until it raises stopped (the power deck runs it free, as the host does); reset and the writes before the trigger take only
  as long as the sequencer needs (scan from 5.11 us). After the writes each input is a 125 kHz
  full-scale sine, so held cells still see their input move but the scan's timepoints follow only
  the select edges. They run with reltol 1e-3 (the others with 1e-4) and a 20 ns maximum step;
  trtol stays at the 1 that the XSPICE bridges set, because trtol 3 with a 20 ns step stops the
  supply ramp at ss. Each CLKW period costs the whole macro about 120 timepoints. The logic bench runs the clocks free.
- The slice benches load the buses with the other 60 cells' followers as one follower of sixty
  times the widths, which is the same devices in parallel.
- The cell benches (bandwidth, droop, gain, write_kick, sf1_track) run one slice with the bias
  block, the load replica and the readout (benches/readpath.sp, subcircuit slicepath), no ideal
  element between blocks. write_kick and sf1_track drive WE and WEB from kit buffers through the
  macro's write-enable shifters (sf1_track takes each sample's instant from its own WE edge, and the
  host's edges fall on the sine's zero crossings, so it measures one phase of the sine); droop and
  gain drive them from bench sources with 0.3 ns edges. The
  model bench's transient does the same on the inl bench's schedule (2.2 CPU-minutes a corner
  where the inl bench's own deck, with the kit buffers and shifters, took 7.7 at tt); its
  transistors' INL at tt moved from 0.164 to 0.171 % FS (dev runs). Static
  select and trim lines are tied to the rails, where a static shifter's output sits.
- Decks whose cells all hold at t = 0 (bandwidth, write_kick, switch_stress) add 10 Tohm from every
  node to ground, so the floating hold nodes have an operating point; the slice configuration's
  bandwidth bench adds 100 Gohm (below); the others start from zero with the supplies ramping (uic)
  or with the cells tracking.
- The loop, settle and noise benches and the slice configuration's bandwidth bench solve their
  operating points by Newton from node sets on the
  bias lines, the OTA's nodes and the outputs, and add 100 Gohm from every node to ground for the
  nodes between two off nmos, which only leakage defines (the trim decoder's stacks, the deselected
  select pairs). No operating point falls back to ngspice's transient one at any corner (dev runs
  of the last landing and of this one for the slice's bandwidth bench; the CI run's logs).
- The pattern deck runs the writes (2.5 to 3.3 us, CLKW running) at trtol 7 and the power-up, the
  freeze and the scan at the trtol 1 that the XSPICE bridges impose, set at stops; it prints rusage
  at the end of each phase. trtol 7 in the scan stopped the run at a slot's first edge at tt
  (doc/failures.md).
- The power deck runs CLKW for the writes' 30 periods and again from 5.3 us, through the three slots
  it measures; in between nothing the row reads is clocked by it. It runs at trtol 7 from 2.5 us.
- The droop bench reads each cell at the input sine's rising zero crossings 100 us apart, so the
  input is the same at both readings and the figure is leakage, not feedthrough.

## Cell model

The package model/ is the cell model. A cell holding input v for a time t reads

    vout = offset + gain x + square x^2 + cube x^3 - droop t,   x = v - VREF

plus Gaussian noise of the noise estimate's input-referred sigma and the VDDA ripple times the
supply coupling, both referred to the output by the gain. The square term stays because the signal
half moves against a reference held at 2.1 V, so even orders do not cancel.

The model bench (benches/model_bench.py, row model_agreement, every corner) takes the parameters
from short block simulations at the corner it runs at, in one ngspice process: each of the slice's
four cells' DC transfer through the readout (read as while reading, the pmos alone holding the hold
node on the source), a cubic fit of it at the code that the trim picks from the model's readings,
a .noise of the track phase and of the read path, and an .ac from VDDA at 1 MHz. A second deck
holds one cell for 10 us for the droop. The transistors' INL comes from a transient of the slice
on the inl bench's schedule at the same code, with the write and select lines driven by sources
with 0.3 ns edges; the figure is the largest difference of a cell's INL after offset and gain
trim. It costs about 2.2 CPU-minutes a corner. In dev runs on the extracted slice it gave 0.0285
(tt), 0.044 (ss), 0.0099 (ff), 0.0406 (sf) and 0.0511 % FS (fs) against 0.1.

The model's supply coupling is the small-signal path alone at VIN = VREF, about 1e-4 (that is,
5 uV for the supply row's 50 mV). The supply bench measures 0.16 to 0.33 mV in the transient over
the five corners at the worst phases of write and read (CI run), thirty to seventy times more:
it is odd about VREF and about zero at 2.1 V, a read-chain term and a write-enable term (Supply
paths, above), so the model measured at VREF misses it (design review R23, open).

Make targets outside CI use the model; each needs a model bench run
(`signoff sim signoff/illstore.toml model --corner tt`, or PARAMS=FILE) and the mismatch table:

| target | what it does |
|---|---|
| `make model-mismatch` | offset and gain of one cell through the readout at code 8 in 30 fixed-seed mismatch samples (sweeps/model.toml, about 13 CPU-seconds a sample), into build/model/mismatch_tt.csv |
| `make model-linearity` | INL of all 64 model cells over 41 levels after each cell's nine-level trim |
| `make model-sine` | SNDR and dynamic range of a 2^14-sample full-scale sine through the model, without and with 50 mV at 1 MHz on VDDA |
| `make model-trim` | the production trim on the model's readings, `python3 -m trim pick` and `fit` as the tester runs them |

On the tt parameters of a model bench dev run (make datasheet-plots, extracted slice, code 15)
and the 30-sample mismatch table of `make model-mismatch` at tt (offset sigma 11.7 mV, gain
sigma/mean 0.00157 at code 8), the targets gave (model figures, one run each, all recorded):

| target | result |
|---|---|
| model-linearity | INL after trim 0.198 % FS, worst of 64 cells over 41 levels (noiseless) |
| model-sine | SNDR 49.9 dB, THD -50.0 dB (the square term), noise floor 177 uV rms, dynamic range 5658:1 against 3000:1; 49.9 dB with 50 mV at 1 MHz on VDDA, which the model's small coupling cannot show |
| model-trim | gain code 15 picked from code 8; INL after trim 0.242 % FS on the noisy readings, 0.220 % FS with those coefficients over 41 noiseless levels |

## Sequencer flow

`make flow` (part of `make build`) runs flow/run.sh, which takes rtl/sequencer.sv through the
stock OpenROAD-flow-scripts flow ($FLOW_HOME, platform ihp-sg13g2, sg13g2_stdcell) into build/flow
on 2 threads. Synthesis uses yosys's read_slang. Repairs run at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) corners with 0.1 ns setup and hold margins, and the tree is repaired after it is
built. flow/constraint.sdc sets CLKW to 25 ns and CLKR to 500 ns with a 5% early and late derate.
The crossings between the two asynchronous clocks are held to one CLKW period of data path, with
hold unchecked, since the synchronisers resolve whichever edge they see. The routed block is then
timed at each corner in its own OpenROAD session (flow/report.tcl), and its power at tt (1.2 V,
25 C) comes from the switching of one readout scan simulated on the routed netlist
(flow/scan_tb.v, CLKW running). benches/flow.py reads these reports, and benches/power.py adds the
sequencer's power to the power deck's figure, which runs the sequencer as RTL. Both read the
flow's parasitics from its single extraction, the same at every corner.

## Planted faults

Each is a patch that signoff applies to a copy of the project, and each must fail the row named:

| patch | slip | caught by |
|---|---|---|
| tests/faults/write_counter_15.patch | the write counter saturates at 15, not 18 | logic_stale_cells |
| tests/faults/miller_quarter.patch | the OTA's Miller capacitors drawn at a quarter of their area | cm_phase_margin |
| tests/faults/bus_source_dropped_zero.patch | the bus sources drawn at a tenth of their width (a dropped zero) | model_agreement |
| tests/faults/slice_gate_contacts.patch (slice.toml) | the gate straps one contact short on every finger | LVS of the slice |

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: trackswitch (not yet in the cell), follower, cell, replica, slice, array, lvlshift, bias, ota, readout, illstore |
| rtl/ | sequencer.sv |
| benches/ | ngspice decks, the d_cosim wrapper, the pattern judge, and the inl, model, flow, power and switch_stress command benches |
| tables/ | gm/ID, level-shifter delay and track switch tables (make tables; output in tables/out, not committed) |
| trim/ | the production trim procedure |
| model/ | the cell model and its make targets' code (mk/model.mk) |
| flow/ | the sequencer's OpenROAD flow script, settings and constraints (mk/flow.mk) |
| tests/ | pytest of the trim, the model, the benches' measurements and the flow's report reading; cases in tests/cases; planted faults in tests/faults |
| signoff/ | the configuration, the locked limits' copy and the pending list |
| doc/ | the datasheet, the design review, the review evidence, design failures, plots and their scripts |
| sweeps/ | configurations outside CI: crossings, the model's mismatch runs, the datasheet's plot runs |
