# run by make layout after layout/core.tcl, in a Magic of its own, from the project's root.
# Magic puts the res_high_po marker (rpm, GDS 86/20) only into the first gds write of a session, which
# core.gds takes, so the RC network's own GDS is written here from rcnet.mag.
cd build/layout
load rcnet
gds write rcnet.gds
quit -noprompt
