# adx_block: routed-block report

Written by block/check from its last run (`make -C block`).

| check | result |
|---|---|
| gds | PASS: 13/13 adx_ cells in the merged GDS identical to build/cells, 0 differ |
| drc-route | PASS: detailed router: 0 violations (/work/main/build/block/orfs/reports/sky130hd/adx_block/base/5_route_drc.rpt) |
| drc-magic | PASS: drc(full), flattened 60.60 x 65.28 um: 0 errors |
| drc-klayout | PASS: sky130A_mr.drc feol+beol+offgrid, 236 rules: 0 errors |
| drc-klayout2 | PASS: sky130A.lydrc with FEOL on, 381 rules: 0 errors |
| lvs | PASS: netgen: Circuits match uniquely. layout 60 devices / 78 nets, schematic 60 / 78; 19 subcircuits matched |
| sta-tt | PASS: setup WNS 3.855 ns, hold WNS 0.518 ns, TNS 0.000/0.000; 14 adx_ instances, 47 arcs, 0 missing, 0 unconstrained outputs; carry chain arrives 3.154 ns |
| sta-ss | PASS: setup WNS 0.939 ns, hold WNS 1.001 ns, TNS 0.000/0.000; 14 adx_ instances, 47 arcs, 0 missing, 0 unconstrained outputs; carry chain arrives 5.448 ns |

## Minimum supply of the block's adx_ cells (bench, cells/CELL/datasheet.md)

Our cells let the block run no lower than the highest of these (the kit cells of the block, its flip-flops among them, are not measured here).

| cell | tt functional / within 5 ns | ss functional / within 5 ns |
|---|---|---|
| adx_inv_1 | 0.50 V / 0.65 V | 0.50 V / 0.65 V |
| adx_inv_2 | 0.50 V / 0.60 V | 0.50 V / 0.60 V |
| adx_nand2_1 | 0.50 V / 0.65 V | 0.50 V / 0.70 V |
| adx_nor2_1 | 0.50 V / 0.65 V | 0.50 V / 0.65 V |
| adx_nand3_1 | 0.50 V / 0.70 V | 0.50 V / 0.70 V |
| adx_nor3_1 | 0.50 V / 0.65 V | 0.50 V / 0.70 V |
| adx_mux2i_1 | 0.50 V / 0.65 V | 0.50 V / 0.70 V |
| adx_xor2_1 | 0.50 V / 0.70 V | 0.50 V / 0.75 V |
| adx_xnor2_1 | 0.50 V / 0.75 V | 0.50 V / 0.80 V |
| adx_ha_1 | 0.50 V / 0.70 V | 0.50 V / 0.75 V |
| adx_fa_al3_1 | 0.55 V / 0.85 V | 0.55 V / 0.95 V |
| adx_fa_al1_1 | 0.55 V / 0.85 V | 0.55 V / 0.95 V |
| adx_fa_al2_1 | 0.55 V / 0.85 V | 0.55 V / 0.95 V |
