* cedwake top level

* Blocks with their own supply pins, so that a testbench can split the supply current by block
.subckt cedwake_blocks vdd_iref vdd_mirror vdd_core vdd_ctl vss en range osc trim0 trim1 trim2 trim3 trim4 trim5
xiref vdd_iref vss en pb pc cw_iref
xmirror vdd_mirror vss pb pc s0n s1n vc0 vc1 trim0 trim1 trim2 trim3 trim4 trim5 cw_mirror
xcore vdd_core vss vc0 vc1 r0 r0n r1 r1n range d0 d1 cw_core
xctl vdd_ctl vss en d0 d1 r0 r0n r1 r1n s0n s1n osc cw_ctl

* Estimated wiring between cells
cw_en en vss 5f
cw_range range vss 5f
cw_pb pb vss 5f
cw_pc pc vss 5f
cw_s0n s0n vss 5f
cw_s1n s1n vss 5f
cw_vc0 vc0 vss 10f
cw_vc1 vc1 vss 10f
cw_r0 r0 vss 5f
cw_r0n r0n vss 5f
cw_r1 r1 vss 5f
cw_r1n r1n vss 5f
cw_d0 d0 vss 5f
cw_d1 d1 vss 5f
cw_osc osc vss 5f
.ends cedwake_blocks

.subckt cedwake vdd vss en range osc trim0 trim1 trim2 trim3 trim4 trim5
xblocks vdd vdd vdd vdd vss en range osc trim0 trim1 trim2 trim3 trim4 trim5 cedwake_blocks
.ends cedwake
