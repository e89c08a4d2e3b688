Design notes
============

Each entry records a failure met during design, its cause and the fix. Figures come from the run named in the
entry and are schematic-level unless stated otherwise.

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
