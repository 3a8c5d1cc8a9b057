// A block whose netlist places no inverter
module sfg_block (a, y);
  input a;
  output y;
  assign y = a;
endmodule
