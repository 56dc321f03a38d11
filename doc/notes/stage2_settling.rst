Stage 2 at ss_cold
==================

The slow node of the cell is V2, the output of stage 2. Stage 2 amplifies VM1 minus its own trip point by about 14, and its output conductance is the stage current over that gain, so V2 relaxes toward its operating point with a time constant of its capacitance times the gain over the transconductance. At ss, 0 C a unit pair carries tens of pA at its trip point, and the time constant is some tens of microseconds. Whatever state the wake leaves V2 in, it keeps until long after the first row. This note records how the wake was measured on V2 and what each means tried gave.

The settling bench
------------------

``benches/settling.py`` (code in ``akaveil/settling_bench.py``) powers one extracted column with its reference and bias tree from EN, as the macro does. The other 15 columns are schematic followers with the column's decap, because a rising VVDD kicks VBIAS through the follower's gate, and the cells and latches of those columns load VMID, VNW and VPW by their small-signal capacitance at 1 MHz, measured on the column at its awake point. Four cells of the column are forced by threshold shifts in the awake operating point, with the read bench's solver:

.. list-table::
   :header-rows: 1

   * - Cell
     - Row
     - Stage-1 offset
     - Stage-3 trip point against V2's trip point
   * - A+ and A-
     - 3 and 6
     - plus and minus three times the stage-1 noise
     - 0
   * - B+ and B-
     - 9 and 12
     - plus and minus 3 mV
     - 10 mV against the stage-1 offset

Each cell is timed from EN to the moment after which V3 stays 30 mV past stage 3's trip point on its operating point's side, and V2 and V3 are printed at the first strobe (4.9 us after EN with the sequencer's defaults). The row ``stage3_settle_budget`` (stretch) takes the first strobe less the latest of the four times, at least 0 at every corner. Both signs are forced because the wake favours one side, so a cell forced only one way can look fast.

The rails deck of the bench and its wake deck instantiate devices in a different order, so they read different mismatch draws. The awake rails that the bench prints serve only for the load measurement.

Attempts
--------

Every figure below is from ss_cold on both seeds. "Schematic" means the column on its schematic, "extracted" the drawn column. Settling times are in microseconds from EN, and a cell that is not settled at the end of the run (14.7 us) is given as ">14.7".

.. list-table::
   :header-rows: 1

   * - Attempt
     - Column
     - A+
     - A-
     - B+
     - B-
     - Slack to the first strobe
   * - 0. Circuit of the read issue, old wake
     - extracted
     - 0.61, >14.7
     - >14.7, >14.7
     - 0.69, 0.63
     - 0.79, 2.00
     - -9.8, -9.8
   * - 1. VPW from a replica, 0.34 to 0.38 V (first target, I/2 and W/L 1600)
     - schematic
     - 0.60, 0.59
     - 6.46, 1.01
     - 0.60, 0.61
     - 0.84, 1.07
     - -1.56, 3.83
   * - 2. VPW as the first target at I/3 and I/4 (lower VPW)
     - schematic
     - 0.62 and 0.65 (seed 1)
     - 8.66 and 10.37 (seed 1)
     - 0.62 and 0.64
     - 0.86 and 0.88
     - -3.76 and -5.47 (seed 1)
   * - 3. VPW from a low-threshold diode, up within 1 us of EN (built)
     - schematic
     - 0.61, 0.60
     - 5.84, 0.85
     - 0.61, 1.14
     - 0.77, 0.92
     - -0.94, 3.76
   * - 4. As 3
     - extracted
     - 9.73, 5.14
     - 1.03, 2.06
     - 3.75, 2.94
     - 1.24, 1.78
     - -4.83, -0.24
   * - 5. As 3, with V2 held at VM1 by an EQ switch until 1.5 us after EN (trial, not built)
     - schematic
     - 1.65, 1.59
     - 4.42, 4.65
     - 3.79, 3.47
     - 3.56, 4.34
     - 0.48, 0.25
   * - 6. As 5, released at 3.5 us
     - schematic
     - seed 2: 3.57
     - seed 2: 7.07
     - seed 2: 5.49
     - seed 2: 6.67
     - seed 2: -2.17
   * - 7. As 3, one stage-3 pair (trial, not built)
     - schematic
     - 2.69, 2.15
     - 0.72, 0.84
     - 2.35, 1.83
     - 0.93, 0.73
     - 2.21, 2.75

A wake without overshoot was tried on the circuit of attempt 3. The VBIAS boost was made to follow a slowly charging sense node (a 20 um long diode) with a 27 fF hold capacitor from KICK to VBIAS, and the VBLEED boost follower was lengthened to 8 um. On the wake bench VBIAS, VBLEED, VMID, VNW and every VVDD then overshot by at most 1.2 mV (against up to 86 mV), but VPW overshot by 22 to 27 mV, and the rails settled later (VNW 4.1 us and VVDD 3.1 us after EN at ss_cold, against 3.2 and 2.9 us). On the settling bench (extracted) A+ then settled at 12.8 and 5.8 us, later than the 9.7 and 5.1 us of attempt 4, because the cells' rails arrive later. The macro at ss_cold read 238 valid bits, a wake of 6.2 us and 3 flipped bits on seed 2, exactly as without it (the run of seed 1 was stopped by the machine and not repeated). The change was not kept.

Attempt 0 is the bench's first run on the circuit as the read issue left it, and it reproduces what the macro showed: V2 of a cell at three times its noise is still on the wrong side of stage 3's trip point at 14.7 us.

The first VPW target (attempt 1) was too slow. Its diode, 800 um wide and 0.5 um long, took about 10 us to charge from the reference's current, so VPW was only 0.12 V at 2 us and VMID followed it down. A low-threshold device of W/L 80 (40 by 0.5 um) reaches the same level with a gate 20 times smaller, and VPW is within 15 mV of its final value 1 us after EN (attempt 3).

On the drawn column (attempt 4) the waveforms of A+ on seed 1 show the cause of the remaining miss. VVDD overshoots to 670 mV at 1.3 us and settles at 645 mV. VM1 follows it up to 399 mV and back to 359 mV by 3 us, and V2 follows VM1, so V2 reaches stage 3's trip point (359.5 mV) from above only at the first strobe (359.0 mV), while its operating point is 349.4 mV. From there the 0.7 mV of stage-1 offset drives it with the time constant above.

The EQ trial (attempt 5) holds V2 at VM1 and so removes V2's own excursion, but VM1 itself is still relaxing from the overshoot when EQ opens. Released at 1.5 us it met the budget by 0.48 and 0.25 us on the schematic, and released at 3.5 us it missed by 2.2 us. The drawn column adds the extracted well capacitance (VNW 10.8 pF and VPW 8.4 pF for 15 columns against 1.8 and 2.4 pF on the schematic), which slows the wells and the rails further, so the schematic margin of attempt 5 would not hold on the drawn column. EQ was therefore not built. It needs a sequencer output, a driver, a line across the array and a switch in every cell, and it only helps once the wake itself no longer overshoots.

One stage-3 pair (attempt 7) halves the Miller load on V2 and met the budget on the schematic by 2.2 and 2.8 us. It halves the cell's pull on READ as well, and the read bench's forced cell A is at 2.96 and 3.38 times the latch's offset with two pairs, so one pair would take forced_margin below 3 on both dies. It was not built.

Macro at ss_cold
----------------

.. list-table::
   :header-rows: 1

   * - Circuit (extracted column)
     - valid_bits
     - wake_time (us)
     - flipped_bits
     - Read against the operating point (unsettled)
   * - read issue, before VPW
     - 221, 234
     - 7.5, 6.2
     - 7, 8
     - 5 (3), 7 (3)
   * - VPW (attempt 3), old wake
     - 239, 238
     - 4.9, 6.2
     - 1, 3
     - 1 (0), 2 (0)

With VPW no cell is read against its operating point because it had not settled. The invalid bits left are one row on each die that fails the 1% rail rule by 0.01% (VVDD of column 14 at row 5 on seed 1, VVDD of column 15 at row 0 on seed 2) and three cells read against their operating point.

The waveforms of those three cells show another cause, in the read rather than in the cell. Each precharge joins the 16 READ lines to VMID, and after a row most READ lines of cells that read 0 sit near 0 V. VMID then sags from 348 mV to between 130 and 310 mV at the end of the precharge at ss_cold (229 to 325 mV at tt against 326 mV), and READ and VMIDL start each evaluation there. Cell 14/6 on seed 1 (operating point V3 26 mV) pulled READ 31 mV below VMIDL at a common mode of about 130 mV, and the latch read 1. The other two read 1 from 7.8 and 5.2 mV below VMIDL. The latch decides wrongly at that common mode, and the precharge level is far from the cells' trip point. The bias tree's VMID bank is not buffered and has 1 pF, where the architecture describes a buffered midpoint with a capacitor sized from the charge of 16 read lines. A buffer of VMID is proposed for review.

VPW
---

VPW is one low-threshold NMOS Vgs (W/L 80) at half the reference current, under a native diode, copied by a native follower with a sink of four bleed units. The cells' NMOS and the row switches sit in one isolated p-well on VPW, drawn as a deep n-well under the array with an n-well ring on VNW (see the layout README), and the VMID bank's NMOS are on VPW too, so that VMID stays the cells' trip point. The VNW target bank keeps its NMOS on VSS, because with them on VPW VNW fell by 60 mV and the PMOS forward bias reached 0.39 V at ss_cold. VPW is the largest at ss_cold and below 0.4 V at every corner, and its junction current is counted in the bias tree's share of the active current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VPW, bias tree alone (V, seeds 1 and 2)
     - 0.339, 0.343
     - 0.370, 0.381
     - 0.314, 0.311
   * - VPW in the macro's awake operating point (V)
     - 0.327, see the macro runs
     - 0.342, 0.351
     - see the macro runs

Cell current
------------

The budget is not met at ss_cold. The waveforms of A+ on seed 1 (attempt 4) give the numbers. After the rails have settled, V2 relaxes toward its operating point (349.4 mV) from 360.4 mV at 3 us with a time constant of 12.6 us (359.0 mV at 5.1 us, 354.0 mV at 14 us). V3 moves 17.5 mV for every mV of V2 there, so V3 is 30 mV past the trip point once V2 is at 355.8 mV. Reaching that by the first strobe, 1.9 us after 3 us, needs a time constant of 3.5 us. The time constant is V2's capacitance over stage 2's output conductance. A schematic operating point of one cell without mismatch on the rails of that die (VVDD 645.4 mV, VNW 326.7 mV, VPW 342.2 mV) puts 0.83 nA through each stage-2 device at its trip point (0.26 nA with VPW at 0 V), with a transconductance of 37.2 nS and an output conductance of 2.6 nS for the pair, a gain of 14.3. The measured time constant then gives an effective capacitance on V2 of 12.6 us times 2.6 nS, about 33 fF, most of it stage 3's drain-gate capacitance multiplied by its gain. At that capacitance a time constant of 3.5 us needs about 3.6 times the conductance, so about 3.0 nA a device at the trip point at ss_cold. The other way is a wake that leaves V2 within about 1 mV of its final value once the rails have settled, which needs the rails to rise without overshoot first.
