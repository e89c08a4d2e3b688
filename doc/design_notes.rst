Design notes
============

Each entry records a failure met during design, its cause and the fix. Figures come from the run named in the
entry and are schematic-level unless stated otherwise.

Core
----

Trim ends
   The base capacitor was first checked against the trim codes that the ``dac`` bench picks at the slow corner (19 to
   21 of 255). A base of 28.75 x 28.75 um per square was tried to move them further from code 0, but the ``tau``
   bench then put the fast corner only 4.6% inside code 255. The base stayed at 29 x 29 um per square, with the slow
   corner 5.9 to 6.1% and the fast corner 5.6% inside the trim ends in both modes (``tau`` bench at codes 0 and 255,
   schematic). On the extraction with the smaller legs the slow corner lies 6.2% and 6.4% inside code 0 and the fast
   corner 9.7% and 9.6% inside code 255 (Layout, trim ends table).

Carries
   After the MSB period the fast leg floats, and its charge C_leg (b7 VREF - V(rc)) reaches C through the first line
   section. In slow mode the ten driven sections and the slow leg do the same. The part b7 C_leg VREF steps every
   carry, and no trim removes it. The figures below take it as the MSB term s = d128 - d64 - d192, where dN is the
   change in code error from code N - 1 to code N, from core runs of the codes 62 to 64, 126 to 128 and 190 to 192
   back to back (``bourdac.frames.core_errors``, core with buffer and bias, extracted). T/τ moves d64, d128 and d192
   by a/2, a and a/2, so the best trim code leaves about s/3 on each carry. One trim code moves d128 by about
   0.45 LSB, so the best code gives between s/3 and about s/3 + 0.15 LSB.

   On commit 839aa44 LEG_F held 47.1 fF (AC at 10 kHz into LEG_F with both legs off and RC held at 0.6 V, tt,
   extracted). Of this, 12.6 fF was the pmos, 10.5 fF the compensation MIM, 6.7 fF the nmos dummy, 4.3 fF the nmos
   and 10.5 fF wiring. Magic gives a dummy whose source and drain both lie on a leg the whole diffusion of its type on
   that leg as its source area, so the dummy carried about 2.4 um² of n junction that is drawn in the leg nmos. A
   capacitor of 10 fF added to LEG_F of that extraction raised s by 0.29 LSB at tt in fast mode.

   1. Smaller legs (commit 680ed0e). The pull-up and pull-down skew bounds the fast leg. From tt to the slow and fast
      corners the pmos's on-resistance moves by +26% and -21%, while an nmos of wide fingers stays within 2%
      (operating points of single devices at 10 mV), so their difference grows with the leg's resistance. By hand, on
      an ideal relaxation with one trim for both edges, a skew of 0.3% of the path gives 0.18 LSB of INL and 1% gives
      0.59 LSB. The fast pmos is now 26.4 um in six fingers and the nmos 4.2 um in two (352 and 392 ohm at tt,
      schematic). The skew that the model fits (r_up - r_down over the path) is +0.02%, +0.27% and -0.22% at tt, slow
      and fast, against +0.29%, +0.48% and +0.11% before (``signoff sim signoff/bourdac.toml model``).

      Two 2 x 2.8 um MIMs in series on ``vmax`` take back the pmos's release charge with 7.0 fF on the leg, against
      10.5 fF for one MIM on VREF. ``vmax`` follows VDD, which rises from the slow to the fast corner as the pmos's
      own charge does, so the jump after code 255 spans -0.065 to +0.032 LSB over the corners against -0.092 to
      +0.088 LSB before. Without the nmos dummy the nmos's own release charge gives -0.035 to -0.047 LSB after code
      0. The slow leg lost both dummies and has a 2.6 um pmos and a 0.5 um nmos. At that width the nmos's resistance
      rises by 21% at the slow corner, close to the pmos's 27%, so the slow path's fitted skew stays within 0.16%.
      Its track lies 2.5 um above the nearest body track instead of 1 um. LEG_F now holds 28.9 fF (8.9 fF pmos,
      7.0 fF MIMs, 2.4 fF nmos, 7.6 fF wiring) and LEG_S 30.1 fF against 41.9 fF, both by the AC method above, which
      on LEG_S includes about 17 fF of the driven line seen from its end (by hand).

      The trim steps were 16.5 to 45.9 fF, because a trim switch and its sheet hold off a larger share of the units
      of a small group, and one code across a carry of the trim moved d128 by up to 0.9 LSB. The groups of bits 0 to
      4 now have units of 3.46, 3.22, 3.13, 3.09 and 3.07 um against 3.05 um above, and every step lies between 20.0
      and 23.0 fF.

      The table gives s and the largest step between neighbouring codes in three runs, all on the extracted core, in
      LSB. Before is the core run of the ``model`` bench at the model's trim code on commit 839aa44 (16 codes). Best
      is the best of three trim codes around the model's in core runs of the 9 codes on commit 680ed0e. The last
      column is the ``dac`` bench at the model's trim code on commit 680ed0e (``signoff sim signoff/bourdac.toml dac
      --corner CORNER``, the whole DAC on the 16 codes).

      .. list-table::
         :header-rows: 1

         * - Corner, mode
           - s before
           - Step before
           - s, best code
           - Best code and step
           - Model's code and bench_dnl
         * - tt, fast
           - 1.16
           - 0.577
           - 0.73
           - 94: 0.305
           - 95: 0.431
         * - tt, slow
           - 1.12
           - 0.439
           - 0.84
           - 96: 0.284
           - 96: 0.285
         * - slow, fast
           - 1.14
           - 0.654
           - 0.78
           - 21: 0.391
           - 21: 0.300
         * - slow, slow
           - 1.31
           - 0.481
           - 0.99
           - 23: 0.365
           - 23: 0.365
         * - fast, fast
           - 1.07
           - 0.570
           - 0.68
           - 203: 0.357
           - 204: 0.510
         * - fast, slow
           - 0.92
           - 0.479
           - 0.68
           - 205: 0.238
           - 206: 0.371

      At the model's trim codes the ``bench_dnl`` row is met everywhere except at the fast corner in fast mode, 0.510
      LSB at code 204, where code 203 gives 0.357 LSB. In fast mode the model's code lies one above the best at tt and
      at the fast corner. Over the 16 codes the largest code error is 0.245 LSB (fast) and 0.252 LSB (slow) at tt,
      0.289 and 0.286 LSB at the slow corner and 0.427 and 0.264 LSB at the fast corner, and the power at tt is 20.83
      uW in fast mode and 2.74 uW in slow mode (``dac`` bench, same runs). On the same commit the model's agreement
      with the core is 0.258 LSB in fast mode at the slow corner (code 191), over the 0.25 LSB of ``model_agreement``,
      against 0.186 LSB on commit 839aa44 (``signoff sim signoff/bourdac.toml model --corner slow``). The model still
      takes the leg's charge as line capacitance (26.0 fF at the slow corner against 66.5 fF before).

   2. Replica capacitor stepped with the MSB, not built. An ideal 29 fF capacitor from RC to a source that steps by
      -VREF/2 after a release that ends a 1 and by +VREF/2 after one that ends a 0, 0.3 of a period after the release,
      took s at tt in fast mode from 0.71 to -0.12 LSB at trim code 95. It leaves the gain term, so the code errors at
      trim 95 became +0.36 LSB at code 0 and -0.47 LSB at code 255 (scratch core run on commit 680ed0e). Its own step
      is about ∓0.4 LSB after codes 255 and 0 (by hand), inside the half period over which the release rows read their
      jumps, so those rows would have to end before its edge. It needs that change to the ``release`` bench, a latch
      in the driver that keeps which leg was released, a delay of kit cells to its edge, and a replica of the leg's
      junctions and overlaps to follow the corners. In slow mode most of the charge lies in the line's poly body,
      which a replica of the leg does not follow.
   3. Leg released at the end of every bit period, not built. With the fast leg floated for 10 ns at the start of
      every bit period and the slow leg for 100 ns (ideal UP and DN, scratch core runs at tt on commit 680ed0e), s was
      -0.06 to +0.07 LSB in fast mode at trim codes 70 to 80 and 0.004 LSB in slow mode at trim code 76. The driver
      sees no edge between two equal bits, so the float needs a timing source at every bit boundary from the
      sequencer. A delay of kit cells spreads by 1.5 to 2 times over the corners, and that spread enters the trim
      span, which moves by about 20 codes for a float of 5% of the period. Every floated bit also costs two gate
      edges of the leg.

Layout
------

The core is drawn by ``layout/core.tcl`` from the PDK's Magic generators (``make layout``). The 44 line devices
stand side by side at a 1 um pitch and are joined alternately at their top and bottom heads, with the RC tap on the
bottom jumper after the fourth device. The base capacitor (2 x 2 squares, side ``base_side``) and the eight trim
groups hang from one metal4 bus that carries RC. Each trim group is one generator array whose bottom plates are
joined by a metal3 sheet and reach their switch on a row below. The clear switch sits beside the tap
(``doc/core_layout.png``, made by ``make doc/core_layout.png``). C can be raised through ``base_side`` up to the
generator's 30 um, beyond that through ``base_columns`` and ``base_rows``.

The driver is drawn from a device table, one row per leg at each end of the line. Each row starts with its leg
devices next to the line, then a gap for the clear link, then the gate stages with the pmos-gate chain first. A
multi-finger device of ``cells/driver.spice`` is drawn as fewer, wider copies, which LVS merges. Drain and source
reach their nets from lanes beside each device and the gate from its upper pad. Neighbours that face each other on
one net share their lane, so the series nodes of the NOR stacks need no track.

The devices on LEG_F are drawn instead as one generator device each, with the generator's fingers, so that
neighbouring fingers share their drain: the pmos as 6 fingers of 4.4 um and the nmos as 2 fingers of 2.1 um, so
that every drain strip lies between two fingers. Every strip on LEG_F takes a via to one metal2 bar through the middle of the devices,
and the bar drops on metal3 straight to the line's end, east of every body tie. The source strips meet a second bar
that ends in the lane on the far side. Metal1 covers only the half of each strip that meets its bar. The gate
contacts of odd and even fingers lie at opposite ends at l=0.18, so both rows are joined by bars and a rail inside
the guard ring. The compensation capacitor on the leg stands beside the leg pmos, flipped so that its bottom
plate's metal4 strip faces away from the leg. Its top plate reaches the bar on metal4 through a stack 2 um off the
plate, and its bottom plate reaches the gpfm slot on metal3. The second capacitor follows, with its top plate rising
to the gpfm slot on metal4 and its bottom plate to the gpfc slot on metal3, 1.2 um apart so that their via stacks
clear each other, and then the switch that empties gpfm. gpfc and gpfm therefore stay in the driver row, away from RC
and the line.

The slow leg runs from the lanes of its two devices on its own metal2 track 3.5 um under the row's centre, 2.5 um
above the nearest body track, and from there on metal3 to the line's end, so no switching track or stripe crosses a
leg. The supplies (VSS, VDD, VREF and vmax) run the whole width above both rows
and the body ties below them. The other nets of a row share slots above the supplies, each track only as long as
its stripes, and the weakest gate-stage nodes take the lowest free slot. Two slots lie under the supplies and pass
over the row. A net takes them only when each gate it drives has its pad below the slot. The clear input reaches the
clear switch's gate on metal2 under the line from the gap of each row. The decoupling capacitor of vmax sits under
the west end of the fast row.

``make extracted`` runs ``signoff extract`` with Magic's own netlist and adds the line's body capacitance with
``layout/body.py``. At each device end it places half of the perimeter part and of the sliver between the drawn
0.35 um and the model's weff, with ``sw_fox_poly_cap`` as the multiplier ``m`` because sign-off reads a capacitor's
value only as a plain number.

.. list-table:: Drawn core with the smaller legs (extracted, commit 680ed0e)
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - DRC (KLayout deck and Magic's full rules), LVS, planted layout fault
     - clean, fault caught
     - ``signoff run signoff/core.toml``
   * - Core bounding box
     - 38,937 um²
     - same
   * - Line capacitance to substrate on the slow path
     - 53.8 fF (12.7 fF in the model, 41.2 fF added), 14.5% over the 47 fF hand figure
     - ``pytest tests/test_extract.py`` on ``build/body/core.spice``
   * - Trim step between neighbouring codes
     - 20.0 to 23.0 fF
     - AC at 10 kHz into RC held at 0.6 V, one trim bit at a time, tt, on ``build/body/core.spice``
   * - Wiring from RC to VSS
     - 312.8 fF
     - ``build/extracted/core.spice``
   * - Wiring from DN_F to UP_F
     - 0.68 fF
     - same
   * - Wiring on LEG_F (2.73 fF to VREF, 3.58 fF to VSS, 1.25 fF to gate nets)
     - 7.6 fF
     - same
   * - Coupling from the planted gate wire to RC
     - 13.5 fF (none without the fault)
     - ``make extracted`` on a copy with ``tests/faults/gate_along_rc.patch``

.. list-table:: Wiring capacitance of each switching net to the legs and RC (``Cw`` of ``build/extracted/core.spice``, commit 680ed0e), fF
   :header-rows: 1

   * - Net
     - LEG_F
     - LEG_S
     - RC
   * - gpf
     - 0.720
     - 0
     - 0
   * - gpfm
     - 0.856
     - 0
     - 0
   * - gpfc
     - 0
     - 0
     - 0
   * - gnf
     - 0.229
     - 0
     - 0
   * - gps
     - 0
     - 0.092
     - 0
   * - gns
     - 0
     - 0.055
     - 0
   * - vmax
     - 0.004
     - 0
     - 0
   * - CLR
     - 0.008
     - 0.016
     - 0.539
   * - UP_F, DN_F, UP_S, DN_S
     - 0
     - 0
     - 0

The coupling of a gate net to its leg lies within the leg devices, between the gate and the drain metal of each
finger. The coupling of gpfm to LEG_F is the fringe of the capacitor on the leg beyond the device, and it acts with
that capacitor. CLR couples to RC mainly in the clear switch itself. It is static at every release, because the clear period
ends 200 ns before a conversion starts.

The 0.31 pF from RC to VSS is Magic's metal4 over metal3 inside the base capacitor, that is the top plate's metal4
over its own bottom plate. A single 20 x 20 um MIM extracted alone gives 35.8 fF between its plates beside the
800 fF device, about 0.09 fF/um², and the figure scaled with the base area when ``base_side`` went from 29 to
27.8 um. It is metal only and does not vary with voltage. The only voltage-dependent capacitance on RC is the clear
switch's drain junction, which the device model carries. Because the wiring lies under the plate itself it was not
reduced, and the base was sized with it. With the fringe of the trim groups it also gives each trim unit about 8%
more than the schematic.

.. list-table:: Trim ends on the extraction, ``signoff sim signoff/bourdac.toml tau --corner slow,fast --at trim=0,255 --at speed=0,1`` on commit 680ed0e
   :header-rows: 1

   * - Case
     - tau_ns
     - Needed
     - Margin
   * - slow corner, code 0, fast mode
     - 270.6
     - 288.5
     - 6.2% under
   * - slow corner, code 0, slow mode
     - 2701
     - 2885
     - 6.4% under
   * - fast corner, code 255, fast mode
     - 316.4
     - 288.5
     - 9.7% over
   * - fast corner, code 255, slow mode
     - 3162
     - 2885
     - 9.6% over

.. list-table:: Release rows on the extraction, ``signoff sim signoff/bourdac.toml release --corner tt,slow,fast`` on commit 680ed0e (LSB, timing in ns, leakage in pA)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - fast_jump_one_lsb
     - 0.026
     - 0.065
     - 0.032
     - 0.1
   * - fast_jump_zero_lsb
     - 0.041
     - 0.035
     - 0.047
     - 0.1
   * - fast_step_lsb
     - 0.015
     - 0.030
     - 0.079
     - 0.1
   * - slow_jump_one_lsb
     - 0.033
     - 0.035
     - 0.035
     - 0.1
   * - slow_jump_zero_lsb
     - 0.006
     - 0.005
     - 0.007
     - 0.1
   * - slow_step_lsb
     - 0.039
     - 0.041
     - 0.042
     - 0.05
   * - fast_jump_127_lsb (no row)
     - -0.099
     - -0.029
     - -0.129
     - 
   * - fast_jump_128_lsb (no row)
     - 0.053
     - -0.061
     - 0.133
     - 
   * - slow_jump_127_lsb (no row)
     - -0.547
     - -0.599
     - -0.467
     - 
   * - slow_jump_128_lsb (no row)
     - 0.579
     - 0.635
     - 0.499
     - 
   * - fast_msb_one_ns
     - 0.033
     - 0.018
     - 0.007
     - 0.1
   * - fast_msb_zero_ns
     - 0.054
     - 0.011
     - 0.061
     - 0.1
   * - hold_leak_pa
     - 9.7
     - 8.7
     - 27.8
     - 150 (fast)

Over ten mismatch samples at each corner fast_step_lsb ranges from 0.012 to 0.016 LSB at tt, 0.030 to 0.033 LSB at
the slow corner and 0.077 to 0.080 LSB at the fast corner (``release_fast_step_mismatch``, limit 0.1 LSB). Note that
the samples' release timing, which has no mismatch row, reaches 0.106 ns (fast_msb_one_ns) and 0.100 ns
(fast_msb_zero_ns) at the slow corner, against 0.079 and 0.067 ns at tt. The jumps after codes 127 and 128 are read
against V(rc) at the release instant, while the charging current still flows through the trim switch of bit 7, so
they show only part of the leg's charge (see Core, Carries).

The compensation is sized on the extraction, which adds 0.72 fF from gpf to LEG_F inside the leg pmos. The schematic
alone therefore over-compensates, with a jump after code 255 of -0.064 LSB at tt against -0.026 LSB on the
extraction. At tt the schematic gives 0.004 ns for fast_msb_one_ns and 0.053 ns for fast_msb_zero_ns
(``release --schematic``). Every bench simulates the core from its extraction.

Removing the body capacitance from ``cells/rcnet.spice`` moved tau_ns of the ``tau`` bench at tt from 307.11 ns to
305.73 ns (``signoff sim signoff/bourdac.toml tau --corner tt``, schematic).

Release timing of the fast pmos gate
   The first redraw gave every net of a row a metal2 track over the whole row. On its extraction fast_msb_one_ns of
   the ``release`` bench came to 0.337 ns at tt against 0.037 ns on the schematic. Tracks cut to the span of their
   stripes gave 0.294 ns, slots shared between nets with the series nodes of the stacks joined at the row 0.217 ns,
   and neighbours sharing lanes with the weakest nodes in the lowest slots 0.145 ns. Keeping each gate chain together
   gave 0.170 ns. A probe of that layout showed the rise of ponf, pulled up through the three series PMOS of the
   NOR, taking 0.28 ns against 0.11 ns on the schematic, with 9.1 fF of wiring on the node. Two slots under the
   supplies then gave 0.126 ns and the NOR's load inverter sharing a lane with the stack 0.120 ns, with 5.7 fF left
   on ponf. The row was still missed on the extraction (0.122 ns at tt, 0.115 ns at the slow corner, 0.070 ns at the
   fast corner), because the stack's 1.26 um PMOS took about 0.06 ns of the 0.1 ns already on the schematic. With the
   stack at 2.52 um the turn-on overtook the turn-off, whose upfb edge now drove the larger gates from the minimum
   inverter, and the slow corner gave 0.078 ns. At 1.89 um the rows give 0.033 ns at tt, 0.010 ns at the slow corner
   and 0.007 ns at the fast corner, with 5.8 fF of wiring on ponf. The NOR's nmos were left at 0.42 um, since the fall
   of ponf was never the late edge (``release`` bench, extracted).

Fast jump after code 255 on the extraction
   On the first extraction with the MIM in the fast row (2 x 2.1 um, nmos dummy 3/0.18), fast_jump_one_lsb came to
   0.140 LSB and fast_step_lsb to 0.110 LSB at the fast corner, against 0.095 LSB and 0.065 LSB on the schematic, and
   the slow corner moved by the same 0.04 LSB (``release`` bench). The cause is the 0.80 fF from gpf to LEG_F inside
   the five copies of the leg pmos. With that capacitor taken out of a copy of the extraction, the jump at the fast
   corner fell to 0.104 LSB. It lies between the generator's gate and drain columns, so it is part of the drawn
   device. Drain and source vias over 40% of the width cut it only to 0.67 fF while adding local interconnect
   resistance in series with the leg, and shorter lanes changed nothing, so the drawing was kept.
   A larger MIM lowers the jump by the same amount at every corner, because the DAC capacitor follows the same
   corner. At 2 x 2.55 um the jump after code 255 was 0.085 LSB at the fast corner and -0.102 LSB at the slow corner,
   with a step of 0.108 LSB there. The MIM was then set to 2 x 2.48 um and the nmos dummy to 2.25/0.18, which lowers
   the jump after code 0 by about 0.02 LSB. The fingered leg below needed the MIM at 2 x 2.3 um.

Capacitance of the fast leg
   After the MSB period LEG_F floats at VREF or 0 and shares its charge with C through the first line section, which
   gives a step at mid-scale that no trim removes. The ``release`` bench reports it as fast_jump_127_lsb and
   fast_jump_128_lsb. They were -0.20 and +0.19 LSB at tt on the schematic and -0.626 and +0.600 LSB on the
   extraction, so C_leg was about three times the schematic's. LEG_F then carried 25.4 fF of wiring (12.2 fF to VSS
   along a 60 um metal2 track beside the VSS body track, 10.8 fF to VREF from the source lanes beside the drain
   lanes), and the leg pmos, drawn as five single-finger copies, had 10 um² and 73 um of drain.

   The leg devices are now generator devices with shared drains on one metal2 bar, dropped straight to the line's
   end. With full metal1 on the strips and the MIM at 2 x 2.48 um the wiring fell to 14.3 fF and the jumps to
   -0.369 and +0.326 LSB at tt, but the jump after code 255 became -0.111 LSB and the fast step -0.113 LSB at the slow
   corner, because the lower leg capacitance left the MIM over-compensating. Metal1 on only the half of each strip
   that meets its bar took the wiring to 10.8 fF (3.7 fF to VREF, 4.6 fF to VSS), and the MIM at 2 x 2.3 um centred
   the jump after code 255 between the corners (-0.092 LSB slow, +0.088 LSB fast). The pmos drain is now 5.98 um²
   and 42.4 um, as on the schematic. The jumps after codes 127 and 128 are -0.311 and +0.287 LSB at tt, about 1.5
   times the schematic's (``release`` bench, extracted, table above). gpf couples 0.90 fF to LEG_F against 0.81 fF
   before. The nmos dummy was left at 2.25/0.18, since the jump after code 0 stays under 0.01 LSB.

   The local interconnect below the uncovered half of each strip is in series with the leg. By hand it adds a few
   tens of ohms to the 265 ohm pull-up and pull-down, which the extraction does not carry (capacitance only).
   Magic gives the nmos dummy's source the whole leg's n diffusion (as=2.44 ps=18.3), so the extracted leg holds
   more junction than is drawn. The slow leg is still drawn as before.

NMOS chain next to the legs
   With the NMOS gate chain placed next to the legs, gnf shrank from 60 fF to 27 fF of wiring, but fast_step_lsb rose
   to 0.105 LSB at tt and fast_msb_one_ns to 0.155 ns, because gpf and the pmos chain moved away. The order was taken
   back.

Leg devices drawn finger by finger
   With each finger of the leg devices drawn as its own copy (18 NMOS of 0.42 um), gnf carried 0.93 fF to LEG_F and
   fast_step_lsb reached 0.103 LSB at the slow corner. The legs were then drawn as two NMOS of 3.78 um, five PMOS of
   7 um and two dummy PMOS of 7 um, which gave 0.22 fF from gnf to LEG_F and 0.081 LSB at the slow corner. The dummy
   widths of ``cells/driver.spice`` were not changed.

Gate stages without the lower gate contact
   Drawing the driver's devices without the lower gate contact, to take its pad off the gate-stage nodes, moved the
   generator's geometry under the fixed lanes. KLayout and Magic found metal1 spacing and area errors and LVS lost
   the bodies, so the contact was kept.

Decoupling capacitor of vmax against the supply columns
   The MIM of vmax first sat 1.1 um under the vmax body track, too close to the metal3 columns of the other supplies
   (capm.11 in Magic, capm.2b_a in KLayout). It now sits 2.6 um under it.

Clear link of the slow row
   LVS first found the CLR gates of the slow row apart from the port, because both clear links were taken to the fast
   row's slot. Each link now goes to its own row's slot.

Trim code 0 above the slow-corner tau
   On the first extraction with the repaired driver, trim code 0 at the slow corner gave tau_ns of 290.6 in fast mode
   and 2927.6 in slow mode (``tau`` bench), above the 288.5 ns and 2885 ns needed, because of the 0.34 pF of wiring
   from RC to VSS and the fringe of the trim groups. The base squares went from 29 um to 27.8 um.

The RC network's own GDS drawn as generic poly
   ``make layout`` wrote ``rcnet.gds`` after ``core.gds`` in the same Magic run, and Magic put the rpm marker
   (GDS 86/20) of the res_high_po devices only into the run's first ``gds write``: written first, ``rcnet.gds`` kept
   it and ``core.gds`` lost it. Read back, the 44 line devices of ``rcnet.gds`` were res_generic_po of w 0.35, l 7.07,
   about 4.6 kohm a section against 32 kohm, and it failed LVS against ``cells/rcnet.spice``. Only its being non-empty
   was checked. ``signoff/core.toml`` now runs DRC and LVS on it as the cell ``rcnet`` (the check failed on 39c2767),
   and ``layout/rcnet.tcl`` writes it from ``rcnet.mag`` in a Magic run of its own (3578fe4). ``core.gds`` is the same
   on every layer as before, by an XOR in KLayout; the rcnet cell of ``core.gds`` and ``rcnet.gds`` XOR to nothing.

Generated cells read back at twice their size
   A second Magic run in the same folder read the generated cells of the first run back with a scale factor of 2, and
   every placement came out wrong. ``make layout`` empties ``build/layout`` first.

Kit generators broken by a drawing procedure
   A drawing procedure named ``switch`` replaced Tcl's own ``switch``, which the kit's generators use, and the first
   device failed to draw. Every procedure of the script now has a two-word name.

MIM plate spacing at the tap
   The via stack that takes RC down to the bus first sat 1.07 um from the base capacitor's bottom plate and 1.3 um
   from its MIM layer, against 1.2 um (capm.2b_a) and 1.34 um (capm.11). The stack was moved 1.25 um up and the bus
   widened to 2.6 um to meet it.

Metal1 area of the lower gate pad
   The generator's lower gate contact of a 1 um switch carries 0.067 um² of metal1, under the 0.083 um² of met1.6.
   The trim and clear switches are drawn without it, and the driver widens its lower pads to 0.6 um.

Ground joined only through the substrate
   LVS first found the clear switch's source joined to VSS only through the substrate, because the metal3 link from the
   rail ended 0.6 um short of the base's bottom plate. The link now overlaps the plate by 0.5 um.

Driver
------

Each leg is one pmos from VREF and one nmos to VSS, both at l=0.18. The pmos gate is made by a NOR of the inverted UP,
DN and CLR in the VDD domain, two buffer stages and a last inverter on ``vmax``, the larger of VDD and VREF from a
pair of cross-coupled pmos switches with a 0.8 pF MIM capacitor. The nmos gate is a NOR of the inverted DN and UP
followed by two inverters on VREF. The pmos can therefore conduct only with UP high and DN and CLR low, the nmos only
with DN high and UP low, and an unpowered VDD side leaves both off.

The charge that the fast pmos's gate edge leaves on the leg at release is taken back by an edge that follows the
release. Two 2 x 2.8 um MIM capacitors in series run from the leg to a minimum inverter on ``vmax`` driven from the
pmos gate, and a minimum nmos on CLR empties their common node in every clear period. The nmos's own release charge
and that of the slow leg are left uncompensated, because a dummy's channel and junction on the leg cost more at the
carries than they save at the release (see Core, Carries). The cell holds 60 devices.

.. list-table:: Leg devices and their on-resistance, ``signoff sim signoff/bourdac.toml release --schematic --corner tt`` on commit 680ed0e (schematic)
   :header-rows: 1

   * - Leg
     - pmos
     - nmos
     - Compensation
     - Pull-up
     - Pull-down
   * - fast
     - 26.4/0.18, 6 fingers
     - 4.2/0.18, 2 fingers
     - two MIMs of 2 x 2.8 um in series
     - 352 ohm
     - 392 ohm
   * - slow
     - 2.6/0.18
     - 0.5/0.18
     - none
     - 3.57 kohm
     - 3.77 kohm

Release charge of the first cut
   At the end of the MSB period the 1.8 V rise of the 32 um pmos gate coupled into the leg, which then had no path
   but the line into C. V(RC) jumped by +0.23 LSB after code 255 and -0.08 LSB after code 0 in fast mode at tt. With
   the first compensation (a 2 x 2.1 um MIM and a 3/0.18 nmos dummy) and the fast leg at its 1% on-resistance
   budget, the ``release`` bench gave jumps of at most 0.095 LSB and a release step of at most 0.090 LSB in fast
   mode, and jumps of at most 0.013 LSB and a step of at most 0.017 LSB in slow mode, at the three corners (``signoff sim signoff/bourdac.toml release``, schematic).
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
   widths that were seen to run at tt, ss at 0 C and ff at 70 C (0.42 and 2.25 single, 0.84 with 2 fingers, 3 with 3
   and 7.56 with 18).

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
   carries about 70 nA, below the 100 to 200 nA that the sizing budget planned.

Start-up pull-up drawing current
   The three series 0.42/20 PMOS that hold the kick node high are fully on at every supply, so they draw about
   180 nA at tt while the core runs (the bias cell takes 460 nA from VDD in an operating point at tt, against the
   280 nA of its two branches). That is about 0.3 µW, inside both power rows, but above the 0.7 µW bias line of the
   power budget together with the branches. The pull-up is now part of a latch (next entries) and draws no current
   once the core runs.

Latch started in its off state
   The pull-up was first gated by a hold node that a mirror copy of the core current (gate on vp) pulls high and that
   the kick node pulls low. On a 10 µs ramp at tt the ``startup`` bench ended at 0.004 nA into the buffer. In the zero
   state vp lags VDD by about 0.42 V, so the mirror copy charged the hold node while nothing pulled it down, and the
   node rose with VDD during the ramp. The hold node now has a 7 x 7 µm MIM capacitor to VSS,
   only one small device (0.42/1) of the pull-up is gated by it, and the mirror copy is a tenth of a unit.

Gated pull-up stronger than the sense device
   With the small gated device in place of one of the three 0.42/20 devices, the pull-up was stronger than the sense
   device at tt. The kick node stayed at 1.02 V, the output rose to 157 nA and the bias took 638 nA from VDD
   (``startup`` bench, schematic). The three 0.42/20 devices are back in series with the gated one.

Start-up rows
   The ``startup`` bench runs on a 10 µs and a 1 ms ramp. The bias output into the buffer is held between 100 and 200
   nA. Its design value is 140 nA. A beta multiplier in weak inversion gives a current proportional to the thermal
   voltage over the resistance (±11% for the poly, 0 to 70 C), which moves it by 0.82 to 1.29 times, and the runs
   below give 0.81 and 1.30 times. The window keeps about 10% beyond that spread, fails a bias left at zero, and
   fails one that the start-up keeps on (157 and 227 nA in the failures above). With the kick device disconnected the
   bench reads 0.003 nA and 259 mV between VOUT and its input at the slow corner, and both rows fail, while
   ``bias_startup`` still reads 19.6 µs. Results (``signoff sim signoff/bourdac.toml startup --corner tt,slow,fast``,
   commit b202f50, schematic with estimated wire loads):

   ========  ==============  ===============  ==============  ===============
   corner    start-up, 10    output current   bias supply     VOUT - VIN
             µs ramp (µs)    (nA)             current (nA)    (mV)
   ========  ==============  ===============  ==============  ===============
   tt        1.41            139.4            278.2           -0.69
   slow      0.29            113.4            226.5           -0.65
   fast      2.12            181.0            360.8           -0.76
   ========  ==============  ===============  ==============  ===============

   The bias supply current equals its two branches plus its output, so the start-up branch is off. The 1 ms ramp gives
   the same currents. On it the start-up time reads 0 at tt and at the slow corner, since the current is within 2%
   before VDD crosses 1.62 V, and 70.5 µs at the fast corner, where the current still follows VDD from 1.62 to
   1.98 V. That is supply dependence, not a late start, and ``bias_startup`` is taken on the 10 µs ramp.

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

Slow settling at the top codes
   The hold bench, extended to both modes and both directions, found VOUT settling to 0.1 LSB after BUSY falls in
   9.61 µs (fast mode) and 81.2 µs (slow mode) for code 255 after code 8 at the slow corner, against 5 and 50 µs.
   Code 8 after code 255 took 3.57 and 34.1 µs (``signoff sim signoff/bourdac.toml hold --corner slow``, commit
   0bca7f4, schematic). Above about 0.7 V at 1.62 V the PMOS pair has no headroom, and the NMOS pair alone, with half
   the PMOS tail current and one unit in slow mode, drives the first stage. Its slew into the Miller capacitor and
   its GBW at code 255 (0.175 MHz fast, 0.022 MHz slow, ``loop`` bench at the slow corner) set the settling. Three
   attempts followed, each checked with the ``loop`` bench at every corner, code and mode.

   1. An NMOS tail as large as the PMOS tail (two units slow, twenty fast) with folding sources of twice the current
      doubled the GBW at code 255 at the slow corner (0.316 and 0.041 MHz), but the phase margin at the fast corner,
      code 128, fast mode fell to 58.3 deg.
   2. The zero resistor was raised from about 17 to 42 kohm (fast) and to 284 kohm (slow), above 1/gm of the second
      stage, so the zero moves into the left half-plane near the output pole. The margin came back to 69.2 deg. A
      Miller capacitor cut from 28 x 28 to 21 x 21 µm with that resistor gave 52.6 deg.
   3. With a zero resistor of 90 µm (about 85 kohm) and 360 µm more in slow mode, and the 21 x 21 µm capacitor, the
      worst margin is 65.9 deg (fast corner, code 128, fast mode) and the GBW at tt, code 128 is 1.20 MHz fast and
      0.147 MHz slow. The resistor is the same poly as the bias resistor and 1/gm of the second stage follows the
      bias resistor in weak inversion, so the zero tracks the output pole over the corners. This version is kept.

   Settling after BUSY falls, to 0.1 LSB, from the far code (``signoff sim signoff/bourdac.toml hold --corner
   tt,slow,fast``, commit b202f50, schematic with estimated wire loads):

   ========  =================  =================  =================  =================
   corner    fast, 8 after      fast, 255 after    slow, 8 after      slow, 255 after
             255 (µs)           8 (µs)             255 (µs)           8 (µs)
   ========  =================  =================  =================  =================
   tt        2.27               1.90               13.4               2.58
   slow      2.30               1.69               17.4               12.4
   fast      2.96               1.03               14.3               0
   ========  =================  =================  =================  =================

   A zero means that VOUT already followed V(rc) within the band when BUSY fell. Buffer and bias draw 3.61 µA at tt in
   fast mode and 0.733 µA in slow mode (``loop`` bench at code 128, operating point). With the new bias, the first
   cut's buffer gave 3.22 and 0.69 µA on the same bench, and its start-up pull-up added 0.18 µA to both.

Offset at code 8 raised by the folding current
   The folding sources of attempt 1 carry twice the current at the same area, and at code 8, where only the PMOS pair
   conducts, their current mismatch goes straight to the output. The offset sigma in slow mode at code 8 rose to
   4.97 mV over 30 samples at tt (limit 4 mV). Each folding source unit is now two 1.68/20 devices in series, four
   times the area, which gives 2.93 mV there and 1.49 to 2.93 mV over the six cases of the ``offset`` bench (commit
   b202f50, schematic).

Input capacitance against the input level
   The ``cin`` bench places one bias and buffer at each of 25 input levels from 0 to 1.2 V, in unity gain into 2 pF,
   and takes the input capacitance at 10 kHz (below the slow-mode loop bandwidth) and 1 MHz (above the fast-mode one).
   From 50 mV to 1.2 V it changes by at most 38.7 fF at tt and 43.1 fF at the fast corner, both in fast mode, and by
   28.5 to 31.2 fF in slow mode (``signoff sim signoff/bourdac.toml cin --corner tt,slow,fast``, commit b202f50,
   schematic with estimated wire loads). At 0 V the output stage saturates and the loop no longer bootstraps the input
   pairs, so over 0 to 1.2 V the 10 kHz change reaches 171 fF at tt and 177 fF at the fast corner in fast mode. The
   first cut measured about the same (37 fF from 50 mV, tt, fast mode, before the wire loads). Against the 45 fF that
   the RC node has for every voltage-dependent capacitance, switch junctions included, the buffer alone leaves
   little. The bench DNL with this buffer has not been run.

Wire loads
   Buffer and bias are simulated with the estimated wire loads of ``cells/ota_wires.spice`` and
   ``cells/bias_wires.spice``: metal at 0.05 fF/µm over a guessed route length (2 to 4 fF for a local node, 5 to
   12 fF for a gate bus along a row of mirror units) and the perimeter part of the poly body capacitance of the zero
   and degeneration resistors, which the kit's model leaves out. They moved the worst phase margin from 66.7 to
   66.2 deg.

Input followers
---------------

The OTA's inputs now go through a pair of matched source followers inside ``cells/ota.spice``: INP drives the follower
into the pairs' non-inverting gates, INN the one into their inverting gates. Each follower is two native
``nfet_03v3_nvt`` devices of 80/0.9 µm (0.9 µm is the longest length the kit's model covers) with a sink of four bias
units in slow mode and forty in fast mode, about 0.1 and 1 µA at tt. The native device's vgs is negative at this
current density, so its source sits 66 to 180 mV above the gate at code 8 over the corners and the sink keeps its
headroom at 1.62 V. ``nfet_05v0_nvt`` has a vgs of +0.1 to +0.2 V here and would put the sink in triode at the low
codes. The figures below come from the commit that adds the followers, with the buffer from its schematic and estimated
wire loads (3 fF on each follower output, 4 fF on each switched sink row, and the IREF bus from 12 to 16 fF for the longer row) and the core from
its extraction.

Follower current
   The pairs' gates load each follower with about 0.15 pF (cgg of the nmos and pmos input devices at tt), so the
   1 µA sink pulls them down at about 6 V/µs, against the RC node's 4 V/µs. In an own test of the unity-gain
   buffer with 1 V steps of 4 V/µs, a single 40/0.9 µm follower moved 14 to 27 mV from its static level and did not
   slew. Its time constant is about 5 ns. The followers add 2.0 µA in fast mode and 0.2 µA in slow mode (``loop``
   bench at tt, code 128: 5.61 and 0.933 µA against 3.61 and 0.733 µA), about 3.6 and 0.36 µW at 1.8 V.

Offset of the first follower size
   With one 40/0.9 µm device a side, the ``offset`` bench at tt gave 4.98 mV at code 8 in slow mode (limit 4 mV).
   With four such devices a side 3.64 mV, and with two of 80/0.9 µm (the same area) 4.48 mV. The two equal areas
   differ by more than the follower's own part, because the added devices change the mismatch draws of the whole
   buffer. Three checks show where the offset comes from. Over 200 copies at tt, one 40/0.9 µm follower has a
   sigma of 1.19 mV and one pair of 80/0.9 µm devices 0.58 mV. Over 150 samples (``signoff sim
   signoff/bourdac.toml offset --corner tt --at code=8 --samples 150``) the buffer without followers has 3.58 mV in
   slow mode and 2.45 mV in fast mode, and with followers 4.32 and 3.29 mV. Over 60 copies at code 8 in slow mode,
   an own run with the mismatch of the followers and their sinks turned off gives 3.75 mV against 3.92 mV with it.
   The 2.93 mV that the 30-sample row gave before the followers is therefore a low draw of a buffer whose own sigma
   at code 8 in slow mode is about 3.6 to 3.8 mV. The followers add about 1 mV to that, which the 30-sample row
   shows as 4.48 mV. The row stays missed until the offset of the OTA itself at code 8 comes down.

Agreement with the model
   ``signoff sim signoff/bourdac.toml model --corner tt`` with the single 40/0.9 µm followers gave a fast-mode
   agreement of 0.155 LSB and a slow-mode agreement of 0.086 LSB, against 0.67 and 0.09 LSB without followers. With
   the 80/0.9 µm pairs (``--corner tt,slow,fast``) the fast and slow agreements are 0.165 and 0.111 LSB at tt, 0.190
   and 0.128 LSB at the slow corner and 0.204 and 0.109 LSB at the fast corner. The gap that remains has the same
   sign pattern in both modes: the core on transistors lies above the model by 0.06 to 0.20 LSB at codes that end
   in a run of ones (7, 15, 31, 63, 191) and below it by 0.07 to 0.20 LSB at 64, 128 or 192. Whether it comes from
   the buffer or from the core has not been separated yet.

Offset of the load mirror and the pair
   The split comes from an own bench at tt, code 8, slow mode: copies of the buffer in one operating point, with the
   mismatch of every device turned off except in one group (100 copies a group, fixed seed). The NMOS load mirror
   gives 2.98 mV, the PMOS pair 2.0 to 2.3 mV, the folding sources 1.11 mV, the followers and their sinks 0.95 mV and
   all the rest 0.18 mV, against 3.75 mV over 150 copies with every group on. At code 8 the mirror carries the
   folding current as well as the pair's, 61 nA against 21 nA, and its gm is 1.18 µS against the pair's 0.38 µS,
   so its share is three times its own Vth mismatch. Two steps were taken, each run with ``signoff sim
   signoff/bourdac.toml offset --corner tt`` (30 samples) and the same with ``--at code=8 --samples 150``.

   1. Each mirror device as two of 1/20 µm in series (20 µm is the model's longest), near strong inversion, where its
      gm over current falls. Alone this took the phase margin at tt, code 128, fast mode from 69.6 to 60.4 deg (own
      copy of the loop deck), so the fast-mode zero resistor goes from 90 to 150 µm (about 140 kohm), which gives
      73.3 deg back. Three in series put s1 within 0.09 V of the pair's tail at the fast corner, code 8, fast mode,
      and halved the GBW there. With two: 3.78 mV on the 30-sample row and 3.62 mV over 150 samples at code 8 in slow
      mode (3.24 mV over 150 copies in the own bench), commit df7521f.
   2. The PMOS pair from 8/2.25 to 8/3.5 µm. It stays in weak inversion, so its gm at code 8 hardly changes (3.54
      against 3.62 µS in fast mode); at code 128 it carries 8% less current, which lowers the GBW. Its gate now
      loads only the followers: each follower drives about 0.19 pF instead of 0.15 pF at code 128, which its 1 µA sink
      pulls down at about 5 V/µs, against the RC node's 4 V/µs. The row gives 3.62, 2.56, 2.38, 1.97, 3.02 and
      2.71 mV at codes 8, 128 and 255 in slow and fast mode, and 150 samples give 3.41 mV in slow mode and 2.51 mV
      in fast mode at code 8.

   The 150-sample sigma is still about 0.1 mV above the 3.3 mV target. By difference the mirror now gives about
   2.0 mV and, by its area, the pair about 1.7 mV; the folding sources (1.1 mV) and the followers (0.95 mV) are the
   next groups to size.

Other buffer rows with the followers
   Phase margin is at least 69.6 deg at tt, 74.2 deg at the slow corner and 65.7 deg at the fast corner (fast mode,
   code 128), and the GBW at tt, code 128 is 1.00 MHz from 1.20 MHz. VOUT settles in at most 3.59 µs in fast mode and
   19.6 µs in slow mode, the hold drift is 0.193 LSB at the fast corner (code 255) and the drift after the mode
   change 0.081 LSB (``hold --corner tt,slow,fast``). The bias rows hold (113 to 181 nA, start-up within 2.13 µs,
   VOUT within 0.73 mV of its input). The input capacitance changes by at most 19.1 fF from 50 mV to 1.2 V (slow
   corner, fast mode), from 43.1 fF (``loop startup cin --corner tt,slow,fast``).

Other buffer rows after the offset steps
   With both steps (``loop startup cin hold model --corner tt,slow,fast``) the phase margin is at least 69.4 deg at
   tt, 70.9 deg at the slow corner and 66.4 deg at the fast corner (code 128, slow mode), and the GBW at tt, code 128,
   fast mode is 0.85 MHz from 1.00 MHz. The loop gain at code 8 in fast mode is 44.9 dB at tt and 32.2 dB at the
   fast corner. VOUT settles in at most 3.06 µs in fast mode and 18.5 µs in slow mode, the hold drift is 0.196 LSB
   at the fast corner (code 255) and the drift after the mode change 0.081 LSB. The bias rows hold (113 to 181 nA,
   start-up within 2.13 µs), VOUT ends within 1.23 mV of its input after start-up (0.73 mV before), and the input
   capacitance changes by at most 19.0 fF. The fast and slow agreements with the model are 0.163 and 0.111 LSB at
   tt, 0.188 and 0.126 LSB at the slow corner and 0.206 and 0.110 LSB at the fast corner. The buffer draws 5.58 µA
   in fast mode and 0.933 µA in slow mode (``loop`` bench at tt, code 128), against 5.61 and 0.933 µA before.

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

ngspice's own threads
   ``signoff``'s header set only the seed and reltol, so every ngspice run used ngspice's own threads for the device
   models. A run of 20 frames of a 256-code core run (fast mode, tt) took 22.9 s of wall time and 43.8 s of CPU that
   way, 29.1 s and 28.8 s with ``num_threads=1``, and 24.5 s and 24.2 s with ``num_threads=1`` and KLU, whose held
   values differ from the default solver's by 4e-12 LSB. With eight cores shared by every bench of a sign-off the
   threads only added CPU, and ``signoff run signoff/bourdac.toml`` spent 188 minutes of CPU in 29.6 minutes on
   commit c29d786. Every configuration now sets ``num_threads=1 klu`` with reltol. The model bench at tt then took
   92.6 s of CPU against 150.7 s, with its DNL within 0.0014 LSB and its agreement within 0.0003 LSB of the earlier
   figures (``signoff sim signoff/bourdac.toml model --corner tt``). No bench runs a ``.noise`` analysis, which KLU
   breaks.

Hold bench through the sequencer
   The ``hold`` bench drove the core from frame sources at a fixed trim of 128. It now takes each mode's trim code
   from the model and builds one plan of the macro's pins for each case (reset, the far code, the code, or the slow
   frame, an idle mode change and the fast frame). At 70 C, where the drift is judged, the whole macro converts that
   plan through its gate-level sequencer, and the clock stops three periods after BUSY falls. With ideal supplies the
   outputs of an idle sequencer do not move, so in simulation a running clock would not reach RC. The first version
   ran every case through the sequencer at a longest step of a 40th of a period and took 1,477 s of CPU for code 8
   at the fast corner (``signoff sim signoff/bourdac.toml hold --corner fast --at code=8`` on commit 4db10aa). The
   longest step was then set to an eighth of a period, which the hold needs only to follow the buffer's settling.
   That took 678 s, and the drift moved from 0.0851 to 0.0828 LSB, the drift after the mode change from 0.1180 to
   0.1181 LSB and the settling times by up to 0.19 µs. In a whole sign-off the six runs of the bench still took
   3,015 s of CPU (commit 49364c6), so at tt and at the slow corner frame sources built from the same plan now drive
   the core, buffer and bias. Code 8 at tt then took 87 s against 624 s, with settling times within 0.34 µs and the
   drift after the mode change within 0.0003 LSB of the sequencer's (``signoff sim signoff/bourdac.toml hold
   --corner tt`` on commit 26d33d1).

Held value after the last frame of a section
   With the sequencer's kit cells taken from their layouts, the slow-mode whole-DAC run stopped on "no sample at
   0.000345161 s". Each section of that run ended at the end of its last frame, where the held value of the last
   frame is read, and the simulator's longest step had left no sample between that moment and the end of the
   section. ``section()`` in ``benches/dac.py`` now keeps half a period of samples after the last frame as well as
   before the first (commit 77669ca).

Wake-up nodes of the supply deck
   The ``.ic`` lines of ``benches/supply.sp`` named the slave-latch nodes of the kit's plain netlist
   (``a_1108_47#``, ``a_1283_21#``). Magic's extraction of the cell's layout names them without the ``#``, so the
   lines use the extracted names, and ``tests/test_config.py`` holds their instances to the flops that drive UP_F,
   DN_F, UP_S, DN_S and CLR in the current gate netlist. The ``supply`` bench at tt then woke all five flops high and
   VREF drew 0.066 µA at most (commit 8251035).

Conversion
----------

Steps between neighbouring bench codes on the extraction
   The project's ``bench_dnl`` row (0.5 LSB) was met on the schematic of the first cut (0.447 LSB at tt, 0.481 LSB
   at the slow corner) and missed once the core ran from its extraction. Three attempts are recorded, each with the
   ``dac`` bench (``signoff sim signoff/bourdac.toml dac``, extracted core).

   1. First-cut driver drawn, trim by the bisection on code 128: 2.17 LSB at tt (fast mode, 191 to 192). The drawn
      leg carried about three times the schematic's capacitance, and the bisection detuned T/τ to hide the step it
      puts on the MSB. With the repaired driver drawn (PMOS dummy version) the slow corner gave 1.31 LSB.
   2. Repaired driver drawn, trim picked by balancing the steps at 63/64 and 127/128 from two core runs on either
      side of the bisection's code (``carry_trim`` in ``bourdac/dac.py``): 1.14 LSB at tt and 0.99 LSB at the slow
      corner, both at 191 to 192 in fast mode. The core runs predicted steps of 0.38 and 0.06 LSB at tt.
   3. The fast leg drawn as multi-finger devices on one drain bar dropped straight to the line's end, which halves
      its capacitance (jumps after codes 127 and 128 of −0.31 and +0.29 LSB at tt, from −0.63 and +0.60), with the
      trim of attempt 2: 0.63 LSB at tt (127 to 128), 1.00 LSB at the slow corner and 0.74 LSB at the fast corner
      (191 to 192), all in fast mode. Slow mode gives 0.51, 0.38 and 0.35 LSB (``signoff run
      signoff/bourdac.toml`` on commit d4a1898).

   Two mechanisms were separated with core runs at tt, trim 97, fast mode, the 16 codes back to back. With the
   buffer's input replaced by a linear 135 fF (the capacitance that its removal takes from τ) the steps at 63/64 and
   191/192 are equal (−0.83 and −0.90 LSB) and the step at 254/255 is 0.04 LSB. With the buffer in place they are
   −0.55, −1.14 and −0.60 LSB. The buffer's input pairs therefore hold a charge that depends on how far VOUT lags RC
   at the end of the frame, and it moves the held value by up to about 0.6 LSB with the code's trajectory. The hold
   bench sees the same charge come back as V(rc) drift once VOUT settles (−0.30 LSB at ff, 70 C, 1.62 V, code 255).
   The remaining step at bit 6, about −0.85 LSB with the linear load, is larger than the code-dependent release
   part alone explains, and its cause is not found yet.

   4. Native source followers between the buffer's inputs and its input pairs (Input followers) take the buffer's
      input charge off the RC node, and the trim comes from the model: 0.58 LSB at tt, 0.67 LSB at the slow corner
      and 0.57 LSB at the fast corner, all at 191 to 192 in fast mode, and 0.44 to 0.48 LSB in slow mode
      (``signoff run signoff/bourdac.toml`` on commit 36fcd46). The fast-mode code error at tt fell from 0.70 to
      0.40 LSB at the same trim code. The model now accounts for the step at bit 6 as well: the line charge returned
      at release (``fast_c_line_ff``, 71 fF at tt, of which about 5 fF is the fast section's own body and the rest
      sits on the driven leg) lengthens the MSB period alone, and the trim that minimises the largest DNL over 256
      codes spreads it over the carries at 63/64, 127/128 and 191/192. With that charge switched off the model's
      largest DNL falls from 0.29 to 0.08 LSB in fast mode at tt. Cutting it needs a smaller fast leg, drawn again.
   5. The smaller legs (Core, Carries) and the model that carries each leg's charge on its own node (Model): 0.254
      and 0.285 LSB at tt, 0.300 and 0.365 LSB at the slow corner and 0.235 and 0.233 LSB at the fast corner, in
      fast and slow mode (``signoff run signoff/bourdac.toml`` on commit b161fc2). The row is met and has left
      ``signoff/pending``. The "line charge" of attempt 4 was the leg's own capacitance, which the model now places
      on the leg.

DNL over all 256 codes on the extraction
   The ``dac`` bench converts all 256 codes in order on the core, loaded by its buffer and bias, in both modes at the
   model's trim. Each mode takes four runs of 64 codes. Every run opens with three discarded frames of the codes
   before its first, so each code follows the code below it, and the last run converts code 128 again after 255 and
   after 0. DNL and INL are taken against the end-point line with the model's own functions. On the drawing before
   the smaller legs, the project's ``core_dnl`` row (the specification's 0.5 LSB, here on transistors) was missed in
   fast mode at every corner, each time at 191 to 192. Slow mode meets it with 0.02 to 0.06 LSB to spare. The figures come from ``signoff sim
   signoff/bourdac.toml dac --corner CORNER -j 1`` on commit ba499a9 (extracted core, buffer and bias from their
   schematics), and the model's figures are its conversion of the same frames at the same trim.

   .. list-table:: Linearity over 256 codes, extracted core against the model, LSB
      :header-rows: 1

      * - Corner, mode
        - Trim
        - Largest \|DNL\| (code)
        - DNL at 64, 128, 192
        - Model's DNL at 64, 128, 192
        - Model's largest \|DNL\|
        - Largest \|INL\| (code)
        - Code 128 spread
      * - tt, fast
        - 97
        - 0.579 (192)
        - −0.514, +0.067, −0.579
        - −0.289, +0.137, −0.287
        - 0.289
        - 0.427 (96)
        - 0.0008
      * - tt, slow
        - 98
        - 0.439 (192)
        - −0.423, +0.259, −0.439
        - −0.318, +0.315, −0.316
        - 0.318
        - 0.362 (96)
        - 0.0001
      * - slow, fast
        - 24
        - 0.656 (192)
        - −0.538, −0.033, −0.656
        - −0.369, −0.128, −0.365
        - 0.369
        - 0.452 (96)
        - 0.0079
      * - slow, slow
        - 25
        - 0.482 (192)
        - −0.462, +0.370, −0.482
        - −0.359, +0.409, −0.356
        - 0.409
        - 0.491 (96)
        - 0.0011
      * - fast, fast
        - 207
        - 0.569 (192)
        - −0.530, −0.029, −0.569
        - −0.252, +0.209, −0.251
        - 0.252
        - 0.307 (192)
        - 0.0023
      * - fast, slow
        - 208
        - 0.479 (192)
        - −0.467, −0.023, −0.479
        - −0.355, +0.058, −0.355
        - 0.355
        - 0.254 (191)
        - 0.0004

   The cause is the one recorded above for ``bench_dnl``. The charge held on the driven leg reaches C only at the
   release after the MSB, and the trim spreads its step over the major carries, so the steps at 63/64 and 191/192
   fall to −0.51 to −0.66 LSB in fast mode. The model carries that charge as line capacitance that trades with C at
   every bit, and its steps there are a half to two thirds of the transistors'. The project's ``model_steps`` row
   (0.1 LSB) is therefore missed, with largest gaps of 0.29 to 0.32 LSB in fast mode and 0.12 to 0.13 LSB in slow
   mode. The fix is
   less capacitance on LEG_F in the drawing and the leg as a node of its own in the model, which the next paragraph
   measures. The stretch row ``core_inl`` was met, with 0.491 LSB at the slow corner in slow mode.

   On the smaller legs, with the model's trim codes from the model that carries each leg on its own node, the row
   is met at every corner in both modes (``signoff run signoff/bourdac.toml`` on commit b161fc2, extracted core):

   .. list-table:: Linearity over 256 codes on the smaller legs, extracted core against the model, LSB
      :header-rows: 1

      * - Corner, mode
        - Trim
        - Largest \|DNL\| (code)
        - DNL at 64, 128, 192
        - Model's DNL at 64, 128, 192
        - Largest \|INL\| (code)
        - Code 128 spread
        - ``model_steps``
      * - tt, fast
        - 94
        - 0.306 (128)
        - −0.188, +0.306, −0.234
        - −0.207, +0.325, −0.207
        - 0.273 (159)
        - 0.0008
        - 0.028
      * - tt, slow
        - 96
        - 0.284 (192)
        - −0.270, +0.281, −0.284
        - −0.322, +0.293, −0.322
        - 0.274 (159)
        - 0.0001
        - 0.052
      * - slow, fast
        - 21
        - 0.383 (128)
        - −0.146, +0.383, −0.253
        - −0.203, +0.301, −0.201
        - 0.296 (112)
        - 0.024
        - 0.082
      * - slow, slow
        - 23
        - 0.365 (192)
        - −0.345, +0.279, −0.365
        - −0.416, +0.268, −0.414
        - 0.325 (96)
        - 0.0007
        - 0.071
      * - fast, fast
        - 202
        - 0.281 (128)
        - −0.191, +0.281, −0.212
        - −0.195, +0.321, −0.197
        - 0.377 (159)
        - 0.0024
        - 0.041
      * - fast, slow
        - 205
        - 0.238 (128)
        - −0.216, +0.238, −0.228
        - −0.248, +0.278, −0.249
        - 0.298 (159)
        - 0.0003
        - 0.040

   ``core_dnl`` is 0.383 LSB at worst against the specification's 0.5 LSB, short of the 0.35 LSB aimed at, at the
   slow corner in fast mode, where one trim code moves the step at 127/128 by about 0.45 LSB. The code 128 spread
   there (0.024 LSB) is the largest; the three opening frames keep it within the 0.05 LSB of ``code128_history``.

   The first version opened each run with a single frame. The first code of a run then sat up to 0.035 LSB off its
   neighbours' trend at the slow corner in fast mode, code 128 after 127 differed from code 128 after 0 and after
   255 by 0.027 LSB, and the largest DNL read 0.610 LSB where three opening frames give 0.656 LSB (``signoff sim
   signoff/bourdac.toml dac --corner slow -j 1`` on commit 2be2431). With three frames the spread of code 128 is
   0.008 LSB or less at every corner (``code128_history``, 0.05 LSB).

   At the 16 bench codes the core runs and the whole DAC differ by up to 0.028 LSB in fast mode at tt and at the fast
   corner, 0.057 LSB in fast mode at the slow corner and 0.005 LSB in slow mode. The whole DAC converts those codes after other codes, and
   its inputs come from the sequencer rather than from kit buffer cells.

Power over every code
   The power rows take VDD and VREF over all 256 codes. The energy of each frame is integrated from the same core
   runs as the linearity: the driver's predrivers, the buffer and the bias on VDD, and VREF through its source. The
   sequencer's share is its mean power in the whole-DAC run of the 16 codes, from the probe on its own VDD pin. That
   share also holds the gate charge of the core's inputs, which the sequencer drives. Each code's total is taken in
   the 256-code order, after the code below it.

   .. list-table:: Power at tt, µW (``signoff sim signoff/bourdac.toml dac --corner tt -j 1``, commit ba499a9)
      :header-rows: 1

      * - Part
        - Fast mode
        - Slow mode
      * - Total, mean over 256 codes (``fast_power_uw``, ``slow_power_uw``)
        - 21.35
        - 2.78
      * - VDD of the core, buffer and bias, mean over 256 codes
        - 10.62
        - 1.71
      * - Sequencer, 16 codes of the whole DAC
        - 2.41
        - 0.24
      * - VREF, mean over 256 codes
        - 8.32
        - 0.83
      * - Worst code's total (code)
        - 25.08 (171)
        - 3.12 (171)

   In fast mode the core runs draw 0.24 to 0.57 µW less from VDD at the 16 bench codes than the core, buffer and bias
   of the whole DAC (9.93 against 10.29 µW at tt, 7.29 against 7.54 µW at the slow corner and 14.51 against 15.09 µW
   at the fast corner), so the fast-mode total may read about that much low. Slow mode agrees within 0.01 µW. The difference follows the source of the core's inputs,
   which is the stimulus's buffer cells here and the sequencer in the whole DAC. At the fast corner the totals are
   27.83 and 4.06 µW, against limits that the specification sets at tt only.

CI time of the 256-code runs
   The 256-code runs now go at every corner, so the ``dac`` bench takes about 48 minutes of CPU at each of them. One
   core run of 64 codes took 170 s of CPU in fast mode and 166 s in slow mode at tt on one thread (the run's deck
   started alone under ``/usr/bin/time``, commit 2be2431, one opening frame). The two whole-DAC runs are the longest,
   about 15 minutes (slow mode) and 12 minutes (fast mode) each at tt, so with three workers the eight core runs fit
   beside them and the bench ends about two minutes after the slow whole-DAC run.

   .. list-table:: The ``dac`` bench with ``WORKERS = 3`` (``signoff sim signoff/bourdac.toml dac --corner CORNER -j 1``)
      :header-rows: 1

      * - Run
        - CPU
        - Wall
      * - tt, commit 839aa44 with ``WORKERS = 3`` set for the run (256 codes for VREF only, at tt only)
        - 45.1 min
        - 15.8 min
      * - tt, commit ba499a9
        - 48.3 min
        - 17.0 min
      * - slow, commit ba499a9
        - 48.5 min
        - 17.1 min
      * - fast, commit ba499a9
        - 45.3 min
        - 15.8 min

   Before, the slow and fast corners ran the block simulations and the two whole-DAC runs only. ngspice's
   ``rusage time`` prints elapsed time, not CPU, so the CPU comes from ``/usr/bin/time`` and from the bench's own
   ``cpu_s`` (the children's CPU).

   A longer maximum time step was tried on one fast-mode core run of 64 codes at tt (the 64-code VREF deck of commit
   839aa44 with V(rc), the clear and VDD saved, one thread). A twentieth of a period in place of a fortieth cut its
   CPU from 169 to 145 s and moved the held values by up to 0.006 LSB and the steps by 0.003 LSB. A tenth of a period
   took 123 s and moved them by 0.019 and 0.010 LSB. The fortieth is kept.

Model
-----

Agreement with the core in fast mode
   The ``model`` bench compares the model's code errors at the 16 bench codes with a core-level transistor run at
   the model's trim codes, the buffer and bias loading the RC node as in the product. Slow mode agreed within
   0.09 LSB at tt, 0.10 LSB at the slow corner and 0.09 LSB at the fast corner, and fast mode missed at 0.67, 0.81
   and 0.58 LSB (``signoff sim signoff/bourdac.toml model --corner tt,slow,fast``, commit 03ef7d1, extracted core).
   The same core run with a linear 40 fF capacitor in place of the buffer converts smoothly, with steps of 0.04 LSB
   or less at 63/64 and 191/192, so the gap is the buffer's. In fast mode the buffer lags V(rc) by hundreds of
   millivolts while bits are driven, one device of each input pair turns off, and the gate charge of the input
   devices tied to RC moves with that imbalance. At the sample instant, 0.98 of a period after the release, the
   buffer has not settled, and V(rc) carries up to 0.7 LSB that depends on the codes before. Three attempts are
   recorded.

   1. The core alone as the model's network (line sections, driver resistances, release charges, trim array,
      clear residual, leakage): 0.67 LSB at tt, the figures above.
   2. A linear buffer term, the input capacitance that the output bootstraps (61 fF at tt in fast mode, from the
      buffer's input admittance against its gain at 10 kHz to 10 MHz) with a one-pole output at 1.6 MHz. No driver
      resistance then reproduced the transistor's one-period discharge at trim code 0: the slewing buffer
      bootstraps its input while it slews, which a linear term cannot show.
   3. The five fast-path parameters (pull-up and pull-down resistance, line capacitance, both release charges)
      fitted by least squares to the core's own 16 code errors at tt, as a bound on any linear core model: the
      largest remaining gap is 0.32 LSB.

   The cause is in the buffer, so the fix went there: matched native source followers between the buffer's inputs
   and its input pairs (Input followers) keep the pairs' gate charge off the RC node. With them the fast and slow
   agreements are 0.163 and 0.111 LSB at tt, 0.188 and 0.126 LSB at the slow corner and 0.206 and 0.110 LSB at the
   fast corner (``signoff run signoff/bourdac.toml`` on commit 36fcd46, extracted core), and the row is met.

Carry step understated by the line charge
   At tt in fast mode the core run of the ``model`` bench (trim 97, the 16 codes back to back) stepped −0.51, +0.07
   and −0.58 LSB at 63/64, 127/128 and 191/192, and the model −0.29, +0.14 and −0.29 LSB (``signoff sim
   signoff/bourdac.toml model --corner tt -j 1``, commit 839aa44, extracted core). The model had fitted the release
   jumps with 71 fF of line charge, spread along the line so that it trades with RC at every bit. The extracted LEG_F
   holds 47 to 49 fF (small-signal, both legs off), which the driver holds through every bit and gives to C only at
   the release after the MSB. The ``release`` bench's jumps after codes 127 and 128 (−0.311 and +0.287 LSB) suggest
   only about 20 fF, because they are read against V(rc) at the release instant, while the charging current still
   flows through the switch of trim bit 7. That switch (nfet_01v8 w=1 l=0.15, 815 ohm at tt) sits behind 2.79 pF, so
   V(rc) stands I (C7/C)² R_sw, 0.27 LSB at 19 µA, above the charge-weighted voltage of the array, and the drop is gone
   a few nanoseconds after the release. Probe copies of the release bench's fast frames at tt (extracted core, trim
   128, 50 fF for the buffer) separate the parts:

   1. Ammeters on every element on LEG_F: after the code-128 release 28.9 fC reaches RC from the fast line and 2.5 fC
      of it goes on into the idle slow line, while V(rc) moves by only 1.34 mV.
   2. Bit 7's bottom plate tied to VSS: the jumps become −0.605 and +0.585 LSB.
   3. Gates static with both legs off, LEG_F and RC set by ideal switches to the release's levels and let go
      together: −0.677 and +0.664 LSB, 48 fF over 0.625 V. Large-signal junction and overlap charge match the
      small-signal figure.
   4. The model bench's core run with a linear 100 fF in place of the buffer: −0.517, +0.070 and −0.576 LSB against
      −0.513, +0.070 and −0.577 LSB with it, so the buffer's input charge adds nothing at the carries.

   The 0.07 LSB a side between runs 2 and 3 comes with the real release, where the gate edges act on a leg that
   carries its current. It was not separated further. The model now holds each leg's capacitance on its own node,
   the line keeps its poly body, and each trim bit that is on sits behind the switch resistance (Model in the
   datasheet). Attempts a to c were refitted from the block runs of the bench at the corner named, before the pair
   terms of c were added:

   a. Leg fitted without the switch resistance (tt): 32 fF on LEG_F, and the steps at 63/64 and 191/192 missed the
      core's by 0.13 and 0.19 LSB.
   b. Leg taken from the extraction's 48 fF (tt): the step at 127/128 came out 0.22 LSB above the core's. The fit
      gives 42.2 fF.
   c. Leg fitted with the switch resistance: the steps agreed within 0.064 LSB at tt and 0.071 LSB at the slow
      corner, and missed by 0.106 LSB at the fast corner (slow mode, 127/128). The pull-up and pull-down fits moved
      by 0.1% of the path between trim codes 0 and 255, and a block run at code 208 fitted nearer code 0's. The trim
      capacitance does not add up bit by bit: at the fast corner code 255 was 15 fF below the sum of its bits in a
      small-signal run of 21 codes, and a 1 µA charge into bare cores gave the same. Neighbouring bottom plates
      couple 1 to 1.7 fF, so the run now measures each pair of neighbouring bits as well. Those terms (−1.0 to
      −3.2 fF) bring every code of that run within 0.22 fF, and the trim spread of the driver fits fell to 0.02 to
      0.06% of the path.
   d. Each one-period drive of the block runs after a drive the other way, as in codes 127 and 128: the steps moved
      by 0.002 LSB, so the schedule stays as it was.

   With the leg, the switch resistance and the pairs (``signoff sim signoff/bourdac.toml model --corner CORNER -j 1``
   at tt, slow and fast on commit e512255, extracted core, block runs two at a time), the steps are:

   .. list-table::
      :header-rows: 1

      * - Corner, mode
        - Trim
        - C_leg
        - 63/64 core, model
        - 127/128 core, model
        - 191/192 core, model
        - Agreement
        - DNL (model)
      * - tt, fast
        - 96
        - 42.2 fF
        - −0.360, −0.399
        - +0.387, +0.401
        - −0.424, −0.396
        - 0.057 LSB
        - 0.401 LSB
      * - tt, slow
        - 98
        - 27.7 fF
        - −0.423, −0.470
        - +0.259, +0.274
        - −0.439, −0.468
        - 0.079 LSB
        - 0.470 LSB
      * - slow, fast
        - 24
        - 41.9 fF
        - −0.526, −0.611
        - −0.038, −0.044
        - −0.654, −0.606
        - 0.086 LSB
        - 0.610 LSB
      * - slow, slow
        - 25
        - 27.0 fF
        - −0.461, −0.529
        - +0.371, +0.355
        - −0.481, −0.525
        - 0.104 LSB
        - 0.529 LSB
      * - fast, fast
        - 206
        - 40.8 fF
        - −0.425, −0.439
        - +0.187, +0.237
        - −0.465, −0.438
        - 0.038 LSB
        - 0.439 LSB
      * - fast, slow
        - 208
        - 28.1 fF
        - −0.467, −0.497
        - −0.023, +0.016
        - −0.479, −0.496
        - 0.061 LSB
        - 0.496 LSB

   Every step is within 0.085 LSB of the core's. The ``dnl`` row (0.5 LSB) is now missed at the slow corner, at
   0.610 LSB in fast mode and 0.529 LSB in slow mode, and ``inl_fast`` at tt and the slow corner (0.503 and
   0.540 LSB). With the legs' capacitance moved onto C the model's largest DNL falls to 0.08, 0.04 and 0.04 LSB in fast
   mode and 0.36, 0.23 and 0.17 LSB in slow mode (tt, slow, fast), so the legs set the carry step. In slow mode the
   line body acts beside them (0.44, 0.39 and 0.32 LSB with only the body moved onto C). The fix belongs in the
   driver and the line, not in the model.

CI time of the block simulations
   The first whole run with the model took 37 minutes on 8 cores (``signoff run signoff/bourdac.toml`` on commit
   36fcd46), over CI's 30. The model's trim-array deck held eighteen cores each loaded by its own buffer and bias,
   and took 190 s of CPU for its operating point alone; the path runs used a step of a 400th of a period. The deck
   now holds one bare core per trim code and one buffered core per mode, the path runs step at a 100th of a period
   with twelve-period drives (the path figures moved by 0.0013 LSB or less), and the model bench fell from 656 to
   139 s of CPU at tt. ``.ci/run`` then took 21 minutes.

   The pairs of neighbouring trim bits took the deck to sixteen bare cores, and it then took 78 s of CPU at tt,
   because the buffers' operating point needs gmin stepping over the whole deck at every analysis. The bare cores and
   the line replicas now run in one deck (6.6 s) and the two buffered cores in another (7.5 s). The block runs took
   79.7, 69.5 and 81.4 s of CPU at tt, the slow and the fast corner, against 108.5 s at tt on commit 839aa44, and the
   whole bench 135, 130 and 145 s, in 93, 72 and 82 s of wall time with the block runs two at a time
   (``signoff sim signoff/bourdac.toml model -j 1``, commit e512255). The machine was shared with other runs, and a
   second run at tt gave the same figures in 100.6 s of CPU for the block runs.

Sign-off time
-------------

``signoff run signoff/bourdac.toml`` on commit b161fc2 took 19.0 minutes of wall time and 134 minutes of CPU on 8
cores, every ngspice run on one thread with KLU. The command benches print their children's CPU as ``cpu_s``, and
the rest is the difference from the run's total. The block runs of the model are two small-signal decks and four path
runs of 51 periods, in each of the ``dac``, ``model`` and ``hold`` benches.

.. list-table:: CPU of one sign-off, commit b161fc2
   :header-rows: 1

   * - Bench
     - Runs at each corner
     - Periods simulated
     - CPU a corner
   * - ``dac``
     - 2 whole-DAC runs with the sequencer, 8 core runs (4 a mode), 6 block runs
     - about 165 (fast) and 185 (slow) in the whole-DAC runs, about 2,720 a mode in the core runs
     - 31.9, 32.2 and 30.3 min (tt, slow, fast)
   * - ``model``
     - 6 block runs and 2 core runs of 16 codes
     - 162 a core run
     - 2.0, 2.1 and 2.0 min
   * - ``hold`` at tt and the slow corner, frame sources
     - 6 block runs and 2 (code 255) or 3 (code 8) runs
     - 25 a run, then 15 to 120 µs of settling and 100 µs of hold
     - 1.4 to 1.6 min a code
   * - ``hold`` at the fast corner, through the sequencer
     - as above
     - as above
     - 4.5 min (code 255) and 6.9 min (code 8)
   * - deck benches, planted faults, logic and flow
     -
     -
     - about 16 min for the whole run

The ``dac`` bench is the longest path of a sign-off. Its slow-mode whole-DAC run is a single ngspice run of about a
quarter of an hour at tt (its elapsed time on commit 2be2431, with ngspice's own threads), so the corners' benches
run side by side and the ``hold`` and ``model`` benches run at a lower priority.

Crossings
---------

``make crossings`` ran the ``tau``, ``release``, ``supply``, ``loop``, ``startup`` and ``hold`` benches at the four
crossings on the drawing of commit 0a5fbc0 (the smaller legs), extracted core, buffer and bias from their schematics
with estimated wire loads. The run started on commit 26d33d1. Its ``hold`` runs used the bench of commit c25ae1a,
and the ``hold`` run at ss, 0 C, 1.98 V was repeated on commit b161fc2, because the bench of commit 26d33d1 held
the drift only at 70 C. Logs are in ``runs/crossings/`` (not committed). Every row held except the ones below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Missed
     - Figure
   * - ss, 0 C, 1.98 V, passives high
     - ``release_timing_zero``
     - 0.145 ns against 0.1 ns
   * - ff, 70 C, 1.98 V, passives high
     - ``release_slow_step``
     - 0.055 LSB against 0.05 LSB
   * - ff, 70 C, 1.98 V, passives high
     - τ at trim code 0 above the τ needed
     - 297.0 ns against 288.5 ns (fast mode), 2965 ns against 2885 ns (slow mode)
   * - ss, 0 C, 1.62 V, passives low
     - τ at trim code 255 without the 5% margin
     - 288.7 ns against 288.5 ns (fast mode), 2887 ns against 2885 ns (slow mode)

The NMOS gate's late release at the slow and cold crossing comes from the VREF-domain gate stages, which run at
1.2 V whatever VDD is, against a PMOS gate that is faster at 1.98 V. It was 0.116 ns on the drawing of commit
0ca2bab. The slow release step at the hot crossing with passives high was 0.042 LSB at the fast corner, so the
smaller slow leg, which lost its dummies, leaves it little room. The smaller fast leg moved τ up by its larger
on-resistance, so code 255 now just reaches the τ needed at ss, 0 C, 1.62 V with passives low (0.6% short before)
and code 0 stays 2.9% above it at ff, 70 C, 1.98 V with passives high (2.8% before). Both passive-against-transistor
crossings lie outside the trim span, as the plan expected.

The other rows held with these worst figures over the four crossings: phase margin 63.8 deg (ss, 0 C, 1.62 V,
passives low, code 128, slow mode), bias start-up 2.40 µs, bias current 118 to 175 nA, VREF current 0.087 µA
(ss, 0 C, 1.98 V), hold drift 0.217 LSB (ff, 70 C, 1.98 V, passives high, code 255), drift after the mode change
0.122 LSB, VOUT settling 3.33 µs (fast mode) and 22.1 µs (slow mode), hold leakage 27.8 pA, fast release step
0.076 LSB and its ten mismatch samples 0.077 LSB at most.

Sequencer power
---------------

Junctions and wire loads
   ``power_fast`` was met at 21.16 µW on commit b161fc2 with the sequencer simulated from the kit's cell netlist
   ``sky130_fd_sc_hd.spice``, which gives each transistor its W and L only, so none of its junctions had capacitance
   and none of its nets had wiring. With each kit cell taken from Magic's extraction of the cell's own layout and a
   wire load on every net, the row read 23.71 µW at tt and the sequencer's own VDD 4.93 µW against 2.38 µW
   (``signoff sim signoff/bourdac.toml dac --corner tt``, commit 9b3f701). Ten of its 27 flops took every CLK edge,
   and each edge charged their clock pins, their inner nodes and the clock net.

   The wire load is a capacitor to VSS on each net of the gate netlist, a + b × fanout, which ``bourdac/wireload.py``
   fits to the SPEF of the routed flow (``make wireload``, ``flow/wire_load.csv``). On commit 8251035 it is
   0.240 fF + 0.957 fF per fanout over 162 nets.

The sequencer as a listed cell
   A cell listed in the configuration brings the kit's plain netlist of the cells it instantiates, so with ``ctrl``
   listed the supply deck would still have run the plain cells. ``ctrl`` is no longer a listed cell. Each kit cell of
   the gate netlist is listed with ``parasitics = "c"``, the whole-DAC decks include ``build/ctrl/ctrl.spice``, and
   ``tests/test_config.py`` holds the lists to the gate netlist (commit 99de8b1).

Cutting the switched capacitance
   Three attempts were made. "Alone" is a scratch bench that was not committed: the gate netlist on a supply of its
   own converts the 16 bench codes back to back in fast mode at tt, kit cells from their layouts, wire loads, and
   fixed capacitors for the core's inputs. Its 8251035 figure was taken with the wire-load fit of the variant below
   (0.460 fF + 0.992 fF per fanout), before the refit. "Whole DAC" is the sequencer's VDD in the ``dac`` bench at tt.

   .. list-table:: Sequencer power at tt, fast mode, µW
      :header-rows: 1

      * - Commit
        - Change
        - Alone
        - Whole DAC
        - ``power_fast``
      * - 9b3f701
        - none, the sequencer of commit b161fc2 on an 80 µm die
        - 5.02
        - 4.93
        - 23.71
      * - 1e220e0
        - the flow on a 60 µm die with a 54 µm core, which shortens the wires
        - 4.82
        - not run
        - not run
      * - b09290d
        - seven flops on every edge: a period code one bit apart with BUSY decoded from it, the slow pair behind a
          clock gate, TRIM and SPEED reloaded only when a frame changes them
        - 3.33
        - 3.38
        - 22.16
      * - 8251035
        - period[3:1] each clocked only in the periods that end with a change of that bit, CODE and SPEED in latches
          open in the low phase before the accepting edge, the bit multiplexer with period[0] in its last stage
        - 2.57
        - 2.56
        - 21.34

   A ``dlclkp_1`` on CLK draws 26 fJ an edge while it stays closed, against 45 fJ for a ``dfrtp_1`` (extracted cells
   at tt, 5 MHz), so a gate closed through most periods does not sit on CLK. The trim gate runs from the clear
   clock, which is held high outside the ready and clear periods.

   A variant of the last attempt that also gated UP_F and CLR drew 2.28 µW alone and 21.13 µW in all, but its UP_F
   flop switched an OR gate's delay after DN_F, and the fast-mode code error at tt rose from 0.204 to 0.220 LSB. It
   was left out, so that each leg's two gates and the clear switch on one CLK edge.

CPU of the whole-DAC runs
   The extracted cells lengthen the whole-DAC runs. In ``.ci/run`` on a clean clone of commit 8251035 the ``dac``
   bench took 2,724, 2,726 and 2,502 s of CPU at tt, the slow corner and the fast corner, against 31.9, 32.2 and
   30.3 minutes (1,818 to 1,932 s) on commit b161fc2, and the whole run took 26 minutes on 8 cores against 18.5
   minutes on commit c13ca57.

Sequencer flow
--------------

Delay cells at the ports
   In the first run of ``flow/run.sh``, ``buffer_ports`` put ``clkdlybuf4s15_1``, a delay cell, on all 34 ports,
   because that is the buffer it picks by itself on sky130hd. ``flow/config.mk`` now passes
   ``-buffer_cell sky130_fd_sc_hd__buf_2`` in ``BUFFER_PORTS_ARGS``.
