bourdac datasheet
=================

bourdac converts an 8-bit code to a held voltage by relaxation. The driver charges one capacitor through one section
of a res_high_po line (fast mode) or through the other ten sections (slow mode), from VREF for a 1 and to VSS for a
0, one bit per period, LSB first. With the period equal to τ ln2 each earlier bit is halved before the next one
arrives, so after eight periods the RC node holds code × VREF/256. Accuracy rests on T/τ, which an 8-bit capacitor
trim sets at each corner. A two-stage Miller buffer with complementary input pairs, behind a matched pair of native
source followers, copies the RC node to VOUT. The followers keep the input pairs' gate charge off the RC node while
the buffer lags the conversion.

Unless a figure names another source, it comes from one run of ``signoff run signoff/bourdac.toml`` on commit
36fcd46 (SIGNOFF OPEN, the project's ``bench_dnl`` row open). The core (driver, line, trim array and clear switch)
is simulated from its own extraction, and the buffer, bias and sequencer from their schematics with estimated wire
loads (the sequencer as its gate netlist of kit cells). Figures marked "model" come from the Python model with its
parameters taken from block simulations of the extracted core at the same corner. The typical corner is tt, 1.8 V,
27 C. The slow corner is ss, 1.62 V, 0 C with resistors and capacitors high, and the fast corner ff, 1.98 V, 70 C with
both low.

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
     - 1.2 V reference, source impedance 20 Ω or less; it supplies every charge delivered to the RC node; any
       supply order, since both legs stay off with VDD absent or low and VREF then carries leakage only
   * - CLK
     - input
     - bit clock, 5 MHz in fast mode and 500 kHz in slow mode
   * - RST_N
     - input
     - asynchronous reset, active low; both driver legs are off while it is low, and it must be held low while VDD
       ramps
   * - START
     - input
     - sampled on the rising CLK edge and accepted while BUSY is low or on the edge that ends a settling period
   * - CODE[7:0]
     - input
     - latched when START is accepted
   * - SPEED
     - input
     - 1 fast, 0 slow; latched with START for the driver and for the buffer's bias (×10 in fast mode), so a change
       while BUSY is high takes effect at the next accepted START
   * - TRIM[7:0]
     - input
     - capacitor trim, latched with START; each mode and corner has its own code, which the model gives (Trim)
   * - BUSY
     - output
     - high from the edge that accepts START to the end of the last settling period
   * - VOUT
     - output
     - buffered RC node for codes 8 to 255 into 2 pF; during a frame it follows the conversion (each clear takes it
       toward 0), so consumers are blanked with BUSY; it settles to 0.1 LSB within 5 µs (fast) or 50 µs (slow) after
       BUSY falls

Frame timing
------------

A frame is ten CLK periods. The edge that accepts START latches CODE, SPEED and TRIM, raises BUSY and starts the
clear period, in which the clear switch is closed and the active leg drives VSS. The next eight edges start the bit
periods, LSB first, and the ninth starts the settling period with both legs off, so the line's charge shares with the
capacitor. The tenth edge ends the frame. If START is high on it, the next clear period starts at once and frames run
back to back at exactly ten periods. Otherwise BUSY falls and the RC node holds.

The driver and clear signals come from flops of one cell type on the same CLK edge. The inactive leg is off in every
period. After a change of SPEED or TRIM, VOUT is valid from the end of the next frame.

.. figure:: frame_fast.png

   One fast frame (code 191 after code 128, frames back to back, so BUSY stays high) at tt: the clear takes V(RC) to
   0, the bits follow LSB first, and VOUT follows the conversion with a lag. The dotted line is 191 × VREF/256.

.. figure:: conversion_fast.png

   V(RC) and VOUT while the 16 bench codes are converted back to back in fast mode at tt.

Supply order
------------

VREF may be present before VDD, after it or without it. With VDD at 0 the last stage of the PMOS gate drive sits on
the larger of VDD and VREF, the NMOS gate stages run from VREF and give 0 for an unpowered input, and each leg is
interlocked, so no leg conducts. The ``supply`` bench ramps VDD from 0 to the corner's VDD and back with VREF at
1.2 V, RST_N high, CLK stopped and every flop of the sequencer woken in its worst state: VREF draws 0.065 µA at most
(tt; limit 0.1 µA). RST_N must be held low while VDD ramps.

Trim
----

More trim code means more capacitance and a longer τ. The code is picked for each corner and mode by the model
(below), which minimises the largest \|DNL\| over the 256 codes; the ``dac`` bench runs the model's block simulations
itself and converts at the codes it picks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast mode
     - Slow mode
     - T/τ step of one trim code (fast, slow)
   * - tt
     - 97
     - 98
     - 0.25%, 0.18%
   * - slow
     - 24
     - 25
     - 0.24%, 0.32%
   * - fast
     - 207
     - 208
     - 0.33%, 0.13%

The step of one code is the capacitance of trim bit 0 or the carry at the picked code, against the total
capacitance, as the model prints it. The trim spans the three corners with margin in both modes. At the crossings of
passives against transistors it falls short (see Not built or not met).

Model
-----

The model in ``model/`` takes the core as a linear network at one corner. The driven leg is a node with its own
capacitance C_leg, driven through the leg's pull-up or pull-down resistance. The line is RC sections that carry the
poly body (two pi segments a section, eleven sections in all). The RC node carries the base capacitance, and each trim
bit that is on hangs from it as its capacitor behind its switch's resistance R_sw. The idle line hangs from the RC
node with the idle leg's capacitance at its end. The trim capacitance of a code is the sum of its bits' capacitances
less 1 to 3.2 fF for each pair of neighbouring bits that are both on. Neighbouring bottom plates couple to each other
(1 to 1.7 fF in the extraction), and a bit that is off next to one that is on adds that coupling in series with its
own capacitor, so each bit alone counts a little more than it adds beside its neighbour.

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

Its parameters come from block simulations of the extracted core, loaded by the buffer and bias, at the same corner,
run by the ``model`` bench itself (``model/blocks.py``):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - RC node capacitance at trim code 0, each trim bit's capacitance, and each neighbouring pair's term
     - small-signal run at 10 kHz of sixteen bare cores at codes 0, 2^k and 3 × 2^k, legs off, V(rc) at 0.6 V, and
       of one core loaded by the buffer in each mode (in a deck of its own)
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
     - the one-period charge from 0 V and discharge from VREF, at trim codes 0 and 255, fitted by the model's own
       network from the moment the leg crosses VREF/2
   * - Leg capacitance C_leg of each path
     - jumps of V(rc) across the release after one period (leg and RC far apart, as after codes 127 and 128) less
       those after twelve periods, fitted by the model's own network
   * - Release charges q₁ and q₀
     - jumps after twelve periods, where leg, line and RC sit at one voltage
   * - Clear residual
     - V(rc) after one clear period from VREF

C_leg is fitted rather than taken from the extraction's small-signal figure, because the release with the leg
carrying its current returns a little less than that figure (see the design notes, Model).

The trim code of each mode is the one with the smallest largest \|DNL\| over the 256 codes, the smaller largest code
error breaking ties. DNL is each step against the mean step between codes 0 and 255, less one. INL is the distance
from the straight line through codes 0 and 255. Code error is taken against code × VREF/256 with no correction.

kT/C noise is sqrt(kT/C) on the RC node's total capacitance. Clock jitter is taken as independent on every edge of
the frame: moving the edge between two periods by dt changes V(rc) by (earlier level − later level) × VREF × dt/τ,
halved once by the period it opens and once by each later one, and moving the release edge changes the held value by
(last level − V(rc)) × dt/τ. Both are estimates, since ngspice devices make no noise in a transient run.

Linearity
---------

The model gives DNL and INL over all 256 codes at the trim code it picks (model, parameters from the extracted core
at each corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL fast
     - DNL slow
     - INL fast
     - INL slow
     - Code error fast
     - Code error slow
   * - tt
     - 0.290 LSB
     - 0.318 LSB
     - 0.350 LSB
     - 0.381 LSB
     - 0.361 LSB
     - 0.389 LSB
   * - slow
     - 0.369 LSB
     - 0.407 LSB
     - 0.425 LSB
     - 0.508 LSB
     - 0.555 LSB
     - 0.519 LSB
   * - fast
     - 0.252 LSB
     - 0.356 LSB
     - 0.263 LSB
     - 0.234 LSB
     - 0.236 LSB
     - 0.244 LSB

.. figure:: linearity.png

   DNL and INL over 256 codes at the slow corner, where the model's DNL is largest, each mode at its trim code.

The line charge returned at release (the line's own body and the charge on the driven leg) sets most of the DNL.
With it switched off and the trim picked again, the largest \|DNL\| at the slow corner falls from 0.369 to 0.106 LSB
in fast mode and from 0.407 to 0.199 LSB in slow mode. The release charges of the gate edges, the driver's skew, the
leakage and the clear residual each move it by 0.03 LSB or less. Against the core on transistors at the 16 codes,
the model's code error differs by at most 0.163 LSB at tt, 0.188 LSB at the slow corner and 0.206 LSB at the fast
corner, in fast mode; in slow mode by at most 0.127 LSB.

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
     - 0.404 LSB
     - tt, fast mode, code 192
     - whole DAC, extracted core
   * - fast_code_error: 16 codes at every corner
     - 1 LSB
     - 0.676 LSB
     - slow, code 192
     - whole DAC, extracted core
   * - slow_code_error
     - 1 LSB
     - 0.426 LSB
     - slow, code 64
     - whole DAC, extracted core
   * - power_fast: VDD on 16 codes plus VREF over 256 codes
     - 22 µW
     - 21.02 µW
     - tt
     - whole DAC and core, extracted core
   * - power_slow
     - 4 µW
     - 2.76 µW
     - tt
     - whole DAC and core, extracted core
   * - dnl: largest \|DNL\| over 256 codes, both modes
     - 0.5 LSB
     - 0.407 LSB
     - slow, slow mode, code 128
     - model
   * - inl_fast (stretch): largest \|INL\| over 256 codes, fast mode
     - 0.5 LSB
     - 0.425 LSB
     - slow, code 192
     - model
   * - model_agreement: model against the core on transistors, 16 codes, both modes
     - 0.25 LSB
     - 0.206 LSB
     - fast, fast mode, code 63
     - model and core, extracted core
   * - hold_drift: 100 µs after VOUT settled, codes 8 and 255
     - 0.5 LSB
     - 0.196 LSB
     - fast, code 255
     - core, buffer and bias, extracted core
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
     - 12.49 ns
     - slow Liberty corner
     - OpenROAD flow
   * - flow_hold_slack
     - 0 ns min
     - 0.275 ns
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
   * - bench_dnl: step between neighbouring bench codes (not met)
     - 0.5 LSB
     - 0.665 LSB
     - slow, fast mode, 191 to 192
     - whole DAC, extracted core
   * - VOUT settling to 0.1 LSB after BUSY falls, fast mode
     - 5 µs
     - 3.06 µs
     - fast, code 8 after 255
     - core, buffer and bias, extracted core
   * - VOUT settling to 0.1 LSB after BUSY falls, slow mode
     - 50 µs
     - 18.5 µs
     - slow, code 8 after 255
     - core, buffer and bias, extracted core
   * - hold drift after a mode change that turns trim bit 5 off
     - 0.5 LSB
     - 0.081 LSB
     - fast
     - core, buffer and bias, extracted core
   * - release jumps after codes 255 and 0, fast mode
     - 0.1 LSB
     - 0.092 LSB
     - slow
     - core, extracted
   * - release step, fast mode (ten mismatch samples at tt)
     - 0.1 LSB
     - 0.095 LSB (0.022 LSB)
     - slow (tt)
     - core, extracted
   * - release jumps after codes 255 and 0, slow mode
     - 0.1 LSB
     - 0.015 LSB
     - fast
     - core, extracted
   * - release step, slow mode
     - 0.05 LSB
     - 0.023 LSB
     - fast
     - core, extracted
   * - release timing, data edge to release edge
     - 0.1 ns
     - 0.051 ns
     - fast, NMOS gate
     - core, extracted
   * - hold leakage into RC
     - 150 pA
     - 47.9 pA
     - fast
     - core, extracted
   * - VREF current while VDD ramps
     - 0.1 µA
     - 0.065 µA
     - tt
     - core with the gate-level sequencer, extracted core
   * - bias output current, 10 µs and 1 ms ramps
     - 100 to 200 nA
     - 113 to 181 nA
     - slow, fast
     - schematic
   * - VOUT − VIN after start-up, code 64
     - 10 mV
     - 1.23 mV
     - slow
     - schematic
   * - buffer input capacitance change, 50 mV to 1.2 V (stretch)
     - 45 fF
     - 19.0 fF
     - slow, fast mode
     - schematic

Code error at the bench codes
-----------------------------

The whole DAC with its sequencer converts the 16 codes back to back in each mode at the model's trim codes. Code
error is V(RC) at the end of the settling period against code × 1.2 V/256, in LSB, with no gain or offset correction.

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
     - +0.003
     - +0.007
     - +0.001
     - +0.007
     - +0.005
     - +0.008
   * - 1
     - +0.025
     - +0.027
     - +0.020
     - +0.026
     - +0.029
     - +0.032
   * - 7
     - +0.099
     - +0.095
     - +0.082
     - +0.087
     - +0.126
     - +0.123
   * - 8
     - +0.056
     - +0.061
     - +0.039
     - +0.050
     - +0.085
     - +0.087
   * - 15
     - +0.155
     - +0.140
     - +0.126
     - +0.123
     - +0.204
     - +0.190
   * - 16
     - +0.037
     - +0.049
     - +0.010
     - +0.024
     - +0.087
     - +0.092
   * - 31
     - +0.184
     - +0.164
     - +0.148
     - +0.131
     - +0.268
     - +0.251
   * - 32
     - −0.065
     - −0.038
     - −0.108
     - −0.090
     - +0.013
     - +0.029
   * - 63
     - +0.130
     - +0.101
     - +0.074
     - +0.035
     - +0.262
     - +0.239
   * - 64
     - −0.381
     - −0.323
     - −0.450
     - −0.426
     - −0.265
     - −0.228
   * - 127
     - −0.172
     - −0.216
     - −0.237
     - −0.333
     - +0.008
     - −0.025
   * - 128
     - −0.160
     - +0.038
     - −0.380
     - +0.028
     - −0.069
     - −0.052
   * - 191
     - +0.179
     - +0.235
     - −0.011
     - +0.229
     - +0.291
     - +0.220
   * - 192
     - −0.404
     - −0.204
     - −0.676
     - −0.253
     - −0.283
     - −0.259
   * - 254
     - −0.072
     - −0.051
     - −0.296
     - −0.060
     - +0.019
     - −0.064
   * - 255
     - −0.050
     - −0.035
     - −0.271
     - −0.041
     - +0.045
     - −0.047

.. figure:: code_error.png

   Code error of the 16 bench codes in both modes at tt, each mode at the model's trim code.

The largest step between neighbouring bench codes is 0.58 LSB at tt and 0.67 LSB at the slow corner (191 to 192,
fast mode), above the project's 0.5 LSB (Not built or not met).

Noise and jitter
----------------

Both figures are estimates from the model, since ngspice devices make no noise in a transient run. kT/C noise on
the RC node's total capacitance is 0.0046 LSB rms at every corner (21 µV). With 100 ps rms of independent jitter on
every CLK edge, the code error moves by at most 0.063 LSB rms in fast mode and 0.0063 LSB rms in slow mode (the worst
code over 256).

Power
-----

Power is the VDD power of the whole DAC converting the 16 codes back to back, plus the VREF power averaged over all
256 codes from the core converting each code once, at tt.

.. list-table::
   :header-rows: 1

   * - Part
     - Fast mode
     - Slow mode
   * - Total
     - 21.02 µW
     - 2.76 µW
   * - VDD power of the whole DAC, 16 codes
     - 12.70 µW
     - 1.93 µW
   * - of which the sequencer
     - 2.41 µW
     - 0.24 µW
   * - VREF power, mean over 256 codes
     - 8.32 µW
     - 0.83 µW
   * - VREF power, code 171 repeated
     - 11.50 µW
     - 1.14 µW
   * - Buffer and bias supply current, code 128 (``loop`` bench)
     - 5.58 µA
     - 0.93 µA

Layout
------

The core (driver, the eleven-section line, base and trim capacitors, and the clear switch) is drawn by
``layout/core.tcl`` from the PDK's generators in Magic. It is 40,665 µm², clean in KLayout's and Magic's DRC, matches
its schematic in LVS, and is signed off on its own extraction (``signoff run signoff/core.toml``, SIGNOFF PASS on
the same commit). The buffer, bias and sequencer are not drawn; the sequencer goes through the kit's stock OpenROAD
flow on its own.

.. figure:: core_layout.png

   The drawn core (``make doc/core_layout.png``).

Not built or not met
--------------------

- The step between neighbouring bench codes (the project's ``bench_dnl`` row, 0.5 LSB) is 0.58 LSB at tt, 0.67 LSB
  at the slow corner and 0.57 LSB at the fast corner, all in fast mode at 191 to 192. The line charge returned at
  release lengthens the MSB period alone, and the trim can only spread it over the major carries. Four attempts are
  recorded in the design notes (Conversion).
- At the crossings of passives against transistors the trim span falls 0.6% and 2.8% short, and at ss, 0 C, 1.98 V
  the NMOS gate's release is 0.116 ns late against 0.1 ns (``make crossings`` on commit 0ca2bab, before the fast leg
  was redrawn and before the buffer's input followers; not run since).
- VOUT follows the conversion while BUSY is high. An output that holds through a conversion is not built.
- The buffer, bias and sequencer are simulated from their schematics with estimated wire loads; they are not drawn.

The plots are made by ``make plots`` (``python3 -m bourdac.plots``) from the ``dac`` bench folder at tt and the
``model`` bench folder at the slow corner of the same run.
