# akaveil

akaveil is a 256-bit weak PUF key macro for a battery-powered microcontroller on SKY130. Each bit is the sign of the trip-point difference between the first two stages of a three-stage subthreshold inverter chain, so the key comes from the native mismatch of the cells with no stabilization and no trim. The cells of each column run from a virtual supply VVDD that a native NMOS source follower (nfet_03v3_nvt) makes from a gate bias shared by all 16 columns. VVDD is then one NMOS Vgs at the bias density, so it tracks the threshold of the cells and rejects the main supply without an LDO. The cells' PMOS sit in an n-well VNW that the bias tree holds a trip point below VVDD, so they are forward body biased and settle fast enough at the slow, cold corner. A SystemVerilog sequencer wakes the macro from full power-down, waits a fixed count, reads the 16 rows into 16 column latches and powers the analog down again. One column (follower, 16 cells and latch) is drawn, and every transistor run simulates its extracted netlist.

```
VDDA ─┬─ reference ── VBP ──> bias tree ──┬─ VBIAS ───────────────────────────┐
      │  (beta multiplier,                ├─ VMID, VPRE (replica trip points)  │
      │   start-up, EN)                   ├─ VNW (cell n-well, forward bias)   │
      │                                   └─ VBLEED                            │
      │                                                                        v
      └─ 16 columns: header (pfet, EN_B) ─ native follower ─ VVDD[c] ─ 16 cells, bleed
                                                                        │ ROW[r]
                                                                        v
                    VPRE ─(PRE)─ READ[c] ─> StrongARM latch <─ VMID ─> BIT[c]
VDDD ─ drivers (sky130_fd_sc_hd): EN_B, ROW[15:0], PRE, STROBE
sequencer (SystemVerilog, 10 MHz bench clock): start, en, wait, 16 row reads, key[255:0], en off
```

## Results

Every transistor figure below comes from the extracted column with the reference, the bias tree and the drivers as schematics, in `signoff sim` runs of this revision made on 2026-12-22 (the macro bench in `make enroll` at tt and in one run at ss_cold and ff_hot, the short benches in one run at the three corners). Each cell gives the two fixed-seed dies. A dash means that the specification sets the row at other corners only.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Virtual supply VVDD (V) | 0.33 to 0.70 | 0.599 to 0.619 | 0.647 to 0.670 | 0.511 to 0.528 | met |
| Line sensitivity (mV/V) | at most 20 | 10.5 to 12.4 | 10.1 to 12.1 | 10.9 to 12.5 | met |
| Line sensitivity, extracted column alone (mV/V) | at most 20 | 10.6, 11.0 | 10.2, 10.6 | 10.7, 11.5 | met |
| Enable to first valid row (us) | at most 5 | 4.9, 8.8 | 10.1, 25.7 | 4.9, 4.9 | missed at tt and ss_cold |
| Bits flipped against the typical read | at most 12 | 0, 0 | 19, 26 | 1, 7 | missed at ss_cold |
| Valid bits | 256 | 250, 249 | 62, 64 | 252, 254 | missed |
| Fraction of ones | 0.40 to 0.60 | 0.457, 0.488 | - | - | met |
| Active analog current (uA) | at most 20 | 8.7, 9.9 | - | - | met |
| Powered-down analog current (nA) | at most 100 | - | - | 4.5, 4.1 | met |
| Typical read against the enrolled key (bits) | 0 | 0, 0 | - | - | met |
| Reference start-up (us) | at most 1.5 | 0.41 to 0.52 | 0.45 to 0.61 | 0.34 to 0.44 | met |
| Reference loop gain (dB) | at most -3 | -7.5 to -7.2 | -7.3 to -7.0 | -7.7 to -7.4 | met |
| Model against the transistors (pp) | at most 2 | not built | not built | not built | open |
| Sequencer bench, reset test and flow | 0 failures, no negative slack | not built | | | open |

The drawn column is 7004 um2 (from LVS) with 589 fF of extracted wiring. Its line-sensitivity row, one column alone on the schematic bias tree, has its own configuration, `signoff/akaveil_column.toml`, and its figures above come from a `signoff sim` run of that configuration on the same layout.

The stretch rows were measured in the same runs. Line sensitivity (stretch 6 mV/V) and wake-up (stretch 1 us) are missed at every corner. At tt the block currents are 0.49 to 0.53 uA for the reference, 3.7 to 4.2 uA for the bias tree, 1.6 to 2.1 uA for the followers, 1.5 to 1.6 uA for the array and 1.5 uA for the latches, against budgets of 2, 3, 2, 2 and 1 uA, and the total of 8.7 and 9.9 uA meets the 10 uA budget. One cell settles in 0.62 to 0.81 us at tt and 1.19 to 1.40 us at ss_cold, within the 2.5 us budget. The rails miss their wake budgets: VBIAS overshoots by up to 97 mV, and the slowest rail leaves its 1% band 2.4 us after EN at tt and 3.1 us at ss_cold, against 5 mV and 1.0 us. The largest forward bias of the cells' PMOS is 0.37 V at ss_cold.

The simulated line sensitivity may be optimistic, because the kit's native models of 0.6 um and longer hold no subthreshold DIBL (eta0 is zero). With every native at 0.5 um the line sensitivity came to 7.6 to 10.9 mV/V, but VVDD rose by about 80 mV (see the note on the native follower). At ss_cold weak cells cannot pull the drawn READ line up within the evaluation, so that corner misses the wake, validity and flip rows (see the note on the read at ss_cold). Every open row, with its best figure, is listed in `signoff/pending`.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, Magic and Netgen, a Python with the klayout module (`$PYTHON_EXE`), Python 3.11 with NumPy and pytest, and the sign-off command `signoff`. The project relies on `signoff` for its verdict. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands cover the normal work:

| Command | What it does |
|---|---|
| `make typ` | Wakes the macro at the typical corner for both fixed-seed dies and prints each key, its fraction of ones and its read figures. Seed 1 is the key of record. About 20 CPU minutes a die. |
| `make check` | Runs the project's tests, draws and checks the column (`make layout`), then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. CI (`.ci/run`) installs what it needs and calls this target. |

Further targets are `make layout` (draws the column with Magic, checks its matched pairs and its coupling, extracts it and matches it), `make corners` (bits that flip against the typical read at each corner), `make enroll` (writes `benches/enrolled_keys.json` from the typical read of both dies), `make crossings` (the short benches once at the crossings of the specification's ranges, outside CI), `make picture` (the column's picture in `doc/`) and `make build` (compiles the sequencer with Icarus and checks that Yosys can synthesise it). Each macro-level ngspice run holds about 3.3 GB, so `make check` runs as many sign-off jobs as the memory allows.

## Operation

The sequencer runs from the 10 MHz bench clock. Its parameters WAKE_CYCLES, PRE_CYCLES and EVAL_CYCLES set the wait after EN, the precharge and the evaluation of each row.

| Step | Cycles | What happens |
|---|---|---|
| start | 1 | EN rises. EN_B falls, the headers turn on, the reference and bias tree start. PRE rises and holds every READ at VPRE. |
| wait | WAKE_CYCLES (41) | The bias nodes, VNW, every VVDD and the cells settle. |
| row r, precharge | PRE_CYCLES (3) | PRE is high with every row off, so READ returns to VPRE. |
| row r, evaluation | EVAL_CYCLES (4) | PRE falls and ROW[r] rises. READ moves from VPRE toward the selected cell's stage-3 output. |
| row r, strobe | 1 | STROBE rises and the latches decide. |
| row r, capture | 1 | The 16 bits are stored in key[16r+15:16r]. STROBE and ROW[r] fall. |
| done | 1 | EN falls, done rises and the key holds. |

The first strobe comes 4.9 us after EN, and a whole read takes 18.7 us. Because READ starts at the midpoint, a cell that drives it weakly errs toward the midpoint rather than toward the previous row's bit.

### Ports of the macro

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.62 to 1.98 V |
| VDDD | supply | Supply of the line drivers, the same rail as VDDA in the application |
| VSS | supply | Ground |
| EN | input | High to wake the analog blocks |
| ROW0 to ROW15 | input | Row select, one at a time |
| PRE | input | READ precharge |
| STROBE | input | Latch strobe, high to decide |
| BIT0 to BIT15 | output | Column bits, full VDDA swing, low while EN is low |

## Verification

Every transistor run carries one fixed-seed mismatch draw (seeds 1 and 2), so every corner reads the same two dies. Every deck that reads a die instantiates `akaveil_macro` first, and the macro bench prints a die fingerprint from its awake operating point (VM1 of cells 0/0, 7/7 and 15/15, VVDD of column 0 and VNW). The bench `macro` runs the whole circuit in one ngspice transient with the sequencer in d_cosim, then measures the read with the package `akaveil`, whose definitions are in `akaveil/measure.py` and whose tests are in `tests/`. A row of the read is settled when VBP, VBIAS, VMID, VNW and every VVDD lie within 1% of their median over rows 8 to 15 and VPRE lies within 2 mV of VMID as PRE falls. A bit is valid when its latch output is at a rail and, unless its cell is marginal, it reads its operating point's sign. A cell is marginal when its stage-1 offset is below three times its noise, which a one-cell deck estimates from .noise. The bench `supply` sweeps both supplies at DC, `reference` shows the start-up and the loop gain of the current reference, `wake` shows how every rail comes up, and `cell_settling` how fast one cell settles.

The drawn column has its own configuration, `signoff/akaveil_column.toml`, which runs DRC, LVS, extraction and the line sensitivity of the extracted column on the schematic bias tree. `make layout` also runs two checks of the drawing: stages 1 and 2 of every cell must be a matched pair (`layout/check_pairs.py`), and the extracted couplings between a cell's nodes, from the row lines into the cells and in the latch must stay within limits (`layout/check_coupling.py`).

The enrolled keys in `benches/enrolled_keys.json` are a generated file. `make enroll` writes it from the typical read of both dies, and it must run again whenever a netlist or the layout changes, because the mismatch draw follows the device order.

The findings of the plan review, with the test or run that covers each, are in `doc/design_review.rst`. Design failures met so far are described in `doc/notes/`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit per block: reference, bias tree, follower, cell, latch, drivers, column and macro |
| `benches/` | The decks `supply.sp`, `reference.sp`, `wake.sp`, `cell_settling.sp` and `column_supply.sp`, the macro bench `macro.py`, the sequencer's d_cosim wrapper and the enrolled keys |
| `rtl/` | The sequencer |
| `layout/` | The Magic script that draws the column, its pair and coupling checks, and the script that draws its picture |
| `akaveil/` | Measurement code of the macro bench and the enrolment file |
| `tests/` | pytest tests of the measurement code and of the sequencer in d_cosim, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The configurations, the locked copy of the specification's limits, and the pending list |
| `crossings/` | The configuration of the crossings, which CI does not run |
| `doc/` | Design review table, design notes and the column's picture (`make picture` draws it from the GDS) |
