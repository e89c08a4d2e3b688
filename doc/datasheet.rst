bourdac datasheet
=================

bourdac converts an 8-bit code to a held voltage by relaxation. The driver charges one capacitor through one section
of a res_high_po line (fast mode) or through the other ten sections (slow mode), from VREF for a 1 and to VSS for a
0, one bit per period, LSB first. With the period equal to τ ln2 each earlier bit is halved before the next one
arrives, so after eight periods the RC node holds code × VREF/256. Accuracy rests on T/τ, which an 8-bit capacitor
trim sets at each corner. A two-stage Miller buffer with complementary input pairs copies the RC node to VOUT.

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
     - 1.2 V reference, source impedance 20 Ω or less; it supplies every charge delivered to the RC node
   * - CLK
     - input
     - bit clock, 5 MHz in fast mode and 500 kHz in slow mode
   * - RST_N
     - input
     - asynchronous reset, active low; both driver legs are off while it is low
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
     - buffered RC node for codes 8 to 255 into 2 pF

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
bench finds it by a bisection on code 128 converted by the core at transistor level, since a code-128 conversion
charges exactly half-way when T/τ = ln2.

Characteristics
---------------

The figures come from the run of ``signoff run signoff/bourdac.toml`` on commit dc21387, on the schematic of every
block, at the typical corner (tt, 1.8 V, 27 C) unless a corner is named. The slow corner is ss, 1.62 V, 0 C with
resistors and capacitors high, and the fast corner is ff, 1.98 V, 70 C with both low.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fast mode
     - Slow mode
     - Conditions
   * - Largest code error, 16 codes
     - 0.455 LSB
     - 0.221 LSB
     - tt; 0.351 and 0.186 LSB at slow, 0.392 and 0.152 LSB at fast
   * - Largest step error between neighbouring bench codes
     - 0.447 LSB
     - 0.353 LSB
     - tt; 0.481 LSB worst over corners and modes
   * - Trim code found
     - 99
     - 102
     - tt, bisection on code 128
   * - Frame rate, frames back to back
     - 500 kS/s
     - 50 kS/s
     - from the CLR edges
   * - Total power
     - 16.58 µW
     - 2.61 µW
     - VDD power on the 16 codes plus VREF power averaged over 256 codes
   * - VDD power of the whole DAC
     - 8.44 µW
     - 1.80 µW
     - 16 codes back to back
   * - Sequencer VDD power
     - 2.20 µW
     - 0.22 µW
     - probed at the ctrl supply pin in the same run
   * - VREF power, mean over 256 codes
     - 8.13 µW
     - 0.81 µW
     - core converting every code once
   * - VREF power, code 171 repeated
     - 11.23 µW
     - 1.12 µW
     - worst case
   * - Buffer and bias supply current
     - 3.40 µA
     - 0.87 µA
     - code 128, ``loop`` bench
   * - Buffer unity-gain frequency
     - 0.53 MHz
     - 0.062 MHz
     - code 128, ``loop`` bench
   * - Phase margin, worst
     - 63.3 deg
     - 73.7 deg
     - codes 8, 128, 255 at every corner; worst at code 128 on the fast corner
   * - Offset sigma
     - 2.40 mV
     - 3.19 mV
     - 30 mismatch samples, worst of codes 8, 128, 255
   * - VOUT − V(RC) when BUSY falls
     - −233 mV
     - −132 mV
     - code 255 after code 254; VOUT is still slewing
   * - VOUT settling to 0.1 LSB
     - 4.97 µs
     -
     - code 8 after code 255, fast corner, ``hold`` bench
   * - Hold drift over 100 µs
     - 0.431 LSB
     -
     - code 255, fast corner, ``hold`` bench (trim code fixed at 128)
   * - Bias start-up
     - 2.04 µs
     -
     - fast corner, worst of the three corners
   * - Bias output current to the buffer
     - 139 nA
     -
     - two units of the reference branch, so the branch carries about 70 nA

Curves
------

.. figure:: conversion_fast.png

   V(RC) and VOUT while the 16 bench codes are converted back to back in fast mode at the typical corner.

.. figure:: code_error.png

   Code error of the 16 bench codes in both modes at the typical corner, each mode at its own trim code.

Both plots are made by ``python3 -m bourdac.plots build/signoff/bourdac/spec/dac/tt doc`` from the ``dac`` bench
folder of the same run.
