Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan, and a second reading of
the plan and the specification added one case. The first cut (every block on transistors, schematic netlists) was
reviewed from its netlists, benches and waveforms, which gave findings 12 to 18, and the plan's changes were read
once more against the specification, which gave findings 19 to 23. The model's first comparison with the core gave
finding 23a. The drawn core and the model were then reviewed from their netlists, benches and one AC run of the
extracted fast leg, which gave findings 24 to 27, and the plan's changes for the carries gave 28 to 31. Simulating
the sequencer's kit cells with their junctions and wire loads gave 32. Each finding below names its failing case,
the fix taken, and the test or run that covers it. "Status" says where that test or run stands in the current tree,
from ``.ci/run`` on a clean clone of commit 8251035 (extracted core, buffer and bias from their schematics,
sequencer from its extracted kit cells with wire loads) unless it names another run; an item that is not built yet
is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 18 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - START was ignored while BUSY was high, so back-to-back frames took 11 periods (454.5 and 45.5 kS/s), and
       power was measured at 10/11 of the rate.
     - breaks the rates
     - START is also accepted on the edge that ends a settling period, and BUSY stays high across back-to-back
       frames.
     - ``dac`` bench prints ``fast_frame_rate_ksps`` and ``slow_frame_rate_ksps`` from the CLR edges; the logic
       bench case with START held high
     - 500 and 50 kS/s at every corner; the logic bench's back-to-back cases pass on the RTL and
       the gate netlist
   * - 2
     - Logic clocking about 19 flops each period and a 1.5 MHz buffer pushed the fast-mode total to 21.5 to
       27 µW against 22 µW.
     - breaks ``power_fast``
     - CODE, SPEED and TRIM sit in clock-gated registers loaded at START, the bit comes from a counter and a
       multiplexer, and the buffer GBW is about 1 MHz where both pairs conduct.
     - ``dac`` bench prints ``fast_ctrl_power_uw`` (ctrl's own VDD current, probed in the whole-DAC run);
       ``loop`` bench prints the buffer supply current
     - ctrl 2.56 µW, total 21.34 µW at tt over the 256 codes (see 26 and 32)
   * - 3
     - The 16 function codes draw 0.73 C VREF² per frame from VREF against 1.25 C VREF² averaged over all codes,
       so power taken on them reads about 3 µW low.
     - hides a row
     - Power is the whole DAC's VDD power on the 16 codes plus VREF power averaged over all 256 codes from the
       core in the same bench. Repeated code 171 is printed as the worst case.
     - ``dac`` bench prints VDD power, VREF power on the 16 codes, the 256-code VREF mean and code 171 apart
     - superseded by 26, which takes VDD over the 256 codes too; VREF 8.16 µW over 256 codes, fast, tt
   * - 4
     - VOUT is still slewing when BUSY falls (code 255 after code 8 is 3.9 LSB off), so a hold window opened at
       BUSY reads settling as drift.
     - breaks ``hold_drift`` as planned
     - The hold window opens once VOUT has settled to 0.1 LSB, after the far code was converted first. VOUT
       settling is stated in the pin table (5 µs fast, 50 µs slow).
     - ``hold`` bench prints ``settle_us`` and ``drift_lsb``; ``dac`` bench prints VOUT − V(rc) when BUSY falls
     - settled within 3.59 µs (fast mode) and 24.6 µs (slow mode) at every corner; 0.090 LSB of drift at the fast
       corner
   * - 5
     - With heads, poly width, tc1 and the MIM edge term the τ spread is ×1.29 and ×0.755, which left 1 to 3% of
       trim margin instead of 5%.
     - eats a margin
     - Trim ends are set by simulation at codes 0 and 255 at the slow and fast corners, with 5% margin in both
       modes.
     - ``tau`` bench at trim codes 0 and 255 at the slow and fast corners; the ``dac`` bench prints each mode's
       trim code
     - at code 0 on the slow corner τ is 6.2% (fast mode) and 6.4% (slow mode) below the τ needed, and at code
       255 on the fast corner 9.7% and 9.6% above it (``tau`` bench on commit 680ed0e, the smaller legs); the model
       picks codes 21 and 23 at the slow corner and 202 and 205 at the fast corner
   * - 6
     - With passives and transistors at opposite corners τ needs 0.70 to 1.42 of the typical C, beyond an 8-bit
       trim of ±30%.
     - breaks the crossing runs
     - The trim covers the three locked corners. The crossings are run outside CI and listed with their τ
       shortfall.
     - crossing runs of the ``tau`` bench
     - code 255 reaches the τ needed with 0.06% to spare at ss, 0 C, 1.62 V with passives low, and code 0 is
       2.9% over at ff, 70 C, 1.98 V with passives high (``make crossings`` on the smaller legs, design notes,
       Crossings); listed in ``signoff/pending``
   * - 7
     - In slow mode the ten driven sections release 0.5 to 0.8% of C into the capacitor after the MSB, which took
       the slow-mode DNL sum to 0.51 to 0.54 LSB.
     - eats the DNL margin
     - C raised from 8 to 9 pF, DNL budgeted per mode, trim picked by the largest \|DNL\|, C toward 10 pF as the
       lever.
     - model bench (DNL per mode at the trim it picks)
     - largest \|DNL\| 0.416 LSB (slow corner, slow mode, model); 0.365 LSB over the 256 codes on transistors
       there (see 24 and 25)
   * - 8
     - The kit's res_high_po model carries only the area part of the body capacitance, and Magic extracts none
       from the body, so benches and model would see about a quarter of the line capacitance.
     - hides a row
     - The schematic carries the body capacitance as estimated parasitics at four or more points a section, in
       ``cells/rcnet_body.spice``. The drawn core is signed off on its own extracted netlist.
     - core extraction check within 20% of the hand figure; slow-mode 16 codes with and without the body file
     - the core is drawn and signed off on its own extraction; the line's substrate capacitance there is 53.8 fF on the
       slow path against 47 fF by hand (``tests/test_extract.py``)
   * - 9
     - TRIM as a static pin gave 1.0 to 1.2 LSB of DNL after a SPEED change, and a TRIM write during hold or
       mid-frame disturbed the held value.
     - breaks setpoint in use
     - TRIM is latched with START, and VOUT is valid from the end of the first frame after a SPEED or TRIM
       change.
     - ``dac`` slow run converts code 255 fast, changes SPEED and TRIM while idle, then converts code 128 slow
       (``change_fast_error_lsb``, ``change_slow_error_lsb``); logic bench case writing TRIM mid-frame
     - −0.017 and 0.134 LSB at tt; the logic bench's cases of TRIM, CODE and SPEED changing
       during a frame pass
   * - 10
     - The clear residual was budgeted at 0.10 LSB although an initial value is divided by 256, and the
       voltage-dependent capacitance entries were too low.
     - minor
     - Budget entries corrected (code error 0.82 LSB, DNL 0.37 LSB slow and 0.38 LSB fast).
     - model bench prints each contribution where it can be switched off
     - printed at every corner; the legs' charge returned after the MSB dominates (see 24)
   * - 11
     - The whole-DAC run takes about 6 minutes a mode, so the ``dac`` bench needs 12 to 13 minutes a corner.
     - minor
     - Budget restated at 13 minutes. Both modes run side by side in the bench.
     - ``dac`` bench prints ``cpu_s``
     - 2,724 s of CPU at tt with the 256-code runs, one thread per ngspice run (see 31)
   * - 12
     - Release step. At the end of the MSB period the 1.8 V rise of the 32 µm leg PMOS gate had no path but the
       line into C: V(RC) jumped by +0.23 LSB after code 255 and −0.08 LSB after code 0 (fast, tt), and the leg's
       junctions added about 0.4 LSB that depends on the code. The bisection on code 128 hid it by detuning T/τ
       by about 0.25%.
     - breaks the DNL row once extraction adds leg capacitance
     - The fast leg's PMOS gate edge at release is taken back by an edge that follows the release, through two MIM
       capacitors in series from the leg to an inverter on vmax. The legs carry no dummies since the smaller legs of
       25. The code-dependent part is printed for the model.
     - ``release`` bench: jumps after codes 255 and 0 and their difference in each mode at every corner, held by
       the project's rows (0.1 LSB each jump, step 0.1 LSB fast and 0.05 LSB slow), ten mismatch samples at tt,
       the code-dependent part at codes 127 and 128; the same step rows in ``signoff/core.toml`` on the extracted
       core; ``bench_dnl``
     - met at every corner (fast jumps 0.065 LSB, fast step 0.079 LSB, slow step 0.042 LSB worst); ``bench_dnl``
       0.365 LSB worst (slow corner, slow mode), see 25
   * - 13
     - An unselected trim group's bottom plate floats. A slow frame of code 255 at trim 224 and then a fast frame
       of code 8 at trim 222 (bit 5 turned off) drove that plate below VSS at the next clear, and its switch
       leaked into RC: +1.51 LSB over 100 µs at the fast corner.
     - breaks ``hold_drift`` in use
     - Every trim switch closes with the clear switch in the clear period, so each frame starts with empty plates
       (``trim_sw = trim_q | clr`` in the sequencer).
     - ``hold`` bench case of the mode change, held by the project's row ``hold_drift_mode_change`` (0.5 LSB) at
       every corner
     - 0.115 LSB worst (slow corner)
   * - 14
     - With VDD at 0 and VREF at 1.2 V through 20 Ω both fast-leg devices conducted: 1.05 mA from VREF.
     - breaks the macro in use
     - The last PMOS-gate stage sits on max(VDD, VREF) from a well-switch pair, the NMOS-gate stages are in the
       VREF domain and give 0 for an unpowered input, and each leg is interlocked (the PMOS needs UP high with DN
       and CLR low, the NMOS needs DN high with UP low). RST_N is held low while VDD ramps.
     - ``supply`` bench, held by the project's row ``supply_order`` (0.1 µA) at every corner
     - 0.066 µA worst (tt); 1.05 mA in the first cut
   * - 15
     - The startup bench could not fail on a dead bias, since it timed settling against the final current, and its
       ramp was 10 µs only.
     - hides a row
     - A start-up latch turns the pull-up off once the core runs. The bench adds a 1 ms ramp and prints the final
       bias current and VOUT − VIN.
     - project rows ``bias_current_low``, ``bias_current_high`` (100 to 200 nA) and ``startup_vout`` (10 mV) at both
       ramps and every corner; with the kick device disconnected both fail (0.003 nA, 259 mV)
     - met at every corner (113 to 181 nA, 1.23 mV worst; schematic bias and buffer)
   * - 16
     - VOUT settling was measured only at the fast corner in fast mode (4.97 µs), and slew into the Miller
       capacitor suggested about 8 µs fast and over 50 µs slow at the slow corner.
     - breaks the pin table
     - An equal NMOS tail, a zero resistor that cancels the output pole and a smaller Miller capacitor.
     - ``hold`` bench: settling to 0.1 LSB after BUSY falls, code 8 after 255 and 255 after 8, both modes, held by
       the project's rows ``vout_settling_fast`` (5 µs) and ``vout_settling_slow`` (50 µs) at every corner
     - 3.59 µs (fast mode) and 24.6 µs (slow mode) worst, met at every corner
   * - 17
     - VOUT follows the conversion while BUSY is high, since each clear takes RC to 0 (fast, tt: VOUT falls from
       0.78 V to 0.30 V within the frame of code 192). A supply monitor or buck reference fed from VOUT sees the dip
       at every update.
     - limits the use cases
     - Stated in the datasheet with a waveform: consumers are blanked with BUSY. An output that holds through a
       conversion is later work.
     - datasheet waveform of VOUT across a conversion
     - pin table states it; the datasheet shows one frame with VOUT
   * - 18
     - The driver's devices had no reasons for their sizes, the LVS-compared rcnet instantiated the simulation-only
       body capacitors, and some comments held history or a wrong current.
     - minor
     - A reason beside every device. The body capacitance lives only in the project's extraction of the drawn
       core (``layout/body.py``), wire loads of the schematic blocks in ``cells/*_wires.spice``, and history in
       the design notes.
     - reading; LVS of the core in ``signoff/core.toml``
     - done; LVS of the core matches
   * - 19
     - Holding each release charge to 0.1 LSB allows a 0.2 LSB step at mid-scale, since the charges after a 1 and
       after a 0 have opposite signs, and a step taken at mid-scale would also hold the slow line's own charge.
     - eats the DNL margin
     - The step row is the difference of the jumps after codes 255 and 0, where leg and line sit at the RC node's
       voltage. The code-dependent part is printed at codes 127 and 128 for the model.
     - ``release`` bench rows
     - see 12
   * - 20
     - A tap drawn one section late changes a device, so LVS refuses it and the project's extraction no longer
       matches: a crash, not a catch.
     - hides a fault
     - The planted layout fault is a switching wire drawn beside the RC node, which LVS passes and the extracted
       release step catches.
     - ``[[fault]]`` ``tests/faults/gate_along_rc.patch`` in ``signoff/core.toml``
     - caught: the release step rises to about 0.2 LSB with the wire drawn
   * - 21
     - Pulling the PMOS gate up to VREF cannot work with VDD at 0, since the predriver's drain diode into its VDD
       well clamps it near 0.5 V, and an NMOS keep-off fights a fully-on VREF predriver.
     - breaks the supply-order fix
     - As in 14: the last PMOS-gate stage and its well on max(VDD, VREF), a non-inverting NMOS-gate stage in the
       VREF domain, and an interlock in each leg.
     - ``supply`` bench
     - see 14
   * - 22
     - The crossing "fast and hot at low supply" was listed with passives high, which repeats a known trim
       shortfall and eases the phase margin it should stress.
     - minor
     - Crossings: ss, 0 C, 1.98 V, passives high; ff, 70 C, 1.62 V, passives low; and the two passive-against-
       transistor cases.
     - ``make crossings``
     - run once; results and the items missed are in the design notes (Crossings) and ``signoff/pending``
   * - 23
     - A supply bench driven from clean sources would pass flops that wake unreset with UP and DN both high
       (1.05 mA) or UP with CLR (37 µA).
     - hides a row
     - The supply bench runs the gate-level sequencer with RST_N high, CLK stopped and every flop woken in the
       crowbar state.
     - ``supply`` bench
     - see 14
   * - 23a
     - The model, set against a core-level run with the buffer loading RC, missed by 0.58 to 0.81 LSB in fast mode:
       the buffer lags the conversion by hundreds of millivolts, an input device turns off, and the gate charge of
       the input pairs on RC moves with that imbalance and has not come back at the sample instant.
     - breaks ``model_agreement`` and the DNL between bench codes
     - Matched native source followers between the buffer's inputs and its pairs, biased so that they never slew,
       keep that charge off RC. The load mirror and the PMOS pair were made longer so that the offset row still
       holds.
     - ``model`` bench (agreement at the 16 codes in both modes, every corner); ``offset``, ``loop``, ``hold``,
       ``startup`` and ``cin`` benches
     - agreement 0.159 LSB worst (slow corner, fast mode); offset 3.62 mV; phase margin 66.4 deg
   * - 24
     - The model put the fast leg's capacitance on the line. The extracted LEG_F carries 47 to 50 fF, which the
       driver holds through every bit and returns to C only after the MSB, but the model fitted it as 71 fF of
       distributed line that trades charge with RC at every bit. Its DNL (0.425 LSB) understated the transistors'
       (0.578 LSB at tt) by about a third, while the jumps after codes 127 and 128 implied only about 22 fF.
     - the DNL limit is missed on transistors while its row passes
     - Each leg is a node of its own in the model, held by the driver through every bit and fitted from the jumps
       after codes 127 and 128 through the model's own network. The line keeps its body figure, read from the
       netlist. Each trim bit that is on sits behind its switch's resistance, and neighbouring trim plates share a
       pair term. The jumps understate the leg because they are read against V(rc) at the release instant, while
       the charging current still flows through trim bit 7's switch (815 Ω before 2.79 pF, 0.27 LSB at tt).
     - project row ``model_steps`` (the model's steps at 63/64, 127/128 and 191/192 and its largest \|DNL\| over
       the same 256 frames against the transistors', 0.1 LSB, both modes, every corner); ``core_dnl``
     - ``model_steps`` 0.082 LSB worst (slow corner, fast mode); the model's DNL 0.416 LSB, the transistors' 0.383
       LSB
   * - 25
     - The carry step was left out of reach though its cause was known: the leg's charge C_leg (b7 VREF − V(rc))
       steps every carry by about 0.012 LSB of DNL a femtofarad. ``bench_dnl`` was 0.58 to 0.67 LSB in fast mode.
     - breaks the DNL limit on transistors
     - The fast leg is a 26.4 µm PMOS in six fingers and a 4.2 µm NMOS in two (on-resistance about 1.1% of the
       path, pull-up and pull-down within 0.27% of the path at every corner), its compensation two MIMs in series
       on vmax, and the NMOS dummy is gone, so LEG_F carries 28.9 fF against 47.1 fF. The slow leg lost its dummies.
       A capacitor stepped with the MSB and a leg released after every bit were tried on ideal elements and not
       built (design notes, Carries).
     - ``bench_dnl`` and ``core_dnl`` (0.5 LSB, both modes, every corner), with the code error, power, release,
       timing, leakage, supply-order and hold rows
     - ``core_dnl`` 0.383 LSB and ``bench_dnl`` 0.365 LSB worst (slow corner); every other row met
   * - 26
     - Power took VDD from the 16 codes, which average one rising UP edge a frame against 2.25 over all codes, and
       the worst code was not printed.
     - hides a figure
     - VDD and VREF energy of every frame of the 256-code core runs, plus the sequencer's mean power from the
       whole-DAC run; the average and the worst code's total are printed, and the datasheet plots power against
       code.
     - ``dac`` bench: ``fast_power_uw`` and ``slow_power_uw`` (the locked power rows), ``*_worst_power_uw``
     - 21.34 µW (fast) and 2.84 µW (slow) at tt; code 171 back to back 25.00 µW and 3.18 µW
   * - 27
     - The hold bench converted at a fixed trim of 128 from ideal frame sources, SPEED scaled the buffer's bias
       straight from the pin while the sequencer latched it for the driver, and the crossings predated the redrawn
       fast leg and the input followers.
     - minor
     - The hold bench takes the model's trim codes and drives the core through the gate-level sequencer at 70 C
       (frame sources of the same plan elsewhere). The sequencer's ``bias_fast`` output, latched with START, sets
       the buffer's bias. ``make crossings`` was run again.
     - ``hold`` rows; the logic bench's coverage bin of SPEED changed while BUSY is high, with ``bias_fast``
       checked against the reference model; ``make crossings``
     - hold drift 0.090 LSB; the logic bench passes on the RTL and the gate netlist and fails when ``bias_fast``
       follows the pin; crossings in ``signoff/pending``
   * - 28
     - The 256-code runs start from an operating point, so the carries at run boundaries would compare frames
       with different histories.
     - hides a row
     - Each run opens with three discarded frames of the codes before its first, and code 128 is converted after
       127, 0 and 255.
     - project row ``code128_history`` (0.05 LSB)
     - 0.024 LSB worst (slow corner, fast mode)
   * - 29
     - A capacitor stepped with the MSB would also step after codes 255 and 0, where the release rows read the gate
       edges alone, and a replica of the leg cannot follow the slow line's body.
     - would break the release rows
     - Not built: the smaller legs met the DNL limit. On ideal elements a 29 fF step took the MSB term from 0.71 to
       −0.12 LSB at tt and moved codes 0 and 255 by +0.36 and −0.47 LSB.
     - design notes (Carries, attempt 2)
     - not built
   * - 30
     - A leg released at the end of every bit period has no clock edge inside a period, and a delay of kit cells
       spreads over the corners into the trim span and costs gate energy.
     - would eat the trim span and the power
     - Not built. On ideal elements a 10 ns float (fast) and a 100 ns float (slow) took the MSB term to within
       0.07 LSB.
     - design notes (Carries, attempt 3)
     - not built
   * - 31
     - CPU time: the hold bench through the sequencer, the 256-code runs at every corner and the whole macro would
       take CI past its time.
     - minor
     - Every simulation runs ngspice on one thread with KLU (its own threads had cost half again the CPU), the hold
       bench uses the sequencer only at 70 C, the hold and model benches run below the dac bench's priority, and
       ``make signoff`` runs its configurations side by side. Each run has its line in the design notes' CPU table.
     - ``.ci/run`` on a clean clone; design notes (Sign-off time)
     - ``.ci/run`` on a clean clone of commit 8251035, 26 minutes on 8 cores, SIGNOFF PASS for both configurations;
       ``signoff run signoff/bourdac.toml`` on commit b161fc2, 19 minutes and 134 minutes of CPU
   * - 32
     - Sequencer cells simulated without junctions or wire loads. With them, ``power_fast`` read 23.71 µW.
     - breaks ``power_fast``
     - Cells from their layouts, routed wire loads, period bits clocked only when changing, CODE in latches.
     - ``dac`` bench, tt
     - 21.34 µW at tt, sequencer 2.56 µW
   * - 33
     - ``rcnet.gds`` lacked the res_high_po marker and failed LVS; only its being non-empty was checked.
     - wrong handed-over file
     - Written in a Magic run of its own, and checked by DRC and LVS.
     - ``signoff run signoff/core.toml``
     - DRC and LVS pass in ``.ci/run`` on a clean clone of 217f48b
   * - 34
     - One trim code per corner was given; a code kept from another die or temperature can miss 1 LSB.
     - misleads a user
     - Documents say each die's code is found on it at its temperature.
     - documents only
     - not simulated
