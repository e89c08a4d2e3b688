Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan, and a second reading
of the plan and the specification added one case. Each finding below names its failing case, the fix taken, and the
test or run that covers it. "Status" says where that test or run stands in the current tree; an item that is not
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
     - 500 and 50 kS/s at tt (schematic); logic bench not built
   * - 2
     - Logic clocking about 19 flops each period and a 1.5 MHz buffer pushed the fast-mode total to 21.5 to
       27 µW against 22 µW.
     - breaks ``power_fast``
     - CODE, SPEED and TRIM sit in clock-gated registers loaded at START, the bit comes from a counter and a
       multiplexer, and the buffer GBW is about 1 MHz where both pairs conduct.
     - ``dac`` bench prints ``fast_ctrl_power_uw`` (ctrl's own VDD current, probed in the whole-DAC run);
       ``loop`` bench prints the buffer supply current
     - ctrl 2.20 µW, buffer and bias 3.40 µA, total 16.58 µW at tt (schematic)
   * - 3
     - The 16 function codes draw 0.73 C VREF² per frame from VREF against 1.25 C VREF² averaged over all codes,
       so power taken on them reads about 3 µW low.
     - hides a row
     - Power is the whole DAC's VDD power on the 16 codes plus VREF power averaged over all 256 codes from the
       core in the same bench. Repeated code 171 is printed as the worst case.
     - ``dac`` bench prints VDD power, VREF power on the 16 codes, the 256-code VREF mean and code 171 apart
     - VREF 4.77 µW on the 16 codes against 8.13 µW over 256 codes, fast, tt (schematic)
   * - 4
     - VOUT is still slewing when BUSY falls (code 255 after code 8 is 3.9 LSB off), so a hold window opened at
       BUSY reads settling as drift.
     - breaks ``hold_drift`` as planned
     - The hold window opens once VOUT has settled to 0.1 LSB, after the far code was converted first. VOUT
       settling is stated in the pin table (5 µs fast, 50 µs slow).
     - ``hold`` bench prints ``settle_us`` and ``drift_lsb``; ``dac`` bench prints VOUT − V(rc) when BUSY falls
     - VOUT is −233 mV off at BUSY's fall (fast, tt); settled in 4.97 µs and 0.431 LSB of drift at the fast
       corner (schematic)
   * - 5
     - With heads, poly width, tc1 and the MIM edge term the τ spread is ×1.29 and ×0.755, which left 1 to 3% of
       trim margin instead of 5%.
     - eats a margin
     - Trim ends are set by simulation at codes 0 and 255 at the slow and fast corners, with 5% margin in both
       modes.
     - ``tau`` bench at trim codes 0 and 255 at the slow and fast corners; the ``dac`` bench prints each mode's
       trim code
     - at code 0 on the slow corner τ is 5.9% (fast mode) and 6.1% (slow mode) below the τ needed, and at code
       255 on the fast corner 5.6% above it in both modes (``tau`` bench, schematic); the ``dac`` bench picks codes
       19 to 21 at the slow corner and 222 to 224 at the fast corner
   * - 6
     - With passives and transistors at opposite corners τ needs 0.70 to 1.42 of the typical C, beyond an 8-bit
       trim of ±30%.
     - breaks the crossing runs
     - The trim covers the three locked corners. The crossings are run outside CI and listed with their τ
       shortfall.
     - crossing runs of the ``tau`` bench
     - not run yet
   * - 7
     - In slow mode the ten driven sections release 0.5 to 0.8% of C into the capacitor after the MSB, which took
       the slow-mode DNL sum to 0.51 to 0.54 LSB.
     - eats the DNL margin
     - C raised from 8 to 9 pF, DNL budgeted per mode, trim picked by the largest |DNL|, C toward 10 pF as the
       lever.
     - model bench (DNL per mode, and one trim code either side of its pick)
     - model not built
   * - 8
     - The kit's res_high_po model carries only the area part of the body capacitance, and Magic extracts none
       from the body, so benches and model would see about a quarter of the line capacitance.
     - hides a row
     - The schematic carries the body capacitance as estimated parasitics at four or more points a section, in
       ``cells/rcnet_body.spice``. The drawn core is signed off on its own extracted netlist.
     - core extraction check within 20% of the hand figure; slow-mode 16 codes with and without the body file
     - schematic parasitics built; layout not built
   * - 9
     - TRIM as a static pin gave 1.0 to 1.2 LSB of DNL after a SPEED change, and a TRIM write during hold or
       mid-frame disturbed the held value.
     - breaks setpoint in use
     - TRIM is latched with START, and VOUT is valid from the end of the first frame after a SPEED or TRIM
       change.
     - ``dac`` slow run converts code 255 fast, changes SPEED and TRIM while idle, then converts code 128 slow
       (``change_fast_error_lsb``, ``change_slow_error_lsb``); logic bench case writing TRIM mid-frame
     - 0.258 and −0.108 LSB at tt (schematic); logic bench not built
   * - 10
     - The clear residual was budgeted at 0.10 LSB although an initial value is divided by 256, and the
       voltage-dependent capacitance entries were too low.
     - minor
     - Budget entries corrected (code error 0.82 LSB, DNL 0.37 LSB slow and 0.38 LSB fast).
     - model bench prints each contribution where it can be switched off
     - model not built
   * - 11
     - The whole-DAC run takes about 6 minutes a mode, so the ``dac`` bench needs 12 to 13 minutes a corner.
     - minor
     - Budget restated at 13 minutes. Both modes run side by side in the bench.
     - ``dac`` bench prints ``cpu_s``
     - 1887 s of CPU at tt, four simulations side by side; the whole CI run took about 12 minutes on 8 cores
   * - 12
     - The driver's own release charge after the MSB (gate-drain coupling of the wide leg PMOS and the leg's
       junctions) puts about +30 fC after a 1 and −12 fC after a 0 on 9 pF, a step of about 1 LSB at mid-scale
       that no trim removes.
     - breaks the DNL margin
     - Complementary dummy devices on each leg cancel the gate coupling, the residual is taken from block
       simulation, and a DNL row between adjacent bench codes is kept by the project.
     - ``bench_dnl`` row of the project (largest step between neighbouring bench codes on transistors); model term
     - dummies not built; ``bench_dnl`` met at 0.481 LSB worst (slow corner, schematic), with little margin
