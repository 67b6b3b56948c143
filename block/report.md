# adx_block: routed-block report

Written by block/check from its last run (`make -C block`).

| check | result |
|---|---|
| gds | PASS: 13/13 adx_ cells in the merged GDS identical to build/cells, 0 differ |
| drc-route | PASS: detailed router: 0 violations (/work/main/build/block/orfs/reports/sky130hd/adx_block/base/5_route_drc.rpt) |
| drc-magic | PASS: drc(full), flattened, checked 65.32 x 65.28 um (the die): 0 errors |
| drc-klayout | PASS: sky130A_mr.drc feol+beol+offgrid, 236 rules: 0 errors |
| drc-klayout2 | PASS: sky130A.lydrc with FEOL on, 381 rules: 0 errors |
| lvs | PASS: netgen: Circuits match uniquely. layout 66 devices / 84 nets, schematic 66 / 84; 21 subcircuits matched |
| sta-tt | PASS: setup WNS 4.145 ns, hold WNS 0.515 ns, TNS 0.000/0.000; slew/cap/fanout violations 0/0/0; 14 adx_ instances, 47 arcs, 0 missing, 0 unconstrained outputs; carry chain arrives 2.953 ns |
| sta-ss | PASS: setup WNS 1.160 ns, hold WNS 0.995 ns, TNS 0.000/0.000; slew/cap/fanout violations 0/0/0; 14 adx_ instances, 47 arcs, 0 missing, 0 unconstrained outputs; carry chain arrives 5.365 ns |

## Minimum supply of the block's adx_ cells (bench, cells/CELL/datasheet.md)

Our cells let the block run no lower than the highest of these (the kit cells of the block, its flip-flops among them, are not measured here).

| cell | tt functional / within 5 ns | ss functional / within 5 ns |
|---|---|---|
| adx_inv_1 | no datasheet | no datasheet |
| adx_inv_2 | no datasheet | no datasheet |
| adx_nand2_1 | no datasheet | no datasheet |
| adx_nor2_1 | no datasheet | no datasheet |
| adx_nand3_1 | no datasheet | no datasheet |
| adx_nor3_1 | no datasheet | no datasheet |
| adx_mux2i_1 | no datasheet | no datasheet |
| adx_xor2_1 | no datasheet | no datasheet |
| adx_xnor2_1 | no datasheet | no datasheet |
| adx_ha_1 | no datasheet | no datasheet |
| adx_fa_al3_1 | no datasheet | no datasheet |
| adx_fa_al1_1 | no datasheet | no datasheet |
| adx_fa_al2_1 | no datasheet | no datasheet |
