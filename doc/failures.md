# Design failures

Each entry is a failure met in a run, its cause and the fix. Runs are on the schematic unless the
entry says extracted (the drawn slice, from Magic through signoff).

## Sampling cell and followers

- **Droop 1.26 mV at tt, 125 C** (droop bench) with a 12 um transmission-gate pmos. The pmos drain's
  junction to its n-well at VDDA leaks about 4 pA per um at 125 C, and the leak depends on VDDA minus
  the hold voltage, so it does not cancel between halves. Fix: 6 um pmos with the hold node on the
  middle diffusion (ng=2). Droop was then 0.62 mV at tt and 0.65 mV at sf.
- **Droop 1.14 mV at ff, 125 C, 3.6 V** (droop bench in the first CI run) with the 6 um gate, at
  VIN 1.6 V: the junction leakage of both gate devices grows with VDDA and differs between a hold at
  1.6 V and the reference at 2.1 V. Fix (second attempt on the droop row): nmos and pmos 4 um, which
  gives 0.77 mV at ff (droop bench, dev run) and 53.8 MHz at ss (bandwidth bench, dev run) against
  the 40 MHz row. The 0.5 mV stretch row is still missed.
- **Sampling bandwidth 52 MHz at ss and sf** (bandwidth bench) with the first-cut gate (nmos 2/0.45,
  pmos 4/0.4): on-resistance about 2.7 kohm. Fix: nmos 6/0.45 and pmos 6/0.4, giving 73 MHz, short of
  the 80 MHz design target but above the 40 MHz row.
- **Droop bench stopped with 'timestep too small'** at the first WE edge: the hold nodes floated in
  the operating point. Fix: the cells track from t = 0. The same cause made every whole-macro and
  slice deck with holding cells fail its operating point; those decks start from zero with the
  supplies ramping (uic).
- **write_kick read its last cell wrong**: the bench's clocking stopped, so no cell opened before
  the last sample. Fix: the clocking runs past the last sample.
- **SF1 tracking, own row 0.1 mV (R2), missed: 23.4 mV at tt, 18.5 mV at ss** (sf1_track bench). The
  boosted SF1's source is a first-order lag of about 0.4 ns (its source capacitance over its gm),
  about 20 mV at 63 V/us, and no follower reaches the 2 ps that 0.1 mV would need. The error that R2
  is about, the hold node's charge drawn after the sample, is 1.7 mV rising and 1.35 mV falling at tt,
  mostly a 25 ps aperture delay. Attempt 1 of 3; the row stays pending.

- **Supply error 0.66 mV at fs** (supply bench in the first CI run, 6 um gate), against 0.5 mV;
  0.50 at ss, 0.43 at tt, 0.39 at sf, 0.35 at ff. The error is zero at VIN 2.1 V and equal and
  opposite at 1.6 V and 2.6 V, so the ripple scales the gain: it reaches the hold node through the
  gate pmos's drain junction to its n-well at VDDA, whose capacitance differs between a 1.6 V or
  2.6 V hold and the 2.1 V reference. Attempt 1 of 3.
- **Supply error 0.555 mV at fs with the 4 um gate** (supply bench, dev run): the smaller junction
  cut the coupling by the expected third, not enough. Attempt 2 of 3. The next attempt is to feed the
  gate pmos wells of a slice from VDDA through a high-resistance poly resistor and a cmim capacitor
  to VSSA, a low-pass far below 1 MHz that the wells' picoampere leakage does not load.

- **Supply error: the third attempt disproved the cause named above** (supply bench at fs, scratch
  copy of its deck with both gate pmos wells of every cell on a clean DC source equal to VDDA,
  the limit of any well filter): the output error was 0.939 mV against 0.928 mV with the wells on
  the rippling VDDA, so the n-well junction is not the path. The same run shows the error is a
  gain error, not an offset: the worst sample moves +0.93 mV at VIN 1.6 V and -0.82 mV at 2.6 V
  (output), about 0.01 mV at 2.1 V, and it changes with the ripple phase at write and read. A
  gain that moves with VDDA while reading points at the read chain: the two halves' SF2s carry
  200 uA less or more the current through Rin, so they differ in gm by tens of percent away from
  the middle, and the bus sources' current ripple then reaches the two buses unequally (issue
  case S2's mechanism, from the gm side rather than the headroom side). Attempt 3 of 3; the filter
  was not adopted, since it bought nothing. The row stays pending at 0.557 mV (fs), with the next
  step to measure the bus sources' current ripple and the SF2 gm split in an AC run before
  changing the sources.
- **Held 20 MHz sine, own row 0.3 mV (R14), missed: 3.28 mV at ss and 6.33 mV at fs**
  (sf1_track bench, schematic, first run of the restated row). After one aperture delay fitted
  over all eight samples (-2.35 ns at ss, -1.73 ns at fs: the track phase's lag), the rising and
  falling samples are left with unequal lags: at ss the hold nodes trail the input by 155 mV on a
  rising zero crossing and 150 mV on a falling one, at fs 107 and 121 mV. The lag is the track
  phase's RC, and the gate's on-resistance differs at the two hold levels (about 0.3 V apart), so
  the lag has an even-order part that no delay absorbs. It is a real 20 MHz distortion of the
  track phase, not the SF1 charge that R2 named (that part, the hold node's move against a slow
  capture, is 1.28 mV at ss and 1.71 mV at fs). Attempt 1: the gate nmos 8 um instead of 4 um
  (scratch edit, sf1_track at ss and fs): 0.895 mV at ss but 10.5 mV at fs. At ss the lag is
  larger at the lower hold level, where the pmos is weak, so more nmos helps; at fs it is larger at
  the upper level, where the nmos is weak, so more nmos hurts. No ratio of the two serves both
  corners; only a lower on-resistance overall does, which the pmos junction's droop at ff (1 mV
  row) forbids at this cap. Reverted; attempt 1 of 3, the row is pending.
- **Held sine, attempt 2: a booted track switch** (spice/trackswitch.sp, not yet in the cell). The
  nmos gate rides the input at 0.87 VDDA above it while tracking, from a 96 fF boot capacitor
  charged from VDDA while the cell holds; the pmos gate stays on WEB. Its resistance at 1.6 / 2.1 /
  2.6 V (make tables, schematic):

  | corner | 1.6 V | 2.1 V | 2.6 V | spread |
  |---|---|---|---|---|
  | tt | 1184 | 1139 | 1108 | 6.7 % |
  | ss | 1001 | 973 | 966 | 3.6 % |
  | ff | 1480 | 1417 | 1361 | 8.4 % |
  | sf | 1873 | 1777 | 1699 | 9.8 % |
  | fs | 909 | 881 | 869 | 4.5 % |

  It is not flat, on purpose. With the gate booted a second term of the same size appears: the boot
  follows the input terminal, so while current flows into the hold node (a rising input) the nmos
  sees the lag, about 70 mV, on top of its boost, and on a falling input it does not. The split at
  tt, one half with its hold capacitor and follower written through the write-enable shifter (the
  gate driven by a bench source at the booted level, a run to split the terms only):

  | gate drive, devices | even error (mV) |
  |---|---|
  | nmos alone, booted from the input | +1.82 |
  | nmos alone, booted from the midpoint of input and hold node | +0.92 |
  | nmos booted from the input, pmos 1.3 um on WEB | -0.32 |
  | nmos booted from the midpoint, pmos 1.3 um on WEB | -0.95 |

  So the nmos's body effect gives about +0.9 mV, its asymmetry about +0.9 mV and the 1.3 um pmos
  about -2.1 mV. A 0.65 um pmos makes the conductance flat (within 0.31 % at tt, 2.43 at ss, 0.96
  at ff, 0.47 at sf and 1.42 at fs over 1.6 to 2.6 V) and leaves the even error of the first two;
  the drawn width cancels them at tt. The even error of one half by pmos width (make tables,
  the booted switch itself):

  | pmos | tt | ss | ff | sf | fs |
  |---|---|---|---|---|---|
  | 0.65 um | +0.76 | +0.77 | +0.66 | +2.25 | +0.44 |
  | 1.1 um | +0.23 | +0.45 | -0.01 | +0.90 | +0.23 |
  | 1.3 um | +0.00 | +0.34 | -0.27 | +0.38 | +0.10 |
  | 1.6 um | -0.25 | +0.17 | -0.62 | -0.26 | -0.03 |

  The balance moves with the supply: the boost scales with VDDA and the pmos's drive (the input
  level) does not, so the 3.0 V corners lean to the nmos and ff to the pmos.
  In the slice with the readout (a scratch copy of the project whose cell used the switch, the
  held-sine deck with the write enables through the shifters, schematic, dev runs of this landing)
  the row's figure is 0.151 mV at tt, 0.395 at ss, 0.485 at ff, 0.337 at sf and 0.283 at fs, against
  11.3, 2.26, 2.70, 1.35 and 3.98 mV for the transmission gate on the sf1_track deck of this
  landing (extracted slice, dev runs).
  Attempt 2 of 3: the figure falls by 4 to 70 times but misses at three corners, and the switch
  is not in the cell (14 transistors and a capacitor a half; pending trackswitch_in_cell). The next
  attempt is a boost that does not scale with VDDA (it would also bring the booted devices within
  the kit's 3.3 V rating, switch_stress), or a boot referenced to the midpoint of the switch.
- **Held sine, attempt 3: the boost against the switch's width** (tables/switch.py's one-half
  deck on copies of the switch, and the held-sine deck in a scratch copy of the project whose cell
  used the switch, schematic, dev runs of this landing). Attempt 2 read the corner spread as the
  boost following VDDA while the pmos's drive does not. Measured first: the boot capacitor charged
  from an ideal fixed source inside a copy of the switch (a run to split the terms only), one half,
  largest residual after one aperture delay (mV):

  | boost from | nmos / pmos (um) | tt | ss | ff | sf | fs |
  |---|---|---|---|---|---|---|
  | VDDA (attempt 2) | 2 / 1.3 | 0.078 | 0.369 | 0.468 | 0.458 | 0.157 |
  | 2.5 V fixed | 2 / 1.3 | 1.374 | 1.788 | 0.662 | 1.640 | 0.967 |
  | 2.5 V fixed | 3 / 2.4 | 0.745 | 1.369 | 0.686 | 0.339 | 0.689 |
  | 2.8 V fixed | 2.5 / 1.6 | 0.777 | 0.720 | 0.207 | 0.693 | 0.353 |
  | 2.8 V fixed | 2.5 / 2.0 | 0.402 | 0.539 | 0.695 | 0.216 | 0.218 |
  | VDDA | 3 / 2.0 | 0.143 | 0.187 | 0.236 | 0.233 | 0.083 |
  | VDDA | 4 / 2.6 | 0.136 | 0.094 | 0.086 | 0.195 | 0.070 |
  | VDDA, charger and well pmos 1 um | 4 / 2.6 | 0.111 | 0.089 | 0.113 | 0.223 | 0.047 |
  | VDDA, well pmos 1 um (drawn) | 4 / 2.6 | 0.134 | 0.114 | 0.110 | 0.208 | 0.041 |

  A fixed boost is worse at every corner: it lowers the nmos's overdrive, and the spread between
  corners stays, because it comes from process and temperature (ff at 125 C against ss at -40 C),
  not from VDDA. So the boost stays on VDDA. What scales the error is the time constant: twice
  the widths halve the resistance (549 against 1,139 ohm at tt, 2.1 V) and cut the error about
  four times, as the square of the time constant. Fix: nmos 4 um, pmos 2.6 um, the boot plate
  11.31 um (twice the area, for twice the gate), and the well's two pmos at 1 um: at 0.5 um the
  charger's diffusion was forward-biased 0.277 V at ff when the larger plate dipped at hold start
  (switch_stress), 0.217 V at ff and 0.119 V at ss with 1 um. In the slice (held-sine deck,
  schematic cell with the switch, write enables through the shifters) the row's figure (mV):

  | switch | tt | ss | ff | sf | fs |
  |---|---|---|---|---|---|
  | first cut (attempt 2) | 0.151 | 0.395 | 0.485 | 0.337 | 0.283 |
  | twice the widths, well pmos 0.5 um | 0.179 | 0.158 | 0.187 | 0.239 | 0.153 |
  | twice the widths, charger and well pmos 1 um | 0.208 | 0.160 | 0.190 | 0.320 | 0.219 |
  | twice the widths, well pmos 1 um (drawn) | 0.185 | 0.228 | 0.186 | 0.228 | 0.183 |

  A wider charger adds its gate to the booted gate's load; a lower boost is the likely cause, not
  split by a run. The drawn switch's
  droop bench at ff, 125 C (schematic, the droop deck's probes renamed to the schematic's) gave
  0.487 mV against 0.735 mV for the transmission gate's cell in a copy of the project run beside
  it. Attempt 3 of 3 meets the row in the schematic slice with 24% margin at the worst corners;
  the switch is still not in the drawn cell (pending trackswitch_in_cell), so the row's CI figure
  is the transmission gate's.
- **switch_stress, first cut of the boot circuit** (switch_stress bench, schematic, ff and ss). With
  the top plate's pmos in a well tied to the plate, the plate's dip at hold start (the plate feeds
  the falling gate until X rises) forward-biased the charger's VDDA diffusion by 0.46 V at ff and
  0.31 V at ss, and while the gate charged from the plate at the start of tracking the bottom plate
  dipped to -0.44 V at ff. Fixes: the well takes the higher of the plate and VDDA (two pmos), and an
  nmos on WE joins the bottom plate to the input from the first edge: 0.26 V at ff and 0.20 V at
  ss, met. A 9 um boot plate put the nmos's gate 3.33 V above its drain at ss on a full-scale step
  (the boost plus the 1 V the hold node lags); 8 um gives 3.24 V. At ff the oxide row is missed at
  3.90 V: every device driven rail to rail sees the specification's 3.6 V, and the booted ones see
  3.13 V of boost plus the step (pending switch_stress).

## Drawn slice

- **Bus tracks unbalanced** (extracted capacitances of the first drawing): BUSS had 24.6 fF to
  VDDA, BUSR 19.7 fF to VIN, and the buses 19.7 fF to each other, from the track order. Fix: VSSA
  shields and the VDDA track between the buses: 20.6 and 19.9 fF to VDDA, 0.28 fF to VIN each,
  1.08 fF between buses.
- **Neighbouring cells' hold capacitors 2 um apart** (1.4 fF, and the same across abutting
  slices): each cell's halves were mirrored with their wiring stacks facing. Fix: mirrored the other
  way, so a cell's own two capacitors face; coupling between cells at most 0.25 fF, except 0.63 fF
  from S2 to the replica's control node.
- **VIN on the lowest track sat above the hold stacks** (1.04 fF to the signal hold node, 0.33 fF
  to the reference). Fix: a VSSA shield as the lowest track and the VIN riser moved: 0.72 and
  0.07 fF, the rest from the two-finger gates' Metal1. This coupling moves the 2.1 V cell of the
  droop bench by 0.52 mV (extracted) against 0.016 mV (schematic); the droop row holds.
- **Magic's netlist made every slice bench 2.7 times dearer**: it gives each gate finger as its own
  transistor (214 against 77). Fix: layout/merge.py joins each device's fingers again with their
  widths, areas and perimeters summed, every wiring capacitor kept (make extracted): droop at ff
  within 0.5 uV and bandwidth within 0.01 MHz of Magic's netlist at a third of the CPU. On the old
  supply deck at fs, VIN 2.6 V, it stopped on the supply ramp (timestep too small at 306 ns); the
  supply bench of this landing runs on it.
- **The cell benches' probes saved nothing on the extracted slice**: signoff renames a schematic
  probe to the extracted net only for a slice placed in the deck itself. Fix: the benches probe
  the extracted names (xc0_hs); listed in signoff/pending as a tool item.
- **Supply error at fs larger on the extracted slice** (layout helper's runs on the old supply
  deck: 1.28 mV at the output at VIN 1.6 V against 0.93 mV on the schematic; about 0.77 mV
  input-referred). Moving every VDDA wiring capacitance to VSSA, or adding 80 fF of well per bus,
  changed nothing. The cause is open; the supply row is pending.

## Readout

- **Differential phase margin 30 deg at the top code** (loop bench). The 16 tap switches load each
  virtual ground and put a pole near 10 MHz, and a 1.6 kohm Miller resistor let the gain rise again
  near 100 MHz. Fix: 1 pF lead capacitor across each Rf, Miller resistor 1 kohm, and each switch's
  shared diffusion on the virtual-ground side.
- **Crossover 5.3 MHz at sf**, below the 6 MHz budget (loop bench): the first Miller capacitor
  (2.6 pF) was too large. Fix: 2.0 pF. The common-mode margin then fell to 58 deg, so 10 kohm of
  degeneration went into the common-mode pair; it is now about 68 deg.
- **Idle output common mode 57 mV high**: the tail's current rose with the input common mode. Fix:
  the VBNR family made 2 um long. The output common mode is still 16 to 30 mV above 1.50 V.

- **Supply error: the bus sources' current moved with VDDA** (supply and supply_mismatch with the
  write and read phases taken at their worst; attempt 4 on supply_error_mismatch, which missed in
  eight samples of ten, up to 0.564 mV at fs). make supply-paths at fs put two thirds of the read
  term in the bus sources and their gate line (mV input-referred, amplitudes of each term; cell 1
  below 0.01 mV; landed circuit, dev run):

  | VDDA group rippled | cell 0 write | cell 0 read | cell 2 write | cell 2 read | cell 3 write | cell 3 read |
  |---|---|---|---|---|---|---|
  | all | 0.167 | 0.312 | 0.029 | 0.450 | 0.139 | 0.311 |
  | cells | 0.001 | 0.002 | 0.000 | 0.002 | 0.001 | 0.002 |
  | SF1 drains | 0.019 | 0.041 | 0.020 | 0.044 | 0.019 | 0.041 |
  | gate wells | 0.008 | 0.003 | 0.007 | 0.003 | 0.008 | 0.003 |
  | replica and bias | 0.001 | 0.004 | 0.000 | 0.004 | 0.001 | 0.004 |
  | bus sources and their gate line | 0.002 | 0.210 | 0.015 | 0.317 | 0.003 | 0.210 |
  | OTA | 0.000 | 0.040 | 0.000 | 0.047 | 0.001 | 0.040 |
  | trim network | 0.000 | 0.045 | 0.001 | 0.064 | 0.000 | 0.045 |
  | write shifters | 0.190 | 0.001 | 0.049 | 0.001 | 0.170 | 0.001 |
  | select shifters | 0.001 | 0.007 | 0.001 | 0.003 | 0.001 | 0.007 |
  | sum of the nine | 0.165 | 0.311 | 0.025 | 0.447 | 0.140 | 0.311 |

  An .ac of the read state at fs (a cell pair on DC holds of 2.6 and 2.1 V through the readout at
  code 8, 1 MHz from VDDA, differential output per volt) split the bus sources' share further:

  | VDDA rippled on | output per volt |
  |---|---|
  | the bus sources' sources and wells alone | 0.702 |
  | their gate line's diode alone | 0.695, nearly opposite |
  | both: the bus sources' share | 0.0101 |
  | the OTA | 0.0016 |
  | the rest (trim network, followers, replica, bias) | 0.0026 |
  | all | 0.0142 |

  Of the sources' current ripple, about 1.1 uA is the gate line falling behind VDDA (VBPR follows
  it at 0.9955, 0.46 degrees late: the copy's output conductance and the line's capacitance to
  ground against the diode's 0.12 mS) times the sources' 2.39 mS, and about 0.26 uA their own output
  conductance (5.1 uS) times the ripple. Attempts, .ac at fs, output per volt at 1.6 and 2.6 V:

  | change | 1.6 V | 2.6 V |
  |---|---|---|
  | landed | 0.0100 | 0.0142 |
  | gate line following VDDA exactly (a controlled source, analysis only) | 0.0044 | 0.0081 |
  | sources 2 um long, twice as wide, gate line unchanged | 0.0160 | 0.0207 |
  | sources 4 um long, four times as wide | 0.0152 | 0.0201 |
  | gate line at four times the current, its nmos copy cascoded (cascode gate on an ideal 1.6 V) | 0.0061 | 0.0094 |
  | sources cascoded, the cascode's gate an ideal VDDA less 1.1 V | 0.0046 | 0.0064 |
  | both | 0.0041 | 0.0055 |
  | sources cascoded, 960 um cascode, its gate from a local 8 um diode on a 10 uA unit (taken) | 0.0052 | 0.0069 |

  Longer sources made it worse: their gate line, not scaled with them, then follows VDDA less well.
  A 480 um cascode left the cascode 36 mV into triode at ss, 125 C, VDDA 2.95 V and 2.6 V in; at
  960 um with the 8 um diode it keeps 48 mV above its Vdsat there and the source 25 mV. The supply
  bench went from 0.362, 0.376, 0.263, 0.294 and 0.482 mV to 0.244, 0.269, 0.157, 0.200 and 0.334
  mV (tt, ss, ff, sf, fs; dev runs, extracted slice), and the mismatch row from 0.489 to 0.564 mV to
  0.346 to 0.423 mV; the bus sources' share of the read term fell from 0.210 to 0.317 mV to 0.067 to
  0.089 mV (make supply-paths at fs, README). With a 20 ns maximum step one mismatch sample then
  stopped on 'timestep too small' at node ibias on a select edge (5.56 us); the bench runs at a 10
  ns step, which gave that sample 0.3645 mV, as did the sparse solver in place of KLU (0.3646 mV)
  and 1 pF on the IBIAS pin (0.3647 mV). The gate-line fix was not taken: it adds 30 uA and a
  cascode bias for a further 14% at fs.

## Benches

- **Whole-macro and slice decks took 17 minutes or more**: 120 deselected followers, each its own
  devices, loaded the buses. Fix: the 60 deselected cells of each bus are one follower with sixty
  times the widths and fingers, the same devices in parallel.

- **write_kick through the readpath took 8.5 CPU-minutes at ss**: the thirteen shifters and the
  readout evaluated at about 9 timepoints per ns over 1,045 ns (3,697 timepoints in 300 ns of a
  diagnostic run, 7 ms a Newton iteration). Fix: only the four write-enable shifters switch, so
  the bench builds those with their kit buffers and ties the static select and trim lines to the
  rails, as static shifter outputs would sit; the sample set was cut to what the comparison uses
  (samples 11 to 28). 151 CPU-seconds at ss, kick 0.092 mV.
- **write_kick on the readpath stopped at its operating point** ('Transient op failed'): every
  cell holds at t = 0, so the hold nodes float. Fix: rshunt 10 Tohm, as in the bandwidth bench.
- **write_kick failed at every corner in CI, 0.575 to 0.745 mV** (the last landing's CI run, on
  the extracted slice): two 'same level' samples were read after the input stepped back to 2.6 V,
  so the drawn slice's input feedthrough went into the kick, and the bench called samples
  'opposite' whose cell or opening neighbour had held the level being written. The dev run at ss
  (0.092 mV) had been on the schematic slice, which lacks the coupling. Fix: each pair is one cell
  at one input level (samples 10/14, 11/15, 12/16 at 1.6 V, 20/24, 21/25, 22/26 at 2.6 V), 5.2 uV
  at ff; the feedthrough is printed on its own, 0.66 mV for the 1 V step at ff (write_kick bench,
  extracted slice, dev run), and is open (design review R21, pending input_feedthrough).
- **supply_mismatch sample 8 stopped at fs in CI** ('timestep too small' at node ibias, 3.31 us,
  the select edge): the IBIAS pin was an ideal current source into the bias diode's gates alone.
  Fix: the pin's estimated route, 200 fF (kit cparasitic), in both supply benches; that sample then
  gave 0.683 mV, as a 10 ns maximum step (0.682 mV) and trtol 1 (0.682 mV) did without it (dev runs
  of the CI deck, extracted slice).
- **held_sine_error ran at ss and fs only**, on the reason that the track lag's error peaks there;
  in the CI run on a clean clone of this landing the same bench gave 16.6 mV at tt against 6.46 mV
  at fs (sf1_track runs at every corner for the SF1 row). Fix: the row runs at every corner; it
  stays pending, missed.
- **CI over its budget (design review R13)**: 6,172 s (102 min) of wall time and 730.1
  CPU-minutes on 8 cores in the clean-clone run of this landing, against 40 minutes and 200
  CPU-minutes; the landing before took 96 min. The whole-macro pattern runs at all five corners
  (the function row), 61 to 66 CPU-minutes each, and signoff starts it about 32 minutes in, after
  the rows listed before it; INL about 20 to 40 CPU-minutes a corner and supply about 9 to 15 (process listings taken during the run). Attempts:
  (1) CLKW stopped after the freeze and reltol 1e-3 (earlier landing); (2) the whole-macro
  schedule cut and INL in one process (speed and inl helpers); (3) the cell benches cut
  (write_kick, loop, supply in one transient); (4) the pattern's maximum step back at 20 ns with a
  5 ns step guard over the power-up only (54 CPU-minutes at tt on an idle machine, dev run; the
  5 ns deck's cost was not measured alone); (5) that deck with trtol 3 for the whole run
  (`set xtrtol=3`), tried after the CI run: at ss it stopped on 'timestep too small' at node vref
  at 20.1 us, in the scan, after 25.7 CPU-minutes (dev run), while at tt it ran in 40.4 CPU-minutes against 54 (0 wrong, worst 0.242% FS); it is not taken. Still missed,
  pending ci_time: the pattern bench would need to fall to about a third.
- **The supply row's clean segment was the first write and the first read after power-up**
  (design review R22; supply bench, extracted slice, landed deck). The drawn slice's 0.249 fF
  between neighbouring reference hold nodes kicks cells 0 and 2 when cells 1 and 3 are first
  written from about 0.3 V to VREF: at tt cell 0 of the first block read 1.053 mV at the output,
  0.640 with a 1.6 V pre-write. Even pre-written, that segment is not settled: with no ripple it
  still reads up to 0.129 mV input-referred at tt and 0.108 at ff, the bias's settling tail 2 to
  4 us after power-up (scratch copies, helper's dev runs). Fix: a first segment that writes and
  reads every cell and is not judged, from 5 us; the clean segment after it; the three levels share
  one write and read cycle (cells at 1.6, 2.1, 2.6 and 1.6 V), each cell keeping the landed
  bench's write and read phases. The floor with no ripple is now at most 0.035 mV (ff, fs).
  Restated, extracted slice, dev runs of this landing: tt 0.616 to 0.278, ss 0.535 to 0.359, ff
  0.789 to 0.248, sf 0.608 to 0.300, fs 0.715 to 0.467 mV: the row is met, fs with 7% margin. The
  mismatch bench writes every cell once at 1.15 us, then writes and reads cell 0 alone (a write of
  another cell reaches cell 0's hold nodes through 2.6 aF): 0.646 to 0.725 became 0.431 to
  0.522 mV at fs, sample 1 still over the 0.5 mV limit (pending).
- **The first supply-path split did not add up** (make supply-paths at ff): a gate line was split
  between groups (the VBPR copy to the OTA bias line with the bias, the VBPR diode with the bus
  sources), so a single-group run rode that pmos's gate against its source, and the nine groups
  missed the all-groups run by 0.34 to 0.42 mV. Fix: every pmos on a gate line goes in that line's
  group; the sum now matches to 0.006 mV. Summing the raw runs without the no-ripple run counts the
  floor nine times against once, another 0.49 mV at cell 0; the table subtracts it from each run.
- **The pattern's cost, profiled (design review R30)**, landed deck at tt with rusage at a stop at
  the end of each phase (dev run on a loaded machine, 2,547 CPU-seconds; 0 wrong, worst 0.2420% FS,
  as in CI):

  | phase | iterations | timepoints (rejected) | analysis s |
  |---|---|---|---|
  | power-up and reset, 0 to 2.5 us | 8,382 | 2,817 (281) | 234 |
  | writes, freeze and START, 2.5 to 5.11 us | 25,939 | 7,285 (1,890) | 857 |
  | scan, slots 1 to 16 | 21,973 | 6,191 (1,619) | 581 |
  | scan, slots 17 to 32 | 21,769 | 6,139 (1,598) | 525 |
  | scan, slots 33 to 48 | 21,241 | 5,997 (1,522) | 583 |
  | scan, slots 49 to 64 | 22,233 | 6,271 (1,620) | 565 |
  | whole run | 121,537 | 34,700 (8,530) | 3,345 |

  Where the timepoints go (accepted timepoints of a trtol 7 run, binned within the slot): about 95 a
  slot in the 20 ns after the CLKR edge (the clock's kit buffer and bridge, the two column selects'
  bridges, buffers and shifters switching, the next select 7 ns later), about 17 at the CLKR fall,
  which switches nothing in the macro, and about 30 in the quiet 450 ns, where the 20 ns maximum step
  sets them; the bus and the readout settle in few. The writes cost about 85 a CLKW period. Raising
  ngspice's iteration limit (itl4 40) changed nothing to 2.5 us: the rejections are truncation-error
  ones, not failed Newton solves. Attempts, each side by side with the landed deck:
  (6) trtol 7 (`set xtrtol=7`) from t = 0: stopped at 0.518 us at tt ('timestep too small', node
  vref), where the logic supply passes 0.6 V and the TRIG and START buffers cross the bridges'
  threshold; the PWL guard passed there by chance (same deck to 9 us: 25,554 iterations against
  45,186); (7) the step guard as one PULSE with a count: stopped at 0.517 us at tt with trtol 1, and
  at ss and fs with the VREF route below, so the guard stays a PWL; (8) trtol 1 to 2.5 us and 7
  after: writes 13,108 iterations against 25,939, the scan about 745 a slot against 1,370; it ran at
  ss (0 wrong, worst 0.2246% FS, 69,667 iterations) but stopped at tt at 25.6 us (node vref) in the
  scan; trtol 15 after 2.5 us stopped at 5.62 us; (9) the same with the VREF pin's estimated route,
  300 fF (every stop had named vref, a node of 50 ohm and a few femtofarads): it stopped at ff at
  5.12 us, the first slot's edge, and with the PULSE guard at tt at 10.12 us in the scan and at ss and
  fs in the power-up, so the route does not cure it and is not taken; the input buffers of the clock
  and control pins removed (the bridges reading the pins) stopped at 0.517 us too; (10) trtol 7
  for the writes, the freeze and START (2.5 to 5.11 us) alone, trtol 1 after, and the same to
  3.3 us, each with profile stops at 5.11 us: both stopped at ss at 5.122 us, 10 ns into the first
  slot, where the landed deck runs; (11) trtol 7 for the writes alone (2.5 to 3.3 us, CLKW running),
  trtol 1 before and after, no stop after 3.3 us: the deck of this landing. In the CI run of this
  landing (commit 6ab23f0) it ran at all five corners, 0 wrong, worst 0.2422 (tt), 0.2140 (ss),
  0.2727 (ff), 0.2852 (sf) and 0.1611% FS (fs), in 109,369 (tt), 114,424, 107,159, 95,932 and
  113,361 iterations and 1,653 to 1,983 s of analysis a corner, against 121,537 iterations for the
  landed deck at tt. The scratch decks of attempts 7 to 11 at corners other than tt carried tt's
  supply parameters (3.3 V and 1.2 V) below the corner's, by a fault of the scratch script, so
  those runs had the corner's models at tt's supplies: their stops at 'ss' and 'ff' are on that
  mixture, and the stops at tt (attempts 6 to 9) are the clean evidence. Side by side with
  the landed deck at tt, the largest change of a held value is 2.23 mV and of a reading 3.82 mV,
  both cell 2 of channel 0, whose input steps full scale midway between samples (the judge's bound
  is 10 mV); every other cell moved less. It saves a tenth of the run; the scan, two thirds of it,
  stays at the landed cost. The stops at slot edges with trtol 7, and in the inl bench at reltol
  1e-3 (below), say that a looser truncation tolerance lets a step land where Newton cannot close
  on this circuit; their cause is not known, and until it is, the budget is out of reach with the
  whole-macro pattern at five corners (28 to 33 CPU-minutes a corner in the CI run, about 150 of
  the 200 in all).
- **The power bench ran CLKW free for 176 periods** of which the three slots it measures need 64:
  CLKW reaches the macro only through the RTL. Fix: CLKW makes the writes' 30 periods and runs
  free again from 5.3 us, and trtol is 7 from 2.5 us: 4.45555 mW against 4.45596 mW, 590 against
  1,430 CPU-seconds at tt (dev runs on a loaded machine).
- **The inl bench ran a whole nine-level transient at the middle code only to pick the code**:
  the pick uses each cell's widest excursion, at the bottom and top levels. Attempt: the levels
  written bottom, top, then rising, the middle code's run stopped after the first two, and the row
  select held on through a level's four slots, as the sequencer holds it through a row (it toggles
  every slot in the bench, twice the select edges). At tt: 0.1651% FS against 0.1644, 617 against
  1,033 CPU-seconds (dev runs on a loaded machine, extracted slice); model_agreement followed it at
  every corner (0.0116 to 0.0501% FS). In the CI run of this landing (commit 6ab23f0) the inl run at
  ss, code 0, stopped on 'timestep too small' at 21.8 us (node xload.xsignal.boostd, the deselected
  followers' boost node, which only leakage defines), and with 100 Gohm from every node to ground
  the same deck stopped at ss and at fs ('timestep too small' at nodes ibias and vbnload). The bench
  is back to the landed schedule, which ran at every corner in the last two landings' CI runs; the
  same bench at reltol 1e-3 (the pattern's) had stopped in the power-up at code 15 (0.26 us, node
  ibias). Open: the inl bench's cost (about 20 CPU-minutes a corner at ss and fs).
- **The droop row read its cells across an input change (R24)**: the start and end readings fell
  at different input values, so the figure held the off gate's feedthrough. Fix: both readings at
  the sine's rising zero crossings, 1.31 us and 101.31 us (input 2.1 V at both), with a 50 ns print
  and maximum step (10 ns gave the same within 0.5 uV). Restated, extracted slice, 125 C (helper's
  runs of this landing): 0.531 mV (0.438 to 0.531) became 0.4946 mV (0.3805 to 0.4946), worst at ff;
  droop_mismatch 0.529 to 0.534 became 0.4886 to 0.5002 mV; the stretch row droop_low, missed at two
  corners, is met at all five (5.4 uV to spare at ff) and missed at the ff_low crossing (0.534 mV).
  The 2.1 V cell fell from about 0.5 mV to under 1 uV: both halves leak alike. CPU 73.5 to 20.9 s at
  tt.
- **The loop, settle and noise operating points converged only by ngspice's transient fallback**
  (the loop bench at every code through a 4 us optran; noise in three of its five analyses at tt
  and ss, two at fs; settle at ss and fs in its code-0 case). Cause: from all-zero, Newton does not
  converge (the bias diode driven by an ideal 10 uA while off, every mirror and the OTA at zero
  current), and the trim decoder's stacks leave, at every code, nodes between two off nmos that only
  leakage defines (1.6e-17 A at ss, -40 C), which defeat the last step of gmin and source stepping.
  The point has no second state: seeds at either rail reach the same one. Fix: node sets on the
  bias lines, the OTA's nodes and the outputs, and 100 Gohm from every node to ground (rshunt);
  Newton converges with no stepping at every corner. The loop margins moved by at most 0.0003 deg;
  noise by up to 0.02% where the old point was transient (it left the load replica's VBN 23 mV low:
  209.899 to 209.932 uV at tt); settle in 1 uV steps. CPU at tt: loop 226.9 to 42.6 s, settle 33.0
  to 32.2 s, noise 46.2 to 4.3 s (helper's runs of this landing, schematic readout).
- **CI printed 0.0 CPU-minutes**: .ci/run read bash's `times` through a process substitution,
  a subshell that had waited for nothing. Fix: `times` writes to a file from the script's own
  shell.
- **The noise figure held only about 8% of the sampled kT/C** (design review R11): the read-path
  .noise passed the hold nodes' noise through the readout's 8 MHz filter. Fix: a .noise of the
  track phase at the hold nodes, integrated to 100 GHz, is added in power at the DC gain; at ff
  the sampled part alone is 118.9 uV and the total 257.5 uV (noise bench, schematic).

- **The switch table's held-sine deck did not solve its operating point** (make tables, tt, this
  landing): with the pmos width swept to 3.2 um about the doubled switch, the operating point failed
  at tt, every node NaN, 'trouble' at ibias or the replica's control node, for pmos widths of 2.9,
  3.0 and 3.2 um at some capture levels; every other corner and width solved. Tried: 300 Newton
  iterations, gmin 1e-15, KLU, and seeds at the solved bias, replica and boot-well levels (as the
  noise bench has), each curing some cases and not others; 100 Gohm to ground in place of 10 Tohm
  solved all of them but moved the one-half figure at sf by 0.05 mV. Kept: the seeds, 10 Tohm, and
  a sweep that stops at the drawn 2.6 um. Cause not found.

- **The supply bench read each cell at one delay after its write** (supply and supply_mismatch,
  design review R37). Each cell was read once a segment, and the second rippled segment moved the
  write and the read phase together, so the term frozen at the write and the term at the reading
  were only ever seen at one relative phase; 0.62 mV at fs had been expected where a read falls half
  a ripple period after the write. Fix: from the second segment each cell is read twice, half a
  period apart (slots 0, 1, 2, 3, 1, 0, 3, 2), so the mean of the two readings is the write term
  and half their difference the read term, each at two phases 90 degrees apart; the figure is the
  sum of the two amplitudes, the worst over any write and read phase. The first segment now only
  writes. Checks at fs, landed circuit (dev runs, input-referred mV):

  | run | cell 0, 1.6 V | cell 2, 2.6 V | cell 3, 1.6 V |
  |---|---|---|---|
  | landed bench, both rippled readings | +0.428, -0.079 | -0.466, +0.102 | -0.352, -0.016 |
  | every read slot 750 ns later, 4.25 us segments | +0.259, +0.358 | -0.087, -0.433 | -0.164, -0.422 |
  | the two terms from the restated bench, predicting the row above | +0.254, +0.348 | -0.106, -0.419 | -0.159, -0.419 |
  | restated bench: write term, read term | 0.169, 0.312 | 0.031, 0.451 | 0.140, 0.311 |
  | the same with 25 mV of ripple | 0.083, 0.156 | 0.016, 0.225 | 0.069, 0.155 |
  | the same with no ripple (the floor) | 0.003, 0.001 | 0.010, 0.001 | 0.001, 0.002 |

  Three schedules agree with the two-term model within 0.02 mV, and the error halves with the
  ripple. The half-period delay gives 0.442 mV at cell 2, not 0.62; the worst over all phases is
  0.482 mV (fs), so the supply row is met at every corner (0.362 tt, 0.376 ss, 0.263 ff, 0.294 sf).
  Two limits of the method: a shift of every reading under ripple, the same at any phase, is not
  told apart from the write term (about 0.02 mV at fs, from write phases 72, 162 and 252 degrees);
  and the first rippled segment's write term differs by up to 0.035 mV from one a whole segment
  later, which is the same shift seen at another phase, not the ripple's onset (a run with the
  ripple started 2 us earlier gave the restated figures to 0.003 mV). The mismatch bench, restated
  the same way, misses in eight samples of ten (0.489 to 0.564 mV), where it read 0.431 to 0.522.
  The restated supply bench costs 30% more iterations than the landed one (89,485 against 68,768
  at fs).

## Level shifters and sequencer

- **Select decode could glitch** (design review R17): CSEL and RSEL were decoded from a
  multi-bit address; a zero-delay RTL bench cannot see the glitch. Fix: registered one-hot
  outputs, and a yosys test that every select, write-enable, PTR and END bit comes from a
  flip-flop (it fails on the old RTL).
- **PTR was checked only during scans**: a PTR driven from the live pointer passed. Fix: the logic
  bench checks that PTR changes once a record (a scratch patch driving it live gives 1,037,827
  failures).
- **The planted counter fault at 16 read no stale cell**: 16 writes cover every cell. Fix: the
  fault at 15, caught by the own row logic_stale_cells (109 stale slots against 0).
- **Whole-macro pattern stopped on its supply ramp at ss** ('timestep too small' at 0.32 to
  0.35 us, node vref) once its maximum step was 20 ns, with trtol 3 and with trtol 1. Fix: the
  supplies ramp over 1 us; the first 1.3 us then ran at all five corners. trtol stays 1.

- **Select gap 4.85 ns at fs** (lvlshift bench), under the 5 ns bound: with a 10 x 10 um capacitor
  the turn-on RC was too short at the fast corners. Fix: 12 x 12 um, giving at least 6.42 ns over
  the five corners and 6.30 ns at the crossings run.
- **d_cosim stalled at time zero** with the wrapper's single 41-bit output: the Icarus bridge of
  ngspice 45 stalls on a port wider than 32 bits. Fix: two output ports of 32 and 9 bits; the
  deck still lists the 41 nodes in one group, in declaration order.
- **The smoke deck ran for hours** with `tran 20p`: the maximum step defaults to the print step.
  Fix: `tran 1n`.
- **end_ok printed 1.228**: in ngspice's control language `>` redirects output. Fix: `gt`.
- **Whole-macro runs crawl while CLKW runs**: the 1.5 us smoke test took 16,600 timepoints,
  about 30 for each clock edge through the kit buffer and bridge, whatever else happened. Fix in the
  whole-macro decks: CLKW stops once the record is frozen and reltol is 1e-3 (half the
  timepoints). The pattern run is still the longest in CI.
- **The first pattern run at tt counted 50 errors although every cell read back within 0.22% of
  full scale**: the judge compared each hold voltage (VIN - VREF) with the bench source without
  subtracting VREF, and counted the power-up ramp and the reset, during which END is high by design;
  a loop variable also hid the judged-from time. Fix: the deck prints the time from which it is
  judged (after reset), the judge subtracts VREF, and tests cover both.
- **INL read cells 1 to 3 as zero** (first inl run): the row select's PWL took its windows cell by
  cell, not in time order. Fix: the windows are sorted; the bench's own 116% figure caught it.

## Model and planted faults

- **The model bench's .noise stopped at once**: ngspice 45 runs no noise analysis under
  `option klu`. Fix: the model's static deck leaves KLU out; its transient deck keeps it.
- **The model's supply coupling is a hundredth of the supply bench's error** (open). The .ac from
  VDDA at 1 MHz gives about 1e-4 input-referred, read phase plus track phase (model bench, five
  corners, dev runs), so 5 uV for 50 mV of ripple, where the supply bench measures 0.54 to 0.79 mV
  in the transient. Cause: the error that the transient shows is not a small-signal path; it is
  the gain error of the read chain that the supply_error row lists, whose cause is not yet
  measured. Until then the model's sine with ripple (make model-sine) shows no supply error.
- **The first bus-source fault crashed one corner**: with the bus sources at one finger's width
  (10 uA in place of 200 uA) a cell's output was flat at fs, the trim found no positive gain and
  the model bench stopped, which a fault check cannot count as a catch. Fix: the planted fault
  is the dropped zero (48u, 20 uA), which every corner measures and the model_agreement row misses
  at each (0.22 to 2.5 % FS, dev runs).

## Sign-off cost

- **CI took 7,450 s (124 min) and 802.6 CPU-minutes** on a clean clone of c4a7913, against
  3,169 s and 303.7 CPU-minutes for the landing before, with about 5 CPU-minutes added. The
  pattern decks ran in the same 109,369 iterations at tt as before but took 3,597 to 4,248 s of
  analysis a corner against 1,653 to 1,983 s, so each process ran about twice as slowly on this
  machine with all eight cores busy; the pattern's runs start 29 minutes into the spec check,
  after the runs of the rows that come before the function row in the limits. Cause: the
  machine's speed under full load, not the decks. No fix in this landing; ci_time stays pending.
- **The pattern with the trapezoidal rule (attempt 12 on its cost)**, `.option method=trap` in a
  scratch copy of the landed deck, every other line the same (dev runs of this landing, machine
  loaded with the switch's table and slice runs): at tt it ran in 85,544 iterations and 22,660
  timepoints against 109,369 iterations for the landed gear deck in the last CI run, 0 wrong, worst
  cell 0.2418% FS against 0.2422, held values within 3.4 mV of the gear run's (channel 1, the
  20 MHz sine, where the held value follows the sampling instant; the judge's bound is 10 mV). At ss
  it stopped on 'timestep too small' at 16.1 us, in the scan, at node vref, as the trtol 7 decks had
  (attempts 6 to 11). The ff, sf and fs runs were stopped after the writes, once ss had failed. Not
  taken: the landed deck stays on gear.
- **CI again over the landing budget**: 6,534 s (108 min) and 696.4 CPU-minutes on a clean clone of
  c9c2c9e, which changed no deck that CI runs. The pattern decks ran in the same iterations as in
  the last two landings (109,369 at tt) and took 3,088 to 3,650 s of analysis a corner, between the
  two earlier runs' 1,653 to 1,983 and 3,597 to 4,248 s: the machine's speed with all eight cores
  busy, not the decks. The faults took 1,133 s after the spec check. Still pending ci_time.
