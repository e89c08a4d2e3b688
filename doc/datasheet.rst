bourdac datasheet
=================

bourdac converts an 8-bit code to a held voltage by relaxation. The driver charges one capacitor through one section
of a res_high_po line (fast mode) or through the other ten sections (slow mode), from VREF for a 1 and to VSS for a
0, one bit per period, LSB first. With the period equal to τ ln2 each earlier bit is halved before the next one
arrives, so after eight periods the RC node holds code × VREF/256. Accuracy rests on T/τ, which an 8-bit capacitor
trim sets at each corner. A two-stage Miller buffer with complementary input pairs, behind a matched pair of native
source followers, copies the RC node to VOUT. The followers keep the input pairs' gate charge off the RC node while
the buffer lags the conversion.

Unless a figure names another run, it comes from one run of ``.ci/run`` on a clean clone of commit 8251035 with an
empty HOME, which took 26 minutes on 8 cores and ended SIGNOFF PASS for both configurations. Every row of the
specification and every row of the project was met, and the three planted faults of ``signoff/bourdac.toml`` and the
one of ``signoff/core.toml`` were caught. ``.ci/run`` on a clean clone of 217f48b, whose only change to the circuits'
files is how ``rcnet.gds`` is written and checked, took 26 minutes, ended SIGNOFF PASS for both configurations and
gave the same figure for every row.

In that run the core (driver, line, trim array and clear switch) is simulated from its own extraction, Magic's
netlist of ``layout/core.tcl`` with the line's body capacitance added (``make extracted``). The buffer and bias are
simulated from their schematics with estimated wire loads. The sequencer is its gate netlist, with each kit cell
taken from Magic's extraction of the cell's own layout (its junction areas and inner wiring) and a wire load on
every net fitted to the sequencer's routed flow. "Extracted core" marks a figure from a bench that holds the
extracted core, "schematic" one from a bench of the buffer, bias or sequencer alone, and "model" one from the Python
model, whose parameters come from block simulations of the extracted core at the same corner. The sign-off table
labels the simulated rows "on the schematic", which is its label in a configuration of kind models, although the
core in those benches is its extraction. The typical corner is tt, 1.8 V, 27 C. The slow corner is ss, 1.62 V, 0 C
with resistors and capacitors high, and the fast corner ff, 1.98 V, 70 C with both low.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, 0 to 70 C
   * - VREF
     - supply input
     - 1.2 V reference, source impedance 20 Ω or less. It supplies every charge delivered to the RC node. Any supply
       order is allowed, since both legs stay off with VDD absent or low and VREF then carries leakage only.
   * - CLK
     - input
     - bit clock, 5 MHz in fast mode and 500 kHz in slow mode
   * - RST_N
     - input
     - asynchronous reset, active low. Both driver legs are off while it is low, and it must be held low while VDD
       ramps.
   * - START
     - input
     - sampled on the rising CLK edge and accepted while BUSY is low or on the edge that ends a settling period
   * - CODE[7:0]
     - input
     - latched when START is accepted
   * - SPEED
     - input
     - 1 fast, 0 slow. It is latched with START for the driver and for the buffer's bias (×10 in fast mode), so a
       change while BUSY is high takes effect at the next accepted START.
   * - TRIM[7:0]
     - input
     - capacitor trim, latched with START. The codes of the Trim table are the model's for a nominal die at each
       corner's own supply and temperature. Each die needs its own code in each mode, found on that die at its
       operating temperature and found again when the temperature moves. A code kept from another die or another
       temperature can miss the 1 LSB code error (Trim).
   * - BUSY
     - output
     - high from the edge that accepts START to the end of the last settling period
   * - VOUT
     - output
     - buffered RC node for codes 8 to 255 into 2 pF. During a frame it follows the conversion (each clear takes it
       toward 0), so consumers are blanked with BUSY. It settles to 0.1 LSB within 5 µs (fast) or 50 µs (slow)
       after BUSY falls.

Frame timing
------------

A frame is ten CLK periods. The edge that accepts START latches CODE, SPEED and TRIM, raises BUSY and starts the
clear period, in which the clear switch is closed and the active leg drives VSS. The next eight edges start the bit
periods, LSB first, and the ninth starts the settling period with both legs off, so the charge of the driven leg and
of the line shares with the capacitor. The tenth edge ends the frame. If START is high on it, the next clear period
starts at once and frames run back to back at exactly ten periods. Otherwise BUSY falls and the RC node holds.

UP_F, DN_F and CLR come from flops of one cell type on every CLK edge. UP_S and DN_S come from two such flops on CLK
gated by the frame's mode, an AND gate's delay later. The inactive leg is off in every period. After a change of
SPEED or TRIM, VOUT is valid from the end of the next frame.

.. figure:: frame_fast.png

   One fast frame (code 191 after code 128, frames back to back, so BUSY stays high) at tt, from the whole-DAC run
   of the ``dac`` bench (extracted core). The clear takes V(RC) to 0, the bits follow LSB first, and VOUT follows
   the conversion with a lag. The dotted line is 191 × VREF/256.

.. figure:: conversion_fast.png

   V(RC) and VOUT while the 16 bench codes are converted back to back in fast mode at tt, from the same run
   (extracted core).

Supply order
------------

VREF may be present before VDD, after it or without it. With VDD at 0 the last stage of the PMOS gate drive sits on
the larger of VDD and VREF, the NMOS gate stages run from VREF and give 0 for an unpowered input, and each leg is
interlocked, so no leg conducts. The ``supply`` bench ramps VDD from 0 to the corner's VDD and back with VREF at
1.2 V, RST_N high, CLK stopped and every flop of the sequencer woken in its worst state. VREF then draws 0.066 µA at
most at tt, 0.052 µA at the slow corner and 0.046 µA at the fast corner, against the project's 0.1 µA (extracted
core with the gate-level sequencer, buffer and bias). RST_N must be held low while VDD ramps.

Trim
----

The codes of the table below are the model's for a nominal die at each corner's own supply and temperature. Each die
needs its own code in each mode, found on that die at its operating temperature and found again when the temperature
moves, because the line's temperature coefficient moves T/τ and local mismatch moves τ by a few codes. A code kept
from another die or another temperature can miss the 1 LSB code error. No calibration mode is built, so the code is
found outside the macro (Not built or not met).

More trim code means more capacitance and a longer τ. The model picks the code of each corner and mode for the
smallest largest \|DNL\| over the 256 codes (Model). The ``dac``, ``model`` and ``hold`` benches each run the model's
block simulations and convert at the codes it picks, and all three picked the codes below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast mode
     - Slow mode
     - T/τ step of one code, fast mode
     - T/τ step of one code, slow mode
   * - tt
     - 94
     - 96
     - 0.23%
     - 0.24%
   * - slow
     - 21
     - 23
     - 0.29%
     - 0.30%
   * - fast
     - 202
     - 205
     - 0.17%
     - 0.17%

The step of one code is the capacitance that the next code adds at the picked code, against the total capacitance
(``fast_t_over_tau_step_pct`` and ``slow_t_over_tau_step_pct`` of the ``model`` bench). The trim span covers the
three corners with margin in both modes. At the slow corner code 0 gives a τ 6.2% (fast mode) and 6.4% (slow mode)
below the τ needed, and at the fast corner code 255 gives a τ 9.7% and 9.6% above it (``signoff sim
signoff/bourdac.toml tau --corner slow,fast --at trim=0,255 --at speed=0,1`` on commit 680ed0e, the same drawing,
extracted core, recorded in the design notes under Layout). At the crossings of passives against transistors the
span falls short (Not built or not met).

Model
-----

The model in ``model/`` takes the core as a linear network at one corner. The driven leg is a node with its own
capacitance C_leg, driven through the leg's pull-up or pull-down resistance. The line is RC sections that carry the
poly body (two pi segments a section, eleven sections in all). The RC node carries the base capacitance, and each
trim bit that is on hangs from it as its capacitor behind its switch's resistance R_sw. The idle line hangs from the
RC node with the idle leg's capacitance at its end. The trim capacitance of a code is the sum of its bits'
capacitances less 1.0 to 3.2 fF for each pair of neighbouring bits that are both on. Neighbouring bottom plates
couple to each other (1 to 1.7 fF in the extraction), and a bit that is off next to one that is on adds that coupling
in series with its own capacitor, so each bit alone counts a little more than it adds beside its neighbour.

With v the node voltages, C the node capacitances and G the conductances between nodes, one bit period with level L
(VREF for a 1, VSS for a 0) and driver resistance R_d is::

    v(t + T) = L + exp(−C⁻¹ (G + e₀ e₀ᵀ / R_d) T) (v(t) − L)

where e₀ selects the leg node. The driver holds the leg through every bit, so C_leg draws its charge from VREF or VSS
and none from the RC node. At the release the leg lets go, its gate edges add a charge q₁ or q₀ that depends on the
last bit, and the network runs for 0.98 of a period with the leg off::

    v_held = exp(−C⁻¹ G 0.98 T) (v + q e_rc / C_rc)

The leg and the line then share their charge with C, which after the MSB moves the held value by about
C_leg (b₇ VREF − V)/C_total, a step between codes 127 and 128 that no trim removes. Leakage over the hold is added,
and each frame starts from the previous held value times the clear residual.

While current flows, V(rc) stands I (C_k/C_total)² R_sw above the charge-weighted voltage of the trim array for each
bit k that is on, and the drop vanishes once the leg lets go. The network carries it, so the fits below read the
block simulations' V(rc) as it is.

Its parameters come from block simulations of the extracted core at the same corner, run by the bench that uses the
model (``model/blocks.py``):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - RC node capacitance at trim code 0, each trim bit's capacitance, and each neighbouring pair's term
     - small-signal run at 10 kHz of sixteen bare cores at codes 0, 2^k and 3 × 2^k, legs off, V(rc) at 0.6 V, and
       of one core loaded by the buffer and bias in each mode (in a deck of its own)
   * - Trim switch resistance R_sw
     - the conductance that each bit adds at 1 MHz in the bare cores' run, against (ωC_k)², fitted as one slope over
       the eight bits, since every bit has the same switch
   * - Line body of each path
     - the bare cores' run on a replica of the line's poly devices and the body capacitance of the extraction, every
       node joined
   * - Hold leakage into the RC node against V(rc)
     - DC sweep of the loaded core at 0.1, 0.6 and 1.1 V
   * - Line resistance of each path
     - leg and RC voltages and the RC slope half way through a charge
   * - Pull-up and pull-down resistance of each leg
     - the one-period charge from 0 V and discharge from VREF of the core loaded by the buffer and bias, at trim
       codes 0 and 255, fitted by the model's own network from the moment the leg crosses VREF/2
   * - Leg capacitance C_leg of each path
     - jumps of V(rc) across the release after one period (leg and RC far apart, as after codes 127 and 128) less
       those after twelve periods, fitted by the model's own network
   * - Release charges q₁ and q₀
     - jumps after twelve periods, where leg, line and RC sit at one voltage
   * - Clear residual
     - V(rc) after one clear period from VREF

The ``model`` bench printed these parameters (model, from the extracted core):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - RC node capacitance at trim code 0, lines and legs excluded
     - 6.81 pF
     - 7.58 pF
     - 6.08 pF
   * - Trim bit 0 and trim bit 7
     - 22.0 and 2792 fF
     - 26.3 and 3270 fF
     - 18.2 and 2368 fF
   * - Neighbouring pair terms
     - −1.10 to −3.23 fF
     - −1.12 to −3.25 fF
     - −1.00 to −3.21 fF
   * - Trim switch resistance R_sw
     - 846 Ω
     - 992 Ω
     - 782 Ω
   * - Fast path: line resistance and line body
     - 31.9 kΩ, 5.4 fF
     - 34.8 kΩ, 6.5 fF
     - 28.8 kΩ, 4.3 fF
   * - Fast path: C_leg
     - 24.0 fF
     - 22.0 fF
     - 24.0 fF
   * - Fast path: pull-up and pull-down resistance
     - 443 and 437 Ω
     - 530 and 435 Ω
     - 394 and 458 Ω
   * - Slow path: line resistance and line body
     - 318 kΩ, 53.8 fF
     - 346 kΩ, 64.6 fF
     - 287 kΩ, 43.3 fF
   * - Slow path: C_leg
     - 15.4 fF
     - 14.7 fF
     - 15.7 fF
   * - Slow path: pull-up and pull-down resistance
     - 5.59 and 5.51 kΩ
     - 6.84 and 6.29 kΩ
     - 4.65 and 4.98 kΩ
   * - Release jumps after a 1 and a 0 on trim code 128, fast path
     - −0.023 and −0.044 LSB
     - −0.056 and −0.039 LSB
     - +0.036 and −0.049 LSB
   * - Release jumps after a 1 and a 0 on trim code 128, slow path
     - +0.027 and −0.007 LSB
     - +0.023 and −0.009 LSB
     - +0.034 and −0.007 LSB
   * - Hold leakage into RC at 0.6 V
     - 1.6 pA
     - 1.8 pA
     - −9.1 pA
   * - Clear residual
     - −49 ppm
     - −67 ppm
     - −2 ppm

The pull-up and pull-down fits at trim codes 0 and 255 differ by 0.07% of the path at most. The fast path's
pull-up exceeds its pull-down by 0.02%, 0.27% and −0.22% of the path at tt, the slow corner and the fast corner.
C_leg is fitted rather than taken from the extraction's small-signal figure (28.9 fF on LEG_F at tt, design notes,
Core), because the release with the leg carrying its current returns a little less than that figure (design notes,
Model).

The trim code of each mode is the one with the smallest largest \|DNL\| over the 256 codes, the smaller largest code
error breaking ties. DNL is each step against the mean step between codes 0 and 255, less one. INL is the distance
from the straight line through codes 0 and 255. Code error is taken against code × VREF/256 with no correction.

kT/C noise is sqrt(kT/C) on the RC node's total capacitance. Clock jitter is taken as independent on every edge of
the frame. Moving the edge between two periods by dt changes V(rc) by (earlier level − later level) × VREF × dt/τ,
halved once by the period it opens and once by each later one, and moving the release edge changes the held value by
(last level − V(rc)) × dt/τ. Both are estimates, since ngspice devices make no noise in a transient run.

Linearity
---------

The ``dac`` bench converts all 256 codes in order on the extracted core, loaded by its buffer and bias, in each mode
at the model's trim code. Each mode takes four runs of 64 codes, and each run opens with three discarded frames of the
codes below its first, so every code follows the code below it. DNL and INL are taken against the end-point line.
The model converts the same frames at the same trim code. A DNL is given at the upper code of its step.

.. list-table:: Linearity over 256 codes, extracted core on transistors and the model, LSB
   :header-rows: 1

   * - Corner, mode
     - Trim
     - Largest \|DNL\| (code)
     - DNL at 64, 128, 192
     - Model's DNL at 64, 128, 192
     - Model's largest \|DNL\| (code)
     - Largest \|INL\| (code)
     - Model's largest \|INL\| (code)
   * - tt, fast
     - 94
     - 0.306 (128)
     - −0.188, +0.306, −0.234
     - −0.207, +0.325, −0.207
     - 0.325 (128)
     - 0.273 (159)
     - 0.233 (96)
   * - tt, slow
     - 96
     - 0.284 (192)
     - −0.270, +0.281, −0.284
     - −0.322, +0.293, −0.322
     - 0.322 (64)
     - 0.274 (159)
     - 0.280 (96)
   * - slow, fast
     - 21
     - 0.383 (128)
     - −0.146, +0.383, −0.253
     - −0.203, +0.301, −0.201
     - 0.301 (128)
     - 0.296 (112)
     - 0.358 (96)
   * - slow, slow
     - 23
     - 0.365 (192)
     - −0.345, +0.279, −0.365
     - −0.416, +0.268, −0.414
     - 0.416 (64)
     - 0.325 (96)
     - 0.388 (96)
   * - fast, fast
     - 202
     - 0.281 (128)
     - −0.191, +0.281, −0.212
     - −0.195, +0.321, −0.197
     - 0.321 (128)
     - 0.377 (159)
     - 0.337 (159)
   * - fast, slow
     - 205
     - 0.238 (128)
     - −0.216, +0.238, −0.228
     - −0.248, +0.278, −0.249
     - 0.278 (128)
     - 0.298 (159)
     - 0.289 (159)

The transistors' largest \|DNL\| is 0.383 LSB (slow corner, fast mode, 127 to 128), against the specification's
0.5 LSB, and their largest \|INL\| 0.377 LSB (fast corner, fast mode). The model's DNL at 63/64, 127/128 and 191/192
and its largest \|DNL\| lie within 0.082 LSB of the transistors' (slow corner, fast mode, 127 to 128), against the
project's 0.1 LSB (``model_steps``). Code 128 converted after 127, after 0 and after 255 spreads by 0.024 LSB at
most (slow corner, fast mode) and by 0.0024 LSB or less elsewhere, against the project's 0.05 LSB
(``code128_history``).

The ``model`` bench gives the same DNL and INL within 0.001 LSB from its own block runs, each code converted after
itself. Over the 256 codes its largest code error is 0.276 and 0.280 LSB at tt, 0.425 and 0.394 LSB at the slow
corner and 0.338 and 0.298 LSB at the fast corner, in fast and slow mode. At the 16 bench codes, against a core run
on transistors at each corner, the model's code error differs by at most 0.070 and 0.059 LSB at tt, 0.159 and 0.079
LSB at the slow corner and 0.047 and 0.045 LSB at the fast corner (``model_agreement``, 0.25 LSB).

.. figure:: linearity_core.png

   DNL and INL over the 256 codes at tt in both modes, each at its trim code. Solid lines are the extracted core on
   transistors (``dac`` bench), dotted lines the model's conversion of the same frames.

.. figure:: linearity.png

   DNL and INL of the model over 256 codes at the slow corner, where its DNL is largest, in both modes at their trim
   codes (``model`` bench, parameters from the extracted core).

The DNL is set at the major carries by the charge that the driven leg returns to C after the MSB, which the smaller
legs of commit 680ed0e cut (design notes, Core, Carries). The driver holds the leg through every bit, so that charge
steps the MSB alone and the trim spreads it over 63/64, 127/128 and 191/192. With the legs' capacitance moved onto C
and the trim picked again, the model's largest \|DNL\| in fast mode falls from 0.325 to 0.032 LSB at tt and from
0.321 to 0.081 LSB at the fast corner, while in slow mode and at the slow corner the line's poly body acts beside
the legs (table below).

.. list-table:: The model's largest \|DNL\| with one part moved onto C or removed, trim picked again, LSB
   :header-rows: 1

   * - Corner, mode
     - As built
     - Legs' capacitance on C
     - Line body on C
     - No release charges
   * - tt, fast
     - 0.325
     - 0.032
     - 0.242
     - 0.303
   * - tt, slow
     - 0.322
     - 0.243
     - 0.236
     - 0.322
   * - slow, fast
     - 0.301
     - 0.243
     - 0.214
     - 0.324
   * - slow, slow
     - 0.416
     - 0.309
     - 0.316
     - 0.416
   * - fast, fast
     - 0.321
     - 0.081
     - 0.256
     - 0.249
   * - fast, slow
     - 0.278
     - 0.227
     - 0.186
     - 0.249

The driver's skew, the leakage and the clear residual each move the largest \|DNL\| by 0.011 LSB or less.

Characteristics
---------------

Every row of the specification, with its worst figure over the corners where it is judged.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Source
   * - function_typical: largest code error, both modes, 16 codes
     - 1 LSB
     - 0.253 LSB
     - tt, slow mode, code 191
     - whole DAC, extracted core
   * - fast_code_error: 16 codes at every corner
     - 1 LSB
     - 0.327 LSB
     - fast, code 191
     - whole DAC, extracted core
   * - slow_code_error
     - 1 LSB
     - 0.287 LSB
     - slow, code 64
     - whole DAC, extracted core
   * - power_fast: VDD and VREF over 256 codes, sequencer included
     - 22 µW
     - 21.34 µW
     - tt
     - core runs and whole DAC, extracted core, sequencer with junctions and wire loads
   * - power_slow
     - 4 µW
     - 2.84 µW
     - tt
     - core runs and whole DAC, extracted core, sequencer with junctions and wire loads
   * - dnl: largest \|DNL\| over 256 codes, both modes
     - 0.5 LSB
     - 0.416 LSB
     - slow, slow mode, 63 to 64
     - model
   * - inl_fast (stretch): largest \|INL\| over 256 codes, fast mode
     - 0.5 LSB
     - 0.358 LSB
     - slow, code 96
     - model
   * - model_agreement: model against the core on transistors, 16 codes, both modes
     - 0.25 LSB
     - 0.159 LSB
     - slow, fast mode, code 191
     - model and core, extracted core
   * - hold_drift: 100 µs after VOUT settled, codes 8 and 255, fast corner
     - 0.5 LSB
     - 0.090 LSB
     - fast, code 8
     - core with the gate-level sequencer, buffer and bias, extracted core
   * - buffer_offset: sigma of 30 samples, codes 8, 128, 255, both modes
     - 4 mV
     - 3.62 mV
     - tt, code 8, slow mode
     - schematic
   * - buffer_stability: phase margin into 2 pF, codes 8, 128, 255, both modes
     - 60 deg min
     - 66.4 deg
     - fast, code 128, slow mode
     - schematic
   * - bias_startup: VDD at 1.62 V to the bias within 2%
     - 20 µs
     - 2.13 µs
     - fast
     - schematic
   * - logic_bench: mismatches against the reference model
     - 0
     - 0
     - RTL and gate netlist
     - Icarus Verilog
   * - logic_reset: outputs unknown after reset
     - 0
     - 0
     - RTL and gate netlist
     - Icarus Verilog
   * - flow_violations: routing and DRC after the stock OpenROAD flow
     - 0
     - 0
     - sky130hd
     - OpenROAD flow
   * - flow_setup_slack: slow and fast Liberty corners, 5% derate, 20 ns clock
     - 0 ns min
     - 5.87 ns
     - fast Liberty corner
     - OpenROAD flow
   * - flow_hold_slack
     - 0 ns min
     - 0.267 ns
     - fast Liberty corner
     - OpenROAD flow

The project's own rows, from the same run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Source
   * - core_dnl: largest \|DNL\| over 256 codes on transistors, both modes (the specification's limit)
     - 0.5 LSB
     - 0.383 LSB
     - slow, fast mode, 127 to 128
     - core, buffer and bias, extracted core
   * - core_inl (stretch): largest \|INL\| over 256 codes on transistors
     - 0.5 LSB
     - 0.377 LSB
     - fast, fast mode, code 159
     - core, buffer and bias, extracted core
   * - bench_dnl: step between neighbouring bench codes
     - 0.5 LSB
     - 0.365 LSB
     - slow, slow mode, 191 to 192
     - whole DAC, extracted core
   * - code128_history: code 128 after 127, 0 and 255
     - 0.05 LSB
     - 0.024 LSB
     - slow, fast mode
     - core, buffer and bias, extracted core
   * - model_steps: the model's DNL at 63/64, 127/128, 191/192 and its largest \|DNL\| against the transistors'
     - 0.1 LSB
     - 0.082 LSB
     - slow, fast mode, 127 to 128
     - model and core, extracted core
   * - vout_settling_fast: VOUT to 0.1 LSB after BUSY falls, fast mode
     - 5 µs
     - 3.59 µs
     - slow, code 8 after 255
     - core, buffer and bias, extracted core
   * - vout_settling_slow: the same, slow mode
     - 50 µs
     - 24.6 µs
     - slow, code 8 after 255
     - core, buffer and bias, extracted core
   * - hold_drift_mode_change: hold drift after a mode change that turns trim bit 5 off
     - 0.5 LSB
     - 0.115 LSB
     - slow
     - core, buffer and bias, extracted core
   * - release_fast_one, release_fast_zero: release jumps after codes 255 and 0, fast mode
     - 0.1 LSB
     - 0.065 LSB
     - slow, after 255
     - core, extracted
   * - release_fast_step: release step, fast mode
     - 0.1 LSB
     - 0.079 LSB
     - fast
     - core, extracted
   * - release_fast_step_mismatch: the same, ten mismatch samples
     - 0.1 LSB
     - 0.016 LSB
     - tt, sample 7
     - core, extracted
   * - release_slow_one, release_slow_zero: release jumps after codes 255 and 0, slow mode
     - 0.1 LSB
     - 0.035 LSB
     - slow, after 255
     - core, extracted
   * - release_slow_step: release step, slow mode
     - 0.05 LSB
     - 0.042 LSB
     - fast
     - core, extracted
   * - release_timing_one, release_timing_zero: data edge to release edge
     - 0.1 ns
     - 0.061 ns
     - fast, NMOS gate
     - core, extracted
   * - hold_leakage: current into RC, both legs off
     - 150 pA
     - 27.8 pA
     - fast
     - core, extracted
   * - supply_order: VREF current while VDD ramps
     - 0.1 µA
     - 0.066 µA
     - tt
     - core with the gate-level sequencer, buffer and bias, extracted core
   * - bias_current_low, bias_current_high: bias output current, 10 µs and 1 ms ramps
     - 100 to 200 nA
     - 113.3 to 181.0 nA
     - slow, fast
     - schematic
   * - startup_vout: VOUT − VIN after start-up, code 64
     - 10 mV
     - 1.23 mV
     - slow
     - schematic
   * - buffer_input_capacitance (stretch): change from 50 mV to 1.2 V
     - 45 fF
     - 19.0 fF
     - slow, fast mode
     - schematic

Code error at the bench codes
-----------------------------

The whole DAC with its sequencer converts the 16 codes back to back in each mode at the model's trim codes (``dac``
bench, extracted core). Code error is V(RC) at the end of the settling period against code × 1.2 V/256, in LSB, with
no gain or offset correction.

.. list-table::
   :header-rows: 1

   * - Code
     - tt fast
     - tt slow
     - slow fast
     - slow slow
     - fast fast
     - fast slow
   * - 0
     - −0.041
     - −0.006
     - −0.042
     - −0.007
     - −0.037
     - −0.006
   * - 1
     - −0.032
     - +0.009
     - −0.041
     - +0.009
     - −0.023
     - +0.011
   * - 7
     - +0.011
     - +0.063
     - −0.029
     - +0.064
     - +0.045
     - +0.067
   * - 8
     - −0.007
     - +0.042
     - −0.044
     - +0.036
     - +0.030
     - +0.051
   * - 15
     - +0.041
     - +0.098
     - −0.028
     - +0.099
     - +0.098
     - +0.107
   * - 16
     - −0.009
     - +0.040
     - −0.064
     - +0.024
     - +0.051
     - +0.061
   * - 31
     - +0.047
     - +0.120
     - −0.051
     - +0.115
     - +0.136
     - +0.138
   * - 32
     - −0.049
     - −0.010
     - −0.124
     - −0.051
     - +0.041
     - +0.035
   * - 63
     - −0.001
     - +0.079
     - −0.136
     - +0.058
     - +0.130
     - +0.120
   * - 64
     - −0.186
     - −0.192
     - −0.266
     - −0.287
     - −0.058
     - −0.096
   * - 127
     - −0.189
     - −0.145
     - −0.316
     - −0.206
     - −0.029
     - −0.060
   * - 128
     - +0.088
     - +0.134
     - +0.029
     - +0.068
     - +0.219
     - +0.175
   * - 191
     - +0.204
     - +0.253
     - +0.132
     - +0.235
     - +0.327
     - +0.269
   * - 192
     - −0.031
     - −0.032
     - −0.112
     - −0.131
     - +0.113
     - +0.041
   * - 254
     - −0.030
     - +0.011
     - −0.090
     - −0.005
     - +0.030
     - +0.017
   * - 255
     - −0.030
     - +0.017
     - −0.087
     - +0.008
     - +0.032
     - +0.020

.. figure:: code_error.png

   Code error of the 16 bench codes in both modes at tt, each mode at the model's trim code (``dac`` bench,
   extracted core).

The largest step between neighbouring bench codes (``bench_dnl``) is 0.285 LSB at tt (slow mode, 191 to 192),
0.365 LSB at the slow corner (slow mode, 191 to 192) and 0.248 LSB at the fast corner (fast mode, 127 to 128),
against the project's 0.5 LSB. The slow-mode run first converts code 255 in fast mode, changes mode while idle and
converts code 128. That first slow frame errs by +0.134, +0.067 and +0.175 LSB at tt, the slow corner and the fast
corner, within 0.001 LSB of code 128 in the table.

Noise and jitter
----------------

Both figures are estimates from the model, since ngspice devices make no noise in a transient run. kT/C noise on
the RC node's total capacitance is 0.0046 to 0.0047 LSB rms over the three corners (21 to 22 µV). With 100 ps rms of
independent jitter on every CLK edge, the code error moves by at most 0.063 LSB rms in fast mode and 0.0063 LSB rms in
slow mode (the worst code over 256, at every corner).

Power
-----

Power is the mean over all 256 codes at tt, each code converted once after the code below it by the core with its
buffer and bias, from VDD and through the VREF source. To it is added the sequencer's VDD power, which only the
whole-DAC run carries, as its mean over the 16 codes of that run. That share also holds the gate charge of the
core's inputs, which the sequencer drives. The sequencer is its gate netlist with each kit cell taken from Magic's
extraction of the cell's own layout, which gives every transistor its junction areas and the cell its inner wiring,
and a wire load on every net fitted to the routed flow (0.240 fF + 0.957 fF per fanout, ``flow/wire_load.csv``). In fast mode the core runs draw 0.24 to 0.57 µW less from VDD than the
core, buffer and bias of the whole DAC at the same codes (design notes, Power over every code, commit ba499a9), so
the fast-mode total may read that much low. Slow mode agreed within 0.01 µW there.

.. list-table:: Power at tt (``dac`` bench, extracted core, sequencer with junctions and wire loads)
   :header-rows: 1

   * - Part
     - Fast mode
     - Slow mode
   * - Total, mean over 256 codes (``power_fast``, ``power_slow``)
     - 21.34 µW
     - 2.84 µW
   * - VDD of the driver, buffer and bias, mean over 256 codes
     - 10.62 µW
     - 1.70 µW
   * - VDD of the sequencer, mean over the 16 codes of the whole DAC
     - 2.56 µW
     - 0.32 µW
   * - VREF, mean over 256 codes
     - 8.16 µW
     - 0.82 µW
   * - Worst code's total (code)
     - 25.00 µW (171)
     - 3.18 µW (171)
   * - Buffer and bias supply current, code 128 (``loop`` bench, schematic)
     - 5.58 µA
     - 0.93 µA

.. figure:: power_codes.png

   Power of each code at tt, VDD and VREF with the sequencer's mean included, each code converted after the code
   below it (``dac`` bench, extracted core). The dashed line is the mean over the 256 codes.

The bench prints the same figures at the other corners, where the specification does not judge power: 17.27 and
2.24 µW at the slow corner and 27.71 and 4.13 µW at the fast corner, in fast and slow mode.

Hold and settling
-----------------

The ``hold`` bench converts the far code and then code 8 or 255 in each mode at the model's trim codes. After the
fast-mode conversion and after the mode change it holds for 100 µs once VOUT has settled. Settling is the time after
BUSY falls from which VOUT − V(RC) stays within 0.1 LSB of its final value. Drift is the change of VOUT, and of
V(RC) beside it, over the 100 µs that follow the settling of the fast-mode conversion. At the fast corner (70 C),
where the specification judges the drift, the core is driven by the gate-level sequencer. At tt and the slow corner
it is driven by frame sources that follow the sequencer's plan. The mode change is a slow frame of code 255 at trim
224 followed by a fast frame of code 8 at trim 222, which turns trim bit 5 off. Every figure is from the extracted
core with the buffer and bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - Driven by
     - Settling, fast mode, code 8 and 255
     - Settling, slow mode, code 8 and 255
     - VOUT drift, code 8 and 255
     - V(RC) drift, code 8 and 255
     - Mode change, settling and VOUT drift
   * - tt
     - frame sources
     - 2.58 and 2.29 µs
     - 13.7 and 5.81 µs
     - −0.078 and +0.077 LSB
     - +0.019 and −0.019 LSB
     - 3.08 µs, +0.115 LSB
   * - slow
     - frame sources
     - 3.59 and 2.28 µs
     - 24.6 and 17.0 µs
     - −0.069 and −0.111 LSB
     - +0.029 and −0.014 LSB
     - 3.49 µs, +0.115 LSB
   * - fast
     - gate-level sequencer
     - 1.90 and 1.27 µs
     - 2.58 and 1.65 µs
     - −0.090 and −0.042 LSB
     - +0.007 and −0.142 LSB
     - 2.87 µs, +0.111 LSB

Layout
------

The core (driver, the eleven-section line, base and trim capacitors, and the clear switch) is drawn by
``layout/core.tcl`` from the PDK's generators in Magic. Its bounding box is 38,937 µm². ``signoff run
signoff/core.toml`` on commit a049086, the drawn core alone, ended SIGNOFF PASS. The core is clean in KLayout's and
Magic's DRC and matches its schematic in LVS, its release steps on its own extraction are 0.078 LSB in fast mode and
0.043 LSB in slow mode at worst over the three corners (limits 0.1 and 0.05 LSB), and the planted layout fault was
caught. ``make layout`` also writes ``rcnet.gds``, the RC network alone (line, base and trim capacitors, trim and
clear switches, 20,692 µm² bounding box), which ``signoff/core.toml`` checks as the cell ``rcnet``; in ``.ci/run`` on
217f48b it was clean in both DRC decks and matched ``cells/rcnet.spice`` in LVS. The buffer, bias and sequencer are
not drawn. The sequencer goes through the kit's stock OpenROAD flow on its own.

.. figure:: core_layout.png

   The drawn core (``make doc/core_layout.png``).

Not built or not met
--------------------

- At the crossings of the specification's ranges two release rows miss and the trim span misses or only just
  reaches the τ needed (``make crossings`` on the drawing of commit 0a5fbc0, started on commit 26d33d1, its hold runs
  on the bench of commit c25ae1a and the hold at ss, 0 C, 1.98 V again on commit b161fc2, extracted core). At ss,
  0 C, 1.98 V with passives high the NMOS gate's release is 0.145 ns late against 0.1 ns (``release_timing_zero``).
  At ff, 70 C, 1.98 V with passives high the slow release step is 0.055 LSB against 0.05 LSB (``release_slow_step``),
  and trim code 0 still gives a τ 2.9% (fast mode) and 2.8% (slow mode) above the τ needed. At ss, 0 C, 1.62 V with
  passives low code 255 gives 288.7 ns against the 288.5 ns needed in fast mode (2887 against 2885 ns in slow mode),
  short of the 5% margin. Every other row of the ``tau``, ``release``, ``supply``, ``loop``, ``startup`` and ``hold``
  benches held there (design notes, Crossings).
- VOUT follows the conversion while BUSY is high. An output that holds through a conversion is not built.
- The buffer and bias are simulated from their schematics with estimated wire loads, and the sequencer from its
  gate netlist of extracted kit cells with wire loads. None of the three is drawn into the macro.
- The trim is not found on chip: no calibration mode is built. TRIM is a pin, and the model's codes hold for a
  nominal die at each corner. Each die needs its own code, found at its operating temperature and again when the
  temperature moves.
- Two remedies for the remaining carry step were tried in scratch core runs on commit 680ed0e and are not built
  (design notes, Core, Carries, attempts 2 and 3). A replica capacitor stepped with the MSB took the MSB term of
  the carry steps at tt in fast mode from 0.71 to −0.12 LSB. It leaves the gain term, so the code errors became
  +0.36 LSB at code 0 and −0.47 LSB at code 255, and it needs a latch, a delay of kit cells, a replica that follows
  the corners and a change to the ``release`` bench. A leg released at the end of every bit period left −0.06 to
  +0.07 LSB in fast mode and 0.004 LSB in slow mode. It needs a timing source at every bit boundary, whose spread
  over the corners enters the trim span, and two more gate edges of the leg for every floated bit.

The plots are drawn by ``make plots RUN=FOLDER`` (``python3 -m bourdac.plots``), where FOLDER is the ``spec``
folder of the run. They take the ``dac`` bench folder at tt and the ``model`` bench folder at the slow corner.
