# bourdac

bourdac is an 8-bit relaxation DAC hard macro in SKY130 for a battery power-management chip, where it sets a supply
monitor's threshold and a buck converter's reference from a 1.2 V reference at a few microwatts. A driver charges one
MIM capacitor through a res_high_po line from VREF or VSS, LSB first, one bit per period T = τ ln2, so every earlier
bit is halved before the next one arrives. An 8-bit capacitor trim sets T/τ at each corner, and a two-stage Miller
buffer drives VOUT. A frame is ten periods: clear, eight bits and settling.

TRIM[7:0] is a pin. The trim codes in this README and the datasheet are the model's for a nominal die at each
corner's own supply and temperature. Each die needs its own code in each mode, found on that die at its operating
temperature and found again when the temperature moves, because the line's temperature coefficient moves T/τ and
local mismatch moves τ by a few codes. A code kept from another die or another temperature can miss the 1 LSB code
error. No calibration mode is built, so the code is found outside the macro.

| Mode | SPEED | Bit period | Frame | Rate |
|---|---|---|---|---|
| fast | 1 | 200 ns | 2 µs | 500 kS/s |
| slow | 0 | 2 µs | 20 µs | 50 kS/s |

```
 CLK RST_N START CODE[7:0] SPEED TRIM[7:0]
        |
  +-----v-----+ UP_F,DN_F +--------+ LEG_F
  |   ctrl    |---------->| driver |------->o--[1 section]--o RC --[10 sections]--o
  | sequencer | UP_S,DN_S | (VREF) | LEG_S                  |                      |
  |    (SV)   |---------->|        |-------------------------+----------------------+
  |           |           +--------+  rcnet: line, C with its trim array, clear switch
  |           |--- TQ[7:0], CLR ------------------------->| RC
  +-----------+                                            v
        | BUSY        bias --IREF (x1 or x10 by SPEED)--> ota, unity gain --> VOUT (2 pF)
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 8251035 with an empty HOME. The core
(driver, line, trim array and clear switch) is simulated from its own extraction: Magic's netlist of
`layout/core.tcl` plus the line's body capacitance. The buffer and bias are simulated from their schematics with
estimated wire loads. The sequencer is its gate netlist, with each kit cell taken from Magic's extraction of the
cell's own layout (its junction areas and inner wiring) and a wire load on every net fitted to its routed flow
(`flow/wire_load.csv`). "Model" rows come from the Python model, whose parameters are block simulations of the
extracted core at the same corner. "Worst" is the worst corner of the row. The tool's table labels every row "on the
schematic", as it does for a configuration of kind models; the run's netlists show the core's extraction in every
bench that holds the core.

| Row | Limit | At tt | Worst | Worst at | Source |
|---|---|---|---|---|---|
| function_typical: largest code error, both modes, 16 codes | 1 LSB | 0.253 LSB | | tt, slow mode, code 191 | extracted core |
| fast_code_error | 1 LSB | 0.204 LSB | 0.327 LSB | fast, code 191 | extracted core |
| slow_code_error | 1 LSB | 0.253 LSB | 0.287 LSB | slow, code 64 | extracted core |
| power_fast: VDD and VREF over 256 codes, sequencer with junctions and wire loads | 22 µW | 21.34 µW | | tt | extracted core |
| power_slow, the same | 4 µW | 2.84 µW | | tt | extracted core |
| dnl: largest \|DNL\| over 256 codes, both modes | 0.5 LSB | 0.325 LSB | 0.416 LSB | slow, slow mode | model |
| inl_fast (stretch): largest \|INL\| over 256 codes, fast mode | 0.5 LSB | 0.233 LSB | 0.358 LSB | slow | model |
| model_agreement: model against the core on transistors, 16 codes | 0.25 LSB | 0.070 LSB | 0.159 LSB | slow, fast mode | model and extracted core |
| hold_drift: 100 µs after VOUT settled, codes 8 and 255 | 0.5 LSB | | 0.090 LSB | fast, code 8 | extracted core |
| buffer_offset: sigma of 30 samples, codes 8, 128, 255, both modes | 4 mV | 3.62 mV | | tt, code 8, slow mode | schematic |
| buffer_stability: phase margin into 2 pF | 60 deg min | 69.4 deg | 66.4 deg | fast, code 128, slow mode | schematic |
| bias_startup: from VDD at 1.62 V to the bias within 2% | 20 µs | 1.48 µs | 2.13 µs | fast | schematic |
| logic_bench: mismatches against the reference model | 0 | 0 | | RTL and gate netlist | Icarus Verilog |
| logic_reset: outputs unknown after reset | 0 | 0 | | RTL and gate netlist | Icarus Verilog |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | 0, 5.87 ns, 0.267 ns | | fast Liberty corner | OpenROAD flow |

The transistors' linearity over all 256 codes, converted in order by the extracted core with its buffer and bias at
the model's trim codes, beside the model's conversion of the same frames (`dac` bench):

| Corner, mode | Trim | DNL, transistors (code) | DNL, model | INL, transistors (code) | Power, mean of 256 codes | Power, worst code |
|---|---|---|---|---|---|---|
| tt, fast | 94 | 0.306 LSB (128) | 0.325 LSB | 0.273 LSB (159) | 21.34 µW | 25.00 µW (171) |
| tt, slow | 96 | 0.284 LSB (192) | 0.322 LSB | 0.274 LSB (159) | 2.84 µW | 3.18 µW (171) |
| slow, fast | 21 | 0.383 LSB (128) | 0.301 LSB | 0.296 LSB (112) | 17.27 µW | 20.47 µW (171) |
| slow, slow | 23 | 0.365 LSB (192) | 0.416 LSB | 0.325 LSB (96) | 2.24 µW | 2.54 µW (213) |
| fast, fast | 202 | 0.281 LSB (128) | 0.321 LSB | 0.377 LSB (159) | 27.71 µW | 31.91 µW (171) |
| fast, slow | 205 | 0.238 LSB (128) | 0.278 LSB | 0.298 LSB (159) | 4.13 µW | 4.51 µW (171) |

Power is VDD and VREF over each frame of the 256-code core runs, plus the sequencer's mean power from the whole-DAC
run of the 16 codes. The specification judges it at tt only. In fast mode the core runs draw 0.24 to 0.57 µW less
from VDD than the whole DAC at the same codes, so the fast-mode figure may read that much low (design notes, Power
over every code).

The project's own rows, from the same run:

| Row | Limit | Worst | Worst at | Source |
|---|---|---|---|---|
| core_dnl: largest \|DNL\| over 256 codes on transistors, both modes (the specification's limit) | 0.5 LSB | 0.383 LSB | slow, fast mode, 127 to 128 | extracted core |
| core_inl (stretch): largest \|INL\| over 256 codes on transistors | 0.5 LSB | 0.377 LSB | fast, fast mode | extracted core |
| bench_dnl: step between neighbouring bench codes | 0.5 LSB | 0.365 LSB | slow, slow mode, 191 to 192 | extracted core |
| code128_history: code 128 after 127, 0 and 255 | 0.05 LSB | 0.024 LSB | slow, fast mode | extracted core |
| model_steps: the model's steps at 63/64, 127/128, 191/192 and its DNL against the transistors' | 0.1 LSB | 0.082 LSB | slow, fast mode | model and extracted core |
| release jumps after codes 255 and 0, fast mode | 0.1 LSB | 0.065 LSB | slow | extracted core |
| release step, fast mode (and ten mismatch samples at tt) | 0.1 LSB | 0.079 LSB (0.016 LSB) | fast (tt) | extracted core |
| release jumps after codes 255 and 0, slow mode | 0.1 LSB | 0.035 LSB | slow | extracted core |
| release step, slow mode | 0.05 LSB | 0.042 LSB | fast | extracted core |
| release timing, data edge to release edge | 0.1 ns | 0.061 ns | fast, NMOS gate | extracted core |
| hold leakage into RC | 150 pA | 27.8 pA | fast | extracted core |
| supply_order: VREF current while VDD ramps, flops woken in the crowbar state | 0.1 µA | 0.066 µA | tt | extracted core |
| VOUT settling after BUSY falls, fast mode | 5 µs | 3.59 µs | slow, code 8 | extracted core |
| VOUT settling after BUSY falls, slow mode | 50 µs | 24.6 µs | slow, code 8 | extracted core |
| hold drift after a mode change that turns trim bit 5 off | 0.5 LSB | 0.115 LSB | slow | extracted core |
| final bias current, 10 µs and 1 ms ramps | 100 to 200 nA | 113.3 to 181.0 nA | slow, fast | schematic |
| VOUT − VIN after start-up | 10 mV | 1.23 mV | slow | schematic |
| buffer input capacitance change, 50 mV to 1.2 V (stretch) | 45 fF | 19.0 fF | slow, fast mode | schematic |

The run took 26 minutes on 8 cores and ended SIGNOFF PASS for both configurations. Every row was met, the three
planted faults of `signoff/bourdac.toml` were caught, and `signoff run signoff/core.toml`, the drawn core alone (DRC,
LVS, the project's extraction and the release steps at three corners, with the planted layout fault), passed in the
same run; the drawn core is 38,937 µm². After 8251035, only 39c2767 and 3578fe4 changed more than documents: they
check `rcnet.gds`, the RC network's own GDS, by DRC and LVS against `cells/rcnet.spice` and write it in a Magic run of
its own. `.ci/run` on a clean clone of 217f48b, after them, took 26 minutes, ended SIGNOFF PASS for both
configurations, gave every row's figure as in the tables above, and found `rcnet.gds` (20,692 µm²) clean and matching.
The open items, with their reasons, stand in `signoff/pending`. Crossing runs, the attempts on the carries and on the
sequencer's power, and the CPU of a sign-off are recorded in `doc/design_notes.rst`.

## Use

The sign-off tool `signoff` is required. It is installed on the project's machines and is not part of this
repository. Only its last line decides: SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failing item stands
in `signoff/pending` with its reason.

Run the main job at the typical corner, the whole DAC converting the 16 codes in both modes and the core converting
all 256 codes in each mode:

    make sim-dac CORNER=tt

Run the tests and the whole sign-off (pytest, then `signoff run` on every configuration in `signoff/`, side by side,
each into its own log in `build/logs/`, printed when all have ended):

    make check

Other targets: `make synth` builds the gate netlist of the sequencer from `rtl/`, `make wireload` runs the flow and
refits the sequencer's wire load from its routing, `make layout` draws the core with Magic and writes it and the RC
network alone as GDS, `make extracted` extracts it and adds the line's body capacitance, `make test` runs pytest
alone, `make sim-BENCH CORNER=NAME` runs any bench at one corner, and `make crossings` runs each block's shortest
bench at the crossings of the supply, temperature and process ranges (outside CI, logs in `runs/crossings/`),
`make logic` and `make flow` run the sequencer's benches alone, and `make plots` redraws the datasheet's curves from the
last whole sign-off run.

## Model

`model/` holds the model of the conversion (`relaxation.py`), the block simulations that give its parameters at one
corner (`blocks.py`), and the `model` bench (`bench.py`, `python3 -m model.bench` under `signoff`). The model takes
the core as a linear network: the driven leg as a node of its own with its capacitance, pulled up or down through
the driver's resistance; the line as RC sections with the body capacitance of the extraction; the RC node with its
trim capacitance, each trim bit that is on behind its switch's resistance; and the idle line with its own leg. It
steps the network one bit period at a time with its matrix exponential. After the MSB the leg lets go and shares
its charge with the line and C over the settling period, with the gate-edge release charges, leakage and the clear
residual added. The block simulations of the extracted core, loaded by its buffer, give the capacitance of each trim
bit and of each pair of neighbouring bits, the switch resistance, the hold leakage, each path's line and driver
resistances (fitted to a one-period charge and discharge at trim codes 0 and 255), each leg's capacitance (fitted
from the jumps after codes 127 and 128 through the model's own network), the gate-edge release charges and the clear
residual. The bench then picks each mode's trim code for the smallest largest |DNL| over 256 codes, prints DNL, INL
and code error over the 256 codes, each contribution switched off in turn, kT/C noise and the code error from
100 ps rms of clock jitter (both estimates), and compares the model with a core-level transistor run of the 16
codes at its trim codes (`agreement_lsb`) and at the carries. The `dac` bench runs the same block simulations,
converts at the codes the model picks, and sets the model's conversion of its 256-code frames beside the
transistors' (`model_steps`). The equations and the parameters are listed in `doc/datasheet.rst` (Model).

The planted fault `tests/faults/trim_msb_half.patch` draws the trim MSB as 64 units in both the layout script and
the schematic, which LVS still matches. The model then cannot reach the fast corner's τ and its `dnl` row fails there
(5.64 LSB at the fast corner in the run on commit 8251035, against 0.39 LSB at most at the other two).

## Logic bench

The `logic` bench runs the sequencer in Icarus Verilog twice, as RTL and as the gate netlist of `make synth` with the
kit's cell models. `rtl/tb_ctrl.sv` compares every output with a behavioural model of the frame, after each clock edge
and again before the next one. Its fixed-seed stimulus converts every code in both modes with START held, single
frames of codes 0 and 255 among others, START pulsed in each period of a frame, reset in each period and while idle,
and CODE, SPEED and TRIM changing during frames and while idle. A coverage bin that stays empty (back-to-back frames,
ignored starts, resets in a frame, SPEED changed while busy, codes 0 and 255, each mode) counts as a failure. The
buffer's bias mode (`bias_fast`) is one of the outputs compared, so a bias that followed the SPEED pin during a frame
would fail. `rtl/tb_ctrl_reset.sv` starts with every input and register unknown, asserts reset with no clock, clocks it under reset, and then runs one frame in
each mode. It counts the outputs that are unknown at any point after reset. Run it alone with `make logic`, or through
sign-off with `signoff sim signoff/bourdac.toml logic`. It prints `failures` and `unknown_outputs` summed over both
netlists, and exits non-zero when a simulator is missing, a compilation fails or a count is not printed.

| Figure | RTL | Gate netlist |
|---|---|---|
| cycles checked | 11895 | 11895 |
| frames | 1023 | 1023 |
| failures | 0 | 0 |
| outputs unknown after reset | 0 | 0 |

The planted fault `tests/faults/msb_first.patch` makes the sequencer send the MSB first. The `faults` check of
`signoff run` catches it through the `logic_bench` row.

## Sequencer flow

`make flow` runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) on `rtl/bourdac_ctrl.sv`
through `flow/run.sh`: synthesis with Yosys reading the SystemVerilog through slang, floorplan, placement, clock
tree, routing, the final GDS and KLayout's DRC, on two threads, in `build/flow`. It then prints the figures of the
`flow` bench, which `signoff` runs the same way in its own folder. The flow repairs and times the block at the kit's
slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) Liberty corners with a hold margin of 0.1 ns, on a 60 × 60 µm
die with a 54.4 × 54.4 µm core. `flow/constraint.sdc` sets a 20 ns clock, a tenth of the fast mode's bit period, with 0.25 ns setup and 0.05 ns
hold uncertainty, input and output delays of 4 ns, and a 5% early and late derate. The bench adds up detailed
routing's DRC errors, antenna violations and KLayout's DRC markers, and takes the worst slack over both corners.

| Figure | Value | Worst at |
|---|---|---|
| violations | 0 | |
| setup_slack_ns | 5.87 ns | fast |
| hold_slack_ns | 0.267 ns | fast |

These come from the `flow` bench of the run on commit 8251035.

## Files

| Path | Contents |
|---|---|
| `cells/` | hand-written SPICE of every block: `driver`, `rcnet` and `core` (drawn), `ota` and `bias` with their estimated wire loads (`*_wires.spice`, read only by simulation), and the top level `bourdac` |
| `layout/` | the Magic Tcl script that draws the core, the one that writes the RC network's own GDS from its drawing, the script that adds the line's body capacitance to Magic's extraction, and the layout picture's script |
| `rtl/` | the sequencer `bourdac_ctrl.sv`, its Yosys script, its self-checking testbench and its reset test |
| `flow/` | the stock OpenROAD flow's script, configuration and constraints for the sequencer, and `wire_load.csv`, the wire load of its nets fitted to the routed flow (generated by `make wireload`); the flow's bench is `benches/flow.py` |
| `benches/` | ngspice decks of the `release`, `supply`, `tau`, `loop`, `offset`, `cin` and `startup` benches, and the `dac`, `hold`, `logic` and `flow` command benches |
| `model/` | the model of the conversion, its block simulations and the `model` bench |
| `bourdac/` | the library that the benches and the model import: the core's frames and modes, the ngspice runs, the logic stimulus, the code-error measurement, the gate-netlist converter, the wire-load fit and the datasheet plots |
| `signoff/` | the sign-off configurations (`bourdac.toml` for every row, `core.toml` for the drawn core alone), the locked limits and the list of open items |
| `crossings/` | the crossing corners, for `make crossings` |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design notes and their pictures |

The pins and the frame timing are given in `doc/datasheet.rst`.
