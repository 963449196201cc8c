name: probe
ports:
  D: {direction: input}
  G: {direction: input}
  VDD: {direction: inout, use: power}
  VSS: {direction: inout, use: ground}
copies:
  a: [x_a]
  b: [y_b]
