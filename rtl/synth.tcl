set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/ctrl

# lpflow cells are power-gating and isolation cells, not plain logic
set avoid sky130_fd_sc_hd__lpflow_*

yosys read_liberty -lib $lib
yosys read_slang --top bourdac_ctrl rtl/bourdac_ctrl.sv
yosys synth -top bourdac_ctrl -flatten

yosys dfflibmap -dont_use $avoid -liberty $lib
yosys abc -dont_use $avoid -liberty $lib
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys rename -enumerate
yosys hierarchy -top bourdac_ctrl -purge_lib

yosys stat -liberty $lib
yosys check -assert
yosys write_verilog -noattr $out/ctrl.v
yosys write_json $out/ctrl.json
