name: probe_dff_1
ports:
  D: {direction: input}
  CLK: {direction: input, use: clock}
  Q: {direction: output, state_function: IQ}
  VDD: {direction: inout, use: power}
  VSS: {direction: inout, use: ground}
ff: {node: IQ, clocked_on: CLK, next_state: D}
stored: {a: slave_a, b: slave_b}
order: [a, b]
sampled: {a: D, b: data_b}
