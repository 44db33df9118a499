# illstore datasheet

illstore is a four-channel, sixteen-deep, fully differential analog waveform memory for an
ultrasonic flaw-detection receiver, delivered as a hard macro in IHP SG13G2. Each of its 64 cells
samples one input and the shared 2.1 V reference at the same instant on a pair of 1 pF cap_cmim
capacitors, so pedestal, charge injection and supply coupling arrive as common mode. The array is
written at 40 MS/s until a trigger freezes it, and the record is then played back at 2 MS/s into a
12-bit differential SAR. A production trim, run by the tester, picks the global gain code and fits
each cell's offset and gain for correction after the ADC.

The analog blocks are hand-written SPICE subcircuits on the kit's sg13_hv devices, cap_cmim and
rsil. The sequencer is synthesisable SystemVerilog (sg13g2_stdcell) and runs with the circuit in
ngspice through d_cosim.

## Block diagram

```
 VIN0..3 --200 ohm--+      +------------- array: 4 channels x 16 cells (16 slices of 4 cells + replica) -------------+
 VREF 2.1 V --------+----->| cell: signal and reference halves, each a transmission gate onto 1 pF cap_cmim,        |
                           |  SF1 nmos (2 uA from the replica's VBN, +20 uA boost while writing),                    |
                           |  SF2 pmos in its own well onto BUSS / BUSR, its drain to VSSA through RSEL[c] and CSEL[k] |
                           +-------------------------------------------------------------------------------------------+
 CLKW CLKR TRIG START --> sequencer.sv --> WE[15:0] CSEL[15:0] RSEL[3:0] --> level shifters (1.2 V to VDDA)
                            |--> END, PTR[3:0]        GTRIM[3:0] --> level shifters --> trim switches
 IBIAS 10 uA --> bias mirror --> replicas, bus sources, OTA
 BUSS, BUSR --> readout: 200 uA cascoded bus sources, Rin 10 kohm with dummy switch, fully differential two-stage
                Miller OTA with CMFB to 1.50 V, Rf 18 to 27 kohm in 16 codes --> VOUTP / VOUTN (SAR, 4 pF each)
```

A cell conducts onto the buses only when its row (RSEL) and column (CSEL) are both selected, and
no switch sits in the readout's signal path. The readout turns the two follower outputs into
currents through Rin and back into a differential voltage through Rf, so the gain is Rf/Rin and
the switch resistance of the trim legs cancels against the dummy switch in series with Rin. The
bus sources are cascoded, so ripple on VDDA does not move the bus current, which the two followers'
unequal currents at the range ends would otherwise turn into a differential error.

The drawn part is one slice, which holds four cells of one channel and their replica with the
signal and reference halves interleaved. Its picture below is made by make layout-plot.

![the drawn slice](plots/slice_layout.png)

## Ports

| port | direction | level | use |
|---|---|---|---|
| VIN0..VIN3 | analog in | 1.6 to 2.6 V from 200 ohms | one input a channel |
| VREF | analog in | 2.1 V | sampled by every reference half, and divided to the 1.50 V output common mode |
| IBIAS | analog in | 10 uA into the pin | sunk by the bias mirror's diode |
| CLKW | logic in | 40 MHz, 1.2 V | write clock, free-running |
| CLKR | logic in | 2 MHz, 1.2 V | read clock, free-running |
| TRIG | logic in | 1.2 V | rising edge freezes writing |
| START | logic in | 1.2 V | read request, one CLKR period; END of the previous macro in a cascade |
| GTRIM[3:0] | logic in | 1.2 V | global gain code, Rf = 18 kohm + 600 ohm per LSB over Rin = 10 kohm; static during a readout |
| VOUTP, VOUTN | analog out | 1.50 V common mode | differential readout into the SAR's 4 pF per side |
| END | logic out | 1.2 V | one CLKR period after the last slot, and high during reset |
| PTR[3:0] | logic out | 1.2 V | frozen write pointer p: slot i of channel c is column (p + i) mod 16 |
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog, sg13_hv |
| VDDD, VSSD | supply | 1.08 to 1.32 V | logic, sg13g2_stdcell |

The specification's temperature range is -40 to 125 C. There is no reset pin: TRIG and START high together reset the
sequencer (see Timing).

## Timing

The latencies below are counted from rtl/sequencer.sv. The non-overlap and select gap are the
level-shifter figures of the Results.

**Write.** The write pointer steps on every rising CLKW edge. At each edge the write enable of the
pointer's cell falls, so that cell samples, and the cell two places on opens after the
level shifters' non-overlap (1 to 5 ns at every corner). Each cell therefore tracks for two CLKW
periods (50 ns), and two cells track at any time. A write counter, cleared at reset and re-arm,
counts openings and saturates at 18.

**Freeze.** TRIG is synchronised by two CLKW flip-flops and its rising edge is held as pending.
Once the counter is full, no further cell opens. The two open cells close on the next two edges,
so the last sample is taken four to five CLKW periods (100 to 125 ns) after the TRIG edge and the
16 cells hold 16 distinct instants, the oldest in column p. An edge that arrives before 18 writes
waits for the counter; edges while the array is frozen are discarded. The write side then raises
its stopped flag, but only once the read side's done flag of the previous record is low.

**Read.** The read side synchronises stopped with two CLKR flip-flops and loads p, which PTR
shows from then until the next load. START is synchronised the same way and edge-detected; a
request is held pending until the record is frozen. The scan then runs 64 slots of one CLKR
period (500 ns each, 32 us in all): channel 0 to 3, and within a channel column (p + i) mod 16,
oldest first. RSEL and CSEL are registered one-hot outputs rotated once a slot, so no decode
glitch reaches a shifter and no readout addresses two cells at once. A read select rises at least
5 ns after the previous one fell. The output settles within 0.05% of full scale 400 ns after the
select edge, when the SAR samples it.

**End and re-arm.** After slot 63 the selects fall and END is high for one CLKR period. The read
side's done flag crosses to the write side (two CLKW flip-flops), which drops stopped, clears the
counter and starts writing again; done falls once the read side sees stopped low. A new TRIG is
taken only after 18 writes (450 ns) of the new record.

**Cascade.** END of each macro drives START of the next, and TRIG is shared. The host raises TRIG
no sooner than 1 us after the last macro's END falls, after a scan or after a reset, so every
macro has re-armed and filled its counter (design review, R15 and R16).

**Reset.** TRIG and START seen high on two consecutive CLKR edges, after their synchronisers,
reset the read side; the write side follows through two CLKW flip-flops. END is held high for as
long as reset lasts, so each macro resets the next in turn, and the host holds both pins high for
4N - 2 CLKR periods for N macros. After reset, TRIG and START are taken only once they have been
seen low.

## Specification table

The figures below come from one run of `.ci/run` on a clean clone (commit 32b9a49, 8 cores, empty
HOME), which ended SIGNOFF OPEN for illstore, every failing item on signoff/pending, with the three
planted faults caught, and SIGNOFF PASS for the slice. The table is generated from that run's
spec/values.csv by doc/spec_table.py and pasted here; each row is named as in the limits, and the
worst figure over every corner and sample is judged.

Corners: tt (3.3 V, 27 C), ss (3.0 V, -40 C), ff (3.6 V, 125 C), sf (3.0 V, 125 C), fs (3.0 V,
-40 C), with VDDD at 1.2, 1.08, 1.32, 1.08 and 1.08 V. The margin is the worst figure's distance
from the limit, as a share of the limit. The netlist column names which blocks the row's bench
simulates from the drawn slice's extraction (fingers joined, every wiring capacitor kept) and which
from their schematics; signoff labels every figure whose bench holds a schematic block "on the
schematic", which is every analog row here. Rows at one corner are stated there by the
specification (power) or do not depend on the corner (logic, flow); the mismatch rows run at their
named corner.

| row | limit | tt | ss | ff | sf | fs | worst | margin | netlist |
|---|---|---|---|---|---|---|---|---|---|
| inl (% FS) | <= 0.4 | 0.1707 | 0.1486 | 0.2131 | 0.2103 | 0.0892 | 0.2131 | 47% | slice extracted; level shifters, kit buffers, the other 60 followers, bias, readout schematic |
| noise (uV rms) | <= 300 | 209.8 | 176.2 | 256.6 | 228.1 | 200 | 256.6 | 14% | slice extracted; the other 60 followers, bias, readout schematic |
| supply_error (mV) | <= 0.5 | 0.2436 | 0.2689 | 0.1569 | 0.2005 | 0.3341 | 0.3341 | 33% | slice extracted; level shifters, kit buffers, the other 60 followers, bias, readout schematic |
| settle (% FS) | <= 0.05 | 0.0001185 | 3.49e-05 | 0.0004421 | 0.004744 | 6.579e-05 | 0.004744 | 91% | readout schematic, no slice |
| droop (mV) | <= 1 | 0.4022 | 0.3805 | 0.4946 | 0.4234 | 0.4768 | 0.4946 | 51% | slice extracted; the other 60 followers, bias, readout schematic |
| bandwidth (MHz) | >= 40 | 78.15 | 53.19 | 91.67 | 53.02 | 70.43 | 53.02 | 33% | slice extracted; the other 60 followers, bias, readout schematic |
| power (mW) | <= 7.5 | 4.575 |  |  |  |  | 4.575 | 39% | 16 slices extracted; level shifters, bias, readout, kit buffers schematic; sequencer RTL |
| gain_spread (stretch) | <= 0.01 (sigma/mean) | 0.001516 |  |  |  |  | 0.001516 | 85% | slice extracted; the other 60 followers, bias, readout schematic |
| droop_low (stretch) (mV) | <= 0.5 | 0.4022 | 0.3805 | 0.4946 | 0.4234 | 0.4768 | 0.4946 | 1% | slice extracted; the other 60 followers, bias, readout schematic |
| function_tt | <= 0 | 0 |  |  |  |  | 0 | met | 16 slices extracted; level shifters, bias, readout, kit buffers schematic; sequencer RTL |
| function | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | met | 16 slices extracted; level shifters, bias, readout, kit buffers schematic; sequencer RTL |
| dm_phase_margin (deg) | >= 45 | 66.62 | 69.84 | 63.73 | 70.84 | 61.5 | 61.5 | 37% | readout schematic, no slice |
| cm_phase_margin (deg) | >= 45 | 67.82 | 71.54 | 63.21 | 68.67 | 66.21 | 63.21 | 40% | readout schematic, no slice |
| startup (us) | <= 10 | 1.99 | 2.168 | 1.864 | 2.231 | 1.869 | 2.231 | 78% | slice extracted; bias, readout schematic |
| model_agreement (% FS) | <= 0.1 | 0.0284 | 0.0432 | 0.0102 | 0.0393 | 0.0498 | 0.0498 | 50% | slice extracted; the other 60 followers, bias, readout schematic |
| logic_bench | <= 0 | 0 |  |  |  |  | 0 | met | RTL |
| logic_reset | <= 0 | 0 |  |  |  |  | 0 | met | RTL |
| flow_violations | <= 0 | 0 |  |  |  |  | 0 | met | OpenROAD |
| flow_setup_slack (ns) | >= 0 | 19.25 |  |  |  |  | 19.25 | met | OpenROAD |
| flow_hold_slack (ns) | >= 0 | 0.1227 |  |  |  |  | 0.1227 | met | OpenROAD |
| flow_derate (%) | >= 5 | 5 |  |  |  |  | 5 | 0% | OpenROAD |
| write_kick (mV) | <= 0.3 | 0.0117 | 0.0491 | 0.0052 | 0.0578 | 0.0072 | 0.0578 | 81% | slice extracted; level shifters, kit buffers, the other 60 followers, bias, readout schematic |
| sf1_tracking (mV) | <= 0.1 | 28 | 24.16 | 34.05 | 32.74 | 24.7 | 34.05 | **missed**, 340 x the limit | slice extracted; level shifters, kit buffers, the other 60 followers, bias, readout schematic |
| held_sine_error (mV) | <= 0.3 | 11.26 | 2.264 | 2.698 | 1.347 | 3.979 | 11.26 | **missed**, 37.5 x the limit | slice extracted; level shifters, kit buffers, the other 60 followers, bias, readout schematic |
| dm_phase_margin_design (deg) | >= 60 | 66.62 | 69.84 | 63.73 | 70.84 | 61.5 | 61.5 | 2% | readout schematic, no slice |
| write_nonoverlap (ns) | >= 1 | 2.933 | 2.72 | 2.769 | 3.366 | 2.247 | 2.247 | 125% | level shifters, kit buffers schematic |
| write_nonoverlap_max (ns) | <= 5 | 2.941 | 2.735 | 2.772 | 3.374 | 2.26 | 3.374 | 33% | level shifters, kit buffers schematic |
| droop_mismatch (mV) | <= 1 |  |  | 0.5002 |  |  | 0.5002 | 50% | slice extracted; the other 60 followers, bias, readout schematic |
| supply_error_mismatch (mV) | <= 0.5 |  |  |  |  | 0.4234 | 0.4234 | 15% | slice extracted; level shifters, kit buffers, the other 60 followers, bias, readout schematic |
| select_gap (ns) | >= 5 | 7.604 | 8.525 | 6.416 | 8.329 | 6.57 | 6.416 | 28% | level shifters, kit buffers schematic |
| replica_phase_margin (deg) | >= 45 | 61.84 | 63.87 | 59.75 | 64.67 | 58.9 | 58.9 | 31% | slice extracted; bias, other replicas, readout schematic |
| switch_stress (V) | <= 3.3 |  | 3.225 | 3.913 |  |  | 3.913 | **missed**, 1.19 x the limit | track switch, its hold capacitor and follower, bias, replica, level shifter, kit buffer schematic; no slice |
| switch_vds (V) | <= 5.3 |  | 3.851 | 4.048 |  |  | 4.048 | 24% | track switch, its hold capacitor and follower, bias, replica, level shifter, kit buffer schematic; no slice |
| switch_forward_bias (V) | <= 0.3 |  | 0.1193 | 0.2165 |  |  | 0.2165 | 28% | track switch, its hold capacitor and follower, bias, replica, level shifter, kit buffer schematic; no slice |
| logic_stale_cells | <= 0 | 0 |  |  |  |  | 0 | met | RTL |

The power row is the macro's circuit (4.442 mW in the power deck, CLKW running through the three
slots it measures) plus the sequencer's 0.134 mW from the flow's power report at tt. The function
rows count cells read wrong in the whole-macro pattern bench; the worst cell read back was 0.176 to
0.300% of full scale from its input after one offset and gain (pattern judge, same run). The flow's
slacks are the worst of the slow and fast corners, with a 5% derate. The three planted faults of
the configuration were each caught in the same run (faults check), and the slice's layout fault in
the slice's.

The rows that are missed stand in signoff/pending with these reasons:

- **held_sine_error (design review R14, R26).** The sf1_track bench now drives the write enables
  through the shifters from kit buffers: 1.35 to 11.3 mV on the transmission gate. The gate's
  on-resistance differs at the two hold levels, an even-order error which no single delay absorbs.
  Attempt 2, the booted track switch (spice/trackswitch.sp), gave 0.151 to 0.485 mV in a scratch
  slice run (schematic); attempt 3, the same switch at twice the widths, gives 0.183 to 0.228 mV
  at the five corners in the same scratch run of this landing. It is not yet in the drawn cell
  (README, Design notes; doc/failures.md).
- **sf1_tracking (design review R2).** Out of reach by analysis: the boosted SF1 is a 0.4 ns
  first-order lag, about 20 mV at 63 V/us, and 0.1 mV would need 2 ps. A common aperture delay
  absorbs the lag, and R14 restates the row as held_sine_error.
- **switch_stress.** 3.91 V at ff against the kit's 3.3 V VGS rating, met at ss (3.22 V): at ff
  every device driven rail to rail sees the specification's 3.6 V supply, and the booted devices
  see about 0.9 VDDA of boost plus the lag of a full-scale step. The switch's drain-to-source and
  forward-bias rows are met at both corners.

The stretch row droop_low is met at all five corners (0.495 mV at ff, 1% margin). More items stand
in signoff/pending without a row of their own: the input feedthrough onto a held cell of the drawn
slice (0.552 to 0.665 mV for a 1 V step against the architecture's 0.3 mV budget, write_kick's
feedthrough_mv in dev runs), the switch not yet in the cell, the model's terms at the range ends
(built, held out of this landing for its CPU budget), and ci_time: this run took 5,433 s (91 min)
and 578.1 CPU-minutes against 40 minutes and 200 CPU-minutes.

The supply rows take the ripple's phase at the write and at the reading independently: each cell
is read twice, half a ripple period apart, so the term frozen at its write and the term at its
reading are measured apart, and the figure is the sum of their amplitudes. The bus sources are
cascoded, which halved the read term (README, Supply paths).

The sequencer's OpenROAD flow (make flow, in the CI run's build) gave 0 routing and electrical
violations, a worst setup slack of 19.25 ns at the slow corner and a worst hold slack of 0.123 ns
at the fast corner with a 5% derate, and 0.134 mW at tt, as the flow bench read its reports.

### Model agreement

The cell model's INL after offset and gain trim is compared with the transistors' at each corner,
with its parameters from that corner's block simulations (the model bench, benches/model_bench.py).
In the clean-clone run of 32b9a49 it is 0.0284 (tt), 0.0432 (ss), 0.0102 (ff),
0.0393 (sf) and 0.0498 % FS (fs) on the extracted slice, against 0.1.

### Dev runs behind the curves

These runs were made for the curves below by `make datasheet-plots` (noise and the first loop run by
hand with the same command). They were made before the bus sources were cascoded and were not
run again; in the CI run the INL, noise, settle and phase margins moved by at most 0.014 % FS,
0.3 uV, 0.0006 % FS and 0.06 deg from the CI run before the change. They are not a sign-off.

| figure | tt | ss | ff | sf | fs | netlist |
|---|---|---|---|---|---|---|
| noise estimate (uV rms), limit 300 | 209.9 | 176.4 | 256.8 | 228.4 | 200.2 | extracted |
| of it, sampled kT/C of both halves (uV rms) | 96.9 | 81.6 | 117.6 | 106.3 | 90.9 | extracted |
| DM phase margin, worst code (deg), limit 45, own row 60 | 66.6 | 69.9 | 63.7 | | | schematic |
| CM phase margin, worst code (deg), limit 45 | 67.8 | 71.5 | 63.2 | | | schematic |
| settle at 400 ns, worst of four cases (% FS), limit 0.05 | 0.00015 | | | | | schematic |
| transistors' INL after trim, slice's four cells (% FS) | 0.171 | 0.142 | 0.212 | 0.204 | 0.083 | extracted |
| model's INL after trim, same cells (% FS) | 0.197 | 0.179 | 0.220 | 0.241 | 0.130 | model |
| model against transistors (% FS), limit 0.1 | 0.0284 | 0.044 | 0.0099 | 0.0406 | 0.0511 | extracted |
| model's 64 cells at tt over 41 levels, worst (% FS) | 0.198 | | | | | model |

The model bench picked code 15 at every corner. Its transistors' INL comes from its own transient
on the inl bench's schedule, with the write and select lines from bench sources, so it is not the
inl row's figure. The model-against-transistors figures repeat the earlier dev runs except at tt,
where that run gave 0.0285.

The cost of each run, from build/datasheet/cpu.txt (one ngspice process at a time):

| run | corners | CPU time |
|---|---|---|
| noise bench | five | 2.2 min |
| loop bench | tt alone | 3.2 min |
| loop bench | tt, ss, ff | 10.0 min |
| settle bench's copy | tt | 0.5 min |
| model bench | five | 11.1 min |

## Production trim

The trim is run by the tester with the trim package (`python3 -m trim`). The tester writes nine DC
levels into every cell (1.6 to 2.6 V in 125 mV steps), reads each back through the readout at a
known gain code, and passes the readings as CSV with the columns cell, level_v and vout_v, where
vout_v is the differential output in volts as the SAR converts it. Two steps follow:

```
python3 -m trim pick READINGS CODE_USED              # prints gain_code = N
python3 -m trim fit READINGS CODE COEFFICIENTS       # writes cell,gain_code,offset_v,gain
```

The pick step takes readings at a known code (the middle code, 8, in the inl bench) and returns the highest GTRIM code at which
the widest-swinging cell still stays inside 95% of the SAR's +-1.2 V range, scaling the readings
by the designed gain Rf/Rin of each code. The tester then reads all levels again at that code, and
the fit step gives each cell a least-squares offset and gain over the nine levels and prints the
worst residual, input-referred, as inl_pct_fs. The correction after the ADC is
input = (vout - offset_v) / gain + 2.1 V. A missing, repeated, unknown or non-finite level stops
the trim with an error, as does a non-positive gain or a code that clips even at code 0.

## Curves

Each curve is drawn by its own script in doc/plots/ from the runs that `make datasheet-plots`
leaves in build/datasheet (mk/plots.mk); the target is outside CI. The title of each picture names
its run and its netlist.

![INL after trim by cell](plots/inl_cells.png)

INL after offset and gain trim by cell (doc/plots/inl_plot.py). On the left, the slice's four
cells from the model bench at each corner: the transistors' INL on the extracted slice against the
model's with that corner's parameters. On the right, the model's 64 cells at tt over 41 levels,
from the tt run's parameters and the offset and gain spread of `make model-mismatch` (30
fixed-seed samples at tt), as `make model-linearity` computes them. Model figures are noiseless.

![noise estimate by part](plots/noise_breakdown.png)

The noise estimate by part (doc/plots/noise_plot.py), noise bench at the five corners on the
extracted slice. The sampled kT/C of both halves is frozen on the hold capacitors and counts at
the DC gain; the read path is integrated through the readout's own filter at codes 0, 8 and 15.
The two add in power, and the figure is the largest total. ngspice has no periodic noise analysis,
so this is an estimate from .noise. The read path dominates at every corner, most at code 0.

![settling after a select edge](plots/settle_tt.png)

The readout's settling after a select edge at tt (doc/plots/settle_plot.py), from a copy of the
settle bench that writes the SAR capacitors' difference for each of its four cases (full-scale
steps both ways at codes 15 and 0, and a select after 5 us of idle). The bench holds no drawn cell,
so this is a schematic figure. The error is against the case's final value, in % of the step.

![loop margins by code](plots/loop_margins.png)

DM and CM phase margin of the readout's loops at each GTRIM code (doc/plots/loop_plot.py), loop
bench at tt, ss and ff, schematic (the bench holds the readout, bias, replica and two followers).
The DM margin is lowest at code 0, where the feedback factor is highest.

![pattern read back at tt](plots/pattern_tt.png)

The pattern read back by the whole macro at tt (doc/plots/pattern_plot.py on a dev run of the
pattern deck at tt made before the CI run of commit 6ab23f0, whose deck and circuits have changed
only in comments since; make plots
after make main draws it the same way). Its 16 slices are the drawn slice's extraction, and the level
shifters, bias and readout their schematics.

## Where each figure comes from

| figure | run | netlist |
|---|---|---|
| specification table | clean-clone `.ci/run` of commit 32b9a49, spec/values.csv through doc/spec_table.py | as the table's netlist column names, row by row |
| flow figures | make flow in the same CI run, read by the flow bench | sequencer netlist from ORFS |
| model agreement | the model bench in the same CI run, five corners | slice extracted; the other 60 followers, bias, readout schematic |
| dev-run table, INL, noise, settle and loop curves | make datasheet-plots (build/datasheet, CPU in build/datasheet/cpu.txt) | as each picture's title says |
| pattern picture | the pattern deck at tt (dev run before the CI run of 6ab23f0, before the bus sources were cascoded), doc/plots/pattern_plot.py | 16 slices extracted; shifters, bias, readout schematic |
| layout picture | make layout-plot from build/layout/slice.gds | drawn slice |
