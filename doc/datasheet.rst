bourdac datasheet
=================

bourdac converts an 8-bit code to a held voltage by relaxation. The driver charges one capacitor through one section
of a res_high_po line (fast mode) or through the other ten sections (slow mode), from VREF for a 1 and to VSS for a
0, one bit per period, LSB first. With the period equal to τ ln2 each earlier bit is halved before the next one
arrives, so after eight periods the RC node holds code × VREF/256. Accuracy rests on T/τ, which an 8-bit capacitor
trim sets at each corner. A two-stage Miller buffer with complementary input pairs, behind a matched pair of native source followers, copies the RC node to VOUT.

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
     - 1 fast, 0 slow; latched with START for the driver, and it scales the buffer bias directly, so it may change
       only while BUSY is low
   * - TRIM[7:0]
     - input
     - capacitor trim, latched with START; each mode and corner has its own code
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

Trim
----

More trim code means more capacitance and a longer τ. The code must be found for each corner and mode. The ``dac``
bench first finds the code that converts code 128 nearest its ideal by a bisection on the core at transistor level.
Because the charge that the fast leg holds at release lengthens the MSB period alone, it then converts codes 63, 64,
127 and 128 at that code and four codes away, and picks the code that balances the steps at 63/64 and 127/128.

Characteristics
---------------

The figures come from the run of ``signoff run signoff/bourdac.toml`` on commit d4a1898, with the core simulated from
its own extraction and the buffer, bias and sequencer from their schematics, at the typical corner (tt, 1.8 V, 27 C)
unless a corner is named. The slow corner is ss, 1.62 V, 0 C with resistors and capacitors high, and the fast corner
is ff, 1.98 V, 70 C with both low.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fast mode
     - Slow mode
     - Conditions
   * - Largest code error, 16 codes
     - 0.650 LSB
     - 0.310 LSB
     - tt; 0.609 and 0.369 LSB at slow, 0.618 and 0.184 LSB at fast
   * - Largest step error between neighbouring bench codes
     - 0.630 LSB
     - 0.511 LSB
     - tt; 0.999 LSB worst (slow corner, fast mode), against the project's 0.5 LSB
   * - Trim code picked
     - 95
     - 99
     - tt; 23 and 26 at slow, 206 and 210 at fast
   * - Frame rate, frames back to back
     - 500 kS/s
     - 50 kS/s
     - from the CLR edges
   * - Total power
     - 17.40 µW
     - 2.40 µW
     - VDD power on the 16 codes plus VREF power averaged over 256 codes
   * - VDD power of the whole DAC
     - 9.11 µW
     - 1.58 µW
     - 16 codes back to back
   * - Sequencer VDD power
     - 2.39 µW
     - 0.24 µW
     - probed at the ctrl supply pin in the same run
   * - VREF power, mean over 256 codes
     - 8.29 µW
     - 0.83 µW
     - core converting every code once
   * - VREF power, code 171 repeated
     - 11.47 µW
     - 1.14 µW
     - worst case
   * - Buffer and bias supply current
     - 3.61 µA
     - 0.73 µA
     - code 128, ``loop`` bench
   * - Buffer unity-gain frequency
     - 1.20 MHz
     - 0.147 MHz
     - code 128, ``loop`` bench
   * - Phase margin, worst
     - 65.9 deg
     - 69.7 deg
     - codes 8, 128, 255 at every corner; fast mode worst at code 128 on the fast corner
   * - Offset sigma
     - 2.24 mV
     - 2.93 mV
     - 30 mismatch samples, worst of codes 8, 128, 255
   * - VOUT − V(RC) when BUSY falls
     - 0.49 mV
     - −0.65 mV
     - code 255 after code 254
   * - VOUT settling to 0.1 LSB after BUSY falls
     - 2.75 µs
     - 17.6 µs
     - worst of code 8 after 255 and 255 after 8 over the corners, ``hold`` bench
   * - Hold drift over 100 µs
     - 0.202 LSB
     -
     - code 255, fast corner, ``hold`` bench (trim code fixed at 128)
   * - VREF current while VDD ramps
     - 0.065 µA
     -
     - VDD from 0 to its corner value and back, flops woken with every leg and clear output high
   * - Bias start-up
     - 2.12 µs
     -
     - fast corner, worst of the three corners, 10 µs ramp
   * - Bias output current to the buffer
     - 139 nA
     -
     - 113 nA at slow, 181 nA at fast

Curves
------

.. figure:: conversion_fast.png

   V(RC) and VOUT while the 16 bench codes are converted back to back in fast mode at the typical corner.

.. figure:: code_error.png

   Code error of the 16 bench codes in both modes at the typical corner, each mode at its own trim code.

Both plots are made by ``python3 -m bourdac.plots build/signoff/bourdac/spec/dac/tt doc`` from the ``dac`` bench
folder of the same run.

.. figure:: core_layout.png

   The drawn core: line, base and trim capacitors, switches and driver (``make doc/core_layout.png``).
