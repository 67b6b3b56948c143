# Our characterization against the kit's own Liberty

Written by `bin/calibrate` (`make calibration`): `tech/char.tcl` run on the kit's `sky130_fd_sc_hd__nand2_1` and `sky130_fd_sc_hd__fa_1`, extracted from the kit's GDS with parasitics as the bench extracts every cell (`build/kit`), at tt (tt_025C_1v80), on the kit's own table axes; compared with the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` point by point.  Deviation = (kit - ours) / ours; where we write one arc per state (`when`) and the kit one table for all of them, the kit's value is set against our range over those states (inside it: 0).

## sky130_fd_sc_hd__nand2_1

| entry type | values | median deviation | worst deviation |
|---|---|---|---|
| rise_capacitance | 2 | -9.1% | -12.5% |
| fall_capacitance | 2 | -16.1% | -17.0% |
| cell_rise | 98 | -21.3% | -32.2% |
| cell_fall | 98 | -11.3% | -23.2% |
| rise_transition | 98 | -22.7% | -43.6% |
| fall_transition | 98 | -13.2% | -36.1% |
| rise_power (kit as written) | 98 | +85.3% | +2773.3% |
| rise_power (kit, as ours) | 98 | -65.4% | -101.9% |
| rise_power (kit, as ours), absolute (fJ) | 98 | -6.4 | -11.2 |
| fall_power (kit as written) | 98 | -4684.2% | -709749.8% |
| fall_power (kit, as ours) | 98 | +1263.2% | +69120.6% |
| fall_power (kit, as ours), absolute (fJ) | 98 | +3.21 | +4.5 |
| rise + fall_power, a cycle | 98 | -33.3% | -69.4% |
| leakage_power (when) | 4 | -91.9% | -99.1% |
| leakage_power (when), absolute (nW) | 4 | -0.00331 | -0.00824 |
| cell_leakage_power | 1 | -68.8% | -68.8% |

## sky130_fd_sc_hd__fa_1

| entry type | values | median deviation | worst deviation |
|---|---|---|---|
| rise_capacitance | 3 | -26.5% | -28.6% |
| fall_capacitance | 3 | -30.2% | -30.5% |
| cell_rise | 441 | -8.6% | -20.1% |
| cell_fall | 441 | +0.0% | -6.8% |
| rise_transition | 441 | -21.7% | -24.9% |
| fall_transition | 441 | -8.2% | -15.8% |
| rise_power (kit as written) | 294 | +0.0% | +1321.7% |
| rise_power (kit, as ours) | 294 | -98.4% | -200.4% |
| rise_power (kit, as ours), absolute (fJ) | 294 | -6.03 | -33 |
| fall_power (kit as written) | 294 | -82.8% | -1359.6% |
| fall_power (kit, as ours) | 294 | +0.0% | +122.9% |
| fall_power (kit, as ours), absolute (fJ) | 294 | +0 | -32.4 |
| rise + fall_power, a cycle | 294 | -30.8% | -94.9% |
| leakage_power (when) | 8 | -79.6% | -96.1% |
| leakage_power (when), absolute (nW) | 8 | -0.0288 | -0.0398 |
| cell_leakage_power | 1 | -80.3% | -80.3% |

