name: fidra_dtmr_1
function: delayed-TMR flip-flop; three master-slave flip-flops sample D, D after one delay element and D after two, and a majority voter drives Q
ports:
  D: {direction: input}
  CLK: {direction: input, use: clock}
  Q: {direction: output, state_function: IQ}
  VDD: {direction: inout, use: power}
  VSS: {direction: inout, use: ground}
ff: {node: IQ, clocked_on: CLK, next_state: D}
order: [a, b, c]
copies:
  a: [clockn_a, clockp_a, master_a, mastern_a, masterk_n_a, masterk_p_a, slaven_a, slave_a, slavek_n_a, slavek_p_a]
  b: [d1_b, d2_b, d3_b, data_b, clockn_b, clockp_b, master_b, mastern_b, masterk_n_b, masterk_p_b, slaven_b, slave_b, slavek_n_b, slavek_p_b]
  c: [d1_c, d2_c, d3_c, mid_c, d4_c, d5_c, d6_c, data_c, clockn_c, clockp_c, master_c, mastern_c, masterk_n_c, masterk_p_c, slaven_c, slave_c, slavek_n_c, slavek_p_c]
shared: [vote, vote_n1, vote_n2, vote_p1, vote_p2, Q]
strike_nodes: [clockn_a, clockp_a, master_a, mastern_a, masterk_n_a, masterk_p_a, slaven_a, slave_a, slavek_n_a, slavek_p_a,
  d1_b, d2_b, d3_b, data_b, clockn_b, clockp_b, master_b, mastern_b, masterk_n_b, masterk_p_b, slaven_b, slave_b, slavek_n_b, slavek_p_b,
  d1_c, d2_c, d3_c, mid_c, d4_c, d5_c, d6_c, data_c, clockn_c, clockp_c, master_c, mastern_c, masterk_n_c, masterk_p_c, slaven_c, slave_c, slavek_n_c, slavek_p_c,
  vote, vote_n1, vote_n2, vote_p1, vote_p2, Q]
