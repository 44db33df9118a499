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
 BUSS, BUSR --> readout: 200 uA bus sources, Rin 10 kohm with dummy switch, fully differential two-stage
                Miller OTA with CMFB to 1.50 V, Rf 18 to 27 kohm in 16 codes --> VOUTP / VOUTN (4 pF each)
```

## Results

RESULTS_TABLE

## Commands

`signoff` is required: it is the project's sign-off tool, and only a last line of SIGNOFF PASS is
signed off (SIGNOFF OPEN means that everything that failed is on signoff/pending).

| what | command |
|---|---|
| main job: the whole macro at tt, printing the pattern read back | `make main` |
| tests: pytest, then `signoff run` on each configuration in signoff/ | `make test` |
| sizing tables (gm/ID, level-shifter delay) | `make tables` |

CI runs `.ci/run`, which installs the Python packages of requirements.txt, builds the Icarus image
of the sequencer and runs `make test`.

## Ports

| port | kind | use |
|---|---|---|
| VIN0..VIN3 | analog in | 1.6 to 2.6 V from 200 ohms, one a channel |
| VREF | analog in | 2.1 V, sampled by every reference half and divided to the 1.50 V output common mode |
| IBIAS | analog in | 10 uA into the pin |
| CLKW, CLKR | logic in | 40 MHz write and 2 MHz read clocks, free-running |
| TRIG, START | logic in | trigger (rising edge) and read request; both high for two CLKR periods reset |
| GTRIM[3:0] | logic in | global gain code, Rf = 18 kohm + 600 ohm per LSB over Rin = 10 kohm |
| VOUTP, VOUTN | analog out | differential readout, 1.50 V common mode, SAR samples 400 ns after the select |
| END | logic out | one CLKR period after the last slot, and high during reset |
| PTR[3:0] | logic out | the frozen write pointer: slot i of channel c is column (PTR + i) mod 16 |

PTR was added after the plan: without it the user cannot tell which physical cell a sample came
from, and per-cell trim could not be applied (design review S1).

## Design notes

DESIGN_NOTES

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: follower, cell, replica, slice, array, lvlshift, bias, ota, readout, illstore |
| rtl/ | sequencer.sv |
| benches/ | ngspice decks, the d_cosim wrapper, the pattern judge and the INL command bench |
| tables/ | gm/ID and level-shifter delay tables (make tables; output in tables/out, not committed) |
| trim/ | the production trim procedure |
| tests/ | pytest of the trim and the pattern judge; cases in tests/cases |
| signoff/ | the configuration, the locked limits' copy and the pending list |
| doc/, docs/ | the design review, the review evidence, design failures |
