name: probe
function: LEF writer probe with a clock input, an output on two metals and an obstruction on each metal
class: core
ports:
  CK: {direction: input, use: clock}
  Y: {direction: output}
  VDD: {direction: inout, use: power}
  VSS: {direction: inout, use: ground}
