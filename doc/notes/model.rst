Key model
=========

The model in ``akaveil/model.py`` predicts how the key of a die changes with corner, temperature, supply and noise. It takes its parameters from block simulations that the macro bench runs at its own corner and writes to ``model_parameters.json`` in its run folder:

- the awake operating point of the die, three times: at the corner, after a supply step of 0.1 V and after a temperature step of 10 C, each toward the middle of the range;
- the stage gain A and the input-referred noise of the one-cell bench at the corner (the noise is a ``.noise`` estimate, because ngspice has no periodic noise analysis);
- the margins and noise of the typical read, which ``make enroll`` stores with the enrolled key.

Decision of a cell
------------------

The latch compares the stage-3 output V3 with VMID. Each stage inverts around its own trip point, so in the linear range the decision referred to the stage-1 node is

    m = (V3 - VMID) / A^2

Where stage 3 sits on a rail this is only a lower bound, and so is the stage-1 offset (VM1 - V2) / (1 + A) against the stage-2 trip point. The model then takes the larger bound with the sign of V3 against VMID. The sign is therefore always the operating point's own decision. A cell with VM1 of 210.0 mV, a stage-2 trip point of 209.5 mV, A of 15 and a stage-3 trip point of 195 mV has a stage-1 offset of +0.5 mV, but stage 2 gives 202 mV, stage 3 goes low and the bit is 0. The model gives 0, and a test holds it there.

A read gives 1 with probability P = Phi(m / sigma), where sigma is the cell's input-referred noise. The golden bit of a cell is the sign of its typical margin, the bit that an enrolment voting over many reads at 27 C would store. The die's flip fraction is the probability that a read at the corner differs from the golden bit, averaged over the 256 cells. At the typical corner it is the native bit error. The transistor bench has no noise, so its flips are the bits whose read changed sign, and its enrolled key is its own golden key.

Supply and temperature
----------------------

The follower moves each column's rail by dVVDD = s_V dV + s_T dT. The slopes s_V and s_T come from VVDD in the stepped operating points. Each cell's margin moves with its rail by k_V = dm/dVVDD from the supply step, and with temperature alone by k_T, the rest of its change in the temperature step. A margin at another supply and temperature is

    m(dV, dT) = m + k_V (s_V dV + s_T dT) + k_T dT

and the noise scales as the square root of the absolute temperature. ``make ber`` uses this form to sweep the die from 0 to 70 C and from 1.62 to 1.98 V. Note that this is a linear extrapolation from one step of each kind.

Many dies
---------

Each cell of a new die draws its typical and corner margins as one pair from the 256 pairs measured on the simulated die, so a cell's drift between the two corners stays with it. The die's golden key is the sign of its typical margins, and the read at the corner adds its own noise. The macro bench draws 10,000 dies with a fixed seed and prints the flip fraction beside the transistors' (population_flip_pct against flip_pct), the native bit error, the fraction of ones and the mean inter-die Hamming distance of the golden keys over every pair of dies.

Agreement with the transistors
------------------------------

The figures come from the macro bench in ``make corners`` on 2026-12-22, on the extracted column and the two fixed-seed dies. The model's flip fraction is against the golden key of the typical read, the transistors' against the enrolled key.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor flips (%)
     - Bits read against their operating point
     - Model flips (%)
     - Agreement (points)
     - 10,000 dies (points)
   * - tt
     - 0, 0
     - 6, 7
     - 0.19, 0.48
     - 0.19, 0.48
     - 0.19, 0.48
   * - ss_cold
     - 7.42, 10.16
     - 24, 33
     - 0.48, 0.47
     - 6.94, 9.69
     - 6.95, 9.69
   * - ff_hot
     - 0.39, 2.73
     - 4, 2
     - 1.30, 1.45
     - 0.91, 1.28
     - 0.91, 1.28

At tt and ff_hot the model agrees with the transistors within the specification's 2 points. At ss_cold it does not, and the reason is in the read rather than in the model's margins. At that corner the transistors read 24 and 33 non-marginal bits against their own operating point (bits_against_op), nearly all of them cells that should read 1. Those are the bits that flip: the operating points at ss_cold and tt decide the same key, apart from the few cells that the model expects to flip by noise. Weak cells cannot pull the drawn READ line past VMID within the evaluation (see the note on the read at ss_cold), and a model of the cells' decisions holds no term for that.

This is the model's first recorded attempt at the ss_cold row. A second attempt would add the read: a one-cell read bench at the corner that gives READ at the strobe against the stage-3 input, and the latch's own offset from a mismatch run of the latch, both taken by the macro bench at its own corner. The better cure is the circuit's own, because a read that follows the cells' decisions at ss_cold would bring the transistor flips to the model's figure.

The swapped latch inputs move the agreement as they should. The key inverts, so the transistors flip nearly every bit against the enrolled key while the model, which reads the cells, still expects its native error.

The second attempt at the ss_cold row came from the circuit, as the paragraph above proposed. With the sampled reference in the latch the transistors read 5 and 7 non-marginal bits against their operating point at ss_cold, and the flips fell to 7 and 8 bits. The model expects 0.19% and 0.71% of bits to flip there, against 2.73% and 3.13% on the transistors, so the agreement came to 2.54 and 2.42 points, still over the specification's 2 points. The remaining flips are cells whose stage-2 node had not settled before their row (3 and 3) and weak cells whose pull of READ stays under the latch's offset, and the model holds neither. At tt the agreement is 0.26 and 0.48 points, and at ff_hot 0.25 and 0.78 points. These figures come from ``make corners`` on 2026-12-22 on the revision with the sampled reference (extracted column, both fixed-seed dies).

The swapped latch inputs are now caught on the short read bench instead of on key_typical, so that the fault no longer reruns the macro bench.
