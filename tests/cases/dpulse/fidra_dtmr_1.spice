* fidra_dtmr_1 with the first drawing's 158 ps delay elements, from its CDL at commit 2eee763. A schematic netlist
* with no parasitics, since extraction output is never committed. The kit's MOS models are subcircuits, so the
* CDL's M lines are X lines here.
.SUBCKT fidra_dtmr_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* COPY A
XNACN clockn_a CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPACN clockn_a CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNACP clockp_a clockn_a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPACP clockp_a clockn_a VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNAMT master_a clockn_a D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPAMT master_a clockp_a D VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNAMI mastern_a master_a VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPAMI mastern_a master_a VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNAMK master_a clockp_a masterk_n_a VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNAMD masterk_n_a mastern_a VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPAMK master_a clockn_a masterk_p_a VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPAMD masterk_p_a mastern_a VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNAST slaven_a clockp_a mastern_a VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPAST slaven_a clockn_a mastern_a VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNASI slave_a slaven_a VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XPASI slave_a slaven_a VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1
XNASK slaven_a clockn_a slavek_n_a VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNASD slavek_n_a slave_a VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPASK slaven_a clockp_a slavek_p_a VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPASD slavek_p_a slave_a VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* COPY B
XNBD0 d1_b D VSS VSS sg13_lv_nmos w=0.30u l=0.35u ng=1
XPBD0 d1_b D VDD VDD sg13_lv_pmos w=0.90u l=0.35u ng=1
XNBD1 d2_b d1_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPBD1 d2_b d1_b VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XNBD2 d3_b d2_b VSS VSS sg13_lv_nmos w=0.30u l=0.35u ng=1
XPBD2 d3_b d2_b VDD VDD sg13_lv_pmos w=0.90u l=0.35u ng=1
XNBD3 data_b d3_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPBD3 data_b d3_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNBCN clockn_b CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPBCN clockn_b CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNBCP clockp_b clockn_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPBCP clockp_b clockn_b VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNBMT master_b clockn_b data_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPBMT master_b clockp_b data_b VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNBMI mastern_b master_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPBMI mastern_b master_b VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNBMK master_b clockp_b masterk_n_b VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNBMD masterk_n_b mastern_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPBMK master_b clockn_b masterk_p_b VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPBMD masterk_p_b mastern_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNBST slaven_b clockp_b mastern_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPBST slaven_b clockn_b mastern_b VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNBSI slave_b slaven_b VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XPBSI slave_b slaven_b VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1
XNBSK slaven_b clockn_b slavek_n_b VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNBSD slavek_n_b slave_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPBSK slaven_b clockp_b slavek_p_b VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPBSD slavek_p_b slave_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* COPY C
XNCD0 d1_c D VSS VSS sg13_lv_nmos w=0.30u l=0.35u ng=1
XPCD0 d1_c D VDD VDD sg13_lv_pmos w=0.90u l=0.35u ng=1
XNCD1 d2_c d1_c VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPCD1 d2_c d1_c VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XNCD2 d3_c d2_c VSS VSS sg13_lv_nmos w=0.30u l=0.35u ng=1
XPCD2 d3_c d2_c VDD VDD sg13_lv_pmos w=0.90u l=0.35u ng=1
XNCD3 mid_c d3_c VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPCD3 mid_c d3_c VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNCD4 d4_c mid_c VSS VSS sg13_lv_nmos w=0.30u l=0.35u ng=1
XPCD4 d4_c mid_c VDD VDD sg13_lv_pmos w=0.90u l=0.35u ng=1
XNCD5 d5_c d4_c VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPCD5 d5_c d4_c VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XNCD6 d6_c d5_c VSS VSS sg13_lv_nmos w=0.30u l=0.35u ng=1
XPCD6 d6_c d5_c VDD VDD sg13_lv_pmos w=0.90u l=0.35u ng=1
XNCD7 data_c d6_c VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPCD7 data_c d6_c VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNCCN clockn_c CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPCCN clockn_c CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNCCP clockp_c clockn_c VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPCCP clockp_c clockn_c VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNCMT master_c clockn_c data_c VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPCMT master_c clockp_c data_c VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNCMI mastern_c master_c VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPCMI mastern_c master_c VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNCMK master_c clockp_c masterk_n_c VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNCMD masterk_n_c mastern_c VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPCMK master_c clockn_c masterk_p_c VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPCMD masterk_p_c mastern_c VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNCST slaven_c clockp_c mastern_c VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPCST slaven_c clockn_c mastern_c VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNCSI slave_c slaven_c VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1
XPCSI slave_c slaven_c VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1
XNCSK slaven_c clockn_c slavek_n_c VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNCSD slavek_n_c slave_c VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPCSK slaven_c clockp_c slavek_p_c VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPCSD slavek_p_c slave_c VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* VOTER
XNV0 vote_n1 slave_a VSS VSS sg13_lv_nmos w=0.86u l=0.13u ng=1
XNV1 vote slave_b vote_n1 VSS sg13_lv_nmos w=0.86u l=0.13u ng=1
XNV2 vote_n2 slave_c vote VSS sg13_lv_nmos w=0.86u l=0.13u ng=1
XNV3 vote_n2 slave_a VSS VSS sg13_lv_nmos w=0.86u l=0.13u ng=1
XNV4 vote_n2 slave_b VSS VSS sg13_lv_nmos w=0.86u l=0.13u ng=1
XNV5 Q vote VSS VSS sg13_lv_nmos w=0.86u l=0.13u ng=1
XPV0 vote_p1 slave_a VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1
XPV1 vote slave_b vote_p1 VDD sg13_lv_pmos w=1.16u l=0.13u ng=1
XPV2 vote_p2 slave_c vote VDD sg13_lv_pmos w=1.16u l=0.13u ng=1
XPV3 vote_p2 slave_a VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1
XPV4 vote_p2 slave_b VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1
XPV5 Q vote VDD VDD sg13_lv_pmos w=1.16u l=0.13u ng=1
.ENDS
