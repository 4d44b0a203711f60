* Written for tests/test_storage.py: a storage structure for the CDL reading of
* siloop.verify.storage (not a cell of the library; device sizes are placeholders).
* a master-slave flip-flop with a second slave latch written from the same master: three loops, one past the two a D flip-flop needs
.SUBCKT dff_two_slaves Q D CLK VDD VSS
*.PININFO Q:O D:I CLK:I VDD:B VSS:B
MN0 m1 D x1 VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP0 m1 D y1 VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN1 x1 cb VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP1 y1 CLK VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN2 VSS cb x6 VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP2 VDD CLK y6 VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN3 x6 s2 s1 VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP3 y6 s2 s1 VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN4 s1 m2 x4 VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP4 s1 m2 y4 VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN5 x4 CLK VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP5 y4 cb VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN6 VSS CLK x3 VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP6 VDD cb y3 VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN7 x3 m2 m1 VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP7 y3 m2 m1 VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN11 m2 m1 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP11 m2 m1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN12 VSS CLK cb VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP12 VDD CLK cb VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN14 s2 s1 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP14 s2 s1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN15 VSS s1 Q VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP15 VDD s1 Q VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN2_b VSS cb x6_b VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP2_b VDD CLK y6_b VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN3_b x6_b s2_b s1_b VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP3_b y6_b s2_b s1_b VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN4_b s1_b m2 x4_b VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP4_b s1_b m2 y4_b VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN5_b x4_b CLK VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP5_b y4_b cb VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN14_b s2_b s1_b VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP14_b s2_b s1_b VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MN15_b VSS s1_b q_b VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP15_b VDD s1_b q_b VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
.ENDS
