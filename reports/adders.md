# The four full adders beside sky130_fd_sc_hd__fa_1

Written by `bin/compare` (`make compare`) from its own bench runs: every figure below was measured here, on the Magic-extracted netlists with parasitics of our cells and of the kit's fa_1 (extracted from its GDS the same way), each input driven through one adx_inv_1, the load on both outputs (tech/bench.tcl).

- worst delay: the largest 50 %-50 % delay of the 56-transition matrix, with its transition (A B CIN before -> after, output);
- power: the average over the nine sub-patterns of the paper's Table 2, every cell of a condition at one fH (pulse width in the table's heading: max(5 ns, 10 x the worst delay of the slowest cell that works there)), read on the cell's own supply and on its input drivers' supply: a transmission-gate or pass-transistor adder charges its load from its inputs, so its own supply alone would leave that energy out.  Total = both (the drivers' own switching, the same for every cell, included); PDP = total x the cell's worst delay;
- minimum supply: the lowest supply down to which every transition resolves (full sweep at 20 fF, `make datasheets`); area from the LEF; devices from the schematic (ours: the .cell data; the kit's: its libs.ref netlist).
- adx_fa_pt_1 (lab 9) swings short of the rails by design: its delays are to 50 % of VDD on an output that stops short of a rail (its levels are in its datasheet).

| cell | area um2 | devices | min. supply tt | min. supply ss |
|---|---|---|---|---|
| adx_fa_al3_1 | 91.34 | 28 | 0.55 V | 0.55 V |
| adx_fa_al1_1 | 85.08 | 28 | 0.55 V | 0.55 V |
| adx_fa_al2_1 | 48.80 | 26 | 0.55 V | 0.55 V |
| adx_fa_pt_1 | 48.80 | 16 | 1.10 V | 1.05 V |
| sky130_fd_sc_hd__fa_1 | 20.02 | 28 | 0.80 V | 0.75 V |

## tt models, 1.80 V, 20 fF (fH pulse 13.2 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 1002 | 110 001 SUM | 8.25 | 2.87 | 11.12 | 11.1 |
| adx_fa_al1_1 | 878 | 100 110 SUM | 4.55 | 7.02 | 11.57 | 10.2 |
| adx_fa_al2_1 | 1018 | 011 001 SUM | 2.06 | 7.38 | 9.44 | 9.6 |
| adx_fa_pt_1 | 1321 | 110 001 COUT | 1.17 | 5.41 | 6.58 | 8.7 |
| sky130_fd_sc_hd__fa_1 | 734 | 011 001 SUM | 4.16 | 2.13 | 6.29 | 4.6 |

## tt models, 1.80 V, 150 fF (fH pulse 68.2 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 3362 | 110 001 SUM | 5.45 | 0.57 | 6.02 | 20.3 |
| adx_fa_al1_1 | 3719 | 110 010 SUM | 2.43 | 3.46 | 5.89 | 21.9 |
| adx_fa_al2_1 | 4628 | 011 001 SUM | 0.88 | 4.55 | 5.44 | 25.2 |
| adx_fa_pt_1 | 6823 | 000 111 COUT | 0.97 | 2.49 | 3.46 | 23.6 |
| sky130_fd_sc_hd__fa_1 | 1832 | 011 001 SUM | 4.35 | 0.43 | 4.78 | 8.8 |

## tt models, 1.20 V, 20 fF (fH pulse 109.0 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 2056 | 110 001 SUM | 0.44 | 0.15 | 0.59 | 1.2 |
| adx_fa_al1_1 | 1939 | 100 110 COUT | 0.24 | 0.37 | 0.62 | 1.2 |
| adx_fa_al2_1 | 2042 | 011 001 SUM | 0.11 | 0.40 | 0.51 | 1.0 |
| adx_fa_pt_1 | 10879 | 001 101 COUT | 0.06 | 0.29 | 0.35 | 3.8 |
| sky130_fd_sc_hd__fa_1 | 2569 | 011 001 SUM | 0.22 | 0.12 | 0.33 | 0.9 |

## tt models, 1.20 V, 150 fF (fH pulse 94.6 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 6928 | 110 001 SUM | 1.69 | 0.18 | 1.87 | 13.0 |
| adx_fa_al1_1 | 8410 | 110 010 SUM | 0.75 | 1.09 | 1.84 | 15.4 |
| adx_fa_al2_1 | 9455 | 011 001 SUM | 0.27 | 1.45 | 1.72 | 16.2 |
| adx_fa_pt_1 | 67889 (not functional: 0 transitions unresolved, 5 vector levels off) | 000 101 COUT | 0.22 | 0.74 | 0.96 | 64.9 |
| sky130_fd_sc_hd__fa_1 | 6179 | 011 001 SUM | 1.38 | 0.13 | 1.51 | 9.3 |

## ss models, 1.80 V, 20 fF (fH pulse 20.0 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 1407 | 110 001 SUM | 5.54 | 1.92 | 7.46 | 10.5 |
| adx_fa_al1_1 | 1261 | 100 110 SUM | 3.05 | 4.69 | 7.74 | 9.8 |
| adx_fa_al2_1 | 1394 | 011 001 SUM | 1.39 | 4.94 | 6.33 | 8.8 |
| adx_fa_pt_1 | 2004 | 110 001 COUT | 0.80 | 3.65 | 4.45 | 8.9 |
| sky130_fd_sc_hd__fa_1 | 934 | 011 001 SUM | 2.76 | 1.43 | 4.19 | 3.9 |

## ss models, 1.80 V, 150 fF (fH pulse 97.7 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 4823 | 110 001 SUM | 3.85 | 0.42 | 4.26 | 20.6 |
| adx_fa_al1_1 | 5180 | 110 010 SUM | 1.72 | 2.44 | 4.16 | 21.5 |
| adx_fa_al2_1 | 6291 | 011 001 SUM | 0.63 | 3.22 | 3.85 | 24.2 |
| adx_fa_pt_1 | 9769 | 110 001 COUT | 0.71 | 1.79 | 2.49 | 24.4 |
| sky130_fd_sc_hd__fa_1 | 2131 | 011 001 SUM | 3.03 | 0.32 | 3.34 | 7.1 |

## ss models, 1.20 V, 20 fF (fH pulse 117.0 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 2821 | 110 001 SUM | 0.44 | 0.15 | 0.59 | 1.7 |
| adx_fa_al1_1 | 2622 | 100 110 COUT | 0.24 | 0.37 | 0.61 | 1.6 |
| adx_fa_al2_1 | 2742 | 011 001 SUM | 0.11 | 0.39 | 0.51 | 1.4 |
| adx_fa_pt_1 | 11727 | 000 101 COUT | 0.06 | 0.29 | 0.35 | 4.1 |
| sky130_fd_sc_hd__fa_1 | 3078 | 011 001 SUM | 0.20 | 0.12 | 0.32 | 1.0 |

## ss models, 1.20 V, 150 fF (fH pulse 126.0 ns)

| cell | worst delay ps | at | own supply uW | through inputs uW | total uW | PDP fJ |
|---|---|---|---|---|---|---|
| adx_fa_al3_1 | 9649 | 110 001 SUM | 1.30 | 0.14 | 1.44 | 13.9 |
| adx_fa_al1_1 | 11286 | 110 010 SUM | 0.58 | 0.83 | 1.42 | 16.0 |
| adx_fa_al2_1 | 12571 | 011 001 SUM | 0.21 | 1.11 | 1.32 | 16.6 |
| adx_fa_pt_1 | 72078 (not functional: 0 transitions unresolved, 4 vector levels off) | 001 101 COUT | 0.18 | 0.58 | 0.76 | 54.7 |
| sky130_fd_sc_hd__fa_1 | 6549 | 101 001 SUM | 1.04 | 0.11 | 1.15 | 7.5 |

## AL-3 against AL-1 and AL-2: our gains beside the paper's

Improvement of AL-3 = (other - AL-3) / other, in %; negative: AL-3 is worse.  The paper's numbers (000_e05d408ae30b2418.txt, its table of percentage improvements: 90 nm, 1.2 V, 150 fF, 200 MHz) are theirs, printed for reference and never used as a pass mark.

| condition | vs | our dPower (total) | our dPower (own supply) | our dDelay | our dPDP | paper's dPower | paper's dDelay | paper's dPDP |
|---|---|---|---|---|---|---|---|---|
| tt 1.80 V 20 fF | adx_fa_al1_1 | 3.9 | -81.4 | -14.1 | -9.7 | - | - | - |
| tt 1.80 V 20 fF | adx_fa_al2_1 | -17.8 | -301.2 | 1.6 | -16.0 | - | - | - |
| tt 1.80 V 150 fF | adx_fa_al1_1 | -2.3 | -124.4 | 9.6 | 7.5 | - | - | - |
| tt 1.80 V 150 fF | adx_fa_al2_1 | -10.8 | -518.0 | 27.4 | 19.5 | - | - | - |
| tt 1.20 V 20 fF | adx_fa_al1_1 | 3.7 | -82.0 | -6.0 | -2.1 | - | - | - |
| tt 1.20 V 20 fF | adx_fa_al2_1 | -16.2 | -298.0 | -0.7 | -16.9 | - | - | - |
| tt 1.20 V 150 fF | adx_fa_al1_1 | -1.9 | -126.5 | 17.6 | 16.1 | -8.1 | 45.1 | 40.6 |
| tt 1.20 V 150 fF | adx_fa_al2_1 | -9.0 | -526.6 | 26.7 | 20.2 | -2.72 | 50.1 | 48.7 |
| ss 1.80 V 20 fF | adx_fa_al1_1 | 3.7 | -81.2 | -11.6 | -7.5 | - | - | - |
| ss 1.80 V 20 fF | adx_fa_al2_1 | -17.9 | -299.5 | -0.9 | -19.0 | - | - | - |
| ss 1.80 V 150 fF | adx_fa_al1_1 | -2.5 | -123.5 | 6.9 | 4.5 | - | - | - |
| ss 1.80 V 150 fF | adx_fa_al2_1 | -10.8 | -508.8 | 23.3 | 15.1 | - | - | - |
| ss 1.20 V 20 fF | adx_fa_al1_1 | 3.3 | -80.2 | -7.6 | -4.0 | - | - | - |
| ss 1.20 V 20 fF | adx_fa_al2_1 | -16.3 | -291.3 | -2.9 | -19.7 | - | - | - |
| ss 1.20 V 150 fF | adx_fa_al1_1 | -2.0 | -123.9 | 14.5 | 12.8 | -8.1 | 45.1 | 40.6 |
| ss 1.20 V 150 fF | adx_fa_al2_1 | -9.2 | -511.4 | 23.2 | 16.2 | -2.72 | 50.1 | 48.7 |

Bench time: 318 s on 8 cores.
