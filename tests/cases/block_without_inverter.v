// A block whose netlist places every row cell but the inverter
module sfg_block (a, y, d, g, q);
  input a;
  output y;
  input d;
  input g;
  output q;
  assign y = a;
  sfg_dlhq_1 latch_0 (.D(d), .GATE(g), .Q(q));
endmodule
