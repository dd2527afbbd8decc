// Probe of a node's Newton iterates for the transient-stop study, never placed in a cell. It draws
// no current and prints the voltage outside [low, high], and at every evaluation after dump.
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
