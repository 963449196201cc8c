name: probe_inv_1
ports:
  A: {direction: input}
  Y: {direction: output, function: "!A"}
  VDD: {direction: inout, use: power}
  VSS: {direction: inout, use: ground}
