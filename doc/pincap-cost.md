Written by bench/pincap_cost.tcl on 2026-12-21, on the tree of 600a830 with uncommitted changes, with 3 ngspice workers.

# CPU time of the capacitance decks

An input-capacitance deck holds one copy of the cell for each input pin and each vector of the other inputs, whole pins up to 32 copies (8 for a flip-flop), and ramps every copy's pin at once. Each ramp has a corner every 2 ps or less, and while the cell settles the step is at most the window over 400. These were the product's decks when the study began, and the tables call them today's decks. A three-state output's deck holds one copy for each vector that leaves the output Z. Each ngspice run of this study went through the job pool with a cache of its own. Its CPU time is the user and system time of the ngspice process, which /usr/bin/time reads from the kernel, and `rusage all` after the transient gives ngspice's own timers and counts. Other work shared the machine, so the CPU time of one deck can vary by some percent between runs. Time points and iterations are exact counts. Where the cache answered a deck, its record keeps the CPU time and counts of the run that made it. The cache key covers the deck text, every model file it reaches and the ngspice version.

Every variant is run on the 16 cells of ihp-sg13g2 and sky130. A written figure is the rise or fall capacitance of an input pin, the mean over its side vectors, or of a three-state output, the mean over its Z vectors. A variant holds when every such figure is within 0.1 % of today's decks in the same study.

Today's decks in this study gave the written figures of the audit tables under BASE (pincap.csv and zcap.csv, 94 figures at the six digits they keep) within 0.0004 % (sky130_fd_sc_hd__sdfxtp_1 SCD fall).

## Where the time goes

| Kit | Decks | Copies | CPU (s) | Outside the analysis (s) | Reading the deck and models (s) | Subcircuit expansion (s) | Operating point (s) | Transient (s) | Device evaluation (s) | Factor and solve (s) | Time points | Iterations |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | 21 | 352 | 335.8 | 28.2 | 0.5 | 26.1 | 16.3 | 291.3 | 254.3 | 18.8 | 27384 | 64610 |
| sky130 | 12 | 100 | 58.0 | 8.2 | 2.0 | 5.7 | 0.5 | 49.4 | 34.2 | 8.1 | 15648 | 47710 |

Of the 393.9 s of CPU time, 86 % is the transient, 4 % the operating point and 9 % is spent outside ngspice's analysis time, nearly all of it expanding the subcircuits of the copies (31.8 s by ngspice's own timer, which includes parsing). Reading the deck and its model files takes 2.5 s over all decks, because each deck includes only the model files its cell needs. Inside the transient, evaluating the devices takes 85 %, and factoring and solving the matrix 8 %. Every deck takes exactly 1304 time points, whatever its cell, because the step is never cut by the truncation error: it is set by the ramp corners and the largest step alone. A deck's cost is then its copies, the devices of each copy and the Newton iterations of each point (2.55 a point over all decks).

| Deck | Copies | Equations | CPU (s) | Outside the analysis (s) | Transient (s) | Time points | Iterations | Rejected | CPU a copy (s) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a221oi_1.pincap0 | 32 | 1191 | 10.32 | 1.15 | 9.02 | 1304 | 3017 | 0 | 0.323 |
| sg13g2_a221oi_1.pincap1 | 32 | 1191 | 9.45 | 0.78 | 8.47 | 1304 | 3051 | 0 | 0.295 |
| sg13g2_a221oi_1.pincap2 | 16 | 599 | 4.33 | 0.35 | 3.90 | 1304 | 3023 | 0 | 0.271 |
| sg13g2_buf_1.pincap0 | 1 | 23 | 0.16 | 0.03 | 0.12 | 1304 | 2884 | 0 | 0.160 |
| sg13g2_ebufn_2.pincap0 | 4 | 131 | 1.39 | 0.13 | 1.24 | 1304 | 3059 | 0 | 0.348 |
| sg13g2_ebufn_2.zcap0 | 2 | 67 | 0.47 | 0.04 | 0.42 | 1304 | 2993 | 0 | 0.235 |
| sg13g2_inv_8.pincap0 | 1 | 16 | 0.12 | 0.04 | 0.08 | 1304 | 2852 | 0 | 0.120 |
| sg13g2_mux4_1.pincap0 | 32 | 3015 | 31.90 | 2.05 | 28.19 | 1304 | 3200 | 0 | 0.997 |
| sg13g2_mux4_1.pincap1 | 32 | 3015 | 29.10 | 2.93 | 25.40 | 1304 | 3012 | 0 | 0.909 |
| sg13g2_mux4_1.pincap2 | 32 | 3015 | 32.73 | 2.70 | 27.72 | 1304 | 3189 | 0 | 1.023 |
| sg13g2_mux4_1.pincap3 | 32 | 3015 | 33.23 | 2.98 | 27.23 | 1304 | 3232 | 0 | 1.038 |
| sg13g2_mux4_1.pincap4 | 32 | 3015 | 33.98 | 2.95 | 30.01 | 1304 | 3067 | 0 | 1.062 |
| sg13g2_mux4_1.pincap5 | 32 | 3015 | 32.25 | 2.91 | 28.55 | 1304 | 3054 | 0 | 1.008 |
| sg13g2_nand2_1.pincap0 | 4 | 71 | 0.38 | 0.04 | 0.34 | 1304 | 2995 | 0 | 0.095 |
| sg13g2_sdfbbp_1.pincap0 | 8 | 1383 | 13.01 | 0.79 | 11.64 | 1304 | 3213 | 0 | 1.626 |
| sg13g2_sdfbbp_1.pincap1 | 8 | 1383 | 14.06 | 1.31 | 12.46 | 1304 | 3084 | 0 | 1.757 |
| sg13g2_sdfbbp_1.pincap2 | 16 | 2759 | 29.75 | 2.50 | 24.42 | 1304 | 3284 | 0 | 1.859 |
| sg13g2_sdfbbp_1.pincap3 | 8 | 1383 | 15.81 | 1.33 | 14.19 | 1304 | 3068 | 0 | 1.976 |
| sg13g2_sdfbbp_1.pincap4 | 8 | 1383 | 13.59 | 1.36 | 11.99 | 1304 | 3163 | 0 | 1.699 |
| sg13g2_sdfbbp_1.pincap5 | 16 | 2759 | 28.13 | 1.65 | 24.41 | 1304 | 3201 | 0 | 1.758 |
| sg13g2_xnor2_1.pincap0 | 4 | 155 | 1.69 | 0.16 | 1.51 | 1304 | 2969 | 0 | 0.422 |
| sky130_fd_sc_hd__buf_1.pincap0 | 1 | 35 | 0.23 | 0.16 | 0.07 | 1304 | 3861 | 0 | 0.230 |
| sky130_fd_sc_hd__ebufn_4.pincap0 | 4 | 439 | 2.49 | 0.51 | 1.97 | 1304 | 4314 | 0 | 0.622 |
| sky130_fd_sc_hd__ebufn_4.zcap0 | 2 | 223 | 1.18 | 0.37 | 0.80 | 1304 | 3818 | 0 | 0.590 |
| sky130_fd_sc_hd__fa_1.pincap0 | 12 | 1883 | 8.92 | 1.16 | 7.67 | 1304 | 3964 | 0 | 0.743 |
| sky130_fd_sc_hd__inv_8.pincap0 | 1 | 94 | 0.30 | 0.14 | 0.15 | 1304 | 4036 | 0 | 0.300 |
| sky130_fd_sc_hd__mux2i_1.pincap0 | 12 | 707 | 2.74 | 0.54 | 2.19 | 1304 | 3871 | 0 | 0.228 |
| sky130_fd_sc_hd__nand2_1.pincap0 | 4 | 107 | 0.43 | 0.21 | 0.22 | 1304 | 3865 | 0 | 0.107 |
| sky130_fd_sc_hd__o2bb2ai_2.pincap0 | 32 | 3435 | 18.57 | 1.89 | 16.52 | 1304 | 4183 | 0 | 0.580 |
| sky130_fd_sc_hd__sdfxtp_1.pincap0 | 8 | 1379 | 5.48 | 0.83 | 4.61 | 1304 | 3968 | 0 | 0.685 |
| sky130_fd_sc_hd__sdfxtp_1.pincap1 | 8 | 1379 | 6.37 | 0.75 | 5.58 | 1304 | 3822 | 0 | 0.796 |
| sky130_fd_sc_hd__sdfxtp_1.pincap2 | 8 | 1379 | 5.81 | 0.84 | 4.92 | 1304 | 3836 | 0 | 0.726 |
| sky130_fd_sc_hd__sdfxtp_1.pincap3 | 8 | 1379 | 5.52 | 0.83 | 4.65 | 1304 | 4172 | 0 | 0.690 |

## Copies a deck

Here every cell's copies are dealt out in the product's order, pins split across decks where a limit falls inside one, and the limit holds for flip-flops too. Each deck is one more pool job, so smaller decks also spread over the workers.

| Copies a deck | ihp-sg13g2 decks | ihp-sg13g2 CPU (s) | sky130 decks | sky130 CPU (s) | Time points | Iterations | Equation-iterations (millions) | CPU a million (s) | Worst pin figure | Diff (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 32 | 17 | 347.3 | 9 | 74.5 | 33904 | 88057 | 146.8 | 2.87 | sg13g2_sdfbbp_1 CLK rise | +0.0054 |
| 16 | 27 | 343.3 | 11 | 58.2 | 49552 | 126382 | 146.6 | 2.74 | sg13g2_sdfbbp_1 D fall | -0.0041 |
| 8 | 48 | 307.7 | 17 | 50.1 | 84760 | 213434 | 146.9 | 2.44 | sky130_fd_sc_hd__mux2i_1 A0 fall | -0.0015 |
| 4 | 90 | 286.6 | 27 | 47.8 | 152568 | 377647 | 147.1 | 2.27 | sg13g2_a221oi_1 C1 fall | +0.0022 |
| 2 | 177 | 288.9 | 51 | 47.1 | 297312 | 727418 | 148.7 | 2.26 | sg13g2_mux4_1 A2 rise | -0.0042 |
| 1 | 352 | 280.1 | 100 | 51.4 | 589408 | 1424534 | 153.1 | 2.17 | sg13g2_ebufn_2 Z rise | +0.0067 |

An equation-iteration is one Newton iteration of one equation of a deck's matrix, summed over the decks. It changes by a few percent at most with the deck size, so the CPU time a million shows what the size of a deck costs.

CPU time of each cell's decks:

| Cell | Copies | 32 a deck (s) | 16 a deck (s) | 8 a deck (s) | 4 a deck (s) | 2 a deck (s) | 1 a deck (s)  |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_8 | 1 | 0.30 | 0.30 | 0.30 | 0.30 | 0.30 | 0.30 |
| sky130_fd_sc_hd__o2bb2ai_2 | 32 | 18.57 | 12.18 | 12.19 | 12.84 | 13.62 | 13.67 |
| sky130_fd_sc_hd__mux2i_1 | 12 | 2.74 | 2.74 | 2.14 | 2.07 | 3.07 | 2.99 |
| sky130_fd_sc_hd__fa_1 | 12 | 8.92 | 8.92 | 7.98 | 6.95 | 6.91 | 7.22 |
| sky130_fd_sc_hd__ebufn_4 | 4 | 3.67 | 3.67 | 3.67 | 3.67 | 2.51 | 2.57 |
| sky130_fd_sc_hd__sdfxtp_1 | 32 | 39.69 | 29.77 | 23.18 | 21.26 | 19.86 | 23.64 |
| sky130_fd_sc_hd__buf_1 | 1 | 0.23 | 0.23 | 0.23 | 0.23 | 0.23 | 0.23 |
| sky130_fd_sc_hd__nand2_1 | 4 | 0.43 | 0.43 | 0.43 | 0.43 | 0.62 | 0.81 |
| sg13g2_inv_8 | 1 | 0.12 | 0.12 | 0.12 | 0.12 | 0.12 | 0.12 |
| sg13g2_xnor2_1 | 4 | 1.69 | 1.69 | 1.69 | 1.69 | 1.46 | 1.42 |
| sg13g2_a221oi_1 | 80 | 24.10 | 22.80 | 27.57 | 24.09 | 27.30 | 26.80 |
| sg13g2_mux4_1 | 192 | 193.19 | 192.88 | 163.31 | 154.34 | 165.69 | 157.28 |
| sg13g2_ebufn_2 | 4 | 1.86 | 1.86 | 1.86 | 1.86 | 1.73 | 1.64 |
| sg13g2_sdfbbp_1 | 64 | 125.77 | 123.38 | 112.58 | 103.98 | 91.86 | 92.02 |
| sg13g2_buf_1 | 1 | 0.16 | 0.16 | 0.16 | 0.16 | 0.16 | 0.16 |
| sg13g2_nand2_1 | 4 | 0.38 | 0.38 | 0.38 | 0.38 | 0.59 | 0.70 |

## Variants

Each variant changes today's decks as its row says and keeps the rest. The worst single vector is one side vector's figure, given beside the bar but not part of it.

| Variant | Change | ihp-sg13g2 CPU (s) | sky130 CPU (s) | Time points | Equation-iterations (millions) | Worst written figure | Diff (%) | Worst single vector | Diff (%) | Holds |
|---|---|---|---|---|---|---|---|---|---|---|
| today | today's decks | 335.8 | 58.0 | 43032 | 146.9 | sky130_fd_sc_hd__inv_8 A rise | +0.0000 | sky130_fd_sc_hd__inv_8 A rise | +0.0000 | yes |
| again | run again | 315.4 | 58.3 | 43032 | 146.9 | sky130_fd_sc_hd__inv_8 A rise | +0.0000 | sky130_fd_sc_hd__inv_8 A rise | +0.0000 | yes |
| save | only the ramp currents saved | 341.9 | 60.3 | 43032 | 146.9 | sky130_fd_sc_hd__inv_8 A rise | +0.0000 | sky130_fd_sc_hd__inv_8 A rise | +0.0000 | yes |
| sparse | option sparse | 325.8 | 59.3 | 43032 | 146.9 | sky130_fd_sc_hd__inv_8 A rise | +0.0000 | sky130_fd_sc_hd__inv_8 A rise | +0.0000 | yes |
| gear | option method=gear | 341.2 | 49.0 | 43032 | 140.4 | sg13g2_ebufn_2 A rise | -0.3710 | sky130_fd_sc_hd__ebufn_4 Z rise (A=1 TE_B=1) | -0.6031 | no |
| lead100 | 100 ps lead | 359.9 | 62.7 | 42273 | 144.8 | sg13g2_buf_1 A fall | -0.1432 | sg13g2_buf_1 A fall | -0.1432 | no |
| corner4 | a ramp corner every 4 ps, tran step 2 ps | 316.9 | 56.3 | 35574 | 121.5 | sg13g2_buf_1 A rise | -0.0686 | sg13g2_a221oi_1 C1 rise (A1=1 A2=0 B1=1 B2=0) | +0.0782 | yes |
| corner10 | a ramp corner every 10 ps, tran step 2 ps | 285.3 | 51.3 | 31515 | 107.0 | sg13g2_buf_1 A fall | -0.0992 | sky130_fd_sc_hd__fa_1 CIN rise (A=0 B=0) | +0.1342 | yes |
| corner20 | a ramp corner every 20 ps, tran step 2 ps | 258.6 | 47.6 | 30525 | 103.2 | sky130_fd_sc_hd__nand2_1 B rise | -0.7178 | sky130_fd_sc_hd__nand2_1 B rise (A=1) | -1.2928 | no |
| corner50 | a ramp corner every 50 ps, tran step 2 ps | 284.0 | 49.8 | 29931 | 101.0 | sky130_fd_sc_hd__nand2_1 B rise | -0.7518 | sky130_fd_sc_hd__nand2_1 B rise (A=1) | -1.3312 | no |
| corner100 | a ramp corner every 100 ps, tran step 2 ps | 264.4 | 49.5 | 29733 | 100.2 | sg13g2_inv_8 A rise | +0.4642 | sky130_fd_sc_hd__sdfxtp_1 D rise (CLK=1 SCD=1 SCE=0) | +0.4860 | no |
| corner10tstep | a ramp corner every 10 ps | 261.5 | 51.3 | 31449 | 106.8 | sg13g2_buf_1 A fall | -0.0992 | sky130_fd_sc_hd__fa_1 CIN rise (A=0 B=0) | +0.1342 | yes |
| steps300 | 300 steps a window | 368.8 | 59.4 | 36135 | 125.0 | sg13g2_buf_1 A fall | -0.1912 | sg13g2_mux4_1 S0 rise (A0=1 A1=0 A2=1 A3=0 S1=0) | -0.2083 | no |
| steps200 | 200 steps a window | 272.1 | 45.3 | 29238 | 102.3 | sky130_fd_sc_hd__buf_1 A fall | +0.4235 | sg13g2_ebufn_2 A fall (TE_B=0) | -0.6579 | no |
| settle1500 | 1.5 ns settling, 300 steps a window | 324.0 | 50.8 | 36432 | 125.5 | sg13g2_ebufn_2 Z fall | -0.3941 | sg13g2_ebufn_2 Z fall (A=1 TE_B=1) | -0.4159 | no |
| settle1000 | 1 ns settling, 200 steps a window | 250.4 | 40.7 | 29700 | 104.0 | sg13g2_ebufn_2 Z fall | -0.9677 | sg13g2_ebufn_2 Z fall (A=1 TE_B=1) | -1.0114 | no |
| gear200 | 200 steps a window, option method=gear | 275.8 | 43.8 | 29238 | 100.2 | sg13g2_sdfbbp_1 CLK rise | -1.0361 | sg13g2_mux4_1 S0 rise (A0=1 A1=0 A2=1 A3=0 S1=0) | -2.0189 | no |
| trap | trapezoid charge | 358.8 | 67.7 | 43032 | 146.9 | sg13g2_buf_1 A rise | +0.1196 | sg13g2_mux4_1 S0 rise (A0=1 A1=0 A2=1 A3=0 S1=0) | +0.1877 | no |
| trap200 | 200 steps a window, trapezoid charge | 229.7 | 39.6 | 29238 | 102.3 | sg13g2_buf_1 A rise | +0.1198 | sg13g2_mux4_1 S0 rise (A0=1 A1=0 A2=1 A3=0 S1=0) | +0.1873 | no |
| trap100 | 100 steps a window, trapezoid charge | 195.2 | 31.3 | 22407 | 80.2 | sg13g2_buf_1 A rise | +0.1194 | sg13g2_mux4_1 S0 rise (A0=1 A1=0 A2=1 A3=0 S1=0) | +0.1873 | no |
| trap50 | 50 steps a window, trapezoid charge | 204.5 | 33.5 | 19045 | 69.5 | sg13g2_buf_1 A rise | +0.1209 | sg13g2_mux4_1 S0 rise (A0=1 A1=0 A2=1 A3=0 S1=0) | +0.1840 | no |
| trap100corner10 | a ramp corner every 10 ps, 100 steps a window, trapezoid charge | 100.9 | 19.3 | 10593 | 38.1 | sky130_fd_sc_hd__ebufn_4 TE_B fall | +0.3355 | sg13g2_mux4_1 S0 fall (A0=1 A1=0 A2=1 A3=0 S1=0) | +0.4813 | no |
| trap100corner20 | a ramp corner every 20 ps, 100 steps a window, trapezoid charge | 104.3 | 17.2 | 8846 | 31.9 | sky130_fd_sc_hd__nand2_1 A rise | -0.3371 | sky130_fd_sc_hd__o2bb2ai_2 B2 fall (A1_N=0 A2_N=0 B1=1) | -0.5211 | no |
| trap100corner100 | a ramp corner every 100 ps, 100 steps a window, trapezoid charge | 99.9 | 17.5 | 7887 | 27.8 | sky130_fd_sc_hd__ebufn_4 TE_B fall | +0.4519 | sky130_fd_sc_hd__ebufn_4 Z rise (A=1 TE_B=1) | +0.5403 | no |
| trap50corner20 | a ramp corner every 20 ps, 50 steps a window, trapezoid charge | 84.7 | 14.3 | 5482 | 21.0 | sky130_fd_sc_hd__nand2_1 A rise | -0.3372 | sky130_fd_sc_hd__o2bb2ai_2 B2 fall (A1_N=0 A2_N=0 B1=1) | -0.5030 | no |
| reltol2 | option reltol=2e-3 | 319.8 | 61.2 | 43032 | 143.1 | sg13g2_ebufn_2 Z rise | -0.0196 | sg13g2_ebufn_2 Z rise (A=1 TE_B=1) | -0.0428 | yes |
| reltol5 | option reltol=5e-3 | 388.3 | 62.9 | 43032 | 137.7 | sg13g2_ebufn_2 Z rise | -0.0515 | sg13g2_ebufn_2 Z rise (A=1 TE_B=1) | -0.1164 | yes |
| abstol | option abstol=1e-11 | 365.3 | 54.3 | 43032 | 146.6 | sg13g2_ebufn_2 Z fall | +0.0003 | sg13g2_ebufn_2 Z fall (A=1 TE_B=1) | +0.0005 | yes |
| vntol | option vntol=1e-5 | 353.8 | 62.1 | 43032 | 146.8 | sg13g2_xnor2_1 A rise | -0.0010 | sg13g2_xnor2_1 A rise (B=0) | -0.0018 | yes |
| bypass | option bypass=1 | 298.5 | 42.0 | 43032 | 148.8 | sky130_fd_sc_hd__ebufn_4 Z fall | +0.2966 | sky130_fd_sc_hd__ebufn_4 Z fall (A=1 TE_B=1) | +0.7142 | no |
| c4corner4 | 4 copies a deck, pins split across decks, a ramp corner every 4 ps | 235.5 | 35.4 | 126009 | 121.1 | sg13g2_buf_1 A rise | -0.0686 | sg13g2_a221oi_1 C1 rise (A1=1 A2=0 B1=1 B2=0) | +0.0775 | yes |
| c4corner5 | 4 copies a deck, pins split across decks, a ramp corner every 5 ps | 226.1 | 38.5 | 120861 | 115.8 | sg13g2_buf_1 A rise | -0.1038 | sg13g2_sdfbbp_1 SCE rise (CLK=1 D=1 RESET_B=1 SCD=0 SET_B=1) | -0.1081 | no |
| c4corner8 | 4 copies a deck, pins split across decks, a ramp corner every 8 ps | 217.8 | 34.5 | 115011 | 109.3 | sky130_fd_sc_hd__buf_1 A fall | -0.0787 | sky130_fd_sc_hd__fa_1 CIN rise (A=0 B=0) | -0.1317 | yes |
| c4corner10 | 4 copies a deck, pins split across decks, a ramp corner every 10 ps | 170.8 | 26.9 | 111501 | 106.1 | sg13g2_buf_1 A fall | -0.0992 | sky130_fd_sc_hd__fa_1 CIN rise (A=0 B=0) | +0.1341 | yes |
| c8corner4 | 8 copies a deck, pins split across decks, a ramp corner every 4 ps | 195.5 | 34.7 | 70005 | 121.2 | sg13g2_buf_1 A rise | -0.0686 | sg13g2_a221oi_1 C1 rise (A1=1 A2=0 B1=1 B2=0) | +0.0782 | yes |

Fewer steps a window, or a shorter window, moved written figures by 0.19 to 0.97 %. Taking the charge by the trapezoid rule made it nearly independent of the step count: from 400 to 50 steps a window the worst figure stayed between 0.119 and 0.121 % from today's. That offset is meas integ's own, which applies Simpson's rules wherever neighbouring steps are equal, on today's points. The bar is today's figure, so no trapezoid variant holds, and with coarser corners they missed further. Coarser ramp corners cut the time points of every deck, but the figures move with where the points fall rather than steadily with the spacing: corners every 4, 8, 10 ps held, and every 5, 20, 50, 100 ps missed. A shorter lead only shifts the points, and it moved a figure by 0.14 %. Gear integration and device bypass moved figures by 0.37 and 0.30 %. Looser Newton tolerances kept the figures within the bar but saved at most a few percent of the equation-iterations, and saving only the ramp currents or the sparse solver in place of KLU gave the same figures at the same cost.

## Side vectors

A pin figure from fewer side vectors changes what is written. These figures come from today's single vectors, without another run: low keeps the vector with every other input low, high the one with every other input high, ends both, and half every other vector in the product's order. The CPU time would shrink about as the copies do.

| Subset | Input copies | Worst written figure | Diff (%) |
|---|---|---|---|
| low | 45 of 448 | sg13g2_sdfbbp_1 D rise | +26.54 |
| high | 45 of 448 | sg13g2_sdfbbp_1 D fall | -28.54 |
| ends | 86 of 448 | sky130_fd_sc_hd__o2bb2ai_2 B2 fall | +12.73 |
| half | 226 of 448 | sg13g2_sdfbbp_1 D rise | +26.54 |

## Settling check

The settling check runs the decks again with twice the settling time and the same step count, and no written figure may move by more than 1.0 %.

| Variant | CPU at twice the settling time (s) | Largest move | Move (%) |
|---|---|---|---|
| today | 395.2 | sg13g2_ebufn_2 Z fall | +0.9167 |
| c4corner4 | 245.9 | sg13g2_ebufn_2 Z fall | +0.9214 |
| c4corner8 | 221.6 | sg13g2_ebufn_2 Z fall | +0.8412 |

## Repeated runs

Runs made one after another drift with the load of the machine. These variants were run twice more, in turn and then in the reverse order, each time as decks of their own that the cache could not answer.

| Variant | Change | ihp-sg13g2 CPU, first and second (s) | sky130 CPU, first and second (s) | Mean (s) | Against today |
|---|---|---|---|---|---|
| today | today's decks | 324.2, 269.8 | 59.5, 44.2 | 348.9 | +0 % |
| c4corner4 | 4 copies a deck, pins split across decks, a ramp corner every 4 ps | 218.3, 218.2 | 32.5, 38.7 | 253.9 | -27 % |
| c4corner8 | 4 copies a deck, pins split across decks, a ramp corner every 8 ps | 182.6, 169.7 | 28.1, 27.5 | 204.0 | -42 % |

Today's decks took 383.7 and 314.0 s in the two rounds, which shows the size of the drift.

## The cut

The product now builds the decks of c4corner8 (4 copies a deck, pins split across decks, a ramp corner every 8 ps), 117 decks in place of 33. In the mean of the repeated runs they took 204.0 s of CPU time against 348.9 s for today's decks (42 % less), and the written figure furthest from today's was sky130_fd_sc_hd__buf_1 A fall, -0.0787 %. At twice the settling time no written figure moved by more than 0.84 % (sg13g2_ebufn_2 Z fall).

We took 8 ps rather than 4 ps because it held the bar and the settling check with less work, and rather than 10 ps, which also held the bar with 3 % fewer equation-iterations, because 10 ps left its worst figure within 0.001 % of it. The 5 ps miss between them shows that the corner spacing moves figures by the luck of where the points fall, so a spacing should be taken with some room under the bar.

## Second simulation

On 2026-12-21 we compared every pin capacitance written to the whole library of each kit (141 values, rise, fall and their mean, of input pins and three-state outputs) in CUT (tclsh zilk audit -kit sky130 -jobs 2 and -kit ihp-sg13g2 -jobs 2 in a clone of this tree with the cut) with the ones in BASE (a cold zilk run of d9b3daa on 2 workers). The furthest was sky130 sky130_fd_sc_hd__buf_1 A fall_capacitance, -0.0787 %, and no value differs by more than 0.1 %.

## Running the study

The tables come from `tclsh bench/pincap_cost.tcl -baseline {copies 32 storage 8 split 0 corner 2e-12} -settle {today c4corner4 c4corner8} -repeat {today c4corner4 c4corner8} -base BASE -compare {BASE CUT} -chosen c4corner8`, with every built-in variant. Its runs and its cache are under build/study-pincap-cost, and `-from build/study-pincap-cost/results.tcl -doc doc/pincap-cost.md` writes this document again without ngspice.

BASE and CUT stand for the build folders that were compared, a cold zilk run of d9b3daa on 2 workers and tclsh zilk audit -kit sky130 -jobs 2 and -kit ihp-sg13g2 -jobs 2 in a clone of this tree with the cut.
