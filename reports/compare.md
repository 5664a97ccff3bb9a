# Comparison with the kit

Written by `make compare-update`: a copy of build/compare/report.txt, which it remade with the FO4 figures; its first lines name the commit they ran on.

```
# Comparison with the kit (specification, section 8): `make compare` (flow/compare.py) on commit c6e8af0.
# Ours: the committed Liberty lib/vaskel_tt_025C_1v80.lib (tt; lib/vaskel_ss_100C_1v60.lib for the FO4 lines at ss); the kit's: /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib and /opt/orfs/flow/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib.
# Each figure is the Liberty's table value at the point, bilinear between grid points (1-D tables linearly); delay = mean of cell_rise and cell_fall, energy = mean of rise_power and fall_power (energy per transition, the internal energy as each Liberty books it: ours leaves out the load's C*VDD^2, as its header says), ours / the kit's.
# The libraries split an edge pair's energy between output rise and output fall differently (the kit books a large negative energy on the fall), so the mean per transition is the figure compared; both halves are given in brackets.
# FO4 of vaskel_inv_x1 (make fo4, char/fo4.py, on commit c6e8af0): tt 96.26 ps, ss 136.16 ps; a latch's D->Q is given as a multiple of it (Sequential Circuit Design, VLSI II, slide 47, puts this latch at 1.5 to 2 FO4).
vaskel_buf_x2 vs sky130_fd_sc_hd__buf_2: area 7.9920 / 5.0048 um2, delay 94.59 / 112.15 ps, energy 15.360 / 13.233 fJ (A->X: rise 88.38 / 101.34 ps, fall 100.81 / 122.95 ps; energy output rise 11.086 / 19.065 fJ, output fall 19.633 / 7.400 fJ) at 0.05 ns, 0.005 pF; make compare, commit c6e8af0
vaskel_buf_x2 vs sky130_fd_sc_hd__buf_2: area 7.9920 / 5.0048 um2, delay 117.65 / 136.68 ps, energy 15.379 / 13.436 fJ (A->X: rise 112.34 / 126.71 ps, fall 122.96 / 146.65 ps; energy output rise 11.054 / 25.481 fJ, output fall 19.704 / 1.391 fJ) at 0.08 ns, 0.009 pF; make compare, commit c6e8af0
vaskel_buf_x2 vs sky130_fd_sc_hs__buf_2: area 7.9920 / 7.9920 um2, delay 94.59 / 81.49 ps, energy 15.360 / 16.754 fJ (A->X: rise 88.38 / 74.97 ps, fall 100.81 / 88.02 ps; energy output rise 11.086 / 20.403 fJ, output fall 19.633 / 13.105 fJ) at 0.05 ns, 0.005 pF; make compare, commit c6e8af0
vaskel_buf_x2 vs sky130_fd_sc_hs__buf_2: area 7.9920 / 7.9920 um2, delay 117.65 / 103.08 ps, energy 15.379 / 16.805 fJ (A->X: rise 112.34 / 96.31 ps, fall 122.96 / 109.85 ps; energy output rise 11.054 / 26.879 fJ, output fall 19.704 / 6.730 fJ) at 0.08 ns, 0.009 pF; make compare, commit c6e8af0
vaskel_inv_x1 vs sky130_fd_sc_hd__inv_1: area 4.7952 / 3.7536 um2, delay 57.83 / 54.14 ps, energy 3.297 / 2.780 fJ (A->Y: rise 66.39 / 63.44 ps, fall 49.26 / 44.83 ps; energy output rise 7.539 / 14.915 fJ, output fall -0.945 / -9.355 fJ) at 0.05 ns, 0.005 pF; make compare, commit c6e8af0
vaskel_inv_x1 vs sky130_fd_sc_hd__inv_1: area 4.7952 / 3.7536 um2, delay 90.87 / 84.33 ps, energy 3.299 / 2.794 fJ (A->Y: rise 104.04 / 99.21 ps, fall 77.69 / 69.44 ps; energy output rise 7.539 / 21.349 fJ, output fall -0.941 / -15.762 fJ) at 0.08 ns, 0.009 pF; make compare, commit c6e8af0
vaskel_inv_x1 vs sky130_fd_sc_hs__inv_1: area 4.7952 / 4.7952 um2, delay 57.83 / 41.18 ps, energy 3.297 / 6.749 fJ (A->Y: rise 66.39 / 48.09 ps, fall 49.26 / 34.27 ps; energy output rise 7.539 / 18.020 fJ, output fall -0.945 / -4.522 fJ) at 0.05 ns, 0.005 pF; make compare, commit c6e8af0
vaskel_inv_x1 vs sky130_fd_sc_hs__inv_1: area 4.7952 / 4.7952 um2, delay 90.87 / 67.85 ps, energy 3.299 / 6.674 fJ (A->Y: rise 104.04 / 78.30 ps, fall 77.69 / 57.40 ps; energy output rise 7.539 / 24.512 fJ, output fall -0.941 / -11.163 fJ) at 0.08 ns, 0.009 pF; make compare, commit c6e8af0
vaskel_latch_x1 vs sky130_fd_sc_hd__dlxtp_1: area 17.5824 / 15.0144 um2, delay 163.75 / 285.85 ps, energy 25.121 / 20.284 fJ (D->Q: rise 154.69 / 337.08 ps, fall 172.81 / 234.62 ps; energy output rise 21.247 / 28.250 fJ, output fall 28.996 / 12.318 fJ); CLK->Q delay 158.00 / 298.73 ps (rise 140.47 / 319.73, fall 175.54 / 277.73), energy 21.731 / 19.473 fJ; CLK pin energy 6.229 / 13.307 fJ; D->Q 1.70 / 2.97 FO4 (tt) at 0.05 ns, 0.005 pF; make compare, commit c6e8af0
vaskel_latch_x1 vs sky130_fd_sc_hd__dlxtp_1: area 17.5824 / 15.0144 um2, delay 201.45 / 318.46 ps, energy 25.170 / 20.438 fJ (D->Q: rise 194.46 / 372.73 ps, fall 208.44 / 264.18 ps; energy output rise 21.267 / 34.749 fJ, output fall 29.072 / 6.128 fJ); CLK->Q delay 196.73 / 330.55 ps (rise 180.70 / 356.68, fall 212.76 / 304.43), energy 21.750 / 19.555 fJ; CLK pin energy 6.122 / 13.303 fJ; D->Q 2.09 / 3.31 FO4 (tt) at 0.08 ns, 0.009 pF; make compare, commit c6e8af0
vaskel_latch_x1 vs sky130_fd_sc_hs__dlxtp_1: area 17.5824 / 25.5744 um2, delay 163.75 / 216.98 ps, energy 25.121 / 40.073 fJ (D->Q: rise 154.69 / 238.65 ps, fall 172.81 / 195.31 ps; energy output rise 21.247 / 46.253 fJ, output fall 28.996 / 33.892 fJ); CLK->Q delay 158.00 / 204.98 ps (rise 140.47 / 200.12, fall 175.54 / 209.83), energy 21.731 / 42.589 fJ; CLK pin energy 6.229 / 16.351 fJ; D->Q 1.70 / 2.25 FO4 (tt) at 0.05 ns, 0.005 pF; make compare, commit c6e8af0
vaskel_latch_x1 vs sky130_fd_sc_hs__dlxtp_1: area 17.5824 / 25.5744 um2, delay 201.45 / 243.52 ps, energy 25.170 / 40.280 fJ (D->Q: rise 194.46 / 265.69 ps, fall 208.44 / 221.34 ps; energy output rise 21.267 / 52.803 fJ, output fall 29.072 / 27.758 fJ); CLK->Q delay 196.73 / 230.30 ps (rise 180.70 / 227.10, fall 212.76 / 233.51), energy 21.750 / 42.682 fJ; CLK pin energy 6.122 / 16.204 fJ; D->Q 2.09 / 2.53 FO4 (tt) at 0.08 ns, 0.009 pF; make compare, commit c6e8af0
fo4 vaskel_latch_x1 tt: D->Q 163.75 ps = 1.70 FO4 (FO4 96.26 ps) at 0.05 ns, 0.005 pF; make compare, commit c6e8af0
fo4 vaskel_latch_x1 tt: D->Q 201.45 ps = 2.09 FO4 (FO4 96.26 ps) at 0.08 ns, 0.009 pF; make compare, commit c6e8af0
fo4 vaskel_latch_x1 ss: D->Q 234.51 ps = 1.72 FO4 (FO4 136.16 ps) at 0.05 ns, 0.005 pF; make compare, commit c6e8af0
fo4 vaskel_latch_x1 ss: D->Q 283.82 ps = 2.08 FO4 (FO4 136.16 ps) at 0.08 ns, 0.009 pF; make compare, commit c6e8af0
compare: PASS 16 lines; 0 problems
```
