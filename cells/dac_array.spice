* dac_array, written by ticas netlist dac_array from design/unitcap.toml
.subckt dac_array
+ topp topn botp[0] botp[1] botp[2] botp[3] botp[4] botp[5]
+ botp[6] botp[7] botp[8] botp[9] botp[10] botp[11] botp[12] botp[13]
+ botp[14] botp[15] botp[16] botp[17] botp[18] botp[19] botp[20] botp[21]
+ botp[22] botp[23] botp[24] botp[25] botp[26] botp[27] botp[28] botp[29]
+ botp[30] botn[0] botn[1] botn[2] botn[3] botn[4] botn[5] botn[6]
+ botn[7] botn[8] botn[9] botn[10] botn[11] botn[12] botn[13] botn[14]
+ botn[15] botn[16] botn[17] botn[18] botn[19] botn[20] botn[21] botn[22]
+ botn[23] botn[24] botn[25] botn[26] botn[27] botn[28] botn[29] botn[30]
+ vss
XCP0 topp botp[0] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP1 topp botp[1] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP2 topp botp[2] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP3 topp botp[3] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP4 topp botp[4] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP5 topp botp[5] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP6 topp botp[6] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP7 topp botp[7] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP8 topp botp[8] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP9 topp botp[9] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP10 topp botp[10] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP11 topp botp[11] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP12 topp botp[12] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP13 topp botp[13] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP14 topp botp[14] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP15 topp botp[15] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP16 topp botp[16] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP17 topp botp[17] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP18 topp botp[18] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP19 topp botp[19] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP20 topp botp[20] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP21 topp botp[21] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP22 topp botp[22] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP23 topp botp[23] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP24 topp botp[24] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP25 topp botp[25] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP26 topp botp[26] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP27 topp botp[27] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP28 topp botp[28] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP29 topp botp[29] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCP30 topp botp[30] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN0 topn botn[0] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN1 topn botn[1] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN2 topn botn[2] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN3 topn botn[3] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN4 topn botn[4] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN5 topn botn[5] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN6 topn botn[6] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN7 topn botn[7] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN8 topn botn[8] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN9 topn botn[9] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN10 topn botn[10] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN11 topn botn[11] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN12 topn botn[12] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN13 topn botn[13] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN14 topn botn[14] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN15 topn botn[15] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN16 topn botn[16] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN17 topn botn[17] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN18 topn botn[18] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN19 topn botn[19] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN20 topn botn[20] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN21 topn botn[21] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN22 topn botn[22] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN23 topn botn[23] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN24 topn botn[24] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN25 topn botn[25] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN26 topn botn[26] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN27 topn botn[27] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN28 topn botn[28] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN29 topn botn[29] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCN30 topn botn[30] sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_0_0 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_0_1 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_0_2 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_0_3 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_0_4 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_0_5 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_0_6 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_0_7 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_0_8 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_0_9 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_1_0 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_1_3 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_1_9 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_2_0 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_2_9 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_3_0 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_3_9 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_4_0 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_4_9 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_5_0 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_5_9 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_6_0 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_6_9 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_7_0 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_7_9 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_8_0 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_8_4 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_8_9 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_9_0 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_9_1 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_9_2 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_9_3 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_9_4 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_9_5 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_9_6 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_9_7 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_9_8 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD_9_9 vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
.ends dac_array
