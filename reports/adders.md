# The four full adders beside sky130_fd_sc_hd__fa_1

Written by `bin/compare` (`make compare`) from its own bench runs: every figure below was measured here, on the Magic-extracted netlists with parasitics of our cells and of the kit's fa_1 (extracted from its GDS the same way), each input driven through two adx_inv_1, the load on both outputs (tech/bench.tcl).

- worst delay: the largest 50 %-50 % delay of the 56-transition matrix, with its transition (A B CIN before -> after, output);
- power: the average over the nine sub-patterns of the paper's Table 2, every cell of a condition at one fH (pulse width in the table's heading: max(5 ns, 10 x the worst delay of the slowest cell that works there)), read on the cell's own supply and on its input drivers' supply: a transmission-gate or pass-transistor adder charges its load from its inputs, so its own supply alone would leave that energy out.  Total = both (the drivers' own switching, the same for every cell, included); PDP = total x the cell's worst delay;
- minimum supply: the lowest supply down to which every transition resolves (full sweep at 20 fF, `make datasheets`); area from the LEF; devices from the schematic (ours: the .cell data; the kit's: its libs.ref netlist).
- adx_fa_pt_1 (lab 9) swings short of the rails by design: its delays are to 50 % of VDD on an output that stops short of a rail (its levels are in its datasheet).

| cell | area um2 | devices | min. supply tt | min. supply ss |
|---|---|---|---|---|
| adx_fa_al3_1 | 91.34 | 28 | 0.55 V | 0.55 V |
| adx_fa_al1_1 | 85.08 | 28 | 0.55 V | 0.55 V |
| adx_fa_al2_1 | 48.80 | 26 | 0.55 V | 0.55 V |
| adx_fa_pt_1 | 48.80 | 16 | 1.05 V | 1.00 V |
| sky130_fd_sc_hd__fa_1 | 20.02 | 28 | 0.80 V | 0.75 V |

## tt models, 1.80 V, 20 fF (fH pulse 13.1 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 1003 | 110 001 SUM | 8.35 | 4.27 | 12.62 | 12.7 |
| adx_fa_al1_1 | 877 | 100 110 COUT | 4.59 | 8.49 | 13.08 | 11.5 |
| adx_fa_al2_1 | 1016 | 011 001 SUM | 2.07 | 8.83 | 10.90 | 11.1 |
| adx_fa_pt_1 | 1306 | 110 001 COUT | 1.16 | 6.84 | 8.00 | 10.4 |
| sky130_fd_sc_hd__fa_1 | 744 | 011 001 SUM | 4.19 | 3.51 | 7.70 | 5.7 |

## tt models, 1.80 V, 150 fF (fH pulse 68.2 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 3405 | 110 100 SUM | 5.45 | 0.85 | 6.30 | 21.4 |
| adx_fa_al1_1 | 3699 | 110 010 SUM | 2.42 | 3.73 | 6.16 | 22.8 |
| adx_fa_al2_1 | 4636 | 011 001 SUM | 0.88 | 4.82 | 5.70 | 26.4 |
| adx_fa_pt_1 | 6817 | 100 110 COUT | 0.97 | 2.77 | 3.73 | 25.5 |
| sky130_fd_sc_hd__fa_1 | 1890 | 101 001 SUM | 4.33 | 0.70 | 5.03 | 9.5 |

## tt models, 1.20 V, 20 fF (fH pulse 107.0 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 2068 | 110 001 SUM | 0.45 | 0.23 | 0.68 | 1.4 |
| adx_fa_al1_1 | 1942 | 100 110 COUT | 0.25 | 0.46 | 0.71 | 1.4 |
| adx_fa_al2_1 | 2053 | 011 001 SUM | 0.11 | 0.49 | 0.60 | 1.2 |
| adx_fa_pt_1 | 10748 | 001 101 COUT | 0.06 | 0.37 | 0.44 | 4.7 |
| sky130_fd_sc_hd__fa_1 | 2633 | 101 001 SUM | 0.22 | 0.20 | 0.41 | 1.1 |

## tt models, 1.20 V, 150 fF (fH pulse 94.9 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 6940 | 110 001 SUM | 1.69 | 0.26 | 1.95 | 13.5 |
| adx_fa_al1_1 | 8425 | 110 010 SUM | 0.75 | 1.17 | 1.92 | 16.2 |
| adx_fa_al2_1 | 9490 | 011 001 SUM | 0.27 | 1.53 | 1.80 | 17.1 |
| adx_fa_pt_1 | 67791 (not functional: 0 transitions unresolved, 1 vector levels off) | 000 101 COUT | 0.22 | 0.82 | 1.04 | 70.5 |
| sky130_fd_sc_hd__fa_1 | 6198 | 101 001 SUM | 1.37 | 0.22 | 1.59 | 9.9 |

## ss models, 1.80 V, 20 fF (fH pulse 19.5 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 1408 | 110 001 SUM | 5.68 | 2.92 | 8.60 | 12.1 |
| adx_fa_al1_1 | 1262 | 100 110 SUM | 3.15 | 5.78 | 8.93 | 11.3 |
| adx_fa_al2_1 | 1398 | 011 001 SUM | 1.43 | 6.04 | 7.47 | 10.4 |
| adx_fa_pt_1 | 1955 | 110 001 COUT | 0.82 | 4.70 | 5.52 | 10.8 |
| sky130_fd_sc_hd__fa_1 | 935 | 011 001 SUM | 2.80 | 2.41 | 5.21 | 4.9 |

## ss models, 1.80 V, 150 fF (fH pulse 97.6 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 4855 | 110 001 SUM | 3.86 | 0.63 | 4.49 | 21.8 |
| adx_fa_al1_1 | 5192 | 110 010 SUM | 1.73 | 2.66 | 4.38 | 22.8 |
| adx_fa_al2_1 | 6322 | 011 001 SUM | 0.63 | 3.43 | 4.06 | 25.7 |
| adx_fa_pt_1 | 9763 | 110 001 COUT | 0.70 | 2.00 | 2.71 | 26.4 |
| sky130_fd_sc_hd__fa_1 | 2143 | 110 001 SUM | 3.02 | 0.53 | 3.55 | 7.6 |

## ss models, 1.20 V, 20 fF (fH pulse 116.0 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 2830 | 110 001 SUM | 0.44 | 0.23 | 0.67 | 1.9 |
| adx_fa_al1_1 | 2676 | 100 110 COUT | 0.24 | 0.45 | 0.69 | 1.8 |
| adx_fa_al2_1 | 2742 | 011 001 SUM | 0.11 | 0.48 | 0.59 | 1.6 |
| adx_fa_pt_1 | 11608 | 001 101 COUT | 0.06 | 0.37 | 0.43 | 5.0 |
| sky130_fd_sc_hd__fa_1 | 3297 | 101 001 SUM | 0.21 | 0.20 | 0.40 | 1.3 |

## ss models, 1.20 V, 150 fF (fH pulse 126.0 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 9613 | 110 001 SUM | 1.30 | 0.22 | 1.52 | 14.6 |
| adx_fa_al1_1 | 11269 | 110 010 SUM | 0.58 | 0.91 | 1.49 | 16.8 |
| adx_fa_al2_1 | 12574 | 011 001 SUM | 0.21 | 1.18 | 1.39 | 17.5 |
| adx_fa_pt_1 | 71945 (not functional: 0 transitions unresolved, 1 vector levels off) | 000 101 COUT | 0.18 | 0.65 | 0.83 | 59.9 |
| sky130_fd_sc_hd__fa_1 | 6706 | 101 001 SUM | 1.04 | 0.18 | 1.22 | 8.2 |

## AL-3 against AL-1 and AL-2: our gains beside the paper's

Improvement of AL-3 = (other - AL-3) / other, in %; negative: AL-3 is worse.  The paper's numbers (000_e05d408ae30b2418.txt, its table of percentage improvements: 90 nm, 1.2 V, 150 fF, 200 MHz) are theirs, printed for reference and never used as a pass mark.

| condition | vs | our dPower (total) | our dPower (own supply) | our dDelay | our dPDP | paper's dPower | paper's dDelay | paper's dPDP |
|---|---|---|---|---|---|---|---|---|
| tt 1.80 V 20 fF | adx_fa_al1_1 | 3.6 | -81.8 | -14.4 | -10.3 | - | - | - |
| tt 1.80 V 20 fF | adx_fa_al2_1 | -15.8 | -303.9 | 1.3 | -14.3 | - | - | - |
| tt 1.80 V 150 fF | adx_fa_al1_1 | -2.3 | -124.9 | 7.9 | 5.8 | - | - | - |
| tt 1.80 V 150 fF | adx_fa_al2_1 | -10.5 | -520.3 | 26.6 | 18.8 | - | - | - |
| tt 1.20 V 20 fF | adx_fa_al1_1 | 3.9 | -80.9 | -6.5 | -2.3 | - | - | - |
| tt 1.20 V 20 fF | adx_fa_al2_1 | -13.2 | -292.4 | -0.7 | -14.0 | - | - | - |
| tt 1.20 V 150 fF | adx_fa_al1_1 | -1.7 | -126.5 | 17.6 | 16.2 | -8.1 | 45.1 | 40.6 |
| tt 1.20 V 150 fF | adx_fa_al2_1 | -8.3 | -523.8 | 26.9 | 20.8 | -2.72 | 50.1 | 48.7 |
| ss 1.80 V 20 fF | adx_fa_al1_1 | 3.8 | -80.2 | -11.6 | -7.4 | - | - | - |
| ss 1.80 V 20 fF | adx_fa_al2_1 | -15.1 | -297.6 | -0.7 | -15.9 | - | - | - |
| ss 1.80 V 150 fF | adx_fa_al1_1 | -2.5 | -123.7 | 6.5 | 4.1 | - | - | - |
| ss 1.80 V 150 fF | adx_fa_al2_1 | -10.5 | -509.8 | 23.2 | 15.1 | - | - | - |
| ss 1.20 V 20 fF | adx_fa_al1_1 | 2.7 | -82.0 | -5.8 | -2.9 | - | - | - |
| ss 1.20 V 20 fF | adx_fa_al2_1 | -14.6 | -295.6 | -3.2 | -18.3 | - | - | - |
| ss 1.20 V 150 fF | adx_fa_al1_1 | -2.0 | -124.8 | 14.7 | 13.0 | -8.1 | 45.1 | 40.6 |
| ss 1.20 V 150 fF | adx_fa_al2_1 | -9.1 | -515.2 | 23.5 | 16.6 | -2.72 | 50.1 | 48.7 |

Bench time: 471 s on 6 cores.
