// A probe for the Newton iterates of a node: it draws no current and prints the node's voltage
// at every evaluation that finds it outside [low, high], and at every evaluation after dump.
// Study use only, never in a cell.
`include "disciplines.vams"

module railwatch(a);
  inout a;
  electrical a;
  parameter real high = 4.6;
  parameter real low = -1.0;
  parameter real dump = 1.0;

  analog begin
    if (V(a) > high || V(a) < low || $abstime > dump)
      $display("railwatch %.15e %.6e", $abstime, V(a));
    I(a) <+ 0;
  end
endmodule
