# bourdac

bourdac is an 8-bit relaxation DAC hard macro in SKY130 for a battery power-management chip, where it sets a supply
monitor's threshold and a buck converter's reference from a 1.2 V reference at a few microwatts. A driver charges one
MIM capacitor through a res_high_po line from VREF or VSS, LSB first, one bit per period T = τ ln2, so every earlier
bit is halved before the next one arrives. An 8-bit capacitor trim sets T/τ at each corner, and a two-stage Miller
buffer drives VOUT. A frame is ten periods: clear, eight bits and settling.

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

Every figure below comes from one run of `signoff run signoff/bourdac.toml` on commit dc21387, in which every
block is simulated from its schematic (the core is not drawn yet). "Worst" is the worst corner of the row; the
typical-corner column is the figure at tt.

| Row | Limit | At tt | Worst | Worst at | Netlist |
|---|---|---|---|---|---|
| function_typical: largest code error, both modes, 16 codes | 1 LSB | 0.455 LSB | | tt | schematic |
| fast_code_error | 1 LSB | 0.455 LSB | 0.455 LSB | tt | schematic |
| slow_code_error | 1 LSB | 0.221 LSB | 0.221 LSB | tt | schematic |
| power_fast: VDD power on 16 codes plus VREF power over 256 codes | 22 µW | 16.58 µW | | tt | schematic |
| power_slow | 4 µW | 2.61 µW | | tt | schematic |
| hold_drift: 100 µs after VOUT settled, codes 8 and 255 | 0.5 LSB | | 0.431 LSB | fast, code 255 | schematic |
| buffer_offset: sigma of 30 samples, codes 8, 128, 255, both modes | 4 mV | 3.19 mV | | tt, code 8, slow mode | schematic |
| buffer_stability: phase margin into 2 pF | 60 deg min | 66.5 deg | 63.3 deg | fast, code 128, fast mode | schematic |
| bias_startup: from VDD at 1.62 V to the bias within 2% | 20 µs | 1.46 µs | 2.04 µs | fast | schematic |
| bench_dnl (own row): step between neighbouring bench codes | 0.5 LSB | 0.447 LSB | 0.481 LSB | slow | schematic |
| dnl, model_agreement, inl_fast (stretch) | 0.5, 0.25, 0.5 LSB | not measured | | | model not built |
| logic_bench, logic_reset, flow rows | 0 | not measured | | | not built |

The open items, with their reasons, stand in `signoff/pending`. The run's verdict was SIGNOFF OPEN.

## Use

The sign-off tool `signoff` is required. It is installed on the project's machines and is not part of this
repository. Only its last line decides: SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failing item stands
in `signoff/pending` with its reason.

Run the main job, the whole DAC converting the 16 codes in both modes at the typical corner:

    make sim-dac CORNER=tt

Run the tests and the whole sign-off (pytest, then `signoff run` on every configuration in `signoff/`):

    make check

Other targets: `make synth` builds the gate netlist of the sequencer from `rtl/`, `make layout` draws the core with
Magic, `make extracted` extracts it and adds the line's body capacitance, `make test` runs pytest alone,
`make sim-BENCH CORNER=NAME` runs any bench at one corner, and `make crossings` runs each block's shortest bench at
the crossings of the supply, temperature and process ranges (outside CI, logs in `runs/crossings/`).

## Files

| Path | Contents |
|---|---|
| `cells/` | hand-written SPICE of every block: `driver`, `rcnet` and `core` (drawn), `ota` and `bias` with their estimated wire loads (`*_wires.spice`, read only by simulation), and the top level `bourdac` |
| `layout/` | the Magic Tcl script that draws the core, the script that adds the line's body capacitance to Magic's extraction, and the layout picture's script |
| `rtl/` | the sequencer `bourdac_ctrl.sv` and its Yosys script |
| `benches/` | ngspice decks of the `release`, `supply`, `tau`, `loop`, `offset`, `cin` and `startup` benches |
| `bourdac/` | the `dac` and `hold` command benches, the code-error measurement and the gate-netlist converter |
| `signoff/` | the sign-off configurations (`bourdac.toml` for every row, `core.toml` for the drawn core alone), the locked limits and the list of open items |
| `crossings/` | the crossing corners, for `make crossings` |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design notes and their pictures |

The pins and the frame timing are given in `doc/datasheet.rst`.
