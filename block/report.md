# adx_block: routed-block report

Written by block/check from its last run (`make -C block`).

| check | result |
|---|---|
| gds | PASS: 11/11 adx_ cells in the merged GDS identical to build/cells, 0 differ |
| drc-magic | PASS: drc(full), flattened 65.32 x 65.28 um: 0 errors |
| drc-klayout | PASS: sky130A_mr.drc feol+beol+offgrid, 236 rules: 0 errors |
| drc-klayout2 | PASS: sky130A.lydrc with FEOL on, 381 rules: 0 errors |
| lvs | PASS: netgen: Circuits match uniquely. layout 58 devices / 76 nets, schematic 58 / 76; 16 subcircuits matched |
| sta-tt | PASS: setup WNS 3.448 ns, hold WNS 0.508 ns, TNS 0.000/0.000; 14 adx_ instances, 47 arcs, 0 missing, 0 unconstrained outputs; carry chain arrives 2.673 ns |
| sta-ss | PASS: setup WNS 1.001 ns, hold WNS 0.982 ns, TNS 0.000/0.000; 14 adx_ instances, 47 arcs, 0 missing, 0 unconstrained outputs; carry chain arrives 4.53 ns |

## Minimum supply of the block's adx_ cells (bench, cells/CELL/datasheet.md)

The block works only down to the highest of these.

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
| adx_xnor2_1 | 0.50 V / 0.70 V | 0.50 V / 0.75 V |
| adx_ha_1 | 0.50 V / 0.70 V | 0.50 V / 0.75 V |
| adx_fa_al3_1 | no datasheet | no datasheet |
