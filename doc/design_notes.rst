Design notes
============

Each entry records a failure met during design, its cause and the fix. Figures come from the run named in the
entry and are schematic-level unless stated otherwise.

Core
----

Trim ends
   The base capacitor was first checked against the trim codes that the ``dac`` bench picks at the slow corner (19 to
   21 of 255). A base of 28.75 x 28.75 um per square was tried to move them further from code 0, but the ``tau``
   bench then put the fast corner only 4.6% inside code 255. The base stays at 29 x 29 um per square, with the slow
   corner 5.9 to 6.1% and the fast corner 5.6% inside the trim ends in both modes (``tau`` bench at codes 0 and 255,
   schematic).

Driver
------

Each leg is one pmos from VREF and one nmos to VSS, both at l=0.18. The pmos gate is made by a NOR of the inverted UP,
DN and CLR in the VDD domain, two buffer stages and a last inverter on ``vmax``, the larger of VDD and VREF from a
pair of cross-coupled pmos switches with a 0.8 pF MIM capacitor. The nmos gate is a NOR of the inverted DN and UP
followed by two inverters on VREF. The pmos can therefore conduct only with UP high and DN and CLR low, the nmos only
with DN high and UP low, and an unpowered VDD side leaves both off.

The charge that a leg's gate edges leave on the leg at release is taken back by an edge that follows the release.
For the nmos this is an nmos dummy with source and drain on the leg, driven through a minimum inverter from the nmos
gate. For the fast pmos it is a 2 x 2.1 um MIM capacitor from the leg to a minimum inverter on VREF driven from the
pmos gate. The slow leg has a dummy of each type. The cell holds 67 devices.

.. list-table:: Leg devices and their on-resistance, ``release`` bench at tt (schematic)
   :header-rows: 1

   * - Leg
     - pmos
     - nmos
     - Compensation
     - Pull-up
     - Pull-down
   * - fast
     - 35/0.18, 7 fingers
     - 7.56/0.18, 18 fingers
     - MIM 2 x 2.1 um, nmos dummy 3/0.18
     - 265 ohm
     - 262 ohm
   * - slow
     - 3.9/0.18
     - 0.84/0.18, 2 fingers
     - pmos dummy 2/0.18, nmos dummy 0.42/0.18
     - 2.38 kohm
     - 2.36 kohm

Release charge of the first cut
   At the end of the MSB period the 1.8 V rise of the 32 um pmos gate coupled into the leg, which then had no path
   but the line into C. V(RC) jumped by +0.23 LSB after code 255 and -0.08 LSB after code 0 in fast mode at tt. With
   the compensation above and the fast leg at its 1% on-resistance budget, the ``release`` bench gives jumps of at most
   0.095 LSB and a release step of at most 0.090 LSB in fast mode, and jumps of at most 0.013 LSB and a step of at
   most 0.017 LSB in slow mode, at the three corners (``signoff sim signoff/bourdac.toml release``, schematic).
   Over ten mismatch samples at tt the fast release step stays between 0.017 and 0.020 LSB.
   The fast-mode margins are thin at the fast corner (jump after code 255) and at the slow corner (step), because the
   MIM's charge follows VREF while the pmos's own charge grows from the slow to the fast corner.

Pmos dummy raised the DNL
   The fast pmos first had a half-size pmos dummy, 14/0.18, which cancelled its release charge to 0.031 LSB at every
   corner. Once on, that dummy's channel hangs on the leg, and as the leg relaxes from VREF towards V(RC) after a 1 its
   charge moves into C. The jump after code 128 rose to +0.39 LSB against +0.19 LSB with the MIM, and the whole DAC's
   step between neighbouring bench codes reached 0.585 LSB at tt (codes 191 and 192). With the MIM it is 0.398 LSB,
   the fast code error 0.303 LSB and the fast-mode power 16.7 uW (``dac`` bench at tt, schematic).

Nmos dummy at half size
   A half-size nmos dummy over-cancelled. When the leg nmos turns off, most of its channel charge leaves through its
   source to VSS, and the leg sees little more than the overlap charge. The dummy was set on the ``release`` bench.

Multi-finger nfet_01v8 at l=0.18
   Several l=0.18 nmos geometries stop ngspice during the BSIM4 parameter check at every corner (negative Pclm, u0
   or Vsat), for example w=4.2 with 10 fingers, w=3.78 with 9, w=1.68 with 4 and w=5 with 5. The driver uses only
   widths that were seen to run at tt, ss at 0 C and ff at 70 C (0.42 single, 0.84 with 2 fingers, 3 with 3 and 7.56
   with 18).

Floating trim plates in the first release bench
   The first ``release`` bench held the trim code fixed, so the unselected trim plates floated. After a clear from
   1.19 V they were pushed below VSS and then pulled V(RC) up by about 36 nA, which read as a jump of +0.12 LSB after
   code 0. The bench now closes every trim switch during the clear period, as the sequencer does.

VREF current with VDD down
   The first cut drew 1.05 mA from VREF with VDD at 0, and 1.45 mA peak over a VDD ramp at the fast corner in the
   ``supply`` bench with the flops woken in the crowbar state (all five flops high). With the interlocks and the
   ``vmax`` stage, the current at the fast corner was still 0.23 uA. It was the leg pmos's off current at zero gate
   drive, which flows while VDD is below VREF plus a threshold, ``vmax`` sits at VREF and the clear switch holds the
   line at 0. At ff and 70 C that current is 3.9 nA per um at l=0.15 and 17 pA per um at l=0.18, so both leg pmos
   moved to l=0.18 and were widened for the same on-resistance. The largest VREF current is now 0.062 uA at tt,
   0.053 uA at the slow corner and 0.047 uA at the fast corner (``supply`` bench, schematic).

Release timing of the nmos gate
   With a 0.84 um pmos in the first VREF inverter and a 0.5 um pull-down in the second, the nmos gate turned off
   0.25 ns later than it turned on, against 0.1 ns. Widening those two devices to 2 and 1.5 um brought the MSB period
   at the nmos gate within 0.055 ns of the clock period and at the pmos gate within 0.038 ns, at the three corners.

Bias
----

Bias stuck at zero current at the slow corner
   The first beta multiplier kicked itself with a diode-connected PMOS from vp to vn. At the slow corner (ss,
   1.62 V, 0 C) the ``startup`` bench with the buffer replaced by a 1 Mohm load ended at 0.5 nA, so the bias
   stayed in its zero state, and the buffer's operating point at codes 8 and 255 came out dead. The start-up is now a
   kick device from vp into vn, gated by a node that three series l=20 PMOS pull high and that the running core pulls
   low through a w=8 sense device. The first version of that sense device (w=2 l=1) lost to the pull-up and raised
   the reference from 140 to 227 nA at tt. With the sizes in ``cells/bias.spice`` the ``startup`` bench settles
   within 2.1 µs at every corner and the output to the buffer is 139 nA at tt. Each reference branch therefore
   carries about 70 nA, below the 100 to 200 nA that the sizing budget planned. No row depends on it, and the buffer
   meets its rows on this current.

Start-up pull-up drawing current
   The three series 0.42/20 PMOS that hold the kick node high are fully on at every supply, so they draw about
   180 nA at tt while the core runs (the bias cell takes 460 nA from VDD in an operating point at tt, against the
   280 nA of its two branches). That is about 0.3 µW, inside both power rows, but above the 0.7 µW bias line of the
   power budget together with the branches. A pull-up that turns off once the core runs is still to be designed.

Buffer
------

Transient stalled at the slow corner
   With a w=0.42 l=20 NMOS mirror under the PMOS pair, every transient that held the buffer failed at the slow corner
   with "timestep too small" on the first drive edge of a core run, and the ``startup`` bench failed at its first
   time point. Without the buffer the same decks ran. A mirror of w=1 l=8 removed the stall.

Offset at code 8 above the limit
   The l=8 mirror raised the offset sigma at code 8 in slow mode to 5.4 mV over 30 samples (limit 4 mV), because only
   the PMOS pair conducts there and the mirror's share of the offset grows as 1/L. The mirror is now w=2 l=16, which
   gives 3.2 mV at code 8 and still runs the slow-corner transients.

Phase margin lost with the longer mirror
   The w=2 l=16 mirror put a lower pole in the first stage, and the fast corner at code 128 in fast mode fell to
   58.2 deg. The Miller capacitor was raised from 25 x 25 um to 28 x 28 um, for 63.3 deg at the fast corner and a GBW
   of 0.53 MHz at tt, below the planned 1 MHz. VOUT then settles to 0.1 LSB in 5.0 µs at code 8 after code 255 at the
   fast corner, at the edge of the 5 µs that the pin table gives.

False operating point in the loop and offset benches
   At the slow corner the operating point of the unity-gain buffer could land with VOUT at a rail, where the loop gain
   is zero. The ``loop`` and ``offset`` decks now give ``.nodeset v(out)`` at the input level. The ``startup`` bench
   shows that the buffer reaches the follower state in transient from a supply ramp at every corner (VOUT within
   0.6 mV of its input at 99 µs).

Cascoded buffer raised the DNL
   A second buffer, with the NMOS pair folded through lvt cascodes, a 0.5/20 mirror and a capacitive start-up kick in
   the bias, met the loop, offset and start-up rows with more margin (65.6 deg, 2.94 mV, 2.17 µs worst). Its input
   capacitance varies by up to 38 fF peak-to-peak where each input pair turns on or off, against 45 fF for the whole
   RC node. On the RC node the step between neighbouring bench codes rose to 0.58 LSB at tt and 0.56 LSB at the slow
   corner, over the 0.5 LSB of the ``bench_dnl`` row, and the fast-mode code error reached 0.69 LSB at the fast
   corner (``signoff run`` on commit 2eb5845, schematic). The earlier buffer was kept. Its input capacitance against
   voltage has not been measured yet.

The narrowest long NMOS at ss and 0 C
   The same work showed that an nfet_01v8 of w=0.42 l=20 in the ss section at 0 C has no operating point at zero bias,
   which explains the stalled transients and false operating points met above. No device of that size is left in the
   buffer.

Logic
-----

Isolation cells in the gate netlist
   The first synthesis mapped two gates onto ``lpflow_inputiso1p_1`` and ``lpflow_isobufsrc_1``. These are
   power-gating cells with their own supply assumptions. Both ``dfflibmap`` and ``abc`` now run with
   ``-dont_use sky130_fd_sc_hd__lpflow_*``.

Oversized netlist database
   The Yosys JSON carried every Liberty cell as an empty module, which made the converter slow and the file large.
   ``hierarchy -purge_lib`` now keeps only the cells that are used.

Reset never seen in the RTL simulation
   With ``rst_n`` low from time zero the RTL's asynchronous reset has no falling edge, so the gated trim registers
   stayed unknown until the first START. The Icarus check now releases and asserts reset after 5 ns. The reset test
   must do the same, or start ``rst_n`` at X. The kit's gate models reset on the level and do not show this.

Merged stimulus edges
   Printing PWL times to four digits fused the 100 ps edges of the logic stimulus, and ngspice warned of
   non-increasing time points. Stimulus times are printed to twelve digits in ``bourdac/stimulus.py``.

Benches
-------

Warnings taken as failures
   The first ``dac`` bench stopped at the slow corner on ngspice's "singular matrix" warning, which gmin stepping
   then resolved. Only errors, aborted runs and a time step that became too small now fail a run.

Measures out of reach of the control section
   Results of ``.meas`` cards are not vectors in the control section, so the first ``startup`` deck computed nothing.
   Every measure that a later line uses is now a ``meas`` in the control section.
