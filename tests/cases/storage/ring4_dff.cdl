* Written for tests/test_storage.py: a storage structure for the CDL reading of
* siloop.verify.storage (not a cell of the library; device sizes are placeholders).
* a flip-flop whose master loop has four inverting stages: two loops, each node gated by one other: not redundant
.SUBCKT ring4_dff Q D CLK VDD VSS
*.PININFO Q:O D:I CLK:I VDD:B VSS:B
MNC cb CLK VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPC cb CLK VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNWa m1 D Wn VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNWb Wn cb VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPWa m1 D Wp VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPWb Wp CLK VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNR1 m2 m1 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPR1 m2 m1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNR2 m3 m2 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPR2 m3 m2 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNR3 m4 m3 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPR3 m4 m3 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNFa m1 m4 Fn VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNFb Fn CLK VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPFa m1 m4 Fp VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPFb Fp cb VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNSWa s1 m2 SWn VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNSWb SWn CLK VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPSWa s1 m2 SWp VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPSWb SWp cb VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNS1 s2 s1 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPS1 s2 s1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNSFa s1 s2 SFn VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNSFb SFn cb VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPSFa s1 s2 SFp VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MPSFb SFp CLK VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
MNO Q s1 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPO Q s1 VDD VDD sg13_lv_pmos m=1 w=1.120u l=0.130u ng=1
.ENDS
