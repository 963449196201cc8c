name: fidra_celem_1
function: two-input C-element whose description names no storage node
ports:
  A: {direction: input}
  B: {direction: input}
  Y: {direction: output}
  VDD: {direction: inout, use: power}
  VSS: {direction: inout, use: ground}
