* Written for tests/test_storage.py: a storage structure for the CDL reading of
* siloop.verify.storage (not a cell of the library; device sizes are placeholders).
* three master-slave flip-flops (clocked-inverter latches) and a majority voter: six loops for the two latches a D flip-flop needs
.SUBCKT tmr_dff Q D CLK VDD VSS
*.PININFO Q:O D:I CLK:I VDD:B VSS:B
MN0_a m1_a D x1_a VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP0_a m1_a D y1_a VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN1_a x1_a cb_a VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP1_a y1_a CLK VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN2_a VSS cb_a x6_a VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP2_a VDD CLK y6_a VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN3_a x6_a s2_a s1_a VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP3_a y6_a s2_a s1_a VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN4_a s1_a m2_a x4_a VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP4_a s1_a m2_a y4_a VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN5_a x4_a CLK VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP5_a y4_a cb_a VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN6_a VSS CLK x3_a VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP6_a VDD cb_a y3_a VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN7_a x3_a m2_a m1_a VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP7_a y3_a m2_a m1_a VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN11_a m2_a m1_a VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP11_a m2_a m1_a VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN12_a VSS CLK cb_a VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP12_a VDD CLK cb_a VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN14_a s2_a s1_a VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP14_a s2_a s1_a VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN15_a VSS s1_a q_a VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP15_a VDD s1_a q_a VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN0_b m1_b D x1_b VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP0_b m1_b D y1_b VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN1_b x1_b cb_b VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP1_b y1_b CLK VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN2_b VSS cb_b x6_b VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP2_b VDD CLK y6_b VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN3_b x6_b s2_b s1_b VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP3_b y6_b s2_b s1_b VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN4_b s1_b m2_b x4_b VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP4_b s1_b m2_b y4_b VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN5_b x4_b CLK VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP5_b y4_b cb_b VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN6_b VSS CLK x3_b VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP6_b VDD cb_b y3_b VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN7_b x3_b m2_b m1_b VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP7_b y3_b m2_b m1_b VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN11_b m2_b m1_b VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP11_b m2_b m1_b VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN12_b VSS CLK cb_b VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP12_b VDD CLK cb_b VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN14_b s2_b s1_b VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP14_b s2_b s1_b VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN15_b VSS s1_b q_b VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP15_b VDD s1_b q_b VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN0_c m1_c D x1_c VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP0_c m1_c D y1_c VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN1_c x1_c cb_c VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP1_c y1_c CLK VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN2_c VSS cb_c x6_c VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP2_c VDD CLK y6_c VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN3_c x6_c s2_c s1_c VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP3_c y6_c s2_c s1_c VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN4_c s1_c m2_c x4_c VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP4_c s1_c m2_c y4_c VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN5_c x4_c CLK VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP5_c y4_c cb_c VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN6_c VSS CLK x3_c VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP6_c VDD cb_c y3_c VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN7_c x3_c m2_c m1_c VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP7_c y3_c m2_c m1_c VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN11_c m2_c m1_c VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP11_c m2_c m1_c VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN12_c VSS CLK cb_c VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP12_c VDD CLK cb_c VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN14_c s2_c s1_c VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP14_c s2_c s1_c VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN15_c VSS s1_c q_c VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP15_c VDD s1_c q_c VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNV0 vb q_a v1 VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNV1 v1 q_b VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNV2 vb q_c v2 VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNV3 v2 q_a VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNV4 v2 q_b VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPV0 vb q_a w1 VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPV1 w1 q_b VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPV2 vb q_c w2 VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPV3 w2 q_a VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPV4 w2 q_b VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNV5 Q vb VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPV5 Q vb VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
.ENDS
