* pdwa_logic, written by ticas netlist pdwa_logic from design/pdwa_logic.toml
.subckt pdwa_inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
.ends pdwa_inv

.subckt pdwa_nand2 a b y vdd vss
Xn1 y a stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xn2 stack b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
Xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
.ends pdwa_nand2

.subckt pdwa_nor2 a b y vdd vss
Xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp1 y a stack vdd sky130_fd_pr__pfet_01v8 w=2.74 l=0.15
Xp2 stack b vdd vdd sky130_fd_pr__pfet_01v8 w=2.74 l=0.15
.ends pdwa_nor2

.subckt pdwa_xor2 a b y vdd vss
Xna ab a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xpa ab a vdd vdd sky130_fd_pr__pfet_01v8 w=2.74 l=0.15
Xnb bb b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xpb bb b vdd vdd sky130_fd_pr__pfet_01v8 w=2.74 l=0.15
Xn1 y a low1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xn2 low1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xn3 y ab low2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xn4 low2 bb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xp1 y ab high1 vdd sky130_fd_pr__pfet_01v8 w=2.74 l=0.15
Xp2 high1 b vdd vdd sky130_fd_pr__pfet_01v8 w=2.74 l=0.15
Xp3 y a high2 vdd sky130_fd_pr__pfet_01v8 w=2.74 l=0.15
Xp4 high2 bb vdd vdd sky130_fd_pr__pfet_01v8 w=2.74 l=0.15
.ends pdwa_xor2

.subckt pdwa_mux2 a b s sb y vdd vss
Xtan y sb a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xtap y s a vdd sky130_fd_pr__pfet_01v8 w=2.74 l=0.15
Xtbn y s b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xtbp y sb b vdd sky130_fd_pr__pfet_01v8 w=2.74 l=0.15
.ends pdwa_mux2

.subckt pdwa_encoder_inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
.ends pdwa_encoder_inv

.subckt pdwa_encoder_nand2 a b y vdd vss
Xn1 y a stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn2 stack b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
Xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
.ends pdwa_encoder_nand2

.subckt pdwa_encoder_nor2 a b y vdd vss
Xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp1 y a stack vdd sky130_fd_pr__pfet_01v8 w=1.34 l=0.15
Xp2 stack b vdd vdd sky130_fd_pr__pfet_01v8 w=1.34 l=0.15
.ends pdwa_encoder_nor2

.subckt pdwa_flop d cka ckab ckb ckbb q vdd vss
Xti1n x1 cka d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xti1p x1 ckab d vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
Xn1 xb1 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp1 xb1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
Xn2 m xb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp2 m xb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
Xtf1n x1 ckab m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtf1p x1 cka m vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
Xti2n x2 ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xti2p x2 ckbb m vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
Xn3 xb2 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp3 xb2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
Xn4 q xb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp4 q xb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
Xtf2n x2 ckbb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtf2p x2 ckb q vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
.ends pdwa_flop

.subckt pdwa_latch d en enb q vdd vss
Xtin x en d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtip x enb d vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
Xn1 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
Xn2 q xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp2 q xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
Xtfn x enb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtfp x en q vdd sky130_fd_pr__pfet_01v8 w=1.37 l=0.15
.ends pdwa_latch

.subckt pdwa_shift_mux a b s sb y vdd vss
Xtan y sb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtap y s a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
Xtbn y s b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtbp y sb b vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
.ends pdwa_shift_mux

.subckt pdwa_shift_buffer a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15
.ends pdwa_shift_buffer

.subckt pdwa_sel_pre a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends pdwa_sel_pre

.subckt pdwa_sel_driver a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends pdwa_sel_driver

.subckt pdwa_pointer_pre a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=2.17 l=0.15
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=7.08 l=0.15
.ends pdwa_pointer_pre

.subckt pdwa_pointer_driver a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=6.51 l=0.15
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=21.24 l=0.15
.ends pdwa_pointer_driver

.subckt pdwa_clock_driver a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=5.19 l=0.15
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=16.93 l=0.15
.ends pdwa_clock_driver

.subckt pdwa_logic
+ therm[0] therm[1] therm[2] therm[3] therm[4] therm[5] therm[6] therm[7]
+ therm[8] therm[9] therm[10] therm[11] therm[12] therm[13] therm[14] therm[15]
+ therm[16] therm[17] therm[18] therm[19] therm[20] therm[21] therm[22] therm[23]
+ therm[24] therm[25] therm[26] therm[27] therm[28] therm[29] therm[30] sel[0]
+ sel[1] sel[2] sel[3] sel[4] sel[5] sel[6] sel[7] sel[8]
+ sel[9] sel[10] sel[11] sel[12] sel[13] sel[14] sel[15] sel[16]
+ sel[17] sel[18] sel[19] sel[20] sel[21] sel[22] sel[23] sel[24]
+ sel[25] sel[26] sel[27] sel[28] sel[29] sel[30] phi1 phi2
+ rst vdd vss
Xclock1b phi1 ck1b vdd vss pdwa_clock_driver
Xclock1 ck1b ck1 vdd vss pdwa_clock_driver
Xclock2b phi2 ck2b vdd vss pdwa_clock_driver
Xclock2 ck2b ck2 vdd vss pdwa_clock_driver
Xresetb rst rstb vdd vss pdwa_inv
Xshift0_0 therm[0] therm[30] shift0 shiftb0 m0_0 vdd vss pdwa_shift_mux
Xshift0_1 therm[1] therm[0] shift0 shiftb0 m0_1 vdd vss pdwa_shift_mux
Xshift0_2 therm[2] therm[1] shift0 shiftb0 m0_2 vdd vss pdwa_shift_mux
Xshift0_3 therm[3] therm[2] shift0 shiftb0 m0_3 vdd vss pdwa_shift_mux
Xshift0_4 therm[4] therm[3] shift0 shiftb0 m0_4 vdd vss pdwa_shift_mux
Xshift0_5 therm[5] therm[4] shift0 shiftb0 m0_5 vdd vss pdwa_shift_mux
Xshift0_6 therm[6] therm[5] shift0 shiftb0 m0_6 vdd vss pdwa_shift_mux
Xshift0_7 therm[7] therm[6] shift0 shiftb0 m0_7 vdd vss pdwa_shift_mux
Xshift0_8 therm[8] therm[7] shift0 shiftb0 m0_8 vdd vss pdwa_shift_mux
Xshift0_9 therm[9] therm[8] shift0 shiftb0 m0_9 vdd vss pdwa_shift_mux
Xshift0_10 therm[10] therm[9] shift0 shiftb0 m0_10 vdd vss pdwa_shift_mux
Xshift0_11 therm[11] therm[10] shift0 shiftb0 m0_11 vdd vss pdwa_shift_mux
Xshift0_12 therm[12] therm[11] shift0 shiftb0 m0_12 vdd vss pdwa_shift_mux
Xshift0_13 therm[13] therm[12] shift0 shiftb0 m0_13 vdd vss pdwa_shift_mux
Xshift0_14 therm[14] therm[13] shift0 shiftb0 m0_14 vdd vss pdwa_shift_mux
Xshift0_15 therm[15] therm[14] shift0 shiftb0 m0_15 vdd vss pdwa_shift_mux
Xshift0_16 therm[16] therm[15] shift0 shiftb0 m0_16 vdd vss pdwa_shift_mux
Xshift0_17 therm[17] therm[16] shift0 shiftb0 m0_17 vdd vss pdwa_shift_mux
Xshift0_18 therm[18] therm[17] shift0 shiftb0 m0_18 vdd vss pdwa_shift_mux
Xshift0_19 therm[19] therm[18] shift0 shiftb0 m0_19 vdd vss pdwa_shift_mux
Xshift0_20 therm[20] therm[19] shift0 shiftb0 m0_20 vdd vss pdwa_shift_mux
Xshift0_21 therm[21] therm[20] shift0 shiftb0 m0_21 vdd vss pdwa_shift_mux
Xshift0_22 therm[22] therm[21] shift0 shiftb0 m0_22 vdd vss pdwa_shift_mux
Xshift0_23 therm[23] therm[22] shift0 shiftb0 m0_23 vdd vss pdwa_shift_mux
Xshift0_24 therm[24] therm[23] shift0 shiftb0 m0_24 vdd vss pdwa_shift_mux
Xshift0_25 therm[25] therm[24] shift0 shiftb0 m0_25 vdd vss pdwa_shift_mux
Xshift0_26 therm[26] therm[25] shift0 shiftb0 m0_26 vdd vss pdwa_shift_mux
Xshift0_27 therm[27] therm[26] shift0 shiftb0 m0_27 vdd vss pdwa_shift_mux
Xshift0_28 therm[28] therm[27] shift0 shiftb0 m0_28 vdd vss pdwa_shift_mux
Xshift0_29 therm[29] therm[28] shift0 shiftb0 m0_29 vdd vss pdwa_shift_mux
Xshift0_30 therm[30] therm[29] shift0 shiftb0 m0_30 vdd vss pdwa_shift_mux
Xshift1_0 m0_0 m0_29 shift1 shiftb1 m1_0 vdd vss pdwa_shift_mux
Xshift1_1 m0_1 m0_30 shift1 shiftb1 m1_1 vdd vss pdwa_shift_mux
Xshift1_2 m0_2 m0_0 shift1 shiftb1 m1_2 vdd vss pdwa_shift_mux
Xshift1_3 m0_3 m0_1 shift1 shiftb1 m1_3 vdd vss pdwa_shift_mux
Xshift1_4 m0_4 m0_2 shift1 shiftb1 m1_4 vdd vss pdwa_shift_mux
Xshift1_5 m0_5 m0_3 shift1 shiftb1 m1_5 vdd vss pdwa_shift_mux
Xshift1_6 m0_6 m0_4 shift1 shiftb1 m1_6 vdd vss pdwa_shift_mux
Xshift1_7 m0_7 m0_5 shift1 shiftb1 m1_7 vdd vss pdwa_shift_mux
Xshift1_8 m0_8 m0_6 shift1 shiftb1 m1_8 vdd vss pdwa_shift_mux
Xshift1_9 m0_9 m0_7 shift1 shiftb1 m1_9 vdd vss pdwa_shift_mux
Xshift1_10 m0_10 m0_8 shift1 shiftb1 m1_10 vdd vss pdwa_shift_mux
Xshift1_11 m0_11 m0_9 shift1 shiftb1 m1_11 vdd vss pdwa_shift_mux
Xshift1_12 m0_12 m0_10 shift1 shiftb1 m1_12 vdd vss pdwa_shift_mux
Xshift1_13 m0_13 m0_11 shift1 shiftb1 m1_13 vdd vss pdwa_shift_mux
Xshift1_14 m0_14 m0_12 shift1 shiftb1 m1_14 vdd vss pdwa_shift_mux
Xshift1_15 m0_15 m0_13 shift1 shiftb1 m1_15 vdd vss pdwa_shift_mux
Xshift1_16 m0_16 m0_14 shift1 shiftb1 m1_16 vdd vss pdwa_shift_mux
Xshift1_17 m0_17 m0_15 shift1 shiftb1 m1_17 vdd vss pdwa_shift_mux
Xshift1_18 m0_18 m0_16 shift1 shiftb1 m1_18 vdd vss pdwa_shift_mux
Xshift1_19 m0_19 m0_17 shift1 shiftb1 m1_19 vdd vss pdwa_shift_mux
Xshift1_20 m0_20 m0_18 shift1 shiftb1 m1_20 vdd vss pdwa_shift_mux
Xshift1_21 m0_21 m0_19 shift1 shiftb1 m1_21 vdd vss pdwa_shift_mux
Xshift1_22 m0_22 m0_20 shift1 shiftb1 m1_22 vdd vss pdwa_shift_mux
Xshift1_23 m0_23 m0_21 shift1 shiftb1 m1_23 vdd vss pdwa_shift_mux
Xshift1_24 m0_24 m0_22 shift1 shiftb1 m1_24 vdd vss pdwa_shift_mux
Xshift1_25 m0_25 m0_23 shift1 shiftb1 m1_25 vdd vss pdwa_shift_mux
Xshift1_26 m0_26 m0_24 shift1 shiftb1 m1_26 vdd vss pdwa_shift_mux
Xshift1_27 m0_27 m0_25 shift1 shiftb1 m1_27 vdd vss pdwa_shift_mux
Xshift1_28 m0_28 m0_26 shift1 shiftb1 m1_28 vdd vss pdwa_shift_mux
Xshift1_29 m0_29 m0_27 shift1 shiftb1 m1_29 vdd vss pdwa_shift_mux
Xshift1_30 m0_30 m0_28 shift1 shiftb1 m1_30 vdd vss pdwa_shift_mux
Xshift2_0 m1_0 m1_27 shift2 shiftb2 m2_0 vdd vss pdwa_shift_mux
Xshift2_1 m1_1 m1_28 shift2 shiftb2 m2_1 vdd vss pdwa_shift_mux
Xshift2_2 m1_2 m1_29 shift2 shiftb2 m2_2 vdd vss pdwa_shift_mux
Xshift2_3 m1_3 m1_30 shift2 shiftb2 m2_3 vdd vss pdwa_shift_mux
Xshift2_4 m1_4 m1_0 shift2 shiftb2 m2_4 vdd vss pdwa_shift_mux
Xshift2_5 m1_5 m1_1 shift2 shiftb2 m2_5 vdd vss pdwa_shift_mux
Xshift2_6 m1_6 m1_2 shift2 shiftb2 m2_6 vdd vss pdwa_shift_mux
Xshift2_7 m1_7 m1_3 shift2 shiftb2 m2_7 vdd vss pdwa_shift_mux
Xshift2_8 m1_8 m1_4 shift2 shiftb2 m2_8 vdd vss pdwa_shift_mux
Xshift2_9 m1_9 m1_5 shift2 shiftb2 m2_9 vdd vss pdwa_shift_mux
Xshift2_10 m1_10 m1_6 shift2 shiftb2 m2_10 vdd vss pdwa_shift_mux
Xshift2_11 m1_11 m1_7 shift2 shiftb2 m2_11 vdd vss pdwa_shift_mux
Xshift2_12 m1_12 m1_8 shift2 shiftb2 m2_12 vdd vss pdwa_shift_mux
Xshift2_13 m1_13 m1_9 shift2 shiftb2 m2_13 vdd vss pdwa_shift_mux
Xshift2_14 m1_14 m1_10 shift2 shiftb2 m2_14 vdd vss pdwa_shift_mux
Xshift2_15 m1_15 m1_11 shift2 shiftb2 m2_15 vdd vss pdwa_shift_mux
Xshift2_16 m1_16 m1_12 shift2 shiftb2 m2_16 vdd vss pdwa_shift_mux
Xshift2_17 m1_17 m1_13 shift2 shiftb2 m2_17 vdd vss pdwa_shift_mux
Xshift2_18 m1_18 m1_14 shift2 shiftb2 m2_18 vdd vss pdwa_shift_mux
Xshift2_19 m1_19 m1_15 shift2 shiftb2 m2_19 vdd vss pdwa_shift_mux
Xshift2_20 m1_20 m1_16 shift2 shiftb2 m2_20 vdd vss pdwa_shift_mux
Xshift2_21 m1_21 m1_17 shift2 shiftb2 m2_21 vdd vss pdwa_shift_mux
Xshift2_22 m1_22 m1_18 shift2 shiftb2 m2_22 vdd vss pdwa_shift_mux
Xshift2_23 m1_23 m1_19 shift2 shiftb2 m2_23 vdd vss pdwa_shift_mux
Xshift2_24 m1_24 m1_20 shift2 shiftb2 m2_24 vdd vss pdwa_shift_mux
Xshift2_25 m1_25 m1_21 shift2 shiftb2 m2_25 vdd vss pdwa_shift_mux
Xshift2_26 m1_26 m1_22 shift2 shiftb2 m2_26 vdd vss pdwa_shift_mux
Xshift2_27 m1_27 m1_23 shift2 shiftb2 m2_27 vdd vss pdwa_shift_mux
Xshift2_28 m1_28 m1_24 shift2 shiftb2 m2_28 vdd vss pdwa_shift_mux
Xshift2_29 m1_29 m1_25 shift2 shiftb2 m2_29 vdd vss pdwa_shift_mux
Xshift2_30 m1_30 m1_26 shift2 shiftb2 m2_30 vdd vss pdwa_shift_mux
Xbuffer2_0 m2_0 b2_0 vdd vss pdwa_shift_buffer
Xbuffer2_1 m2_1 b2_1 vdd vss pdwa_shift_buffer
Xbuffer2_2 m2_2 b2_2 vdd vss pdwa_shift_buffer
Xbuffer2_3 m2_3 b2_3 vdd vss pdwa_shift_buffer
Xbuffer2_4 m2_4 b2_4 vdd vss pdwa_shift_buffer
Xbuffer2_5 m2_5 b2_5 vdd vss pdwa_shift_buffer
Xbuffer2_6 m2_6 b2_6 vdd vss pdwa_shift_buffer
Xbuffer2_7 m2_7 b2_7 vdd vss pdwa_shift_buffer
Xbuffer2_8 m2_8 b2_8 vdd vss pdwa_shift_buffer
Xbuffer2_9 m2_9 b2_9 vdd vss pdwa_shift_buffer
Xbuffer2_10 m2_10 b2_10 vdd vss pdwa_shift_buffer
Xbuffer2_11 m2_11 b2_11 vdd vss pdwa_shift_buffer
Xbuffer2_12 m2_12 b2_12 vdd vss pdwa_shift_buffer
Xbuffer2_13 m2_13 b2_13 vdd vss pdwa_shift_buffer
Xbuffer2_14 m2_14 b2_14 vdd vss pdwa_shift_buffer
Xbuffer2_15 m2_15 b2_15 vdd vss pdwa_shift_buffer
Xbuffer2_16 m2_16 b2_16 vdd vss pdwa_shift_buffer
Xbuffer2_17 m2_17 b2_17 vdd vss pdwa_shift_buffer
Xbuffer2_18 m2_18 b2_18 vdd vss pdwa_shift_buffer
Xbuffer2_19 m2_19 b2_19 vdd vss pdwa_shift_buffer
Xbuffer2_20 m2_20 b2_20 vdd vss pdwa_shift_buffer
Xbuffer2_21 m2_21 b2_21 vdd vss pdwa_shift_buffer
Xbuffer2_22 m2_22 b2_22 vdd vss pdwa_shift_buffer
Xbuffer2_23 m2_23 b2_23 vdd vss pdwa_shift_buffer
Xbuffer2_24 m2_24 b2_24 vdd vss pdwa_shift_buffer
Xbuffer2_25 m2_25 b2_25 vdd vss pdwa_shift_buffer
Xbuffer2_26 m2_26 b2_26 vdd vss pdwa_shift_buffer
Xbuffer2_27 m2_27 b2_27 vdd vss pdwa_shift_buffer
Xbuffer2_28 m2_28 b2_28 vdd vss pdwa_shift_buffer
Xbuffer2_29 m2_29 b2_29 vdd vss pdwa_shift_buffer
Xbuffer2_30 m2_30 b2_30 vdd vss pdwa_shift_buffer
Xshift3_0 b2_0 b2_23 shift3 shiftb3 m3_0 vdd vss pdwa_shift_mux
Xshift3_1 b2_1 b2_24 shift3 shiftb3 m3_1 vdd vss pdwa_shift_mux
Xshift3_2 b2_2 b2_25 shift3 shiftb3 m3_2 vdd vss pdwa_shift_mux
Xshift3_3 b2_3 b2_26 shift3 shiftb3 m3_3 vdd vss pdwa_shift_mux
Xshift3_4 b2_4 b2_27 shift3 shiftb3 m3_4 vdd vss pdwa_shift_mux
Xshift3_5 b2_5 b2_28 shift3 shiftb3 m3_5 vdd vss pdwa_shift_mux
Xshift3_6 b2_6 b2_29 shift3 shiftb3 m3_6 vdd vss pdwa_shift_mux
Xshift3_7 b2_7 b2_30 shift3 shiftb3 m3_7 vdd vss pdwa_shift_mux
Xshift3_8 b2_8 b2_0 shift3 shiftb3 m3_8 vdd vss pdwa_shift_mux
Xshift3_9 b2_9 b2_1 shift3 shiftb3 m3_9 vdd vss pdwa_shift_mux
Xshift3_10 b2_10 b2_2 shift3 shiftb3 m3_10 vdd vss pdwa_shift_mux
Xshift3_11 b2_11 b2_3 shift3 shiftb3 m3_11 vdd vss pdwa_shift_mux
Xshift3_12 b2_12 b2_4 shift3 shiftb3 m3_12 vdd vss pdwa_shift_mux
Xshift3_13 b2_13 b2_5 shift3 shiftb3 m3_13 vdd vss pdwa_shift_mux
Xshift3_14 b2_14 b2_6 shift3 shiftb3 m3_14 vdd vss pdwa_shift_mux
Xshift3_15 b2_15 b2_7 shift3 shiftb3 m3_15 vdd vss pdwa_shift_mux
Xshift3_16 b2_16 b2_8 shift3 shiftb3 m3_16 vdd vss pdwa_shift_mux
Xshift3_17 b2_17 b2_9 shift3 shiftb3 m3_17 vdd vss pdwa_shift_mux
Xshift3_18 b2_18 b2_10 shift3 shiftb3 m3_18 vdd vss pdwa_shift_mux
Xshift3_19 b2_19 b2_11 shift3 shiftb3 m3_19 vdd vss pdwa_shift_mux
Xshift3_20 b2_20 b2_12 shift3 shiftb3 m3_20 vdd vss pdwa_shift_mux
Xshift3_21 b2_21 b2_13 shift3 shiftb3 m3_21 vdd vss pdwa_shift_mux
Xshift3_22 b2_22 b2_14 shift3 shiftb3 m3_22 vdd vss pdwa_shift_mux
Xshift3_23 b2_23 b2_15 shift3 shiftb3 m3_23 vdd vss pdwa_shift_mux
Xshift3_24 b2_24 b2_16 shift3 shiftb3 m3_24 vdd vss pdwa_shift_mux
Xshift3_25 b2_25 b2_17 shift3 shiftb3 m3_25 vdd vss pdwa_shift_mux
Xshift3_26 b2_26 b2_18 shift3 shiftb3 m3_26 vdd vss pdwa_shift_mux
Xshift3_27 b2_27 b2_19 shift3 shiftb3 m3_27 vdd vss pdwa_shift_mux
Xshift3_28 b2_28 b2_20 shift3 shiftb3 m3_28 vdd vss pdwa_shift_mux
Xshift3_29 b2_29 b2_21 shift3 shiftb3 m3_29 vdd vss pdwa_shift_mux
Xshift3_30 b2_30 b2_22 shift3 shiftb3 m3_30 vdd vss pdwa_shift_mux
Xshift4_0 m3_0 m3_15 shift4 shiftb4 m4_0 vdd vss pdwa_shift_mux
Xshift4_1 m3_1 m3_16 shift4 shiftb4 m4_1 vdd vss pdwa_shift_mux
Xshift4_2 m3_2 m3_17 shift4 shiftb4 m4_2 vdd vss pdwa_shift_mux
Xshift4_3 m3_3 m3_18 shift4 shiftb4 m4_3 vdd vss pdwa_shift_mux
Xshift4_4 m3_4 m3_19 shift4 shiftb4 m4_4 vdd vss pdwa_shift_mux
Xshift4_5 m3_5 m3_20 shift4 shiftb4 m4_5 vdd vss pdwa_shift_mux
Xshift4_6 m3_6 m3_21 shift4 shiftb4 m4_6 vdd vss pdwa_shift_mux
Xshift4_7 m3_7 m3_22 shift4 shiftb4 m4_7 vdd vss pdwa_shift_mux
Xshift4_8 m3_8 m3_23 shift4 shiftb4 m4_8 vdd vss pdwa_shift_mux
Xshift4_9 m3_9 m3_24 shift4 shiftb4 m4_9 vdd vss pdwa_shift_mux
Xshift4_10 m3_10 m3_25 shift4 shiftb4 m4_10 vdd vss pdwa_shift_mux
Xshift4_11 m3_11 m3_26 shift4 shiftb4 m4_11 vdd vss pdwa_shift_mux
Xshift4_12 m3_12 m3_27 shift4 shiftb4 m4_12 vdd vss pdwa_shift_mux
Xshift4_13 m3_13 m3_28 shift4 shiftb4 m4_13 vdd vss pdwa_shift_mux
Xshift4_14 m3_14 m3_29 shift4 shiftb4 m4_14 vdd vss pdwa_shift_mux
Xshift4_15 m3_15 m3_30 shift4 shiftb4 m4_15 vdd vss pdwa_shift_mux
Xshift4_16 m3_16 m3_0 shift4 shiftb4 m4_16 vdd vss pdwa_shift_mux
Xshift4_17 m3_17 m3_1 shift4 shiftb4 m4_17 vdd vss pdwa_shift_mux
Xshift4_18 m3_18 m3_2 shift4 shiftb4 m4_18 vdd vss pdwa_shift_mux
Xshift4_19 m3_19 m3_3 shift4 shiftb4 m4_19 vdd vss pdwa_shift_mux
Xshift4_20 m3_20 m3_4 shift4 shiftb4 m4_20 vdd vss pdwa_shift_mux
Xshift4_21 m3_21 m3_5 shift4 shiftb4 m4_21 vdd vss pdwa_shift_mux
Xshift4_22 m3_22 m3_6 shift4 shiftb4 m4_22 vdd vss pdwa_shift_mux
Xshift4_23 m3_23 m3_7 shift4 shiftb4 m4_23 vdd vss pdwa_shift_mux
Xshift4_24 m3_24 m3_8 shift4 shiftb4 m4_24 vdd vss pdwa_shift_mux
Xshift4_25 m3_25 m3_9 shift4 shiftb4 m4_25 vdd vss pdwa_shift_mux
Xshift4_26 m3_26 m3_10 shift4 shiftb4 m4_26 vdd vss pdwa_shift_mux
Xshift4_27 m3_27 m3_11 shift4 shiftb4 m4_27 vdd vss pdwa_shift_mux
Xshift4_28 m3_28 m3_12 shift4 shiftb4 m4_28 vdd vss pdwa_shift_mux
Xshift4_29 m3_29 m3_13 shift4 shiftb4 m4_29 vdd vss pdwa_shift_mux
Xshift4_30 m3_30 m3_14 shift4 shiftb4 m4_30 vdd vss pdwa_shift_mux
Xbuffer4_0 m4_0 b4_0 vdd vss pdwa_shift_buffer
Xbuffer4_1 m4_1 b4_1 vdd vss pdwa_shift_buffer
Xbuffer4_2 m4_2 b4_2 vdd vss pdwa_shift_buffer
Xbuffer4_3 m4_3 b4_3 vdd vss pdwa_shift_buffer
Xbuffer4_4 m4_4 b4_4 vdd vss pdwa_shift_buffer
Xbuffer4_5 m4_5 b4_5 vdd vss pdwa_shift_buffer
Xbuffer4_6 m4_6 b4_6 vdd vss pdwa_shift_buffer
Xbuffer4_7 m4_7 b4_7 vdd vss pdwa_shift_buffer
Xbuffer4_8 m4_8 b4_8 vdd vss pdwa_shift_buffer
Xbuffer4_9 m4_9 b4_9 vdd vss pdwa_shift_buffer
Xbuffer4_10 m4_10 b4_10 vdd vss pdwa_shift_buffer
Xbuffer4_11 m4_11 b4_11 vdd vss pdwa_shift_buffer
Xbuffer4_12 m4_12 b4_12 vdd vss pdwa_shift_buffer
Xbuffer4_13 m4_13 b4_13 vdd vss pdwa_shift_buffer
Xbuffer4_14 m4_14 b4_14 vdd vss pdwa_shift_buffer
Xbuffer4_15 m4_15 b4_15 vdd vss pdwa_shift_buffer
Xbuffer4_16 m4_16 b4_16 vdd vss pdwa_shift_buffer
Xbuffer4_17 m4_17 b4_17 vdd vss pdwa_shift_buffer
Xbuffer4_18 m4_18 b4_18 vdd vss pdwa_shift_buffer
Xbuffer4_19 m4_19 b4_19 vdd vss pdwa_shift_buffer
Xbuffer4_20 m4_20 b4_20 vdd vss pdwa_shift_buffer
Xbuffer4_21 m4_21 b4_21 vdd vss pdwa_shift_buffer
Xbuffer4_22 m4_22 b4_22 vdd vss pdwa_shift_buffer
Xbuffer4_23 m4_23 b4_23 vdd vss pdwa_shift_buffer
Xbuffer4_24 m4_24 b4_24 vdd vss pdwa_shift_buffer
Xbuffer4_25 m4_25 b4_25 vdd vss pdwa_shift_buffer
Xbuffer4_26 m4_26 b4_26 vdd vss pdwa_shift_buffer
Xbuffer4_27 m4_27 b4_27 vdd vss pdwa_shift_buffer
Xbuffer4_28 m4_28 b4_28 vdd vss pdwa_shift_buffer
Xbuffer4_29 m4_29 b4_29 vdd vss pdwa_shift_buffer
Xbuffer4_30 m4_30 b4_30 vdd vss pdwa_shift_buffer
Xlatch0 b4_0 ck1 ck1b latched0 vdd vss pdwa_latch
Xselpre0 latched0 selb0 vdd vss pdwa_sel_pre
Xseldrive0 selb0 sel[0] vdd vss pdwa_sel_driver
Xlatch1 b4_1 ck1 ck1b latched1 vdd vss pdwa_latch
Xselpre1 latched1 selb1 vdd vss pdwa_sel_pre
Xseldrive1 selb1 sel[1] vdd vss pdwa_sel_driver
Xlatch2 b4_2 ck1 ck1b latched2 vdd vss pdwa_latch
Xselpre2 latched2 selb2 vdd vss pdwa_sel_pre
Xseldrive2 selb2 sel[2] vdd vss pdwa_sel_driver
Xlatch3 b4_3 ck1 ck1b latched3 vdd vss pdwa_latch
Xselpre3 latched3 selb3 vdd vss pdwa_sel_pre
Xseldrive3 selb3 sel[3] vdd vss pdwa_sel_driver
Xlatch4 b4_4 ck1 ck1b latched4 vdd vss pdwa_latch
Xselpre4 latched4 selb4 vdd vss pdwa_sel_pre
Xseldrive4 selb4 sel[4] vdd vss pdwa_sel_driver
Xlatch5 b4_5 ck1 ck1b latched5 vdd vss pdwa_latch
Xselpre5 latched5 selb5 vdd vss pdwa_sel_pre
Xseldrive5 selb5 sel[5] vdd vss pdwa_sel_driver
Xlatch6 b4_6 ck1 ck1b latched6 vdd vss pdwa_latch
Xselpre6 latched6 selb6 vdd vss pdwa_sel_pre
Xseldrive6 selb6 sel[6] vdd vss pdwa_sel_driver
Xlatch7 b4_7 ck1 ck1b latched7 vdd vss pdwa_latch
Xselpre7 latched7 selb7 vdd vss pdwa_sel_pre
Xseldrive7 selb7 sel[7] vdd vss pdwa_sel_driver
Xlatch8 b4_8 ck1 ck1b latched8 vdd vss pdwa_latch
Xselpre8 latched8 selb8 vdd vss pdwa_sel_pre
Xseldrive8 selb8 sel[8] vdd vss pdwa_sel_driver
Xlatch9 b4_9 ck1 ck1b latched9 vdd vss pdwa_latch
Xselpre9 latched9 selb9 vdd vss pdwa_sel_pre
Xseldrive9 selb9 sel[9] vdd vss pdwa_sel_driver
Xlatch10 b4_10 ck1 ck1b latched10 vdd vss pdwa_latch
Xselpre10 latched10 selb10 vdd vss pdwa_sel_pre
Xseldrive10 selb10 sel[10] vdd vss pdwa_sel_driver
Xlatch11 b4_11 ck1 ck1b latched11 vdd vss pdwa_latch
Xselpre11 latched11 selb11 vdd vss pdwa_sel_pre
Xseldrive11 selb11 sel[11] vdd vss pdwa_sel_driver
Xlatch12 b4_12 ck1 ck1b latched12 vdd vss pdwa_latch
Xselpre12 latched12 selb12 vdd vss pdwa_sel_pre
Xseldrive12 selb12 sel[12] vdd vss pdwa_sel_driver
Xlatch13 b4_13 ck1 ck1b latched13 vdd vss pdwa_latch
Xselpre13 latched13 selb13 vdd vss pdwa_sel_pre
Xseldrive13 selb13 sel[13] vdd vss pdwa_sel_driver
Xlatch14 b4_14 ck1 ck1b latched14 vdd vss pdwa_latch
Xselpre14 latched14 selb14 vdd vss pdwa_sel_pre
Xseldrive14 selb14 sel[14] vdd vss pdwa_sel_driver
Xlatch15 b4_15 ck1 ck1b latched15 vdd vss pdwa_latch
Xselpre15 latched15 selb15 vdd vss pdwa_sel_pre
Xseldrive15 selb15 sel[15] vdd vss pdwa_sel_driver
Xlatch16 b4_16 ck1 ck1b latched16 vdd vss pdwa_latch
Xselpre16 latched16 selb16 vdd vss pdwa_sel_pre
Xseldrive16 selb16 sel[16] vdd vss pdwa_sel_driver
Xlatch17 b4_17 ck1 ck1b latched17 vdd vss pdwa_latch
Xselpre17 latched17 selb17 vdd vss pdwa_sel_pre
Xseldrive17 selb17 sel[17] vdd vss pdwa_sel_driver
Xlatch18 b4_18 ck1 ck1b latched18 vdd vss pdwa_latch
Xselpre18 latched18 selb18 vdd vss pdwa_sel_pre
Xseldrive18 selb18 sel[18] vdd vss pdwa_sel_driver
Xlatch19 b4_19 ck1 ck1b latched19 vdd vss pdwa_latch
Xselpre19 latched19 selb19 vdd vss pdwa_sel_pre
Xseldrive19 selb19 sel[19] vdd vss pdwa_sel_driver
Xlatch20 b4_20 ck1 ck1b latched20 vdd vss pdwa_latch
Xselpre20 latched20 selb20 vdd vss pdwa_sel_pre
Xseldrive20 selb20 sel[20] vdd vss pdwa_sel_driver
Xlatch21 b4_21 ck1 ck1b latched21 vdd vss pdwa_latch
Xselpre21 latched21 selb21 vdd vss pdwa_sel_pre
Xseldrive21 selb21 sel[21] vdd vss pdwa_sel_driver
Xlatch22 b4_22 ck1 ck1b latched22 vdd vss pdwa_latch
Xselpre22 latched22 selb22 vdd vss pdwa_sel_pre
Xseldrive22 selb22 sel[22] vdd vss pdwa_sel_driver
Xlatch23 b4_23 ck1 ck1b latched23 vdd vss pdwa_latch
Xselpre23 latched23 selb23 vdd vss pdwa_sel_pre
Xseldrive23 selb23 sel[23] vdd vss pdwa_sel_driver
Xlatch24 b4_24 ck1 ck1b latched24 vdd vss pdwa_latch
Xselpre24 latched24 selb24 vdd vss pdwa_sel_pre
Xseldrive24 selb24 sel[24] vdd vss pdwa_sel_driver
Xlatch25 b4_25 ck1 ck1b latched25 vdd vss pdwa_latch
Xselpre25 latched25 selb25 vdd vss pdwa_sel_pre
Xseldrive25 selb25 sel[25] vdd vss pdwa_sel_driver
Xlatch26 b4_26 ck1 ck1b latched26 vdd vss pdwa_latch
Xselpre26 latched26 selb26 vdd vss pdwa_sel_pre
Xseldrive26 selb26 sel[26] vdd vss pdwa_sel_driver
Xlatch27 b4_27 ck1 ck1b latched27 vdd vss pdwa_latch
Xselpre27 latched27 selb27 vdd vss pdwa_sel_pre
Xseldrive27 selb27 sel[27] vdd vss pdwa_sel_driver
Xlatch28 b4_28 ck1 ck1b latched28 vdd vss pdwa_latch
Xselpre28 latched28 selb28 vdd vss pdwa_sel_pre
Xseldrive28 selb28 sel[28] vdd vss pdwa_sel_driver
Xlatch29 b4_29 ck1 ck1b latched29 vdd vss pdwa_latch
Xselpre29 latched29 selb29 vdd vss pdwa_sel_pre
Xseldrive29 selb29 sel[29] vdd vss pdwa_sel_driver
Xlatch30 b4_30 ck1 ck1b latched30 vdd vss pdwa_latch
Xselpre30 latched30 selb30 vdd vss pdwa_sel_pre
Xseldrive30 selb30 sel[30] vdd vss pdwa_sel_driver
Xthermb1 therm[1] thermb1 vdd vss pdwa_encoder_inv
Xthermb3 therm[3] thermb3 vdd vss pdwa_encoder_inv
Xthermb5 therm[5] thermb5 vdd vss pdwa_encoder_inv
Xthermb7 therm[7] thermb7 vdd vss pdwa_encoder_inv
Xthermb9 therm[9] thermb9 vdd vss pdwa_encoder_inv
Xthermb11 therm[11] thermb11 vdd vss pdwa_encoder_inv
Xthermb13 therm[13] thermb13 vdd vss pdwa_encoder_inv
Xthermb15 therm[15] thermb15 vdd vss pdwa_encoder_inv
Xthermb17 therm[17] thermb17 vdd vss pdwa_encoder_inv
Xthermb19 therm[19] thermb19 vdd vss pdwa_encoder_inv
Xthermb21 therm[21] thermb21 vdd vss pdwa_encoder_inv
Xthermb23 therm[23] thermb23 vdd vss pdwa_encoder_inv
Xthermb25 therm[25] thermb25 vdd vss pdwa_encoder_inv
Xthermb27 therm[27] thermb27 vdd vss pdwa_encoder_inv
Xthermb29 therm[29] thermb29 vdd vss pdwa_encoder_inv
Xthermb30 therm[30] thermb30 vdd vss pdwa_encoder_inv
Xterm0_1 therm[0] thermb1 term0_1 vdd vss pdwa_encoder_nand2
Xterm0_3 therm[2] thermb3 term0_3 vdd vss pdwa_encoder_nand2
Xterm0_5 therm[4] thermb5 term0_5 vdd vss pdwa_encoder_nand2
Xterm0_7 therm[6] thermb7 term0_7 vdd vss pdwa_encoder_nand2
Xterm0_9 therm[8] thermb9 term0_9 vdd vss pdwa_encoder_nand2
Xterm0_11 therm[10] thermb11 term0_11 vdd vss pdwa_encoder_nand2
Xterm0_13 therm[12] thermb13 term0_13 vdd vss pdwa_encoder_nand2
Xterm0_15 therm[14] thermb15 term0_15 vdd vss pdwa_encoder_nand2
Xterm0_17 therm[16] thermb17 term0_17 vdd vss pdwa_encoder_nand2
Xterm0_19 therm[18] thermb19 term0_19 vdd vss pdwa_encoder_nand2
Xterm0_21 therm[20] thermb21 term0_21 vdd vss pdwa_encoder_nand2
Xterm0_23 therm[22] thermb23 term0_23 vdd vss pdwa_encoder_nand2
Xterm0_25 therm[24] thermb25 term0_25 vdd vss pdwa_encoder_nand2
Xterm0_27 therm[26] thermb27 term0_27 vdd vss pdwa_encoder_nand2
Xterm0_29 therm[28] thermb29 term0_29 vdd vss pdwa_encoder_nand2
Xenc0_1_0 term0_1 term0_3 enc0_1_0 vdd vss pdwa_encoder_nand2
Xenc0_1_1 term0_5 term0_7 enc0_1_1 vdd vss pdwa_encoder_nand2
Xenc0_1_2 term0_9 term0_11 enc0_1_2 vdd vss pdwa_encoder_nand2
Xenc0_1_3 term0_13 term0_15 enc0_1_3 vdd vss pdwa_encoder_nand2
Xenc0_1_4 term0_17 term0_19 enc0_1_4 vdd vss pdwa_encoder_nand2
Xenc0_1_5 term0_21 term0_23 enc0_1_5 vdd vss pdwa_encoder_nand2
Xenc0_1_6 term0_25 term0_27 enc0_1_6 vdd vss pdwa_encoder_nand2
Xenc0_1_7 term0_29 thermb30 enc0_1_7 vdd vss pdwa_encoder_nand2
Xenc0_2_0 enc0_1_0 enc0_1_1 enc0_2_0 vdd vss pdwa_encoder_nor2
Xenc0_2_1 enc0_1_2 enc0_1_3 enc0_2_1 vdd vss pdwa_encoder_nor2
Xenc0_2_2 enc0_1_4 enc0_1_5 enc0_2_2 vdd vss pdwa_encoder_nor2
Xenc0_2_3 enc0_1_6 enc0_1_7 enc0_2_3 vdd vss pdwa_encoder_nor2
Xenc0_3_0 enc0_2_0 enc0_2_1 enc0_3_0 vdd vss pdwa_encoder_nand2
Xenc0_3_1 enc0_2_2 enc0_2_3 enc0_3_1 vdd vss pdwa_encoder_nand2
Xenc0_4_0 enc0_3_0 enc0_3_1 codeb0 vdd vss pdwa_encoder_nor2
Xcode0 codeb0 code0 vdd vss pdwa_encoder_inv
Xterm1_2 therm[1] thermb3 term1_2 vdd vss pdwa_encoder_nand2
Xterm1_6 therm[5] thermb7 term1_6 vdd vss pdwa_encoder_nand2
Xterm1_10 therm[9] thermb11 term1_10 vdd vss pdwa_encoder_nand2
Xterm1_14 therm[13] thermb15 term1_14 vdd vss pdwa_encoder_nand2
Xterm1_18 therm[17] thermb19 term1_18 vdd vss pdwa_encoder_nand2
Xterm1_22 therm[21] thermb23 term1_22 vdd vss pdwa_encoder_nand2
Xterm1_26 therm[25] thermb27 term1_26 vdd vss pdwa_encoder_nand2
Xenc1_1_0 term1_2 term1_6 enc1_1_0 vdd vss pdwa_encoder_nand2
Xenc1_1_1 term1_10 term1_14 enc1_1_1 vdd vss pdwa_encoder_nand2
Xenc1_1_2 term1_18 term1_22 enc1_1_2 vdd vss pdwa_encoder_nand2
Xenc1_1_3 term1_26 thermb29 enc1_1_3 vdd vss pdwa_encoder_nand2
Xenc1_2_0 enc1_1_0 enc1_1_1 enc1_2_0 vdd vss pdwa_encoder_nor2
Xenc1_2_1 enc1_1_2 enc1_1_3 enc1_2_1 vdd vss pdwa_encoder_nor2
Xenc1_3_0 enc1_2_0 enc1_2_1 code1 vdd vss pdwa_encoder_nand2
Xterm2_4 therm[3] thermb7 term2_4 vdd vss pdwa_encoder_nand2
Xterm2_12 therm[11] thermb15 term2_12 vdd vss pdwa_encoder_nand2
Xterm2_20 therm[19] thermb23 term2_20 vdd vss pdwa_encoder_nand2
Xenc2_1_0 term2_4 term2_12 enc2_1_0 vdd vss pdwa_encoder_nand2
Xenc2_1_1 term2_20 thermb27 enc2_1_1 vdd vss pdwa_encoder_nand2
Xenc2_2_0 enc2_1_0 enc2_1_1 codeb2 vdd vss pdwa_encoder_nor2
Xcode2 codeb2 code2 vdd vss pdwa_encoder_inv
Xterm3_8 therm[7] thermb15 term3_8 vdd vss pdwa_encoder_nand2
Xenc3_1_0 term3_8 thermb23 code3 vdd vss pdwa_encoder_nand2
Xcode4 thermb15 code4 vdd vss pdwa_encoder_inv
Xrunb2 count0 count1 runb2 vdd vss pdwa_nand2
Xrun2 runb2 run2 vdd vss pdwa_inv
Xrunb3 run2 count2 runb3 vdd vss pdwa_nand2
Xrun3 runb3 run3 vdd vss pdwa_inv
Xrunb4 run3 count3 runb4 vdd vss pdwa_nand2
Xrun4 runb4 run4 vdd vss pdwa_inv
Xrunb5 run4 count4 runb5 vdd vss pdwa_nand2
Xrun5 runb5 run5 vdd vss pdwa_inv
Xrunb6 run5 count5 runb6 vdd vss pdwa_nand2
Xrun6 runb6 run6 vdd vss pdwa_inv
Xrunb7 run6 count6 tcb vdd vss pdwa_nand2
Xrun7 tcb tc vdd vss pdwa_inv
Xflip1 count1 count0 flip1 vdd vss pdwa_xor2
Xflipb1 flip1 flipb1 vdd vss pdwa_inv
Xflip2 count2 run2 flip2 vdd vss pdwa_xor2
Xflipb2 flip2 flipb2 vdd vss pdwa_inv
Xflip3 count3 run3 flip3 vdd vss pdwa_xor2
Xflipb3 flip3 flipb3 vdd vss pdwa_inv
Xflip4 count4 run4 flip4 vdd vss pdwa_xor2
Xflipb4 flip4 flipb4 vdd vss pdwa_inv
Xflip5 count5 run5 flip5 vdd vss pdwa_xor2
Xflipb5 flip5 flipb5 vdd vss pdwa_inv
Xflip6 count6 run6 flip6 vdd vss pdwa_xor2
Xflipb6 flip6 flipb6 vdd vss pdwa_inv
Xcountd0 rstb count0 countd0 vdd vss pdwa_nand2
Xcount0 countd0 ck2 ck2b ck1 ck1b count0 vdd vss pdwa_flop
Xcountd1 rstb flipb1 countd1 vdd vss pdwa_nand2
Xcount1 countd1 ck2 ck2b ck1 ck1b count1 vdd vss pdwa_flop
Xcountd2 rstb flipb2 countd2 vdd vss pdwa_nand2
Xcount2 countd2 ck2 ck2b ck1 ck1b count2 vdd vss pdwa_flop
Xcountd3 rst flipb3 countd3 vdd vss pdwa_nor2
Xcount3 countd3 ck2 ck2b ck1 ck1b count3 vdd vss pdwa_flop
Xcountd4 rstb flipb4 countd4 vdd vss pdwa_nand2
Xcount4 countd4 ck2 ck2b ck1 ck1b count4 vdd vss pdwa_flop
Xcountd5 rstb flipb5 countd5 vdd vss pdwa_nand2
Xcount5 countd5 ck2 ck2b ck1 ck1b count5 vdd vss pdwa_flop
Xcountd6 rstb flipb6 countd6 vdd vss pdwa_nand2
Xcount6 countd6 ck2 ck2b ck1 ck1b count6 vdd vss pdwa_flop
Xinvert code0 codeb0 tc tcb lsb vdd vss pdwa_mux2
Xprop0 ptr0 lsb prop0 vdd vss pdwa_xor2
Xgenb0 ptr0 lsb genb0 vdd vss pdwa_nand2
Xprop1 ptr1 code1 prop1 vdd vss pdwa_xor2
Xgenb1 ptr1 code1 genb1 vdd vss pdwa_nand2
Xprop2 ptr2 code2 prop2 vdd vss pdwa_xor2
Xgenb2 ptr2 code2 genb2 vdd vss pdwa_nand2
Xprop3 ptr3 code3 prop3 vdd vss pdwa_xor2
Xgenb3 ptr3 code3 genb3 vdd vss pdwa_nand2
Xprop4 ptr4 code4 prop4 vdd vss pdwa_xor2
Xgenb4 ptr4 code4 genb4 vdd vss pdwa_nand2
Xcarry0_1 genb0 carry0_1 vdd vss pdwa_inv
Xpropb0 prop0 propb0 vdd vss pdwa_inv
Xcarry1_1 genb0 propb0 carry1_1 vdd vss pdwa_nand2
Xpass0_1 prop1 carry0_1 pass0_1 vdd vss pdwa_nand2
Xcarry0_2 genb1 pass0_1 carry0_2 vdd vss pdwa_nand2
Xpass0_2 prop2 carry0_2 pass0_2 vdd vss pdwa_nand2
Xcarry0_3 genb2 pass0_2 carry0_3 vdd vss pdwa_nand2
Xpass0_3 prop3 carry0_3 pass0_3 vdd vss pdwa_nand2
Xcarry0_4 genb3 pass0_3 carry0_4 vdd vss pdwa_nand2
Xpass0_4 prop4 carry0_4 pass0_4 vdd vss pdwa_nand2
Xcarry0_5 genb4 pass0_4 carry0_5 vdd vss pdwa_nand2
Xpass1_1 prop1 carry1_1 pass1_1 vdd vss pdwa_nand2
Xcarry1_2 genb1 pass1_1 carry1_2 vdd vss pdwa_nand2
Xpass1_2 prop2 carry1_2 pass1_2 vdd vss pdwa_nand2
Xcarry1_3 genb2 pass1_2 carry1_3 vdd vss pdwa_nand2
Xpass1_3 prop3 carry1_3 pass1_3 vdd vss pdwa_nand2
Xcarry1_4 genb3 pass1_3 carry1_4 vdd vss pdwa_nand2
Xsum0_1 prop1 carry0_1 sum0_1 vdd vss pdwa_xor2
Xsum0_2 prop2 carry0_2 sum0_2 vdd vss pdwa_xor2
Xsum0_3 prop3 carry0_3 sum0_3 vdd vss pdwa_xor2
Xsum0_4 prop4 carry0_4 sum0_4 vdd vss pdwa_xor2
Xsum1_1 prop1 carry1_1 sum1_1 vdd vss pdwa_xor2
Xsum1_2 prop2 carry1_2 sum1_2 vdd vss pdwa_xor2
Xsum1_3 prop3 carry1_3 sum1_3 vdd vss pdwa_xor2
Xsum1_4 prop4 carry1_4 sum1_4 vdd vss pdwa_xor2
Xcarryb carry0_5 carryb vdd vss pdwa_inv
Xnext0 prop0 propb0 carry0_5 carryb next0 vdd vss pdwa_mux2
Xnext1 sum0_1 sum1_1 carry0_5 carryb next1 vdd vss pdwa_mux2
Xnext2 sum0_2 sum1_2 carry0_5 carryb next2 vdd vss pdwa_mux2
Xnext3 sum0_3 sum1_3 carry0_5 carryb next3 vdd vss pdwa_mux2
Xnext4 sum0_4 sum1_4 carry0_5 carryb next4 vdd vss pdwa_mux2
Xnextb0 next0 nextb0 vdd vss pdwa_inv
Xptrd0 rst nextb0 ptrd0 vdd vss pdwa_nor2
Xptr0 ptrd0 ck2 ck2b ck1 ck1b ptr0 vdd vss pdwa_flop
Xshiftpre0 ptr0 shiftpre0 vdd vss pdwa_pointer_pre
Xshift0 shiftpre0 shift0 vdd vss pdwa_pointer_driver
Xshiftpreb0 shiftpre0 shiftpreb0 vdd vss pdwa_pointer_pre
Xshiftb0 shiftpreb0 shiftb0 vdd vss pdwa_pointer_driver
Xnextb1 next1 nextb1 vdd vss pdwa_inv
Xptrd1 rst nextb1 ptrd1 vdd vss pdwa_nor2
Xptr1 ptrd1 ck2 ck2b ck1 ck1b ptr1 vdd vss pdwa_flop
Xshiftpre1 ptr1 shiftpre1 vdd vss pdwa_pointer_pre
Xshift1 shiftpre1 shift1 vdd vss pdwa_pointer_driver
Xshiftpreb1 shiftpre1 shiftpreb1 vdd vss pdwa_pointer_pre
Xshiftb1 shiftpreb1 shiftb1 vdd vss pdwa_pointer_driver
Xnextb2 next2 nextb2 vdd vss pdwa_inv
Xptrd2 rst nextb2 ptrd2 vdd vss pdwa_nor2
Xptr2 ptrd2 ck2 ck2b ck1 ck1b ptr2 vdd vss pdwa_flop
Xshiftpre2 ptr2 shiftpre2 vdd vss pdwa_pointer_pre
Xshift2 shiftpre2 shift2 vdd vss pdwa_pointer_driver
Xshiftpreb2 shiftpre2 shiftpreb2 vdd vss pdwa_pointer_pre
Xshiftb2 shiftpreb2 shiftb2 vdd vss pdwa_pointer_driver
Xnextb3 next3 nextb3 vdd vss pdwa_inv
Xptrd3 rst nextb3 ptrd3 vdd vss pdwa_nor2
Xptr3 ptrd3 ck2 ck2b ck1 ck1b ptr3 vdd vss pdwa_flop
Xshiftpre3 ptr3 shiftpre3 vdd vss pdwa_pointer_pre
Xshift3 shiftpre3 shift3 vdd vss pdwa_pointer_driver
Xshiftpreb3 shiftpre3 shiftpreb3 vdd vss pdwa_pointer_pre
Xshiftb3 shiftpreb3 shiftb3 vdd vss pdwa_pointer_driver
Xnextb4 next4 nextb4 vdd vss pdwa_inv
Xptrd4 rst nextb4 ptrd4 vdd vss pdwa_nor2
Xptr4 ptrd4 ck2 ck2b ck1 ck1b ptr4 vdd vss pdwa_flop
Xshiftpre4 ptr4 shiftpre4 vdd vss pdwa_pointer_pre
Xshift4 shiftpre4 shift4 vdd vss pdwa_pointer_driver
Xshiftpreb4 shiftpre4 shiftpreb4 vdd vss pdwa_pointer_pre
Xshiftb4 shiftpreb4 shiftb4 vdd vss pdwa_pointer_driver
.ends pdwa_logic
