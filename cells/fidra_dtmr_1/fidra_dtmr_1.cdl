.SUBCKT fidra_dtmr_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* COPY A
MNACN clockn_a CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPACN clockn_a CLK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNACP clockp_a clockn_a VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPACP clockp_a clockn_a VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNAMT master_a clockn_a D VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPAMT master_a clockp_a D VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNAMI mastern_a master_a VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPAMI mastern_a master_a VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNAMK master_a clockp_a masterk_n_a VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNAMD masterk_n_a mastern_a VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPAMK master_a clockn_a masterk_p_a VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPAMD masterk_p_a mastern_a VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNAST slaven_a clockp_a mastern_a VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPAST slaven_a clockn_a mastern_a VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNASI slave_a slaven_a VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MPASI slave_a slaven_a VDD VDD sg13_lv_pmos m=1 w=0.78u l=0.13u ng=1
MNASK slaven_a clockn_a slavek_n_a VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNASD slavek_n_a slave_a VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPASK slaven_a clockp_a slavek_p_a VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPASD slavek_p_a slave_a VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* COPY B
MNBD0 d1_b D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPBD0 d1_b D VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MNBD1 d2_b d1_b VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MPBD1 d2_b d1_b VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.50u ng=1
MNBD2 d3_b d2_b VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MPBD2 d3_b d2_b VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.50u ng=1
MNBD3 data_b d3_b VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPBD3 data_b d3_b VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNBCN clockn_b CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPBCN clockn_b CLK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNBCP clockp_b clockn_b VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPBCP clockp_b clockn_b VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNBMT master_b clockn_b data_b VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPBMT master_b clockp_b data_b VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNBMI mastern_b master_b VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPBMI mastern_b master_b VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNBMK master_b clockp_b masterk_n_b VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNBMD masterk_n_b mastern_b VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPBMK master_b clockn_b masterk_p_b VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPBMD masterk_p_b mastern_b VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNBST slaven_b clockp_b mastern_b VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPBST slaven_b clockn_b mastern_b VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNBSI slave_b slaven_b VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MPBSI slave_b slaven_b VDD VDD sg13_lv_pmos m=1 w=0.78u l=0.13u ng=1
MNBSK slaven_b clockn_b slavek_n_b VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNBSD slavek_n_b slave_b VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPBSK slaven_b clockp_b slavek_p_b VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPBSD slavek_p_b slave_b VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* COPY C
MNCD0 d1_c D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPCD0 d1_c D VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MNCD1 d2_c d1_c VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MPCD1 d2_c d1_c VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.50u ng=1
MNCD2 d3_c d2_c VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MPCD2 d3_c d2_c VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.50u ng=1
MNCD3 mid_c d3_c VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPCD3 mid_c d3_c VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNCD4 d4_c mid_c VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPCD4 d4_c mid_c VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MNCD5 d5_c d4_c VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MPCD5 d5_c d4_c VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.50u ng=1
MNCD6 d6_c d5_c VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.50u ng=1
MPCD6 d6_c d5_c VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.50u ng=1
MNCD7 data_c d6_c VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPCD7 data_c d6_c VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNCCN clockn_c CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPCCN clockn_c CLK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNCCP clockp_c clockn_c VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPCCP clockp_c clockn_c VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNCMT master_c clockn_c data_c VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPCMT master_c clockp_c data_c VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNCMI mastern_c master_c VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPCMI mastern_c master_c VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNCMK master_c clockp_c masterk_n_c VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNCMD masterk_n_c mastern_c VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPCMK master_c clockn_c masterk_p_c VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPCMD masterk_p_c mastern_c VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNCST slaven_c clockp_c mastern_c VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPCST slaven_c clockn_c mastern_c VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MNCSI slave_c slaven_c VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MPCSI slave_c slaven_c VDD VDD sg13_lv_pmos m=1 w=0.78u l=0.13u ng=1
MNCSK slaven_c clockn_c slavek_n_c VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNCSD slavek_n_c slave_c VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPCSK slaven_c clockp_c slavek_p_c VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPCSD slavek_p_c slave_c VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* VOTER
MNV0 vote_n1 slave_a VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MNV1 vote slave_b vote_n1 VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MNV2 vote_n2 slave_c vote VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MNV3 vote_n2 slave_a VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MNV4 vote_n2 slave_b VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MNV5 Q vote VSS VSS sg13_lv_nmos m=1 w=0.86u l=0.13u ng=1
MPV0 vote_p1 slave_a VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MPV1 vote slave_b vote_p1 VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MPV2 vote_p2 slave_c vote VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MPV3 vote_p2 slave_a VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MPV4 vote_p2 slave_b VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
MPV5 Q vote VDD VDD sg13_lv_pmos m=1 w=1.16u l=0.13u ng=1
.ENDS
