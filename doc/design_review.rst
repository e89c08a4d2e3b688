Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan, and a second reading
of the plan and the specification added one case. The first cut (every block on transistors, schematic netlists)
was reviewed from its netlists, benches and waveforms, which gave findings 12 to 18, and the plan's changes were read
once more against the specification, which gave findings 19 to 23. The model's first comparison with the core
gave finding 24. Each finding below names its failing case, the
fix taken, and the test or run that covers it. "Status" says where that test or run stands in the current tree; an item that is not
built yet is also listed in ``signoff/pending``.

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
     - 500 and 50 kS/s at every corner (extracted core); the logic bench's back-to-back cases pass on the RTL and
       the gate netlist
   * - 2
     - Logic clocking about 19 flops each period and a 1.5 MHz buffer pushed the fast-mode total to 21.5 to
       27 µW against 22 µW.
     - breaks ``power_fast``
     - CODE, SPEED and TRIM sit in clock-gated registers loaded at START, the bit comes from a counter and a
       multiplexer, and the buffer GBW is about 1 MHz where both pairs conduct.
     - ``dac`` bench prints ``fast_ctrl_power_uw`` (ctrl's own VDD current, probed in the whole-DAC run);
       ``loop`` bench prints the buffer supply current
     - ctrl 2.41 µW, total 21.02 µW at tt (extracted core, run on commit 36fcd46, with the buffer's input
       followers)
   * - 3
     - The 16 function codes draw 0.73 C VREF² per frame from VREF against 1.25 C VREF² averaged over all codes,
       so power taken on them reads about 3 µW low.
     - hides a row
     - Power is the whole DAC's VDD power on the 16 codes plus VREF power averaged over all 256 codes from the
       core in the same bench. Repeated code 171 is printed as the worst case.
     - ``dac`` bench prints VDD power, VREF power on the 16 codes, the 256-code VREF mean and code 171 apart
     - VREF 4.89 µW on the 16 codes against 8.32 µW over 256 codes, fast, tt (extracted core)
   * - 4
     - VOUT is still slewing when BUSY falls (code 255 after code 8 is 3.9 LSB off), so a hold window opened at
       BUSY reads settling as drift.
     - breaks ``hold_drift`` as planned
     - The hold window opens once VOUT has settled to 0.1 LSB, after the far code was converted first. VOUT
       settling is stated in the pin table (5 µs fast, 50 µs slow).
     - ``hold`` bench prints ``settle_us`` and ``drift_lsb``; ``dac`` bench prints VOUT − V(rc) when BUSY falls
     - settled within 3.06 µs (fast mode) and 18.5 µs (slow mode) at every corner; 0.196 LSB of drift at the fast
       corner (extracted core)
   * - 5
     - With heads, poly width, tc1 and the MIM edge term the τ spread is ×1.29 and ×0.755, which left 1 to 3% of
       trim margin instead of 5%.
     - eats a margin
     - Trim ends are set by simulation at codes 0 and 255 at the slow and fast corners, with 5% margin in both
       modes.
     - ``tau`` bench at trim codes 0 and 255 at the slow and fast corners; the ``dac`` bench prints each mode's
       trim code
     - at code 0 on the slow corner τ is 6.5% (fast mode) and 6.9% (slow mode) below the τ needed, and at code
       255 on the fast corner 9.3% and 8.9% above it (``tau`` bench, extracted core); the model picks codes 24
       and 25 at the slow corner and 207 and 208 at the fast corner
   * - 6
     - With passives and transistors at opposite corners τ needs 0.70 to 1.42 of the typical C, beyond an 8-bit
       trim of ±30%.
     - breaks the crossing runs
     - The trim covers the three locked corners. The crossings are run outside CI and listed with their τ
       shortfall.
     - crossing runs of the ``tau`` bench
     - code 255 is 0.6% short at ss, 0 C, 1.62 V with passives low, and code 0 is 2.8% over at ff, 70 C, 1.98 V
       with passives high (extracted core); listed in ``signoff/pending``
   * - 7
     - In slow mode the ten driven sections release 0.5 to 0.8% of C into the capacitor after the MSB, which took
       the slow-mode DNL sum to 0.51 to 0.54 LSB.
     - eats the DNL margin
     - C raised from 8 to 9 pF, DNL budgeted per mode, trim picked by the largest \|DNL\|, C toward 10 pF as the
       lever.
     - model bench (DNL per mode at the trim it picks)
     - largest \|DNL\| 0.407 LSB (slow corner, slow mode, model)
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
     - −0.048 and 0.038 LSB at tt (extracted core); the logic bench's cases of TRIM, CODE and SPEED changing
       during a frame pass
   * - 10
     - The clear residual was budgeted at 0.10 LSB although an initial value is divided by 256, and the
       voltage-dependent capacitance entries were too low.
     - minor
     - Budget entries corrected (code error 0.82 LSB, DNL 0.37 LSB slow and 0.38 LSB fast).
     - model bench prints each contribution where it can be switched off
     - printed at every corner; the line charge at release dominates (Linearity in the datasheet)
   * - 11
     - The whole-DAC run takes about 6 minutes a mode, so the ``dac`` bench needs 12 to 13 minutes a corner.
     - minor
     - Budget restated at 13 minutes. Both modes run side by side in the bench.
     - ``dac`` bench prints ``cpu_s``
     - 3901 s of CPU at tt on the extracted core, with the model's block simulations (run on commit 36fcd46)
   * - 12
     - Release step. At the end of the MSB period the 1.8 V rise of the 32 µm leg PMOS gate had no path but the
       line into C: V(RC) jumped by +0.23 LSB after code 255 and −0.08 LSB after code 0 (fast, tt), and the leg's
       junctions added about 0.4 LSB that depends on the code. The bisection on code 128 hid it by detuning T/τ
       by about 0.25%.
     - breaks the DNL row once extraction adds leg capacitance
     - The fast leg is sized to its 1% on-resistance budget, and each leg's gate edges at release are taken back
       by an edge that follows the release (an NMOS dummy on each leg, a PMOS dummy on the slow leg and a small MIM
       capacitor from the fast leg to an inverter on VREF). The code-dependent part is printed for the model.
     - ``release`` bench: jumps after codes 255 and 0 and their difference in each mode at every corner, held by
       the project's rows (0.1 LSB each jump, step 0.1 LSB fast and 0.05 LSB slow), ten mismatch samples at tt,
       the code-dependent part at codes 127 and 128; the same step rows in ``signoff/core.toml`` on the extracted
       core; ``bench_dnl``
     - met on the extracted core at every corner (fast jumps 0.092 LSB, fast step 0.095 LSB, slow step 0.023 LSB worst); ``bench_dnl`` missed at 0.57 to 0.67 LSB and listed, see the design notes (Conversion); the model carries the line charge returned at release
   * - 13
     - An unselected trim group's bottom plate floats. A slow frame of code 255 at trim 224 and then a fast frame
       of code 8 at trim 222 (bit 5 turned off) drove that plate below VSS at the next clear, and its switch
       leaked into RC: +1.51 LSB over 100 µs at the fast corner.
     - breaks ``hold_drift`` in use
     - Every trim switch closes with the clear switch in the clear period, so each frame starts with empty plates
       (``trim_sw = trim_q | clr`` in the sequencer).
     - ``hold`` bench case of the mode change, held by the project's row ``hold_drift_mode_change`` (0.5 LSB) at
       every corner
     - 0.080 LSB worst (fast corner, extracted core)
   * - 14
     - With VDD at 0 and VREF at 1.2 V through 20 Ω both fast-leg devices conducted: 1.05 mA from VREF.
     - breaks the macro in use
     - The last PMOS-gate stage sits on max(VDD, VREF) from a well-switch pair, the NMOS-gate stages are in the
       VREF domain and give 0 for an unpowered input, and each leg is interlocked (the PMOS needs UP high with DN
       and CLR low, the NMOS needs DN high with UP low). RST_N is held low while VDD ramps.
     - ``supply`` bench, held by the project's row ``supply_order`` (0.1 µA) at every corner
     - 0.065 µA worst (tt, extracted core); 1.05 mA in the first cut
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
     - 3.06 µs (fast mode) and 18.5 µs (slow mode) worst, met at every corner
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
   * - 24
     - The model, set against a core-level run with the buffer loading RC, missed by 0.58 to 0.81 LSB in fast mode:
       the buffer lags the conversion by hundreds of millivolts, an input device turns off, and the gate charge of
       the input pairs on RC moves with that imbalance and has not come back at the sample instant.
     - breaks ``model_agreement`` and the DNL between bench codes
     - Matched native source followers between the buffer's inputs and its pairs, biased so that they never slew,
       keep that charge off RC. The load mirror and the PMOS pair were made longer so that the offset row still
       holds.
     - ``model`` bench (agreement at the 16 codes in both modes, every corner); ``offset``, ``loop``, ``hold``,
       ``startup`` and ``cin`` benches
     - agreement 0.206 LSB worst (fast corner, fast mode); offset 3.62 mV; phase margin 66.4 deg (run on commit
       36fcd46)
