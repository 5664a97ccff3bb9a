# Comparison with the kit

Written by `make compare-update`: a copy of build/compare/report.txt, which it remade with the FO4 figures; its first lines name the commit they ran on.

```
# Comparison with the kit (specification, section 8): `make compare` (flow/compare.py) on commit b7d7914.
# Ours: the committed Liberty lib/vaskel_tt_025C_1v80.lib (tt; lib/vaskel_ss_100C_1v60.lib for the FO4 lines at ss); the kit's: /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib and /opt/orfs/flow/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib.
# Each figure is the Liberty's table value at the point, bilinear between grid points (1-D tables linearly); delay = mean of cell_rise and cell_fall, energy = mean of rise_power and fall_power (energy per transition, the load's C*VDD^2 not included in either), ours / the kit's.
# The libraries split an edge pair's energy between output rise and output fall differently (the kit books a large negative energy on the fall), so the mean per transition is the figure compared; both halves are given in brackets.
# FO4 of vaskel_inv_x1 (make fo4, char/fo4.py, on commit b7d7914): tt 96.26 ps, ss 136.16 ps.
vaskel_buf_x2 vs sky130_fd_sc_hd__buf_2: area 7.9920 / 5.0048 um2, delay 94.59 / 112.15 ps, energy 15.360 / 13.233 fJ (A->X: rise 88.38 / 101.34 ps, fall 100.81 / 122.95 ps; energy output rise 11.086 / 19.065 fJ, output fall 19.633 / 7.400 fJ) at 0.05 ns, 0.005 pF; make compare, commit b7d7914
vaskel_buf_x2 vs sky130_fd_sc_hd__buf_2: area 7.9920 / 5.0048 um2, delay 117.65 / 136.68 ps, energy 15.379 / 13.436 fJ (A->X: rise 112.34 / 126.71 ps, fall 122.96 / 146.65 ps; energy output rise 11.054 / 25.481 fJ, output fall 19.704 / 1.391 fJ) at 0.08 ns, 0.009 pF; make compare, commit b7d7914
vaskel_buf_x2 vs sky130_fd_sc_hs__buf_2: area 7.9920 / 7.9920 um2, delay 94.59 / 81.49 ps, energy 15.360 / 16.754 fJ (A->X: rise 88.38 / 74.97 ps, fall 100.81 / 88.02 ps; energy output rise 11.086 / 20.403 fJ, output fall 19.633 / 13.105 fJ) at 0.05 ns, 0.005 pF; make compare, commit b7d7914
vaskel_buf_x2 vs sky130_fd_sc_hs__buf_2: area 7.9920 / 7.9920 um2, delay 117.65 / 103.08 ps, energy 15.379 / 16.805 fJ (A->X: rise 112.34 / 96.31 ps, fall 122.96 / 109.85 ps; energy output rise 11.054 / 26.879 fJ, output fall 19.704 / 6.730 fJ) at 0.08 ns, 0.009 pF; make compare, commit b7d7914
vaskel_inv_x1 vs sky130_fd_sc_hd__inv_1: area 4.7952 / 3.7536 um2, delay 57.83 / 54.14 ps, energy 3.297 / 2.780 fJ (A->Y: rise 66.39 / 63.44 ps, fall 49.26 / 44.83 ps; energy output rise 7.539 / 14.915 fJ, output fall -0.945 / -9.355 fJ) at 0.05 ns, 0.005 pF; make compare, commit b7d7914
vaskel_inv_x1 vs sky130_fd_sc_hd__inv_1: area 4.7952 / 3.7536 um2, delay 90.87 / 84.33 ps, energy 3.299 / 2.794 fJ (A->Y: rise 104.04 / 99.21 ps, fall 77.69 / 69.44 ps; energy output rise 7.539 / 21.349 fJ, output fall -0.941 / -15.762 fJ) at 0.08 ns, 0.009 pF; make compare, commit b7d7914
vaskel_inv_x1 vs sky130_fd_sc_hs__inv_1: area 4.7952 / 4.7952 um2, delay 57.83 / 41.18 ps, energy 3.297 / 6.749 fJ (A->Y: rise 66.39 / 48.09 ps, fall 49.26 / 34.27 ps; energy output rise 7.539 / 18.020 fJ, output fall -0.945 / -4.522 fJ) at 0.05 ns, 0.005 pF; make compare, commit b7d7914
vaskel_inv_x1 vs sky130_fd_sc_hs__inv_1: area 4.7952 / 4.7952 um2, delay 90.87 / 67.85 ps, energy 3.299 / 6.674 fJ (A->Y: rise 104.04 / 78.30 ps, fall 77.69 / 57.40 ps; energy output rise 7.539 / 24.512 fJ, output fall -0.941 / -11.163 fJ) at 0.08 ns, 0.009 pF; make compare, commit b7d7914
problem: vaskel_latch_x1: not in our Liberty lib/vaskel_tt_025C_1v80.lib
problem: vaskel_latch_x1: not in our Liberty lib/vaskel_ss_100C_1v60.lib
compare: FAIL 8 lines; 2 problems
```
